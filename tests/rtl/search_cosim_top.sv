`timescale 1ns/1ps

// Top of the search logic for ngspice d_cosim. The Icarus shim sets every input before time
// zero, so a reset held low from the start never shows the flops an edge: a 1 ns pulse at
// power-up stands in for the level-sensitive reset that silicon has.
module search_cosim_top #(
  parameter int START_CODE  = 8,
  parameter int WAIT_CYCLES = 65536
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [3:0] code,
  output logic       done,
  output logic       rst_s,
  output logic       az,
  output logic       stb
);

  logic power_up_n = 1'b1;

  initial begin
    #1 power_up_n = 1'b0;
    #1 power_up_n = 1'b1;
  end

  jiarect_search #(
    .START_CODE (START_CODE),
    .WAIT_CYCLES(WAIT_CYCLES)
  ) search (
    .clk  (clk),
    .rst_n(rst_n & power_up_n),
    .cmp  (cmp),
    .code (code),
    .done (done),
    .rst_s(rst_s),
    .az   (az),
    .stb  (stb)
  );

endmodule
