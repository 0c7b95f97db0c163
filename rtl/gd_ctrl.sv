// Goalder controller: synchronises EN, RANGE and the trim code and holds READY low until the
// outputs have settled.
module gd_ctrl #(
  parameter int SETTLE_CYCLES = 96,  // 1.92 us at 50 MHz
  parameter int TRIM_BITS = 7
) (
  input  logic                 CLK,
  input  logic                 RST_N,
  input  logic                 EN,
  input  logic                 RANGE,
  input  logic [TRIM_BITS-1:0] TRIM,
  output logic                 en_a,
  output logic                 range_a,
  output logic [TRIM_BITS-1:0] trim_a,
  output logic                 READY
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);
  // The middle code, most significant bit alone, leaves the network untrimmed.
  localparam logic [TRIM_BITS-1:0] TRIM_MIDDLE = TRIM_BITS'(1) << (TRIM_BITS - 1);

  // SYNCHRONISERS
  // The trim code has a third stage, trim_held, which holds the synchronised code of the
  // previous cycle.
  logic [1:0]           en_sync;
  logic [1:0]           range_sync;
  logic [TRIM_BITS-1:0] trim_meta, trim_sync, trim_held;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_sync    <= 2'b00;
      range_sync <= 2'b00;
      trim_meta  <= TRIM_MIDDLE;
      trim_sync  <= TRIM_MIDDLE;
      trim_held  <= TRIM_MIDDLE;
    end else begin
      en_sync    <= {en_sync[0], EN};
      range_sync <= {range_sync[0], RANGE};
      trim_meta  <= TRIM;
      trim_sync  <= trim_meta;
      trim_held  <= trim_sync;
    end
  end

  // TRIM FILTER
  // Bits that move together can land one clock apart in the synchronisers, so the synchronised
  // code may show for one cycle a code that was never applied. A code passes to trim_a only
  // once it has been the same on two successive edges, that is, stable for a whole cycle.
  logic trim_change;

  assign trim_change = (trim_sync == trim_held) && (trim_sync != trim_a);

  // ANALOG CONTROLS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_a    <= 1'b0;
      range_a <= 1'b0;
      trim_a  <= TRIM_MIDDLE;
    end else begin
      en_a    <= en_sync[1];
      range_a <= range_sync[1];
      if (trim_change) trim_a <= trim_sync;
    end
  end

  // SETTLING COUNT
  // Any change of the synchronised controls restarts the count on the edge that moves the
  // analog controls, so the count always runs from the last change the circuit saw.
  logic                  change;
  logic [COUNT_BITS-1:0] count;

  assign change = (en_sync[1] != en_a) || (range_sync[1] != range_a) || trim_change;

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
