`timescale 1ns/1ps

module fesca_seq_reset_tb;

    localparam time PERIOD = 20us;
    localparam int RESET_HOLD = 20;
    localparam int AFTER_RESET = 600;
    localparam int RANDOM_STARTS = 8;
    localparam int SYNC_EDGES = 2;
    localparam int SEED = 4021;

    logic clk = 1'b0;
    logic rst_n;
    logic cancel_en;
    logic range;
    logic main_rst, rep_rst, inj_en, ready, range_hi;

    int seed = SEED;
    int unknowns = 0;
    int samples = 0;
    int starts = 0;
    int off_reset = 0;
    bit sampling = 1'b0;
    bit held = 1'b0;
    int release_edges = 0;

    fesca_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .cancel_en(cancel_en),
        .range(range),
        .main_rst(main_rst),
        .rep_rst(rep_rst),
        .inj_en(inj_en),
        .ready(ready),
        .range_hi(range_hi)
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

    // reset values
    // A value other than the reset value counts with the unknowns. The range flop must read 0
    // under reset and until the synchroniser can pass the first range input after the release,
    // whatever range is.
    task automatic expect_reset(string name, logic expected, logic value);
        if (value !== expected) begin
            unknowns++;
            off_reset++;
            $display("not reset at %t in start %0d with range %b: %s is %b", $realtime, starts, range,
                     name, value);
        end
    endtask

    always @(negedge clk)
        if (sampling) begin
            sample("main_rst", main_rst);
            sample("rep_rst", rep_rst);
            sample("inj_en", inj_en);
            sample("ready", ready);
            sample("range_hi", range_hi);
            if (held) begin
                expect_reset("main_rst", 1'b1, main_rst);
                expect_reset("rep_rst", 1'b1, rep_rst);
                expect_reset("inj_en", 1'b0, inj_en);
                expect_reset("ready", 1'b0, ready);
                expect_reset("range_meta", 1'b0, dut.range_meta);
                expect_reset("range_sync", 1'b0, dut.range_sync);
            end
            if (held || release_edges <= SYNC_EDGES)
                expect_reset("range_hi", 1'b0, range_hi);
        end

    always @(posedge clk)
        if (!held)
            release_edges++;

    // register states
    task automatic deposit_random();
        dut.count = $random(seed);
        dut.main_rst = $random(seed);
        dut.rep_rst = $random(seed);
        dut.ready = $random(seed);
        dut.inj_en = $random(seed);
        dut.cancel_meta = $random(seed);
        dut.cancel_sync = $random(seed);
        dut.range_meta = $random(seed);
        dut.range_sync = $random(seed);
        dut.range_hi = $random(seed);
    endtask

    task automatic deposit_unknown();
        dut.count = 'x;
        dut.main_rst = 1'bx;
        dut.rep_rst = 1'bx;
        dut.ready = 1'bx;
        dut.inj_en = 1'bx;
        dut.cancel_meta = 1'bx;
        dut.cancel_sync = 1'bx;
        dut.range_meta = 1'bx;
        dut.range_sync = 1'bx;
        dut.range_hi = 1'bx;
    endtask

    // reset as the synchroniser applies it
    // Sampling starts at the first clock edge under reset, so a synchronous reset would pass
    // as well as the asynchronous one. The release follows a rising edge by 1 ns like a flop.
    // The range input holds its given value, unknown included, until the release.
    task automatic apply_reset(logic range_value);
        @(posedge clk);
        #(200 + $unsigned($random(seed)) % (PERIOD / 2 - 400));
        rst_n = 1'b0;
        cancel_en = $random(seed);
        range = range_value;

        @(posedge clk);
        sampling = 1'b1;
        held = 1'b1;
        repeat (RESET_HOLD - 1)
            @(posedge clk);
        #1 rst_n = 1'b1;
        held = 1'b0;
        release_edges = 0;
        if ($isunknown(range))
            range = $random(seed);

        repeat (AFTER_RESET) begin
            @(posedge clk);
            #(200 + $unsigned($random(seed)) % (PERIOD / 2 - 400));
            if ($unsigned($random(seed)) % 64 == 0)
                cancel_en = ~cancel_en;
            if ($unsigned($random(seed)) % 64 == 0)
                range = ~range;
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
        apply_reset(1'bx);

        // random register states, running briefly before the reset, with range high and low
        for (int start = 0; start < RANDOM_STARTS; start++) begin
            @(posedge clk);
            #1 deposit_random();
            repeat (1 + $unsigned($random(seed)) % 5)
                @(posedge clk);
            apply_reset(start % 2 == 0);
        end

        // unknown registers again, with rst_n unknown as well
        @(posedge clk);
        #1 deposit_unknown();
        rst_n = 1'bx;
        cancel_en = 1'bx;
        range = 1'bx;
        repeat (2)
            @(posedge clk);
        apply_reset(1'bx);

        $display("reset test: %0d starts, %0d output samples, %0d values off the reset value",
                 starts, samples, off_reset);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
