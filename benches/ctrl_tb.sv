// Self-checking bench of gd_ctrl driving the real-number model of Goalder at the 50 MHz clock.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 20.0;           // 50 MHz, the count's worst case
  localparam int SETTLE_CYCLES = 96;       // count of the design
  localparam int FALL_CYCLES = 3;          // two synchroniser stages and the output register
  localparam int READY_BOUND = SETTLE_CYCLES + FALL_CYCLES + 3;
  localparam real LEARN_NS = 20000.0;
  localparam real TOLERANCE = 0.01;

  logic CLK = 1'b0;
  logic RST_N;
  logic EN;
  logic RANGE;
  logic en_a;
  logic range_a;
  logic READY;
  real iout [4];

  gd_ctrl dut (.*);

  goalder_model model (
    .EN(en_a), .RANGE(range_a),
    .IOUT1(iout[0]), .IOUT2(iout[1]), .IOUT3(iout[2]), .IOUT4(iout[3])
  );

  // REFERENCES HELD IN EACH RANGE
  // Their EN rises just after time 0, so that the model sees an enable edge.
  real high [4];
  real low [4];
  logic held_enable = 1'b0;

  initial #1 held_enable = 1'b1;

  goalder_model held_high (
    .EN(held_enable), .RANGE(1'b0),
    .IOUT1(high[0]), .IOUT2(high[1]), .IOUT3(high[2]), .IOUT4(high[3])
  );

  goalder_model held_low (
    .EN(held_enable), .RANGE(1'b1),
    .IOUT1(low[0]), .IOUT2(low[1]), .IOUT3(low[2]), .IOUT4(low[3])
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // FAILURE COUNT
  // Each check counts once for every interval over which it fails, and prints its first sample.
  typedef enum int {
    RESET, EN_A_LATENCY, RANGE_A_LATENCY, READY_WHILE_DISABLED,
    READY_BEFORE_COUNT, READY_AFTER_EN_CHANGE, READY_AFTER_RANGE_CHANGE, READY_LIVENESS,
    READY_UNSETTLED, CHECKS
  } check_t;

  int failures = 0;
  bit failing [CHECKS];

  task automatic expect_true(input bit condition, input check_t check, input string detail);
    if (!condition && !failing[check]) begin
      failures++;
      $display("FAIL %s at %t: %s", check.name(), $realtime, detail);
    end
    failing[check] = !condition;
  endtask

  // SETTLED VALUES
  real settled_high [4];
  real settled_low [4];
  bit learned = 0;

  initial begin
    real before_high [4], before_low [4];
    #(LEARN_NS - 1000.0);
    for (int k = 0; k < 4; k++) begin
      before_high[k] = high[k];
      before_low[k] = low[k];
    end
    #1000.0;
    for (int k = 0; k < 4; k++) begin
      settled_high[k] = high[k];
      settled_low[k] = low[k];
      if (!(low[k] > 0.0 && high[k] > 2.0 * low[k])) begin
        failures++;
        $display("FAIL MODEL_LEVELS: IOUT%0d held at %g A in high range and %g A in low range", k + 1, high[k], low[k]);
      end
      if ($abs(high[k] - before_high[k]) > 1e-4 * high[k] || $abs(low[k] - before_low[k]) > 1e-4 * low[k]) begin
        failures++;
        $display("FAIL MODEL_HELD: IOUT%0d still moves after %0.0f ns", k + 1, LEARN_NS);
      end
    end
    learned = 1;
  end

  // HISTORY OF THE PINS AND CONTROLS
  // A pin edge "moves" when it leaves the pin at a level other than its control's.
  realtime pin_change = 0.0;        // last edge of RST_N, EN or RANGE
  realtime enable_change = 0.0;
  realtime range_change = 0.0;
  realtime control_change = 0.0;    // last move of en_a or range_a, or release of reset
  bit enable_moved = 0;
  bit range_moved = 0;

  always @(RST_N or EN or RANGE) pin_change = $realtime;
  always @(en_a or range_a or posedge RST_N) control_change = $realtime;

  always @(EN) begin
    enable_change = $realtime;
    enable_moved = EN !== en_a;
  end

  always @(RANGE) begin
    range_change = $realtime;
    range_moved = RANGE !== range_a;
  end

  // The controls must carry each pin's value sampled two clock edges before, as through two
  // synchroniser stages and the output register.
  logic [1:0] enable_pipe, range_pipe;

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      enable_pipe <= 2'b00;
      range_pipe  <= 2'b00;
    end else begin
      enable_pipe <= {enable_pipe[0], EN};
      range_pipe  <= {range_pipe[0], RANGE};
    end
  end

  always @(posedge CLK) begin
    logic enable_expected, range_expected;
    enable_expected = RST_N ? enable_pipe[1] : 1'b0;
    range_expected = RST_N ? range_pipe[1] : 1'b0;
    #1;
    expect_true(en_a === enable_expected, EN_A_LATENCY,
                $sformatf("en_a is %b, EN two edges earlier was %b", en_a, enable_expected));
    expect_true(range_a === range_expected, RANGE_A_LATENCY,
                $sformatf("range_a is %b, RANGE two edges earlier was %b", range_a, range_expected));
  end

  // CHECKS, ONE SAMPLE EVERY NANOSECOND BETWEEN CLOCK EDGES
  // Reset is held until the settled values are learned, so READY high before then fails.
  initial begin
    #0.5;
    forever begin
      #1;
      check_sample();
    end
  end

  function automatic bit in_count(input realtime since);
    return since > FALL_CYCLES * PERIOD && since < (FALL_CYCLES + SETTLE_CYCLES) * PERIOD;
  endfunction

  task automatic check_sample();
    realtime now = $realtime;
    bit outputs_settled = 1;
    string worst = "";

    expect_true(!(RST_N === 1'b0) || (READY === 1'b0 && en_a === 1'b0 && range_a === 1'b0), RESET,
                $sformatf("READY %b, en_a %b, range_a %b with RST_N low", READY, en_a, range_a));
    expect_true(!(EN === 1'b0 && now - enable_change > FALL_CYCLES * PERIOD) || READY === 1'b0, READY_WHILE_DISABLED,
                $sformatf("READY %b %0.1f ns after EN fell", READY, now - enable_change));
    expect_true(READY !== 1'b1 || now - control_change >= SETTLE_CYCLES * PERIOD, READY_BEFORE_COUNT,
                $sformatf("READY high %0.1f ns after the controls last moved", now - control_change));
    expect_true(!(RST_N === 1'b1 && enable_moved && in_count(now - enable_change)) || READY === 1'b0,
                READY_AFTER_EN_CHANGE, $sformatf("READY high %0.1f ns after EN moved", now - enable_change));
    expect_true(!(RST_N === 1'b1 && range_moved && in_count(now - range_change)) || READY === 1'b0,
                READY_AFTER_RANGE_CHANGE, $sformatf("READY high %0.1f ns after RANGE moved", now - range_change));
    expect_true(!(RST_N === 1'b1 && EN === 1'b1 && now - pin_change > READY_BOUND * PERIOD) || READY === 1'b1,
                READY_LIVENESS, $sformatf("READY low %0.1f ns after the last pin change", now - pin_change));

    if (READY === 1'b1) begin
      for (int k = 0; k < 4; k++) begin
        real target = range_a ? settled_low[k] : settled_high[k];
        // Written so that a NaN output fails too
        if (!($abs(iout[k] - target) <= TOLERANCE * target)) begin
          outputs_settled = 0;
          worst = $sformatf("IOUT%0d at %g A, settled value %g A in %s range", k + 1, iout[k], target,
                            range_a ? "low" : "high");
        end
      end
    end
    expect_true(outputs_settled, READY_UNSETTLED, worst);
  endtask

  // STIMULUS
  // Each pin edge comes a set time after a rising clock edge, never on one.
  task automatic hold(input real ns, input real phase = 3.0);
    #(ns);
    @(posedge CLK);
    #(phase);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    RST_N = 1'b0;
    EN    = 1'b0;
    RANGE = 1'b0;

    // Power-up under reset while the references settle, with the pins moving
    hold(3000);
    EN = 1'b1;
    hold(4000, 7.0);
    RANGE = 1'b1;
    hold(4000);
    EN = 1'b0;
    RANGE = 1'b0;
    wait (learned);
    hold(500, 12.0);
    RST_N = 1'b1;
    hold(1000);

    // Enable in high range
    EN = 1'b1;
    hold(4000, 17.0);

    // Range changes, 0 to 1 and 1 to 0
    RANGE = 1'b1;
    hold(4000, 5.0);
    RANGE = 1'b0;
    hold(4000, 2.0);

    // EN glitches shorter than a clock, one between clock edges and one across an edge
    EN = 1'b0;
    #6 EN = 1'b1;
    hold(4000, 16.0);
    EN = 1'b0;
    #8 EN = 1'b1;
    hold(4000);

    // EN low for three clocks
    EN = 1'b0;
    #(3 * PERIOD) EN = 1'b1;
    hold(4000, 9.0);

    // RANGE toggled faster than the count, then a burst of toggles faster than the synchronisers
    repeat (8) begin
      RANGE = ~RANGE;
      #(25 * PERIOD + 3);
    end
    repeat (5) begin
      RANGE = ~RANGE;
      #(1.5 * PERIOD);
    end
    hold(4000);

    // Reset in mid-count
    RANGE = ~RANGE;
    hold(1000, 11.0);
    RST_N = 1'b0;
    hold(200, 4.0);
    RST_N = 1'b1;
    hold(4000);

    // Disabled, then enabled in the other range
    EN = 1'b0;
    hold(2000);
    RANGE = ~RANGE;
    hold(500, 14.0);
    EN = 1'b1;
    hold(4000);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
