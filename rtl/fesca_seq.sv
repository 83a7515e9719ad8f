`timescale 1ns/1ps

module fesca_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic cancel_en,
    input  logic range,
    output logic main_rst,
    output logic rep_rst,
    output logic inj_en,
    output logic ready,
    output logic range_hi
);

    // remaining cycles of each state, minus one
    // (the second range integrates a twentieth of the first range's 500 cycles)
    localparam logic [8:0] WAKE_LAST         = 9'd4;
    localparam logic [8:0] ACQUIRE_LAST      = 9'd1;
    localparam logic [8:0] INTEGRATE_LAST    = 9'd499;
    localparam logic [8:0] INTEGRATE_HI_LAST = 9'd24;
    localparam logic [8:0] RESET_LAST        = 9'd1;

    logic [8:0] count;
    logic       cancel_meta;
    logic       cancel_sync;
    logic       range_meta;
    logic       range_sync;

    // (main_rst, rep_rst, ready) is the state: 110 closed, 100 acquire, 000 integrate, 001 sample
    logic closed, acquire, integrate, sample, last;

    assign closed    = main_rst & rep_rst;
    assign acquire   = main_rst & ~rep_rst;
    assign integrate = ~main_rst & ~ready;
    assign sample    = ready;
    assign last      = (count == 9'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cancel_meta <= 1'b0;
            cancel_sync <= 1'b0;
            range_meta  <= 1'b0;
            range_sync  <= 1'b0;
        end else begin
            cancel_meta <= cancel_en;
            cancel_sync <= cancel_meta;
            range_meta  <= range;
            range_sync  <= range_meta;
        end
    end

    // wake and reset share the closed state, and only the count loaded on entry differs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            main_rst <= 1'b1;
            rep_rst  <= 1'b1;
            ready    <= 1'b0;
            count    <= WAKE_LAST;
        end else if (sample) begin
            main_rst <= 1'b1;
            rep_rst  <= 1'b1;
            ready    <= 1'b0;
            count    <= RESET_LAST;
        end else if (!last) begin
            count <= count - 9'd1;
        end else if (closed) begin
            rep_rst <= 1'b0;
            count   <= ACQUIRE_LAST;
        end else if (acquire) begin
            // the count follows the range flop, which the window's switches follow too,
            // and never the synchroniser
            main_rst <= 1'b0;
            count    <= range_hi ? INTEGRATE_HI_LAST : INTEGRATE_LAST;
        end else if (integrate) begin
            ready <= 1'b1;
        end
    end

    // the injector enable and the range flop may change only on an edge that both starts and
    // ends with the gates closed, because a change with the replica gate open moves Crep's charge
    // into iin and a window must never change range. Reset clears both, so power-down and wake
    // select the first range.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inj_en   <= 1'b0;
            range_hi <= 1'b0;
        end else if (closed && !last) begin
            inj_en   <= cancel_sync;
            range_hi <= range_sync;
        end
    end

endmodule
