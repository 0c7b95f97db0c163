// Goalder real-number model: four sink currents from the block parameters of one corner.
`timescale 1ns / 1ps

module goalder_model #(
  parameter real STEP_NS = 1.0  // update interval of the settling responses
) (
  input  logic       EN,
  input  logic       RANGE,
  input  logic [6:0] TRIM = 7'd64,  // middle code where left unconnected
  output real        IOUT1,
  output real        IOUT2,
  output real        IOUT3,
  output real        IOUT4
);

  // PARAMETERS OF THE CORNER
  real vref;                    // reference at VREF, V
  real rt_hi, rt_lo;            // network transresistance at the middle code, ohm
  real rout_hi, rout_lo;        // network output resistance with VC held, middle code, ohm
  real rt_hi_0, rt_lo_0, rout_hi_0, rout_lo_0;          // the same at code 0
  real rt_hi_127, rt_lo_127, rout_hi_127, rout_lo_127;  // and at code 127
  real fvf_err_hi, fvf_err_lo;  // buffer error VC - VREF under each range's load, V
  real ea_gain;                 // amplifier DC gain
  real ea_error;                // amplifier input error INP - INN at its own output level, V
  real ea_out;                  // that output level, V
  real g_hi, g_lo;              // pass gate voltage for each range's current, V
  real copy_hi, copy_lo;        // ICOPY over the pass current
  real share_hi [1:4];          // each output over one copy unit (ICOPY / 2)
  real share_lo [1:4];
  real tau_en, tau_range, tau_trim;  // first-order time constants, s

  string parameter_file;
  int    loaded;

  task automatic take(input bit [8*16-1:0] name, input real value);
    case (name)
      "vref_v":          vref = value;
      "rt_hi_ohm":       rt_hi = value;
      "rt_lo_ohm":       rt_lo = value;
      "rout_hi_ohm":     rout_hi = value;
      "rout_lo_ohm":     rout_lo = value;
      "rt_hi_0_ohm":     rt_hi_0 = value;
      "rt_lo_0_ohm":     rt_lo_0 = value;
      "rout_hi_0_ohm":   rout_hi_0 = value;
      "rout_lo_0_ohm":   rout_lo_0 = value;
      "rt_hi_127_ohm":   rt_hi_127 = value;
      "rt_lo_127_ohm":   rt_lo_127 = value;
      "rout_hi_127_ohm": rout_hi_127 = value;
      "rout_lo_127_ohm": rout_lo_127 = value;
      "fvf_err_hi_v":    fvf_err_hi = value;
      "fvf_err_lo_v":    fvf_err_lo = value;
      "ea_gain":         ea_gain = value;
      "ea_error_v":      ea_error = value;
      "ea_out_v":        ea_out = value;
      "g_hi_v":          g_hi = value;
      "g_lo_v":          g_lo = value;
      "copy_hi":         copy_hi = value;
      "copy_lo":         copy_lo = value;
      "share_hi_1":      share_hi[1] = value;
      "share_hi_2":      share_hi[2] = value;
      "share_hi_3":      share_hi[3] = value;
      "share_hi_4":      share_hi[4] = value;
      "share_lo_1":      share_lo[1] = value;
      "share_lo_2":      share_lo[2] = value;
      "share_lo_3":      share_lo[3] = value;
      "share_lo_4":      share_lo[4] = value;
      "tau_en_s":        tau_en = value;
      "tau_range_s":     tau_range = value;
      "tau_trim_s":      tau_trim = value;
      default:           $fatal(1, "goalder_model: unknown parameter %0s in %0s", name, parameter_file);
    endcase
    loaded++;
  endtask

  // One "name value" pair a line; lines starting with # are comments.
  initial begin
    int    fd;
    int    line_count;
    string line;
    bit [8*16-1:0] name;  // a parameter's name, right-aligned as Verilog string literals are
    real   value;
    string rest;          // anything after the number, such as a unit suffix that %f leaves

    if (!$value$plusargs("goalder_params=%s", parameter_file))
      parameter_file = "goalder_model.params";
    fd = $fopen(parameter_file, "r");
    if (fd == 0) $fatal(1, "goalder_model: cannot open %0s", parameter_file);
    loaded = 0;
    line_count = 0;
    while ($fgets(line, fd)) begin
      line_count++;
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
        $fatal(1, "goalder_model: %0s line %0d is not a name and a number", parameter_file, line_count);
      take(name, value);
    end
    $fclose(fd);
    if (loaded != 33) $fatal(1, "goalder_model: %0s holds %0d of 33 parameters", parameter_file, loaded);
  end

  // NETWORK AT THE CODE
  // R_T is affine in the shunt's conductance G = 0.6 + code / 160 per R_u, and G is binary in
  // the code, so a straight line in the code through codes 0, 64 and 127 is exact but for the
  // switches' on-resistance. R_out is not affine in G, but it carries only the small error term.
  function automatic real along_code(input real at_0, input real at_64, input real at_127, input int code);
    return code <= 64 ? at_0 + (at_64 - at_0) * code / 64.0 : at_64 + (at_127 - at_64) * (code - 64) / 63.0;
  endfunction

  function automatic real transresistance(input logic low, input int code);
    return low ? along_code(rt_lo_0, rt_lo, rt_lo_127, code) : along_code(rt_hi_0, rt_hi, rt_hi_127, code);
  endfunction

  function automatic real output_resistance(input logic low, input int code);
    return low ? along_code(rout_lo_0, rout_lo, rout_lo_127, code) : along_code(rout_hi_0, rout_hi, rout_hi_127, code);
  endfunction

  // STATIC TRANSFER
  // The amplifier holds the sensed node at VC plus its input error, which moves by the
  // change of its output level over its gain. The network turns VC into current through R_T
  // and the error through its output resistance.
  function automatic real pass_current(input logic low, input int code);
    real vc, error;
    vc = vref + (low ? fvf_err_lo : fvf_err_hi);
    error = ea_error + ((low ? g_lo : g_hi) - ea_out) / ea_gain;
    return vc / transresistance(low, code) + error / output_resistance(low, code);
  endfunction

  function automatic real settled(input logic low, input int code, input int k);
    return (low ? share_lo[k] * copy_lo : share_hi[k] * copy_hi) * pass_current(low, code) / 2.0;
  endfunction

  // SETTLING
  // Each output approaches its settled value as a first-order response. The time constant is
  // the enable one from the rising edge of EN, the range one from a RANGE edge and the trim
  // one from a change of TRIM.
  real current [1:4];
  real tau;

  initial begin
    for (int k = 1; k <= 4; k++) current[k] = 0.0;
    tau = 1.0;
  end

  always @(posedge EN) tau = tau_en;
  always @(RANGE) if (EN) tau = tau_range;
  always @(TRIM) if (EN) tau = tau_trim;

  always begin
    #(STEP_NS);
    if (EN === 1'b1 && $isunknown(TRIM)) $fatal(1, "goalder_model: TRIM is %b while enabled", TRIM);
    for (int k = 1; k <= 4; k++) begin
      if (EN !== 1'b1) current[k] = 0.0;
      else current[k] = settled(RANGE, TRIM, k) + (current[k] - settled(RANGE, TRIM, k)) * $exp(-STEP_NS * 1e-9 / tau);
    end
  end

  assign IOUT1 = current[1];
  assign IOUT2 = current[2];
  assign IOUT3 = current[3];
  assign IOUT4 = current[4];

endmodule
