`timescale 1ns/1ps

module fesca_seq_tb;

    localparam time PERIOD = 20us;

    // sequence in clk cycles
    localparam int SYNC_EDGES       = 2;
    localparam int WAKE_CYCLES      = 5;
    localparam int ACQUIRE_CYCLES   = 2;
    localparam int INTEGRATE_CYCLES = 500;
    localparam int SAMPLE_CYCLES    = 1;
    localparam int RESET_CYCLES     = 2;
    localparam int FRAME_CYCLES     = ACQUIRE_CYCLES + INTEGRATE_CYCLES + SAMPLE_CYCLES + RESET_CYCLES;
    localparam int WAKE_EDGES       = SYNC_EDGES + WAKE_CYCLES;
    localparam int SAMPLE_START     = ACQUIRE_CYCLES + INTEGRATE_CYCLES;
    localparam int RESET_START      = SAMPLE_START + SAMPLE_CYCLES;

    localparam int SEED = 1007;

    typedef enum int {POWER_DOWN, WAKE, ACQUIRE, INTEGRATE, SAMPLE, RESET} state_t;

    logic clk = 1'b0;
    logic pd;
    logic cancel_en = 1'b0;
    logic sync_first;
    logic rst_n;
    logic main_rst, rep_rst, inj_en, ready;

    int seed = SEED;
    int failures = 0;
    int checks = 0;
    int pd_hits[6];
    int cancel_hits[6];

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

    // reset synchroniser of fesca_ctrl
    always @(posedge clk or posedge pd)
        if (pd)
            {rst_n, sync_first} <= 2'b00;
        else
            {rst_n, sync_first} <= #1 {sync_first, 1'b1};

    // reference model
    // It counts clock edges since pd fell and places each cycle in the frame by arithmetic. The
    // cancel_en path is a two-stage shift, and the injector enable follows its end only on an edge
    // whose cycles before and after both have the gates closed.
    int released_edges = 0;
    logic cancel_first = 1'b0;
    logic cancel_second = 1'b0;
    logic expected_inj = 1'b0;

    function automatic int frame_position(int edges);
        return (edges - WAKE_EDGES) % FRAME_CYCLES;
    endfunction

    function automatic state_t state_at(int edges);
        int position;

        position = frame_position(edges);
        if (edges < WAKE_EDGES)
            return WAKE;
        else if (position < ACQUIRE_CYCLES)
            return ACQUIRE;
        else if (position < SAMPLE_START)
            return INTEGRATE;
        else if (position < RESET_START)
            return SAMPLE;
        else
            return RESET;
    endfunction

    function automatic int offset_at(int edges);
        int position;

        position = frame_position(edges);
        case (state_at(edges))
            WAKE:      return edges;
            ACQUIRE:   return position;
            INTEGRATE: return position - ACQUIRE_CYCLES;
            SAMPLE:    return position - SAMPLE_START;
            default:   return position - RESET_START;
        endcase
    endfunction

    function automatic bit gates_closed(state_t state);
        return state == POWER_DOWN || state == WAKE || state == RESET;
    endfunction

    function automatic state_t current_state();
        if (pd)
            return POWER_DOWN;
        return state_at(released_edges);
    endfunction

    function automatic int current_offset();
        if (pd)
            return 0;
        return offset_at(released_edges);
    endfunction

    always @(posedge clk or posedge pd)
        if (pd) begin
            released_edges = 0;
            cancel_first = 1'b0;
            cancel_second = 1'b0;
            expected_inj = 1'b0;
        end else begin
            if (released_edges >= SYNC_EDGES) begin
                if (gates_closed(state_at(released_edges)) && gates_closed(state_at(released_edges + 1)))
                    expected_inj = cancel_second;
                cancel_second = cancel_first;
                cancel_first = cancel_en;
            end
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

    task automatic toggle_cancel();
        cancel_hits[current_state()]++;
        cancel_en = ~cancel_en;
    endtask

    task automatic power_down(int cycles);
        pd_hits[current_state()]++;
        pd = 1'b1;

        if (cycles > 0) begin
            inside_next_cycle();
            toggle_cancel();
            repeat (cycles - 1)
                inside_next_cycle();
            @(posedge clk);
            clear_of_edges();
        end else begin
            #(50 + random_below(50));
        end

        pd = 1'b0;
    endtask

    // background cancel_en changes
    initial
        forever begin
            repeat (1 + random_below(150))
                @(posedge clk);
            inside_next_cycle();
            toggle_cancel();
        end

    // test sequence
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
            reach(INTEGRATE, random_below(INTEGRATE_CYCLES));
            toggle_cancel();
            reach(SAMPLE, 0);
            toggle_cancel();
            reach(RESET, frame % RESET_CYCLES);
            toggle_cancel();
        end

        // power-down in every state
        reach(INTEGRATE, 236);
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
        reach(INTEGRATE, INTEGRATE_CYCLES - 1);
        power_down(0);
        reach(SAMPLE, 0);
        power_down(3);
        reach(RESET, 0);
        power_down(1);
        reach(RESET, RESET_CYCLES - 1);
        power_down(5);

        // long run to the end
        repeat (3 * FRAME_CYCLES + 100)
            @(posedge clk);
        @(negedge clk);
        #1;

        // stimulus coverage
        // A state that the stimulus missed counts as a failure, because the comparison alone
        // cannot tell a quiet design from an idle testbench.
        for (int index = POWER_DOWN; index <= RESET; index++) begin
            state = state_t'(index);
            $display("%-10s pd asserted %0d times, cancel_en changed %0d times",
                     state.name(), pd_hits[index], cancel_hits[index]);
            if (index != POWER_DOWN && pd_hits[index] == 0) begin
                failures++;
                $display("stimulus never asserted pd in %s", state.name());
            end
            if (cancel_hits[index] == 0) begin
                failures++;
                $display("stimulus never changed cancel_en in %s", state.name());
            end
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
