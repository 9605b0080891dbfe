// pucram_cal behind one input and one output vector, for ngspice's d_cosim (Icarus). The bench
// lists the bits of each vector from the most significant down, in the order of these concatenations.
`timescale 1ns / 1ps

module pucram_cal_cosim (
  input  logic [11:0] in,
  output logic [21:0] out
);

  logic       clk, rst_n, tm_en;
  logic [3:0] sa_q;
  logic [4:0] tm_code, code0, code1, code2, code3;
  logic       cal, cal_done;

  assign {clk, rst_n, sa_q, tm_en, tm_code} = in;
  assign out = {code0, code1, code2, code3, cal, cal_done};

  pucram_cal controller (.*);

endmodule
