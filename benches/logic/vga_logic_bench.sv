// Controller bench around the model

`timescale 1ns / 1ps

module vga_logic_bench;

  localparam real CLOCK_PERIOD_NS = 500.0;
  localparam logic [5:0] RESET_CODE = 6'b100000;
  // Two codes whose errors differ by less than twice the comparator's allowed flip error (0.05 mV)
  // are taken as equally near, so either may be found.
  localparam real NEAREST_MARGIN_V = 0.1e-3;
  localparam real PROBE_SETTLE_NS = 8000.0;
  localparam real OUTPUT_TOLERANCE = 0.03;
  localparam real WATCHDOG_NS = 1.0e8;

  // controller and model pins
  logic       clk = 1'b0;
  logic       pd;
  logic [1:0] gain = 2'b00;
  logic       cmp;
  logic       cal;
  logic       crst;
  logic       rounding;
  logic [5:0] trim;
  logic [3:0] seg;
  logic       ready;
  real        photocurrent = 10.0e-6;
  real        output_current;
  real        input_error;

  // probe model pins
  logic       probe_pd = 1'b1;
  logic [5:0] probe_trim = RESET_CODE;
  logic [3:0] probe_seg = 4'b0001;
  logic       probe_cmp;
  real        probe_output_current;
  real        probe_input_error;

  vga_ctrl controller (
    .clk, .pd, .gain, .cmp, .cal, .crst, .rounding, .trim, .seg, .ready
  );

  vga_model analog (
    .photocurrent, .pd, .cal, .crst, .rounding, .trim, .seg,
    .cmp, .output_current, .input_error
  );

  // A second model, held in run at a forced code, gives the trim transfer that the search is judged by.
  vga_model probe (
    .photocurrent, .pd(probe_pd), .cal(1'b0), .crst(1'b0), .rounding(1'b0),
    .trim(probe_trim), .seg(probe_seg),
    .cmp(probe_cmp), .output_current(probe_output_current), .input_error(probe_input_error)
  );

  // clock
  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  // bookkeeping
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;
  int    ready_edges;
  int    edges_since_release = 0;
  real   release_time = 0.0;
  real   ready_edge_time = -1.0;
  real   ready_rise_time = -1.0;
  int    ready_rise_edges = -1;
  bit    watching_unknown = 1'b0;
  bit    unknown_seen = 1'b0;
  string unknown_note;
  real   transfer[64];
  real   offset_gain;
  real   step_volts;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  function automatic logic [3:0] decode(input logic [1:0] setting);
    case (setting)
      2'd0:    return 4'b0001;
      2'd1:    return 4'b0011;
      2'd2:    return 4'b0111;
      default: return 4'b1111;
    endcase
  endfunction

  // Reduce the bits by XOR, since $isunknown in Icarus 13 can call a concatenation of known bits unknown.
  function automatic bit unknown(input logic [31:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // count edges after release
  always @(posedge clk)
    if (pd === 1'b0) begin
      edges_since_release++;
      if (edges_since_release == ready_edges) ready_edge_time = $realtime;
    end

  always @(posedge ready)
    if (ready_rise_time < 0.0) begin
      ready_rise_time  = $realtime;
      ready_rise_edges = edges_since_release;
    end

  // watch for unknown outputs
  always @(clk) begin
    #1;
    if (watching_unknown && !unknown_seen && unknown({cal, crst, rounding, trim, seg, ready})) begin
      unknown_seen = 1'b1;
      unknown_note = $sformatf("cal %b crst %b rounding %b trim %b seg %b ready %b",
                               cal, crst, rounding, trim, seg, ready);
    end
  end

  // Assert pd a fraction of a period after a rising edge and check the reset values.
  task automatic power_down(input real phase, input string label);
    @(posedge clk);
    #(phase * CLOCK_PERIOD_NS);
    pd = 1'b1;
    #1;
    check(cal === 1'b1 && crst === 1'b0 && rounding === 1'b0 && trim === RESET_CODE
          && seg === 4'b0000 && ready === 1'b0,
          $sformatf("%s: reset values after pd (cal %b crst %b rounding %b trim %0d seg %b ready %b)",
                    label, cal, crst, rounding, trim, seg, ready));
  endtask

  // Release pd a fraction of a period after a rising edge.
  task automatic release_pd(input real phase);
    @(posedge clk);
    #(phase * CLOCK_PERIOD_NS);
    edges_since_release = 0;
    ready_edge_time = -1.0;
    ready_rise_time = -1.0;
    ready_rise_edges = -1;
    release_time = $realtime;
    pd = 1'b0;
  endtask

  // Change gain mid-cycle: two synchroniser stages and one equal read before the new code.
  localparam int GAIN_LATENCY_EDGES = 4;

  task automatic change_gain(input logic [1:0] setting, input string label);
    logic [3:0] previous;
    @(posedge clk);
    #(CLOCK_PERIOD_NS / 2.0);
    previous = seg;
    gain = setting;
    for (int edge_count = 1; edge_count < GAIN_LATENCY_EDGES; edge_count++) begin
      @(posedge clk);
      #1;
      check(seg === previous, $sformatf("%s: seg %b %0d edges after gain %0d, expected %b still",
                                      label, seg, edge_count, setting, previous));
    end
    @(posedge clk);
    #1;
    check(seg === decode(setting), $sformatf("%s: seg %b %0d edges after gain %0d, expected %b",
                                             label, seg, GAIN_LATENCY_EDGES, setting, decode(setting)));
  endtask

  // Change both pins a quarter period apart, straddling a rising edge, and watch every edge
  // for a code that is neither the old gain nor the new one.
  task automatic skewed_gain(input logic [1:0] from, input logic [1:0] to, input bit high_first,
                             input string label);
    bit third_seen;
    third_seen = 1'b0;
    @(posedge clk);
    #(CLOCK_PERIOD_NS * 7.0 / 8.0);
    if (high_first) gain[1] = to[1];
    else            gain[0] = to[0];
    #(CLOCK_PERIOD_NS / 4.0);
    gain = to;
    for (int edge_count = 1; edge_count <= GAIN_LATENCY_EDGES + 2; edge_count++) begin
      @(posedge clk);
      #1;
      if (seg !== decode(from) && seg !== decode(to)) begin
        third_seen = 1'b1;
        $display("logic: %s: seg %b at edge %0d", label, seg, edge_count);
      end
    end
    check(!third_seen, $sformatf("%s: a third gain appeared", label));
    check(seg === decode(to), $sformatf("%s: seg %b at the end, expected %b", label, seg, decode(to)));
  endtask

  // Read the probe's input error at one offset and code, from a fresh wake.
  task automatic probe_error(input real offset, input int code, input logic [1:0] setting,
                             output real error);
    probe_pd = 1'b1;
    #(CLOCK_PERIOD_NS);
    probe.pre_trim_offset = offset;
    probe_trim = code[5:0];
    probe_seg = decode(setting);
    #(CLOCK_PERIOD_NS);
    probe_pd = 1'b0;
    #(PROBE_SETTLE_NS);
    error = probe_input_error;
    probe_pd = 1'b1;
  endtask

  // Check that the code found is the nearest one, from its neighbours' errors.
  // The transfer is checked monotonic first, so a code nearer than both neighbours is nearest of all.
  task automatic check_nearest(input real offset, input int code, input logic [1:0] setting,
                               input string label);
    real found;
    real neighbour;
    real best;
    int  best_code;
    probe_error(offset, code, setting, found);
    best = magnitude(found);
    best_code = code;
    for (int other = code - 1; other <= code + 1; other += 2) begin
      if (other < 0 || other > 63) continue;
      probe_error(offset, other, setting, neighbour);
      if (magnitude(neighbour) < best) begin
        best = magnitude(neighbour);
        best_code = other;
      end
    end
    if (best_code != code && magnitude(found) - best <= NEAREST_MARGIN_V)
      $display("logic: %s: code %0d within the margin of code %0d (%0.2f against %0.2f uV)",
               label, code, best_code, magnitude(found) * 1.0e6, best * 1.0e6);
    else
      check(best_code == code,
            $sformatf("%s: code %0d leaves %0.2f uV, code %0d leaves %0.2f uV",
                      label, code, magnitude(found) * 1.0e6, best_code, best * 1.0e6));
  endtask

  // One wake: an optional abort after a given rising edge, optional gain changes, then the checks.
  task automatic wake(input real offset, input logic [1:0] setting, input real release_phase,
                      input int abort_edge, input int calibration_gain_edge,
                      input bit gain_after_ready, input string label);
    logic [1:0] final_setting;
    logic [5:0] code;
    real        elapsed;
    real        expected_elapsed;
    real        expected_current;

    cases++;
    power_down(0.5 * release_phase + 0.2, label);
    gain = setting;
    final_setting = setting;
    unknown_seen = 1'b0;

    // abort a wake at another offset
    if (abort_edge > 0) begin
      analog.pre_trim_offset = offset + 7.3 * step_volts / magnitude(offset_gain);
      release_pd(release_phase);
      while (edges_since_release < abort_edge - 1) @(posedge clk);
      power_down(0.9 - 0.7 * release_phase, {label, " abort"});
      repeat (2) @(posedge clk);
    end

    analog.pre_trim_offset = offset;
    release_pd(release_phase);

    // gain change during calibration
    if (calibration_gain_edge > 0) begin
      while (edges_since_release < calibration_gain_edge) @(posedge clk);
      final_setting = setting + 2'd1;
      change_gain(final_setting, {label, " gain in calibration"});
    end

    // ready on the counted edge
    while (edges_since_release < ready_edges + 2) @(posedge clk);
    #1;
    elapsed = ready_rise_time - release_time;
    expected_elapsed = ready_edge_time - release_time;
    check(ready_rise_edges == ready_edges && ready_rise_time == ready_edge_time && ready === 1'b1,
          $sformatf("%s: ready rose on edge %0d after %0.4f us, expected edge %0d after %0.4f us",
                    label, ready_rise_edges, elapsed / 1000.0, ready_edges, expected_elapsed / 1000.0));
    check(cal === 1'b0 && rounding === 1'b0 && crst === 1'b0,
          $sformatf("%s: cal %b rounding %b crst %b when ready", label, cal, rounding, crst));
    check(seg === decode(final_setting),
          $sformatf("%s: seg %b when ready at gain %0d", label, seg, final_setting));
    code = trim;

    // gain change after ready
    if (gain_after_ready) begin
      final_setting = final_setting + 2'd2;
      change_gain(final_setting, {label, " gain after ready"});
    end

    check_nearest(offset, code, final_setting, label);
    check(trim === code && ready === 1'b1,
          $sformatf("%s: trim %0d ready %b after the probes, expected %0d and 1", label, trim, ready, code));
    expected_current = photocurrent * (2.0 ** final_setting);
    check(magnitude(output_current - expected_current) <= OUTPUT_TOLERANCE * expected_current,
          $sformatf("%s: output %0.4g A at gain %0d, expected %0.4g A", label, output_current,
                    final_setting, expected_current));
    check(!unknown_seen, $sformatf("%s: unknown output (%s)", label, unknown_note));
  endtask

  // Measure the trim transfer at zero offset and the offset's weight.
  task automatic measure_transfer();
    real error;
    real shifted;
    bit  rising;
    bit  monotonic;
    for (int code = 0; code < 64; code++) begin
      probe_error(0.0, code, 2'd0, error);
      transfer[code] = error;
    end
    monotonic = 1'b1;
    rising = transfer[63] > transfer[0];
    for (int code = 1; code < 64; code++)
      if ((transfer[code] > transfer[code - 1]) != rising) monotonic = 1'b0;
    check(monotonic, "trim transfer is not monotonic");
    step_volts = magnitude(transfer[63] - transfer[0]) / 63.0;
    probe_error(5.0e-3, 32, 2'd0, shifted);
    offset_gain = (shifted - transfer[32]) / 5.0e-3;
    check(magnitude(offset_gain) > 0.1, $sformatf("offset moves the error by %0.3g V/V", offset_gain));
    $display("logic: trim step %0.2f uV, error %0.3f to %0.3f mV over the codes, %0.3f V/V offset weight",
             step_volts * 1.0e6, transfer[0] * 1.0e3, transfer[63] * 1.0e3, offset_gain);
  endtask

  // offset that leaves zero error at a code, between two, or beyond either end
  function automatic real offset_at(input real code);
    int  low;
    real fraction;
    real error;
    low = (code < 0.0) ? 0 : ((code >= 63.0) ? 62 : int'($floor(code)));
    fraction = code - low;
    error = transfer[low] + fraction * (transfer[low + 1] - transfer[low]);
    return -error / offset_gain;
  endfunction

  initial begin
    real phases[4];
    real centres[5];
    int  index;

    phases = '{0.05, 0.3, 0.55, 0.85};
    centres = '{0.5, 15.5, 31.5, 47.5, 62.5};
    index = 0;

    // reset from unknown
    pd = 1'bx;
    ready_edges = controller.SYNC_CYCLES + controller.WAIT_CYCLES + 2 * $bits(trim) + 1
                  + controller.SETTLE_CYCLES;
    $display("logic: codes within %0.0f uV of equal error are equally near", NEAREST_MARGIN_V * 1.0e6);
    $display("logic: ready expected on rising edge %0d after pd falls, %0.2f us at most",
             ready_edges, ready_edges * CLOCK_PERIOD_NS / 1000.0);
    #5;
    pd = 1'b1;
    #1;
    check(!unknown({cal, crst, rounding, trim, seg, ready}),
          $sformatf("unknown output after the first pd (cal %b crst %b rounding %b trim %b seg %b ready %b)",
                    cal, crst, rounding, trim, seg, ready));
    watching_unknown = 1'b1;

    measure_transfer();

    // sweep about each code boundary, up then down
    foreach (centres[centre]) begin
      $display("logic: sweep about codes %0d and %0d", int'(centres[centre] - 0.5), int'(centres[centre] + 0.5));
      for (int k = -12; k <= 12; k++) begin
        wake(offset_at(centres[centre] + 0.25 * k), index % 4, phases[index % 4],
             0, (index % 3 == 1) ? 10 + index % 9 : 0, index % 5 == 2,
             $sformatf("code %0.3f up", centres[centre] + 0.25 * k));
        index++;
      end
      for (int k = 12; k >= -12; k--) begin
        wake(offset_at(centres[centre] + 0.25 * k + 0.125), index % 4, phases[index % 4],
             0, (index % 3 == 1) ? 10 + index % 9 : 0, index % 5 == 2,
             $sformatf("code %0.3f down", centres[centre] + 0.25 * k + 0.125));
        index++;
      end
    end

    // whole range, beyond both ends
    $display("logic: sweep over the whole range");
    for (real position = -3.0; position <= 66.0; position += 0.73) begin
      wake(offset_at(position), index % 4, phases[index % 4], 0, 0, 1'b0, $sformatf("code %0.2f", position));
      index++;
    end

    // aborted wakes, from the wait to the settle count
    $display("logic: pd during a wake");
    for (int edge_count = 1; edge_count < ready_edges + 1; edge_count++) begin
      wake(offset_at(5.0 + 2.37 * edge_count), index % 4, phases[index % 4], edge_count, 0, 1'b0,
           $sformatf("abort at edge %0d", edge_count));
      index++;
    end

    // skewed changes of both pins after ready, each pin first
    $display("logic: gain pins changed a quarter period apart");
    wake(offset_at(31.5), 1, 0.3, 0, 0, 1'b0, "wake before the skewed gain changes");
    skewed_gain(2'b01, 2'b10, 1'b1, "01 to 10, gain1 first");
    skewed_gain(2'b10, 2'b01, 1'b1, "10 to 01, gain1 first");
    skewed_gain(2'b01, 2'b10, 1'b0, "01 to 10, gain0 first");
    skewed_gain(2'b10, 2'b01, 1'b0, "10 to 01, gain0 first");

    $display("logic: %0d wakes, %0d checks", cases, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog on simulated time
  initial begin
    #(WATCHDOG_NS);
    $display("FAIL: watchdog after %0.0f us", WATCHDOG_NS / 1000.0);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
