`timescale 1ns/1ps

module fesca_seq_tb;

    localparam time PERIOD = 20us;

    // sequence in clk cycles
    localparam int SYNC_EDGES          = 2;
    localparam int WAKE_CYCLES         = 5;
    localparam int ACQUIRE_CYCLES      = 2;
    localparam int INTEGRATE_CYCLES    = 500;
    localparam int INTEGRATE_HI_CYCLES = INTEGRATE_CYCLES / 20;
    localparam int SAMPLE_CYCLES       = 1;
    localparam int RESET_CYCLES        = 2;
    localparam int WAKE_EDGES          = SYNC_EDGES + WAKE_CYCLES;

    localparam int SEED = 1007;

    typedef enum int {POWER_DOWN, WAKE, ACQUIRE, INTEGRATE, SAMPLE, RESET} state_t;

    logic clk = 1'b0;
    logic pd;
    logic cancel_en = 1'b0;
    logic range = 1'b0;
    logic sync_first;
    logic rst_n;
    logic main_rst, rep_rst, inj_en, ready, range_hi;

    int seed = SEED;
    int failures = 0;
    int checks = 0;
    int pd_hits[6];
    int cancel_hits[6];
    int range_hits[6];
    int windows[2];
    int stale_sync_windows = 0;
    bit range_background = 1'b1;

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

    // reset synchroniser of fesca_ctrl
    always @(posedge clk or posedge pd)
        if (pd)
            {rst_n, sync_first} <= 2'b00;
        else
            {rst_n, sync_first} <= #1 {sync_first, 1'b1};

    // reference model
    // It steps a state and a cycle offset on every clock edge since pd fell, the wake counting
    // the synchroniser's edges too. The cancel_en and range paths are two-stage shifts, and the
    // injector enable and the range follow their ends only on an edge whose cycles before and
    // after both have the gates closed. The window length comes from the modelled range.
    int released_edges = 0;
    state_t model_state = WAKE;
    int model_offset = 0;
    int window_cycles = INTEGRATE_CYCLES;
    logic cancel_first = 1'b0;
    logic cancel_second = 1'b0;
    logic range_first = 1'b0;
    logic range_second = 1'b0;
    logic expected_inj = 1'b0;
    logic expected_range = 1'b0;

    function automatic bit gates_closed(state_t state);
        return state == POWER_DOWN || state == WAKE || state == RESET;
    endfunction

    function automatic int state_length(state_t state);
        case (state)
            WAKE:      return WAKE_EDGES;
            ACQUIRE:   return ACQUIRE_CYCLES;
            INTEGRATE: return window_cycles;
            SAMPLE:    return SAMPLE_CYCLES;
            default:   return RESET_CYCLES;
        endcase
    endfunction

    function automatic state_t following(state_t state);
        case (state)
            WAKE:      return ACQUIRE;
            ACQUIRE:   return INTEGRATE;
            INTEGRATE: return SAMPLE;
            SAMPLE:    return RESET;
            default:   return ACQUIRE;
        endcase
    endfunction

    function automatic state_t current_state();
        if (pd)
            return POWER_DOWN;
        return model_state;
    endfunction

    function automatic int current_offset();
        if (pd)
            return 0;
        return model_offset;
    endfunction

    always @(posedge clk or posedge pd)
        if (pd) begin
            released_edges = 0;
            model_state = WAKE;
            model_offset = 0;
            window_cycles = INTEGRATE_CYCLES;
            cancel_first = 1'b0;
            cancel_second = 1'b0;
            range_first = 1'b0;
            range_second = 1'b0;
            expected_inj = 1'b0;
            expected_range = 1'b0;
        end else begin
            state_t state;
            state_t next_state;
            int next_offset;

            state = model_state;
            next_state = state;
            next_offset = model_offset + 1;
            if (next_offset == state_length(state)) begin
                next_state = following(state);
                next_offset = 0;
            end

            if (state == ACQUIRE && next_state == INTEGRATE) begin
                window_cycles = expected_range ? INTEGRATE_HI_CYCLES : INTEGRATE_CYCLES;
                windows[expected_range]++;
                if (range_second !== expected_range)
                    stale_sync_windows++;
            end

            if (released_edges >= SYNC_EDGES) begin
                if (gates_closed(state) && gates_closed(next_state)) begin
                    expected_inj = cancel_second;
                    expected_range = range_second;
                end
                cancel_second = cancel_first;
                cancel_first = cancel_en;
                range_second = range_first;
                range_first = range;
            end

            model_state = next_state;
            model_offset = next_offset;
            released_edges++;
        end

    // comparison
    task automatic compare(string name, logic expected, logic got);
        state_t state;

        state = current_state();
        if (got !== expected) begin
            failures++;
            $display("mismatch at %t in %s: %s expected %b, got %b",
                     $realtime, state.name(), name, expected, got);
        end
    endtask

    always @(negedge clk) begin
        state_t state;

        state = current_state();
        compare("main_rst", state != INTEGRATE && state != SAMPLE, main_rst);
        compare("rep_rst", gates_closed(state), rep_rst);
        compare("inj_en", expected_inj, inj_en);
        compare("ready", state == SAMPLE, ready);
        compare("range_hi", expected_range, range_hi);
        checks++;
    end

    // stimulus helpers
    // Every change lands at least 0.1 us away from both clock edges, so neither the model nor
    // the comparison races the stimulus.
    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic clear_of_edges();
        #(200 + random_below(PERIOD / 2 - 400));
    endtask

    task automatic inside_next_cycle();
        @(posedge clk);
        clear_of_edges();
        if (random_below(2) == 1)
            #(PERIOD / 2);
    endtask

    task automatic later_this_cycle();
        @(negedge clk);
        clear_of_edges();
    endtask

    task automatic reach(state_t state, int offset);
        while (current_state() != state || current_offset() != offset)
            inside_next_cycle();
    endtask

    task automatic reach_last(state_t state);
        while (current_state() != state || current_offset() != state_length(state) - 1)
            inside_next_cycle();
    endtask

    task automatic toggle_cancel();
        cancel_hits[current_state()]++;
        cancel_en = ~cancel_en;
    endtask

    task automatic toggle_range();
        range_hits[current_state()]++;
        range = ~range;
    endtask

    task automatic power_down(int cycles);
        pd_hits[current_state()]++;
        pd = 1'b1;

        if (cycles > 0) begin
            inside_next_cycle();
            toggle_cancel();
            if (cycles > 1)
                toggle_range();
            repeat (cycles - 1)
                inside_next_cycle();
            @(posedge clk);
            clear_of_edges();
        end else begin
            #(50 + random_below(50));
        end

        pd = 1'b0;
    endtask

    // background cancel_en and range changes
    initial
        forever begin
            repeat (1 + random_below(150))
                @(posedge clk);
            inside_next_cycle();
            toggle_cancel();
        end

    initial
        forever begin
            repeat (1 + random_below(100))
                @(posedge clk);
            inside_next_cycle();
            if (range_background)
                toggle_range();
        end

    // test sequence
    state_t closing_states[5] = '{SAMPLE, RESET, RESET, ACQUIRE, ACQUIRE};
    int closing_offsets[5] = '{0, 0, 1, 0, 1};

    initial begin
        state_t state;

        $timeformat(-6, 3, " us", 12);

        // cold start
        // pd rises after time zero so that the synchroniser and the sequencer see an edge.
        #1 pd = 1'b1;
        repeat (5)
            inside_next_cycle();
        toggle_cancel();
        @(posedge clk);
        clear_of_edges();
        pd = 1'b0;

        // wake and back-to-back windows
        later_this_cycle();
        toggle_cancel();
        reach(WAKE, 1);
        toggle_cancel();
        reach(WAKE, WAKE_EDGES - 4);
        toggle_cancel();
        reach(WAKE, WAKE_EDGES - 3);
        toggle_cancel();
        for (int frame = 0; frame < 3; frame++) begin
            reach(ACQUIRE, frame % ACQUIRE_CYCLES);
            toggle_cancel();
            reach(INTEGRATE, random_below(state_length(INTEGRATE)));
            toggle_cancel();
            reach(SAMPLE, 0);
            toggle_cancel();
            reach(RESET, frame % RESET_CYCLES);
            toggle_cancel();
        end

        // power-down in every state
        reach(INTEGRATE, 236 % state_length(INTEGRATE));
        power_down(2);
        later_this_cycle();
        power_down(0);
        reach(WAKE, 1);
        power_down(0);
        reach(WAKE, SYNC_EDGES);
        power_down(2);
        reach(WAKE, SYNC_EDGES + WAKE_CYCLES / 2);
        power_down(1);
        reach(WAKE, WAKE_EDGES - 1);
        power_down(3);
        reach(ACQUIRE, 0);
        power_down(2);
        reach(ACQUIRE, 1);
        power_down(1);
        reach(INTEGRATE, 0);
        power_down(4);
        reach_last(INTEGRATE);
        power_down(0);
        reach(SAMPLE, 0);
        power_down(3);
        reach(RESET, 0);
        power_down(1);
        reach(RESET, RESET_CYCLES - 1);
        power_down(5);

        // range changes around the range flop's last loading edges
        // The background changes stop here, so each window shows one directed change. A change
        // from the sample cycle to the last closed cycle reaches the synchroniser's end after the
        // range flop's last loading edge but before the acquire edge. The change in the window
        // after each pass makes the next pass change range the other way.
        range_background = 1'b0;
        repeat (2) begin
            reach_last(INTEGRATE);
            toggle_range();
            for (int target = 0; target < 5; target++) begin
                reach(INTEGRATE, 0);
                reach(closing_states[target], closing_offsets[target]);
                toggle_range();
            end
            reach(INTEGRATE, 1);
            toggle_range();
        end

        // the same around the wake's last loading edge, and at the release itself
        for (int offset = 0; offset < WAKE_EDGES; offset++) begin
            reach(INTEGRATE, 0);
            power_down(1);
            if (offset == 0)
                later_this_cycle();
            else
                reach(WAKE, offset);
            toggle_range();
            reach(INTEGRATE, 0);
        end

        // power-down in a window of the second range
        if (range == 1'b0) begin
            reach(ACQUIRE, 0);
            toggle_range();
        end
        reach(INTEGRATE, 0);
        reach(ACQUIRE, 0);
        reach(INTEGRATE, INTEGRATE_HI_CYCLES / 2);
        power_down(2);
        reach(INTEGRATE, 0);
        range_background = 1'b1;

        // long run to the end
        repeat (3 * (ACQUIRE_CYCLES + INTEGRATE_CYCLES + SAMPLE_CYCLES + RESET_CYCLES) + 100)
            @(posedge clk);
        @(negedge clk);
        #1;

        // stimulus coverage
        // A state that the stimulus missed counts as a failure, because the comparison alone
        // cannot tell a quiet design from an idle testbench.
        for (int index = POWER_DOWN; index <= RESET; index++) begin
            state = state_t'(index);
            $display("%-10s pd asserted %0d times, cancel_en changed %0d times, range changed %0d times",
                     state.name(), pd_hits[index], cancel_hits[index], range_hits[index]);
            if (index != POWER_DOWN && pd_hits[index] == 0) begin
                failures++;
                $display("stimulus never asserted pd in %s", state.name());
            end
            if (cancel_hits[index] == 0) begin
                failures++;
                $display("stimulus never changed cancel_en in %s", state.name());
            end
            if (range_hits[index] == 0) begin
                failures++;
                $display("stimulus never changed range in %s", state.name());
            end
        end

        // A window whose range differs from the synchroniser's at the acquire edge is the one
        // that a count taken from the synchroniser would get wrong.
        $display("windows: %0d in the first range, %0d in the second, %0d with the synchroniser changed",
                 windows[0], windows[1], stale_sync_windows);
        if (windows[0] == 0 || windows[1] == 0) begin
            failures++;
            $display("stimulus never ran a window in each range");
        end
        if (stale_sync_windows == 0) begin
            failures++;
            $display("stimulus never changed range between the last loading edge and the acquire edge");
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // watchdog
    initial begin
        #(40000 * PERIOD);
        $fatal(1, "stimulus did not finish within 40000 cycles");
    end

endmodule
