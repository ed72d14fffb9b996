// ----------------------------------------------------------------------------
// wake_seq_reset_tb.sv  sequencer reset from random flop states
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

// ============================================================================
// deposits
// ============================================================================
// The RTL's registers take a plain hierarchical assignment. The gate
// netlist's flops keep their state in the kit's UDP, which no assignment
// reaches, so each flop is loaded through its own pins instead: D and RESET_B
// are forced and CLK is pulsed, then all three are released.
`define DEPOSIT_RTL(inst) \
    inst.sync      = random_word(); \
    inst.count     = random_word(); \
    inst.enable    = random_word(); \
    inst.reset_int = random_word(); \
    inst.valid     = random_word();

`define LOAD_FLOP(flop) \
    case (pick(0, 2)) \
        0:       force gates.flop.delayed_D = 1'b0; \
        1:       force gates.flop.delayed_D = 1'b1; \
        default: force gates.flop.delayed_D = 1'bx; \
    endcase \
    force gates.flop.delayed_RESET_B = 1'b1; \
    force gates.flop.delayed_CLK     = 1'b0;

`define CLOCK_FLOP(flop) \
    force gates.flop.delayed_CLK = 1'b1;

`define RELEASE_FLOP(flop) \
    release gates.flop.delayed_D; \
    release gates.flop.delayed_RESET_B; \
    release gates.flop.delayed_CLK;

module wake_seq_reset_tb;

    localparam int  SEEDS  = 300;
    localparam real HALF   = 97.7;
    localparam int  LENGTH = 2 + 16 + 16;
    localparam int  SHOWN  = 10;

    logic clk, pd;
    int   seed, first_seed, unknown, samples, seen_rtl, seen_gates;

    wire [3:0] rtl_out, short_out, gate_out;

    wake_seq                                 rtl   (.clk, .pd, .clk_run(rtl_out[3]), .enable(rtl_out[2]),
                                                    .reset_int(rtl_out[1]), .valid(rtl_out[0]));
    wake_seq       #(.N_RST(3), .N_RUN(5))   short (.clk, .pd, .clk_run(short_out[3]), .enable(short_out[2]),
                                                    .reset_int(short_out[1]), .valid(short_out[0]));
    wake_seq_gates                           gates (.clk, .pd, .clk_run(gate_out[3]), .enable(gate_out[2]),
                                                    .reset_int(gate_out[1]), .valid(gate_out[0]));

    // ------------------------------------------------------------------------
    // random values
    // ------------------------------------------------------------------------
    function automatic int pick(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic logic random_level();
        case (pick(0, 2))
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic [7:0] random_word();
        logic [7:0] word;
        for (int i = 0; i < 8; i++) word[i] = random_level();
        return word;
    endfunction

    // ------------------------------------------------------------------------
    // unknown outputs
    // ------------------------------------------------------------------------
    function automatic int count_unknown(logic [3:0] outputs);
        int count = 0;
        for (int i = 0; i < 4; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(string where);
        int found;
        found    = count_unknown(rtl_out) + count_unknown(short_out) + count_unknown(gate_out);
        samples += 3;
        if (found > 0 && unknown < SHOWN)
            $display("unknown: seed %0d, %s at %0.2f ns, rtl %b, short %b, gates %b",
                     first_seed, where, $realtime, rtl_out, short_out, gate_out);
        unknown += found;
    endtask

    // ------------------------------------------------------------------------
    // clock
    // ------------------------------------------------------------------------
    // A running CLK toggles every half period; a held one keeps its level,
    // which may be unknown before reset.
    bit running;

    task automatic half_cycles(int count);
        repeat (count) #(HALF) if (running) clk = ~clk;
    endtask

    // ------------------------------------------------------------------------
    // runs
    // ------------------------------------------------------------------------
    initial begin
        for (int run = 0; run < SEEDS; run++) begin
            first_seed = 7001 + run;
            seed       = first_seed;

            // PD low or unknown, CLK low, high, unknown or running
            pd = pick(0, 1) ? 1'b0 : 1'bx;
            case (pick(0, 3))
                0:       begin clk = 1'b0; running = 0; end
                1:       begin clk = 1'b1; running = 0; end
                2:       begin clk = 1'bx; running = 0; end
                default: begin clk = 1'b0; running = 1; end
            endcase
            #1;

            // random state in every flop
            `DEPOSIT_RTL(rtl)
            `DEPOSIT_RTL(short)
            `define FLOP(flop) `LOAD_FLOP(flop)
            `include "flops.vh"
            `undef FLOP
            #0.1;
            `define FLOP(flop) `CLOCK_FLOP(flop)
            `include "flops.vh"
            `undef FLOP
            #0.1;
            `define FLOP(flop) `RELEASE_FLOP(flop)
            `include "flops.vh"
            `undef FLOP
            #0.1;
            seen_rtl   += count_unknown(rtl_out) + count_unknown(short_out) > 0;
            seen_gates += count_unknown(gate_out) > 0;
            half_cycles(pick(0, 4));

            // PD asserted, CLK as it was
            #(pick(10, 900) / 10.0) pd = 1'b1;
            #1 sample("PD asserted");
            half_cycles(pick(1, 4));
            sample("PD held");

            // release with a known clock, then the whole sequence
            clk     = pick(0, 1);
            running = 1;
            half_cycles(2);
            #(pick(10, 900) / 10.0) pd = 1'b0;
            for (int i = 0; i < 2 * LENGTH + 6; i++) begin
                half_cycles(1);
                #1 sample("after release");
            end
        end

        // Deposits that never reach an output mean the test checked nothing.
        if (seen_rtl == 0 || seen_gates == 0) begin
            $display("error: deposits left every output known (rtl %0d, gates %0d seeds)", seen_rtl, seen_gates);
            $fatal(1);
        end

        $display("samples %0d, seeds with unknown outputs before reset: rtl %0d, gates %0d",
                 samples, seen_rtl, seen_gates);
        $display("x_after_reset = %0d", unknown);
        $finish;
    end

endmodule
