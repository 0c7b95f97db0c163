// Self-checking bench of gd_ctrl driving the real-number model of Goalder at the 50 MHz clock.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 20.0;           // 50 MHz, the count's worst case
  localparam int SETTLE_CYCLES = 96;       // count of the design
  localparam int FALL_CYCLES = 3;          // two synchroniser stages and the output register
  localparam int TRIM_CYCLES = 4;          // the trim code's third stage adds one
  localparam int READY_BOUND = SETTLE_CYCLES + FALL_CYCLES + 3;
  localparam logic [6:0] MIDDLE = 7'd64;
  localparam int CODES = 4;                // codes that the stimulus settles at
  localparam logic [CODES*7-1:0] CODE_LIST = {7'd127, 7'd96, 7'd64, 7'd0};  // from the last down

  function automatic logic [6:0] CODE(input int c);
    return CODE_LIST[7 * c +: 7];
  endfunction
  localparam real LEARN_NS = 20000.0;
  localparam real TOLERANCE = 0.01;

  logic CLK = 1'b0;
  logic RST_N;
  logic EN;
  logic RANGE;
  logic [6:0] TRIM;
  logic en_a;
  logic range_a;
  logic [6:0] trim_a;
  logic READY;
  real iout [4];

  gd_ctrl dut (.*);

  goalder_model model (
    .EN(en_a), .RANGE(range_a), .TRIM(trim_a),
    .IOUT1(iout[0]), .IOUT2(iout[1]), .IOUT3(iout[2]), .IOUT4(iout[3])
  );

  // REFERENCES HELD IN EACH RANGE AT EACH CODE
  // Their EN rises just after time 0, so that the model sees an enable edge.
  real high [CODES][4];
  real low [CODES][4];
  logic held_enable = 1'b0;

  initial #1 held_enable = 1'b1;

  for (genvar c = 0; c < CODES; c++) begin : held
    real held_high [4], held_low [4];

    goalder_model model_high (
      .EN(held_enable), .RANGE(1'b0), .TRIM(CODE_LIST[7 * c +: 7]),
      .IOUT1(held_high[0]), .IOUT2(held_high[1]), .IOUT3(held_high[2]), .IOUT4(held_high[3])
    );

    goalder_model model_low (
      .EN(held_enable), .RANGE(1'b1), .TRIM(CODE_LIST[7 * c +: 7]),
      .IOUT1(held_low[0]), .IOUT2(held_low[1]), .IOUT3(held_low[2]), .IOUT4(held_low[3])
    );

    always @(held_high[0] or held_high[1] or held_high[2] or held_high[3]
             or held_low[0] or held_low[1] or held_low[2] or held_low[3])
      for (int k = 0; k < 4; k++) begin
        high[c][k] = held_high[k];
        low[c][k] = held_low[k];
      end
  end

  always #(PERIOD / 2) CLK = ~CLK;

  // FAILURE COUNT
  // Each check counts once for every interval over which it fails, and prints its first sample.
  typedef enum int {
    RESET, EN_A_LATENCY, RANGE_A_LATENCY, TRIM_A_LATENCY, TRIM_A_NEVER_APPLIED,
    READY_WHILE_DISABLED, READY_BEFORE_COUNT, READY_AFTER_EN_CHANGE, READY_AFTER_RANGE_CHANGE,
    READY_AFTER_TRIM_CHANGE, READY_LIVENESS, READY_UNSETTLED, CHECKS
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
  // A higher code gives the shunt more conductance and so less current, in both ranges.
  real settled_high [CODES][4];
  real settled_low [CODES][4];
  bit learned = 0;

  initial begin
    real before_high [CODES][4], before_low [CODES][4];
    #(LEARN_NS - 1000.0);
    for (int c = 0; c < CODES; c++)
      for (int k = 0; k < 4; k++) begin
        before_high[c][k] = high[c][k];
        before_low[c][k] = low[c][k];
      end
    #1000.0;
    for (int c = 0; c < CODES; c++)
      for (int k = 0; k < 4; k++) begin
        settled_high[c][k] = high[c][k];
        settled_low[c][k] = low[c][k];
        if (!(low[c][k] > 0.0 && high[c][k] > 2.0 * low[c][k])) begin
          failures++;
          $display("FAIL MODEL_LEVELS: IOUT%0d held at %g A in high range and %g A in low range at code %0d",
                   k + 1, high[c][k], low[c][k], CODE(c));
        end
        if (c > 0 && !(high[c][k] < high[c - 1][k] && low[c][k] < low[c - 1][k])) begin
          failures++;
          $display("FAIL MODEL_TRIM: IOUT%0d does not fall from code %0d to code %0d", k + 1, CODE(c - 1), CODE(c));
        end
        if ($abs(high[c][k] - before_high[c][k]) > 1e-4 * high[c][k] || $abs(low[c][k] - before_low[c][k]) > 1e-4 * low[c][k]) begin
          failures++;
          $display("FAIL MODEL_HELD: IOUT%0d still moves after %0.0f ns at code %0d", k + 1, LEARN_NS, CODE(c));
        end
      end
    learned = 1;
  end

  function automatic int code_index(input logic [6:0] code);
    for (int c = 0; c < CODES; c++)
      if (code === CODE(c)) return c;
    return -1;
  endfunction

  // HISTORY OF THE PINS AND CONTROLS
  // A pin edge "moves" when it leaves the pin at a level other than its control's.
  realtime pin_change = 0.0;        // last edge of RST_N, EN, RANGE or TRIM
  realtime enable_change = 0.0;
  realtime range_change = 0.0;
  realtime trim_change = 0.0;
  realtime control_change = 0.0;    // last move of en_a, range_a or trim_a, or release of reset
  bit enable_moved = 0;
  bit range_moved = 0;
  bit trim_moved = 0;

  always @(RST_N or EN or RANGE or TRIM) pin_change = $realtime;
  always @(en_a or range_a or trim_a or posedge RST_N) control_change = $realtime;

  always @(EN) begin
    enable_change = $realtime;
    enable_moved = EN !== en_a;
  end

  always @(RANGE) begin
    range_change = $realtime;
    range_moved = RANGE !== range_a;
  end

  // A code counts as applied once the pins have held it for a whole clock period, and stays so
  // for six periods after the pins leave it.
  realtime applied_until [128];
  logic [6:0] last_trim = 7'bx;

  initial for (int c = 0; c < 128; c++) applied_until[c] = -1e9;

  always @(TRIM) begin
    if (!$isunknown(last_trim) && $realtime - trim_change >= PERIOD) applied_until[last_trim] = $realtime;
    trim_change = $realtime;
    trim_moved = TRIM !== trim_a;
    last_trim = TRIM;
  end

  function automatic bit applied(input logic [6:0] code);
    if ($isunknown(code)) return 0;
    if (code === TRIM && $realtime - trim_change >= PERIOD) return 1;
    return $realtime - applied_until[code] <= 6 * PERIOD;
  endfunction

  always @(trim_a) begin
    #0;
    expect_true(RST_N !== 1'b1 || applied(trim_a), TRIM_A_NEVER_APPLIED,
                $sformatf("trim_a took %0d, which the pins never held for a clock period", trim_a));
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

  // trim_a must take the code sampled two edges before only where the sample three edges
  // before was the same, and otherwise hold.
  logic [6:0] trim_first, trim_second, trim_third;  // pin samples one, two and three edges back
  logic [6:0] trim_expected;

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      trim_first <= MIDDLE;
      trim_second <= MIDDLE;
      trim_third <= MIDDLE;
      trim_expected <= MIDDLE;
    end else begin
      trim_first <= TRIM;
      trim_second <= trim_first;
      trim_third <= trim_second;
      if (trim_second === trim_third) trim_expected <= trim_second;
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
    expect_true(trim_a === (RST_N ? trim_expected : MIDDLE), TRIM_A_LATENCY,
                $sformatf("trim_a is %0d, the code stable on the samples two and three edges earlier was %0d",
                          trim_a, trim_expected));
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

  function automatic bit in_count(input realtime since, input int fall = FALL_CYCLES);
    return since > fall * PERIOD && since < (fall + SETTLE_CYCLES) * PERIOD;
  endfunction

  task automatic check_sample();
    realtime now = $realtime;
    bit outputs_settled = 1;
    string worst = "";

    expect_true(!(RST_N === 1'b0) || (READY === 1'b0 && en_a === 1'b0 && range_a === 1'b0 && trim_a === MIDDLE),
                RESET, $sformatf("READY %b, en_a %b, range_a %b, trim_a %0d with RST_N low", READY, en_a,
                                 range_a, trim_a));
    expect_true(!(EN === 1'b0 && now - enable_change > FALL_CYCLES * PERIOD) || READY === 1'b0, READY_WHILE_DISABLED,
                $sformatf("READY %b %0.1f ns after EN fell", READY, now - enable_change));
    expect_true(READY !== 1'b1 || now - control_change >= SETTLE_CYCLES * PERIOD, READY_BEFORE_COUNT,
                $sformatf("READY high %0.1f ns after the controls last moved", now - control_change));
    expect_true(!(RST_N === 1'b1 && enable_moved && in_count(now - enable_change)) || READY === 1'b0,
                READY_AFTER_EN_CHANGE, $sformatf("READY high %0.1f ns after EN moved", now - enable_change));
    expect_true(!(RST_N === 1'b1 && range_moved && in_count(now - range_change)) || READY === 1'b0,
                READY_AFTER_RANGE_CHANGE, $sformatf("READY high %0.1f ns after RANGE moved", now - range_change));
    expect_true(!(RST_N === 1'b1 && trim_moved && in_count(now - trim_change, TRIM_CYCLES)) || READY === 1'b0,
                READY_AFTER_TRIM_CHANGE, $sformatf("READY high %0.1f ns after TRIM moved", now - trim_change));
    expect_true(!(RST_N === 1'b1 && EN === 1'b1 && now - pin_change > READY_BOUND * PERIOD) || READY === 1'b1,
                READY_LIVENESS, $sformatf("READY low %0.1f ns after the last pin change", now - pin_change));

    if (READY === 1'b1) begin
      int c = code_index(trim_a);
      if (c < 0) begin
        outputs_settled = 0;
        worst = $sformatf("trim_a at %0d, a code with no settled reference", trim_a);
      end else begin
        for (int k = 0; k < 4; k++) begin
          real target = range_a ? settled_low[c][k] : settled_high[c][k];
          // Written so that a NaN output fails too
          if (!($abs(iout[k] - target) <= TOLERANCE * target)) begin
            outputs_settled = 0;
            worst = $sformatf("IOUT%0d at %g A, settled value %g A in %s range at code %0d", k + 1, iout[k],
                              target, range_a ? "low" : "high", trim_a);
          end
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
    TRIM  = MIDDLE;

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

    // Trim from the middle code to one extreme and the other, every bit moving at once
    TRIM = 7'd127;
    hold(4000, 6.0);
    TRIM = 7'd0;
    hold(4000, 13.0);

    // Bits moving 3 ns apart across a clock edge, up and down, in both ranges
    for (int r = 0; r < 2; r++) begin
      for (int b = 0; b < 7; b++) #3 TRIM[b] = 1'b1;
      hold(4000, 15.0);
      for (int b = 6; b >= 0; b--) #3 TRIM[b] = 1'b0;
      hold(4000);
      RANGE = ~RANGE;
      hold(4000);
    end

    // Bits moving more than a cycle apart apply the code between them
    TRIM[6] = 1'b1;
    #(2.5 * PERIOD) TRIM[5] = 1'b1;
    hold(4000);

    // Codes changed faster than the count, then while disabled, then reset in mid-count
    repeat (4) begin
      TRIM = 7'd127;
      #(30 * PERIOD + 7);
      TRIM = 7'd0;
      #(30 * PERIOD + 7);
    end
    hold(4000);
    EN = 1'b0;
    hold(1000);
    TRIM = 7'd127;
    hold(1000, 8.0);
    EN = 1'b1;
    hold(4000);
    TRIM = 7'd96;
    hold(1000, 11.0);
    RST_N = 1'b0;
    TRIM = MIDDLE;
    hold(200, 4.0);
    RST_N = 1'b1;
    hold(4000);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
