`timescale 1ns/1ps

module fesca_seq_reset_tb;

    localparam time PERIOD = 20us;
    localparam int RESET_HOLD = 20;
    localparam int AFTER_RESET = 600;
    localparam int RANDOM_STARTS = 8;
    localparam int SEED = 4021;

    logic clk = 1'b0;
    logic rst_n;
    logic cancel_en;
    logic main_rst, rep_rst, inj_en, ready;

    int seed = SEED;
    int unknowns = 0;
    int samples = 0;
    int starts = 0;
    bit sampling = 1'b0;

    fesca_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .cancel_en(cancel_en),
        .main_rst(main_rst),
        .rep_rst(rep_rst),
        .inj_en(inj_en),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // output sampling
    task automatic sample(string name, logic value);
        samples++;
        if ($isunknown(value)) begin
            unknowns++;
            $display("unknown at %t in start %0d: %s is %b", $realtime, starts, name, value);
        end
    endtask

    always @(negedge clk)
        if (sampling) begin
            sample("main_rst", main_rst);
            sample("rep_rst", rep_rst);
            sample("inj_en", inj_en);
            sample("ready", ready);
        end

    // register states
    task automatic deposit_random();
        dut.count = $random(seed);
        dut.main_rst = $random(seed);
        dut.rep_rst = $random(seed);
        dut.ready = $random(seed);
        dut.inj_en = $random(seed);
        dut.cancel_meta = $random(seed);
        dut.cancel_sync = $random(seed);
    endtask

    task automatic deposit_unknown();
        dut.count = 'x;
        dut.main_rst = 1'bx;
        dut.rep_rst = 1'bx;
        dut.ready = 1'bx;
        dut.inj_en = 1'bx;
        dut.cancel_meta = 1'bx;
        dut.cancel_sync = 1'bx;
    endtask

    // reset as the synchroniser applies it
    // Sampling starts at the first clock edge under reset, so a synchronous reset would pass
    // as well as the asynchronous one. The release follows a rising edge by 1 ns like a flop.
    task automatic apply_reset();
        @(posedge clk);
        #(200 + $unsigned($random(seed)) % (PERIOD / 2 - 400));
        rst_n = 1'b0;
        cancel_en = $random(seed);

        @(posedge clk);
        sampling = 1'b1;
        repeat (RESET_HOLD - 1)
            @(posedge clk);
        #1 rst_n = 1'b1;

        repeat (AFTER_RESET) begin
            @(posedge clk);
            #(200 + $unsigned($random(seed)) % (PERIOD / 2 - 400));
            if ($unsigned($random(seed)) % 64 == 0)
                cancel_en = ~cancel_en;
        end
        @(negedge clk);
        #1 sampling = 1'b0;
        starts++;
    endtask

    initial begin
        $timeformat(-6, 3, " us", 12);

        // power-up with every register and input unknown
        repeat (3)
            @(posedge clk);
        apply_reset();

        // random register states, running briefly before the reset
        repeat (RANDOM_STARTS) begin
            @(posedge clk);
            #1 deposit_random();
            repeat (1 + $unsigned($random(seed)) % 5)
                @(posedge clk);
            apply_reset();
        end

        // unknown registers again, with rst_n unknown as well
        @(posedge clk);
        #1 deposit_unknown();
        rst_n = 1'bx;
        cancel_en = 1'bx;
        repeat (2)
            @(posedge clk);
        apply_reset();

        $display("reset test: %0d starts, %0d output samples", starts, samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
