// ----------------------------------------------------------------------------
// wake_seq_tb.sv  wake-up sequencer against its reference model
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

// ============================================================================
// one sequencer, its model and its stimulus
// ============================================================================
module wake_seq_check #(parameter int N_RST = 16, parameter int N_RUN = 16, parameter int SEED = 1);

    localparam int  LENGTH = 2 + N_RST + N_RUN;
    localparam real HALF   = 97.7;
    localparam int  SHOWN  = 4;

    typedef enum int {OFF, SYNCHRONISER, ENABLE_WAIT, RESET_COUNT, RUN_COUNT, VALID} state_t;

    logic clk, pd;
    wire  clk_run, enable, reset_int, valid;

    int failures, checks, seed;
    bit done;

    wake_seq #(.N_RST(N_RST), .N_RUN(N_RUN)) dut (.*);

    // ------------------------------------------------------------------------
    // reference model
    // ------------------------------------------------------------------------
    // The model counts edges of the gated clock since PD fell. The first edge
    // after a release is always a rise, and PD falling while CLK is high is
    // that rise.
    int   rises, falls;
    logic gated;

    always @(clk or pd)
        if (pd !== 1'b0) begin
            rises = 0;
            falls = 0;
            gated = 1'b0;
        end else if (clk === 1'b1 && !gated) begin
            rises++;
            gated = 1'b1;
        end else if (clk === 1'b0 && gated) begin
            falls++;
            gated = 1'b0;
        end

    function automatic logic [3:0] expected();
        if (pd) return 4'b0010;
        return {clk === 1'b1, falls >= 2, falls < 2 + N_RST, falls >= LENGTH};
    endfunction

    function automatic state_t state();
        if (pd)                 return OFF;
        if (rises < 2)          return SYNCHRONISER;
        if (falls < 2)          return ENABLE_WAIT;
        if (falls < 2 + N_RST)  return RESET_COUNT;
        if (falls < LENGTH)     return RUN_COUNT;
        return VALID;
    endfunction

    // ------------------------------------------------------------------------
    // check points
    // ------------------------------------------------------------------------
    // Every stimulus edge lies on a 0.1 ns grid, so a check 50 ps after each
    // edge sees every stable value of the outputs.
    function automatic string output_name(int i);
        case (i)
            0:       return "clk_run";
            1:       return "enable";
            2:       return "reset_int";
            default: return "valid";
        endcase
    endfunction

    always @(clk or pd) begin : check
        logic [3:0] got, want;
        state_t     now;
        #0.05;
        got  = {clk_run, enable, reset_int, valid};
        want = expected();
        now  = state();
        for (int i = 0; i < 4; i++) begin
            checks++;
            if (got[3 - i] !== want[3 - i]) begin
                failures++;
                if (failures <= SHOWN)
                    $display("mismatch: N_RST %0d N_RUN %0d, %s at %0.2f ns is %b, model %b (%s, fall %0d)",
                             N_RST, N_RUN, output_name(i), $realtime, got[3 - i], want[3 - i], now.name(), falls);
            end
        end
    end

    // ------------------------------------------------------------------------
    // coverage
    // ------------------------------------------------------------------------
    int asserted_in [VALID + 1];
    int released_in [2];
    int pulsed_in   [2];
    int stopped_in  [2];

    // ------------------------------------------------------------------------
    // stimulus primitives
    // ------------------------------------------------------------------------
    // Each primitive starts on a CLK edge and ends on one. PD edges keep 1 ns
    // from CLK edges, so no edge of the two is simultaneous.
    function automatic int pick(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic real pick_ns(real low, real high);
        return low + pick(0, int'((high - low) * 10.0)) / 10.0;
    endfunction

    task automatic tick();
        #(HALF) clk = ~clk;
    endtask

    task automatic ticks(int count);
        repeat (count) tick();
    endtask

    // PD change within the present CLK level
    task automatic set_pd(logic level);
        real offset;
        offset = pick_ns(1.0, HALF - 1.0);
        #(offset);
        if (level && !pd) asserted_in[state()]++;
        if (!level && pd) released_in[clk]++;
        pd = level;
        #(HALF - offset) clk = ~clk;
    endtask

    // PD pulse within the present CLK level, mostly short ones
    task automatic pulse_pd();
        real width, offset;
        width  = pick(0, 1) ? pick_ns(0.1, 2.0) : pick_ns(0.1, HALF - 2.0);
        offset = pick_ns(1.0, HALF - 1.0 - width);
        #(offset);
        asserted_in[state()]++;
        pulsed_in[clk]++;
        pd = 1'b1;
        #(width) pd = 1'b0;
        #(HALF - offset - width) clk = ~clk;
    endtask

    // CLK held at its present level, with PD still or pulsed
    task automatic stop_clock();
        real pause, first, width;
        stopped_in[clk]++;
        pause = pick_ns(HALF, 3000.0);
        if (pick(0, 2) == 0) begin
            #(pause);
        end else begin
            width = pick_ns(0.1, pause - 2.0);
            first = pick_ns(1.0, pause - 1.0 - width);
            #(first);
            if (!pd) asserted_in[state()]++;
            if (pd)  released_in[clk]++;
            pd = ~pd;
            #(width);
            if (!pd) asserted_in[state()]++;
            if (pd)  released_in[clk]++;
            pd = ~pd;
            #(pause - first - width);
        end
        tick();
    endtask

    task automatic power_down();
        if (!pd) set_pd(1'b1);
        ticks(pick(1, 4));
    endtask

    task automatic release_pd();
        if (!pd) power_down();
        set_pd(1'b0);
    endtask

    task automatic run_to(int fall);
        while (!pd && falls < fall) tick();
    endtask

    // ------------------------------------------------------------------------
    // scenarios
    // ------------------------------------------------------------------------
    initial begin : scenarios
        state_t hole;

        seed = SEED;

        // PD rises from unknown at 1 ns
        #1;
        clk = 1'b0;
        pd  = 1'b1;
        ticks(4);

        // whole wake-ups
        repeat (6) begin
            release_pd();
            run_to(LENGTH + 3);
        end

        // PD asserted after every fall of the sequence, in either CLK level
        for (int fall = 0; fall <= LENGTH + 1; fall++)
            for (int level = 0; level < 2; level++) begin
                release_pd();
                run_to(fall);
                if (clk !== level[0]) tick();
                set_pd(1'b1);
                ticks(pick(0, 3));
            end

        // short PD pulses
        repeat (4 * LENGTH) begin
            release_pd();
            run_to(pick(0, LENGTH + 1));
            if (pick(0, 1)) tick();
            pulse_pd();
            run_to(pick(0, 1) ? LENGTH + 2 : pick(0, LENGTH));
        end

        // CLK stopped and restarted
        repeat (4 * LENGTH) begin
            release_pd();
            run_to(pick(0, LENGTH + 1));
            if (pick(0, 1)) tick();
            stop_clock();
            if (!pd) run_to(LENGTH + 2);
        end

        // random mix
        repeat (40 * LENGTH)
            case (pick(0, 5))
                0: tick();
                1: ticks(pick(1, 2 * LENGTH));
                2: set_pd(~pd);
                3: pulse_pd();
                4: stop_clock();
                5: release_pd();
            endcase

        power_down();

        // coverage holes count as failures
        for (int s = SYNCHRONISER; s <= VALID; s++)
            if (asserted_in[s] == 0) begin
                hole = state_t'(s);
                failures++;
                $display("coverage: N_RST %0d N_RUN %0d, PD never asserted in %s", N_RST, N_RUN, hole.name());
            end
        for (int level = 0; level < 2; level++)
            if (released_in[level] == 0 || pulsed_in[level] == 0 || stopped_in[level] == 0) begin
                failures++;
                $display("coverage: N_RST %0d N_RUN %0d, no release, pulse or stop with CLK %0d", N_RST, N_RUN, level);
            end
        if (checks == 0) failures++;

        done = 1'b1;
    end

endmodule

// ============================================================================
// sequencers at several counts
// ============================================================================
module wake_seq_tb;

    wake_seq_check #(.N_RST(9),  .N_RUN(1),  .SEED(107)) counts_9_1   ();
    wake_seq_check #(.N_RST(16), .N_RUN(16), .SEED(101)) counts_16_16 ();
    wake_seq_check #(.N_RST(1),  .N_RUN(1),  .SEED(102)) counts_1_1   ();
    wake_seq_check #(.N_RST(1),  .N_RUN(5),  .SEED(103)) counts_1_5   ();
    wake_seq_check #(.N_RST(5),  .N_RUN(1),  .SEED(104)) counts_5_1   ();
    wake_seq_check #(.N_RST(3),  .N_RUN(3),  .SEED(105)) counts_3_3   ();
    wake_seq_check #(.N_RST(3),  .N_RUN(5),  .SEED(106)) counts_3_5   ();

    // Simulated time bounds the run in case a scenario never ends.
    initial begin
        #50ms;
        $display("error: scenarios unfinished at 50 ms");
        $fatal(1);
    end

    initial begin
        wait (counts_9_1.done && counts_16_16.done && counts_1_1.done && counts_1_5.done &&
              counts_5_1.done && counts_3_3.done && counts_3_5.done);
        #1;
        $display("checks %0d", counts_9_1.checks + counts_16_16.checks + counts_1_1.checks + counts_1_5.checks +
                               counts_5_1.checks + counts_3_3.checks + counts_3_5.checks);
        $display("failures = %0d", counts_9_1.failures + counts_16_16.failures + counts_1_1.failures + counts_1_5.failures +
                                   counts_5_1.failures + counts_3_3.failures + counts_3_5.failures);
        $finish;
    end

endmodule
