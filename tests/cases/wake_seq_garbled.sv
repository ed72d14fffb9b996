// ----------------------------------------------------------------------------
// wake_seq_garbled.sv  sequencer header with a garbled run count
// ----------------------------------------------------------------------------
module wake_seq #(parameter int N_RST = 16, parameter int N_RUN = 1x6) (
    input  logic clk, pd,
    output logic clk_run, enable, reset_int, valid);
endmodule
