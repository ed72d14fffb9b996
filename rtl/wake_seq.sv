// ----------------------------------------------------------------------------
// wake_seq.sv  wake-up sequencer for the modulator
// ----------------------------------------------------------------------------
// The d_cosim shim reports a time reversal, which voids the run, when ngspice
// steps back by more than one tick of the precision after Icarus has moved on.
// A 100 ps precision tolerates the short step rejections near edges, and
// puts the outputs on a 100 ps grid.
`timescale 1ns/100ps

// VALID rises on the falling CLK edge of cycle 2 + N_RST + N_RUN (12 with the
// default counts), where cycle 1 starts at the first rising edge of clk_run
// after PD falls, which is PD falling itself when CLK is high. N_RST covers
// the slowest integrator common mode's six reset cycles by half again.
module wake_seq #(parameter int N_RST = 9, parameter int N_RUN = 1) (
    input  logic clk, pd,
    output logic clk_run, enable, reset_int, valid);

    localparam int WIDTH = $clog2((N_RST > N_RUN ? N_RST : N_RUN) + 1);

    logic [1:0]       sync;
    logic [WIDTH-1:0] count;

    // clock gate, the only load of the CLK pin
    assign clk_run = clk & ~pd;

    // reset synchroniser
    always_ff @(posedge clk_run or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    // sequence on the falling edge
    always_ff @(negedge clk_run or posedge pd)
        if (pd) begin
            enable    <= 1'b0;
            reset_int <= 1'b1;
            valid     <= 1'b0;
            count     <= '0;
        end else if (!enable) begin
            enable <= sync[1];
        end else if (reset_int) begin
            if (count == WIDTH'(N_RST - 1)) begin
                reset_int <= 1'b0;
                count     <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end else if (!valid) begin
            if (count == WIDTH'(N_RUN - 1)) valid <= 1'b1;
            else                            count <= count + 1'b1;
        end

endmodule
