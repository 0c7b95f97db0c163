// Goalder model run with the stimulus of the model bench's whole-circuit deck.
`timescale 1ns / 1ps

module model_tb;

  logic       EN = 1'b0;
  logic       RANGE = 1'b0;
  logic [6:0] TRIM;
  real        IOUT1, IOUT2, IOUT3, IOUT4;

  goalder_model dut (.EN, .RANGE, .TRIM, .IOUT1, .IOUT2, .IOUT3, .IOUT4);

  // STIMULUS
  // The code and the code of the trim step come from +trim_code and +trim_to, as the deck's.
  int code, step_to;

  initial begin
    if (!$value$plusargs("trim_code=%d", code)) code = 64;
    if (!$value$plusargs("trim_to=%d", step_to)) step_to = 0;
    if (code < 0 || code > 127 || step_to < 0 || step_to > 127)
      $fatal(1, "model_tb: trim codes %0d and %0d outside 0 to 127", code, step_to);
    TRIM = code;
    #100 EN = 1'b1;
    #3900 RANGE = 1'b1;
    #4000 RANGE = 1'b0;
    #4000 TRIM = step_to;
  end

  // SETTLED WINDOWS AND THE LAST TIME OUTSIDE 1%
  real sum_hi [1:4], sum_lo [1:4], sum_trim [1:4];
  real final_hi [1:4], final_lo [1:4], final_trim [1:4];

  function automatic bit outside(input real value, input real target);
    return value > 1.01 * target || value < 0.99 * target;
  endfunction

  initial begin
    for (int k = 1; k <= 4; k++) begin
      sum_hi[k] = 0.0;
      sum_lo[k] = 0.0;
      sum_trim[k] = 0.0;
    end

    #3500;
    repeat (500) begin
      #1 sum_hi[1] += IOUT1; sum_hi[2] += IOUT2; sum_hi[3] += IOUT3; sum_hi[4] += IOUT4;
    end
    #3500;
    repeat (500) begin
      #1 sum_lo[1] += IOUT1; sum_lo[2] += IOUT2; sum_lo[3] += IOUT3; sum_lo[4] += IOUT4;
    end
    #7500;
    repeat (500) begin
      #1 sum_trim[1] += IOUT1; sum_trim[2] += IOUT2; sum_trim[3] += IOUT3; sum_trim[4] += IOUT4;
    end
    for (int k = 1; k <= 4; k++) begin
      final_hi[k] = sum_hi[k] / 500;
      final_lo[k] = sum_lo[k] / 500;
      final_trim[k] = sum_trim[k] / 500;
      $display("hi_%0d %.9e", k, final_hi[k]);
      $display("lo_%0d %.9e", k, final_lo[k]);
      $display("trim_%0d %.9e", k, final_trim[k]);
    end
  end

  // Settling is judged on a second pass over recorded samples once the settled values are known.
  real trace [1:4][1:16000];
  initial begin
    for (int t = 1; t <= 16000; t++) begin
      #1;
      trace[1][t] = IOUT1; trace[2][t] = IOUT2; trace[3][t] = IOUT3; trace[4][t] = IOUT4;
    end
    begin
      int last_en, last_down, last_up, last_trim;
      last_en = 0;
      last_down = 4000;
      last_up = 8000;
      last_trim = 12000;
      for (int t = 1; t <= 16000; t++)
        for (int k = 1; k <= 4; k++) begin
          if (t < 4000 && outside(trace[k][t], final_hi[k])) last_en = t;
          if (t >= 4000 && t < 8000 && outside(trace[k][t], final_lo[k])) last_down = t;
          if (t >= 8000 && t < 12000 && outside(trace[k][t], final_hi[k])) last_up = t;
          if (t >= 12000 && outside(trace[k][t], final_trim[k])) last_trim = t;
        end
      $display("settle_en_s %.9e", (last_en - 100) * 1e-9);
      $display("settle_down_s %.9e", (last_down - 4000) * 1e-9);
      $display("settle_up_s %.9e", (last_up - 8000) * 1e-9);
      $display("settle_trim_s %.9e", (last_trim - 12000) * 1e-9);
    end
    $finish;
  end

endmodule
