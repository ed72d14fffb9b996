// ----------------------------------------------------------------------------
// wake_seq_commented.sv  sequencer header whose run count is commented out
// ----------------------------------------------------------------------------
module wake_seq #(parameter int N_RST = 16 /* , parameter int N_RUN = 16 */) (
    input  logic clk, pd,
    output logic clk_run, enable, reset_int, valid);
endmodule
