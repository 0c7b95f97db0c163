// Goalder controller: synchronises EN and RANGE and holds READY low until the outputs have settled.
module gd_ctrl #(
  parameter int SETTLE_CYCLES = 96  // 1.92 us at 50 MHz
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic EN,
  input  logic RANGE,
  output logic en_a,
  output logic range_a,
  output logic READY
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

  // SYNCHRONISERS
  logic [1:0] en_sync;
  logic [1:0] range_sync;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_sync    <= 2'b00;
      range_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], EN};
      range_sync <= {range_sync[0], RANGE};
    end
  end

  // ANALOG CONTROLS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_a    <= 1'b0;
      range_a <= 1'b0;
    end else begin
      en_a    <= en_sync[1];
      range_a <= range_sync[1];
    end
  end

  // SETTLING COUNT
  // Any change of the synchronised controls restarts the count on the edge that moves the
  // analog controls, so the count always runs from the last change the circuit saw.
  logic                  change;
  logic [COUNT_BITS-1:0] count;

  assign change = (en_sync[1] != en_a) || (range_sync[1] != range_a);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      count <= '0;
      READY <= 1'b0;
    end else if (change || !en_sync[1]) begin
      count <= '0;
      READY <= 1'b0;
    end else if (count != COUNT_BITS'(SETTLE_CYCLES)) begin
      count <= count + 1'b1;
      READY <= 1'b0;
    end else begin
      READY <= 1'b1;
    end
  end

endmodule
