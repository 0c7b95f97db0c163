// Reset test of gd_ctrl: every output must be known while RST_N is low, whatever the inputs do.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic CLK;
  logic RST_N;
  logic EN;
  logic RANGE;
  logic [6:0] TRIM;
  logic en_a;
  logic range_a;
  logic [6:0] trim_a;
  logic READY;

  int unknowns = 0;
  int seed = 7;
  bit clock_on = 0;

  gd_ctrl dut (.*);

  // CLOCK, 50 MHz WHEN RUNNING
  initial begin
    CLK = 1'bx;
    wait (clock_on);
    CLK = 1'b0;
    forever begin
      #10 CLK = clock_on ? ~CLK : CLK;
    end
  end

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic check(input string where);
    if (!known(en_a)) begin
      unknowns++;
      $display("unknown en_a (%b) %s, %t", en_a, where, $time);
    end
    if (!known(range_a)) begin
      unknowns++;
      $display("unknown range_a (%b) %s, %t", range_a, where, $time);
    end
    if (!known(READY)) begin
      unknowns++;
      $display("unknown READY (%b) %s, %t", READY, where, $time);
    end
    // The reset code is the middle code, which leaves the network untrimmed.
    if (trim_a !== 7'b1000000) begin
      unknowns++;
      $display("trim_a %b, not the middle code, %s, %t", trim_a, where, $time);
    end
  endtask

  task automatic toggle_inputs(input int steps);
    repeat (steps) begin
      #7 EN = $urandom(seed) % 2;
      #6 RANGE = $urandom(seed) % 2;
      #3 TRIM = $urandom(seed) % 128;
      #4 EN = 1'bx;
      #5 RANGE = 1'bz;
      #2 TRIM = {4'bx10z, 3'($urandom(seed) % 8)};
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // POWER-UP, NO CLOCK
    // Every input starts unknown and RST_N falls from X before any clock edge, so only the
    // asynchronous reset can clear the flip-flops.
    RST_N = 1'bx;
    EN    = 1'bx;
    RANGE = 1'bx;
    TRIM  = 7'bx;
    #1 RST_N = 1'b0;
    #2 check("after RST_N fell, clock unknown");

    // RESET HELD, CLOCK RUNNING, INPUTS UNKNOWN OR TOGGLING
    clock_on = 1;
    #55 check("with the clock running and the inputs unknown");
    toggle_inputs(20);
    check("with the inputs toggling");

    // RESET IN OPERATION
    // Known inputs until READY has risen, then a reset between clock edges
    EN    = 1'b0;
    RANGE = 1'b0;
    TRIM  = 7'd5;
    #3 RST_N = 1'b1;
    #100 EN = 1'b1;
    #2500 RST_N = 1'b0;
    #1 check("1 ns after RST_N fell in operation");
    toggle_inputs(20);
    check("with the inputs toggling after the second reset");

    // CLOCK STOPPED IN RESET
    clock_on = 0;
    EN = 1'bx;
    RANGE = 1'bx;
    TRIM = 7'bx;
    #200 check("with the clock stopped");

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
