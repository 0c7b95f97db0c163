// Two gd_ctrl instances, one for each range of the dc bench, behind one vector port each way for d_cosim.
`timescale 1ns / 1ps

module gd_ctrl_cosim (
  input  logic [5:0] pins,      // CLK, RST_N, EN_HI, RANGE_HI, EN_LO, RANGE_LO
  output logic [5:0] controls   // en_a_hi, range_a_hi, READY_HI, en_a_lo, range_a_lo, READY_LO
);

  logic clock, reset_n;
  logic enable_hi, range_hi, enable_lo, range_lo;
  logic en_a_hi, range_a_hi, ready_hi, en_a_lo, range_a_lo, ready_lo;

  // d_cosim lists a vector's bits from the most significant down
  assign {clock, reset_n, enable_hi, range_hi, enable_lo, range_lo} = pins;
  assign controls = {en_a_hi, range_a_hi, ready_hi, en_a_lo, range_a_lo, ready_lo};

  gd_ctrl high (
    .CLK(clock), .RST_N(reset_n), .EN(enable_hi), .RANGE(range_hi),
    .en_a(en_a_hi), .range_a(range_a_hi), .READY(ready_hi)
  );

  gd_ctrl low (
    .CLK(clock), .RST_N(reset_n), .EN(enable_lo), .RANGE(range_lo),
    .en_a(en_a_lo), .range_a(range_a_lo), .READY(ready_lo)
  );

endmodule
