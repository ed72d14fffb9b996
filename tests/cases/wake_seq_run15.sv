// ----------------------------------------------------------------------------
// wake_seq_run15.sv  sequencer header with a shorter run count
// ----------------------------------------------------------------------------
module wake_seq #(parameter int N_RST = 16, parameter int N_RUN = 15) (
    input  logic clk, pd,
    output logic clk_run, enable, reset_int, valid);
endmodule
