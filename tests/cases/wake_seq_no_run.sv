// ----------------------------------------------------------------------------
// wake_seq_no_run.sv  sequencer header without its run count
// ----------------------------------------------------------------------------
// VALID rises on the falling CLK edge of cycle 2 + N_RST + N_RUN.
module wake_seq #(parameter int N_RST = 16) (
    input  logic clk, pd,
    output logic clk_run, enable, reset_int, valid);
endmodule
