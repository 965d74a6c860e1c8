// Current VGA real-number model

`timescale 1ns / 1ps

// The defaults are typical (tt) figures, so the model runs on its own. benches/model.py overrides
// the array, loop, M1 and trim parameters at each corner from its block simulations.
module vga_model #(
  // output array, each segment's current over M1's (model bench, tt)
  parameter real UNIT_RATIO_0 = 0.999317,
  parameter real UNIT_RATIO_1 = 0.999317,
  parameter real UNIT_RATIO_2 = 1.99851,
  parameter real UNIT_RATIO_3 = 3.99648,

  // M1's share of the input current at DC, against the photodiode shunt (model bench, tt)
  parameter real LOOP_STATIC_ACCURACY = 0.99999616,

  // mid-band gain gm_a1 Rz of the main and of the hold amplifier (model bench, tt)
  parameter real AMPLIFIER_MIDBAND_GAIN = 0.214181,
  parameter real HOLD_MIDBAND_GAIN = 0.384918,

  // photodiode 5 pF and the input wire 20 fF (benches, vga_core)
  parameter real INPUT_CAPACITANCE_F = 5.02e-12,

  // M1 in EKV form, fitted to its drain current against its gate (model bench, tt)
  parameter real M1_SLOPE_FACTOR = 1.48973,
  parameter real M1_SPECIFIC_CURRENT_A = 30.6039e-6,
  parameter real M1_THRESHOLD_V = 0.614940,
  parameter real TEMPERATURE_C = 27.0,
  parameter real REFERENCE_V = 0.3,

  // input-node error at the centre of the trim range, and its step (model bench, tt)
  parameter real PRE_TRIM_OFFSET_V = -0.55472e-3,
  parameter real TRIM_STEP_V = 0.517019e-3,
  parameter real TRIM_CENTRE_CODE = 31.5,
  parameter real ROUNDING_STEP_FRACTION = 0.5,

  // The comparator bench gives the flip error's size (0.043 mV at tt) and not its sign; this sign
  // makes the search keep code 33, as the wake bench's transistors do at tt.
  parameter real COMPARATOR_FLIP_ERROR_V = -0.043e-3,

  // hold amplifier's offset against the main one, the wake bench's close_error_mv at tt
  parameter real HOLD_OFFSET_V = 0.0197e-3,

  // wake: bias core, cascode gate and DAC full scale after pd falls (startup and dac_wake benches, tt)
  parameter real BIAS_SETTLING_S = 0.220e-6,
  parameter real CASCODE_SETTLING_S = 0.494e-6,
  parameter real DAC_SETTLING_S = 0.964e-6,

  // model time step
  parameter real TIME_STEP_S = 5.0e-9
) (
  input  real        photocurrent,    // A, into the input node
  input  logic       pd, cal, crst, rounding,
  input  logic [5:0] trim,
  input  logic [3:0] seg,
  output logic       cmp,             // the comparator output as the controller sees it
  output real        output_current,  // A, delivered to the load
  output real        input_error      // V, v(in) - v(ref)
);

  localparam real PI = 3.141592653589793;
  localparam real BOLTZMANN_OVER_CHARGE_V_PER_K = 8.617333e-5;
  localparam real THERMAL_VOLTAGE_V = BOLTZMANN_OVER_CHARGE_V_PER_K * (TEMPERATURE_C + 273.15);
  localparam real STEP_NS = TIME_STEP_S * 1.0e9;

  real pre_trim_offset;  // V, input-referred; initialised from a parameter, a bench may set it hierarchically

  // state
  real awake_s;              // s since pd fell
  real m1_current;           // A, tracked part of M1's current
  real node_error;           // V, the input node's null as the loop has reached it
  real charge_current;       // A, taken by the input capacitance while the null moves
  real target_error;         // V
  real seen_error;           // V, what the comparator decides on
  real segment_gain;
  real m1_gm;                // S
  real output_gm;            // S
  real closed_loop_pole_hz;
  real settle_fraction;
  real moved_error;

  initial begin
    pre_trim_offset = PRE_TRIM_OFFSET_V;
    awake_s         = 0.0;
    m1_current      = 0.0;
    node_error      = 0.0;
    charge_current  = 0.0;
  end

  // M1 in EKV form, I = Ispec ln^2(1 + exp((Vg - Vt)/(2 n Ut))): gm/I falls from 1/(n Ut) in
  // weak inversion as the inversion coefficient I/Ispec rises
  function automatic real gm_of(input real current);
    real root;
    root = $sqrt((current > 0.0 ? current : 0.0) / M1_SPECIFIC_CURRENT_A);
    if (root < 1.0e-6)
      return current / (M1_SLOPE_FACTOR * THERMAL_VOLTAGE_V);
    return current / (M1_SLOPE_FACTOR * THERMAL_VOLTAGE_V) * (1.0 - $exp(-root)) / root;
  endfunction

  // gate voltage of the diode-connected M1, the inverse of the same form
  function automatic real gate_voltage_of(input real current);
    real root;
    root = $sqrt((current > 1.0e-15 ? current : 1.0e-15) / M1_SPECIFIC_CURRENT_A);
    return M1_THRESHOLD_V + 2.0 * M1_SLOPE_FACTOR * THERMAL_VOLTAGE_V * $ln($exp(root) - 1.0);
  endfunction

  // input node error at a trim code, linear about the centre of the range
  function automatic real trim_error(input logic [5:0] code);
    return pre_trim_offset + TRIM_STEP_V * ($itor(code) - TRIM_CENTRE_CODE);
  endfunction

  // gain: the on segments' ratios
  assign segment_gain = (seg[0] ? UNIT_RATIO_0 : 0.0) + (seg[1] ? UNIT_RATIO_1 : 0.0)
                      + (seg[2] ? UNIT_RATIO_2 : 0.0) + (seg[3] ? UNIT_RATIO_3 : 0.0);

  // loop, one time step
  // The input node is an integrator (C dv/dt = I - I_M1), and the amplifier is flat at its
  // mid-band gain, so the closed loop is one pole at fc = A_mid gm1 / (2 pi C).
  always #(STEP_NS) begin
    if (pd) begin
      // power-down: M1 diode-connected, cascodes off
      awake_s        = 0.0;
      m1_current     = photocurrent;
      node_error     = gate_voltage_of(photocurrent) - REFERENCE_V;
      charge_current = 0.0;
    end else begin
      awake_s = awake_s + TIME_STEP_S;
      if (awake_s < BIAS_SETTLING_S) begin
        // bias starting: M1 still carries the input on its own
        m1_current     = photocurrent;
        charge_current = 0.0;
      end else begin
        target_error = cal ? HOLD_OFFSET_V : trim_error(trim);
        m1_gm = gm_of(m1_current > 1.0e-12 ? m1_current : 1.0e-12);
        closed_loop_pole_hz = (cal ? HOLD_MIDBAND_GAIN : AMPLIFIER_MIDBAND_GAIN) * m1_gm
                            / (2.0 * PI * INPUT_CAPACITANCE_F);
        settle_fraction = 1.0 - $exp(-2.0 * PI * closed_loop_pole_hz * TIME_STEP_S);

        // M1 follows the input with the closed-loop pole
        m1_current = m1_current + settle_fraction * (LOOP_STATIC_ACCURACY * photocurrent - m1_current);

        // the node moves to its null, and its charge comes out of M1's current
        moved_error    = settle_fraction * (target_error - node_error);
        node_error     = node_error + moved_error;
        charge_current = INPUT_CAPACITANCE_F * moved_error / TIME_STEP_S;
      end
    end
  end

  // outputs
  always @* begin
    if (pd || awake_s < BIAS_SETTLING_S) begin
      output_current = 0.0;
      input_error    = node_error;
    end else begin
      // the segments conduct once their cascode gate has settled
      // the units copy M1, whose current lags the input while the loop settles
      output_current = awake_s < CASCODE_SETTLING_S ? 0.0 : segment_gain * (m1_current - charge_current);
      output_gm      = gm_of(m1_current > 1.0e-12 ? m1_current : 1.0e-12);
      input_error    = node_error + (LOOP_STATIC_ACCURACY * photocurrent - m1_current)
                     / ((cal ? HOLD_MIDBAND_GAIN : AMPLIFIER_MIDBAND_GAIN) * output_gm);
    end
  end

  // comparator
  // The first stage runs open loop with both inputs on ref. Its node 1 falls, and cmp rises, when
  // the run null at the trial code lies below ref. During the search the rounding cell lowers every
  // trial level by half a step, so the search keeps the nearest code. The decision is unknown
  // before the bias and the DAC have settled and while the comparator is reset.
  always @* begin
    seen_error = pre_trim_offset + TRIM_STEP_V * ($itor(trim) - TRIM_CENTRE_CODE)
               - (rounding ? ROUNDING_STEP_FRACTION * TRIM_STEP_V : 0.0)
               + COMPARATOR_FLIP_ERROR_V;
    if (pd || !cal)
      cmp = 1'b0;
    else if (awake_s < BIAS_SETTLING_S || awake_s < DAC_SETTLING_S || crst)
      cmp = 1'bx;
    else
      cmp = (seen_error < 0.0);
  end

endmodule
