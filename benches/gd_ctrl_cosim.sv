// Two gd_ctrl instances, one for each Goalder instance of a bench, behind one vector port each way for d_cosim.
`timescale 1ns / 1ps

module gd_ctrl_cosim (
  input  logic [19:0] pins,      // CLK, RST_N, EN_HI, RANGE_HI, TRIM_HI[6:0], EN_LO, RANGE_LO, TRIM_LO[6:0]
  output logic [19:0] controls   // en_a_hi, range_a_hi, trim_a_hi[6:0], READY_HI, then the same for LO
);

  logic       clock, reset_n;
  logic       enable_hi, range_hi, enable_lo, range_lo;
  logic [6:0] trim_hi, trim_lo;
  logic       en_a_hi, range_a_hi, ready_hi, en_a_lo, range_a_lo, ready_lo;
  logic [6:0] trim_a_hi, trim_a_lo;

  // d_cosim lists a vector's bits from the most significant down
  assign {clock, reset_n, enable_hi, range_hi, trim_hi, enable_lo, range_lo, trim_lo} = pins;
  assign controls = {en_a_hi, range_a_hi, trim_a_hi, ready_hi, en_a_lo, range_a_lo, trim_a_lo, ready_lo};

  gd_ctrl high (
    .CLK(clock), .RST_N(reset_n), .EN(enable_hi), .RANGE(range_hi), .TRIM(trim_hi),
    .en_a(en_a_hi), .range_a(range_a_hi), .trim_a(trim_a_hi), .READY(ready_hi)
  );

  gd_ctrl low (
    .CLK(clock), .RST_N(reset_n), .EN(enable_lo), .RANGE(range_lo), .TRIM(trim_lo),
    .en_a(en_a_lo), .range_a(range_a_lo), .trim_a(trim_a_lo), .READY(ready_lo)
  );

endmodule
