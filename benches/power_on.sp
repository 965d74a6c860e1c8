* Power-on: supply ramp with pd high, then wake-up and calibration at 1 uA and gain 8

.include spice/vga_core.spice

* force = 0 lets the controller drive the core, force = 1 holds the found code
.param force=0 code=32 gsel=8 ipd=1u
.param rbridge={force > 0.5 ? 1e12 : 1} rforce={force > 0.5 ? 1 : 1e12}

* supply ramp from 0 V over 10 us, then steady
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode: 1 uA from the start
Ipd vpdc in dc {ipd} pwl(0 1u 40u 1u)
Rshunt in vpdc 1meg
Cpd in vpdc 5p

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pins through 1 kOhm with 2 ns edges, gain 8, pd tied to the supply until 12 us
Vclks clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clks clk 1k
Vpds pds 0 dc 0 pwl(0 0 10u {vdd} 12u {vdd} 12.002u 0)
Rpd pds pd 1k
Vgains gains 0 {vdd}
Rgain1 gains gain1 1k
Rgain0 gains gain0 1k

* The controller is wired as in vga, with a forcing path on each control line, because an
* operating point restarts the cosimulated controller from its reset state.
Xcore vdd 0 in ref out pd cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0 cmp gate gate vga_core
Abridge_in [clk pd gain1 gain0 cmp] [clk_d pd_d gain1_d gain0_d cmp_d] wake_bridge_in
.model wake_bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n
Actrl [clk_d pd_d gain1_d gain0_d cmp_d]
+ [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d] wake_ctrl
.model wake_ctrl d_cosim simulation="$ROOT/build/cosim/vga_ctrl_cosim.so"
Abridge_out [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d]
+ [ready cal_b crst_b rounding_b t5_b t4_b t3_b t2_b t1_b t0_b s3_b s2_b s1_b s0_b] wake_bridge_out
.model wake_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* controller lines, opened when the code is forced
* The controller in d_cosim has no supply, so each line is scaled by the supply ramp here, as the
* controller's own output stage would limit it.
Bcal cal_b_s 0 v = v(cal_b) * v(vdd) / {vdd}
Rcal cal_b_s cal {rbridge}
Bcrst crst_b_s 0 v = v(crst_b) * v(vdd) / {vdd}
Rcrst crst_b_s crst {rbridge}
Brounding rounding_b_s 0 v = v(rounding_b) * v(vdd) / {vdd}
Rrounding rounding_b_s rounding {rbridge}
Bt5 t5_b_s 0 v = v(t5_b) * v(vdd) / {vdd}
Rt5 t5_b_s t5 {rbridge}
Bt4 t4_b_s 0 v = v(t4_b) * v(vdd) / {vdd}
Rt4 t4_b_s t4 {rbridge}
Bt3 t3_b_s 0 v = v(t3_b) * v(vdd) / {vdd}
Rt3 t3_b_s t3 {rbridge}
Bt2 t2_b_s 0 v = v(t2_b) * v(vdd) / {vdd}
Rt2 t2_b_s t2 {rbridge}
Bt1 t1_b_s 0 v = v(t1_b) * v(vdd) / {vdd}
Rt1 t1_b_s t1 {rbridge}
Bt0 t0_b_s 0 v = v(t0_b) * v(vdd) / {vdd}
Rt0 t0_b_s t0 {rbridge}
Bs3 s3_b_s 0 v = v(s3_b) * v(vdd) / {vdd}
Rs3 s3_b_s s3 {rbridge}
Bs2 s2_b_s 0 v = v(s2_b) * v(vdd) / {vdd}
Rs2 s2_b_s s2 {rbridge}
Bs1 s1_b_s 0 v = v(s1_b) * v(vdd) / {vdd}
Rs1 s1_b_s s1 {rbridge}
Bs0 s0_b_s 0 v = v(s0_b) * v(vdd) / {vdd}
Rs0 s0_b_s s0 {rbridge}

* forced lines: run, the found code, segments of the gain
Vfrun frun 0 0
Rfcal frun cal {rforce}
Rfcrst frun crst {rforce}
Rfrounding frun rounding {rforce}
Vft5 ft5 0 {floor(code/32) - 2*floor(code/64) > 0.5 ? vdd : 0}
Rft5 ft5 t5 {rforce}
Vft4 ft4 0 {floor(code/16) - 2*floor(code/32) > 0.5 ? vdd : 0}
Rft4 ft4 t4 {rforce}
Vft3 ft3 0 {floor(code/8) - 2*floor(code/16) > 0.5 ? vdd : 0}
Rft3 ft3 t3 {rforce}
Vft2 ft2 0 {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
Rft2 ft2 t2 {rforce}
Vft1 ft1 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
Rft1 ft1 t1 {rforce}
Vft0 ft0 0 {floor(code/1) - 2*floor(code/2) > 0.5 ? vdd : 0}
Rft0 ft0 t0 {rforce}
Vfs3 fs3 0 {gsel > 7 ? vdd : 0}
Rfs3 fs3 s3 {rforce}
Vfs2 fs2 0 {gsel > 3 ? vdd : 0}
Rfs2 fs2 s2 {rforce}
Vfs1 fs1 0 {gsel > 1 ? vdd : 0}
Rfs1 fs1 s1 {rforce}
Vfs0 fs0 0 {vdd}
Rfs0 fs0 s0 {rforce}
.csparam supply={vdd}

.options reltol=1e-4
.control
set num_threads=1
save i(vmeas) v(in) v(ref) v(ready) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
echo "power-on: supply ramp, then the transient from power-down release"
tran 5n 32u

* output current, input-node error, ready and cal for the settling script
let output = -i(vmeas)
let error = v(in) - v(ref)
let ready_pin = v(ready)
let cal_pin = v(cal)
wrdata wake.txt output error ready_pin cal_pin

* code kept by the controller
let last = length(v(t5)) - 1
let bits = vector(6)
let bits[5] = v(t5)[last]
let bits[4] = v(t4)[last]
let bits[3] = v(t3)[last]
let bits[2] = v(t2)[last]
let bits[1] = v(t1)[last]
let bits[0] = v(t0)[last]
let found = 0
let weight = 1
let index = 0
while index < 6
  if bits[index] > supply/2
    let found = found + weight
  end
  let weight = 2 * weight
  let index = index + 1
end
echo "trim_code = $&found"

* Hold the found code and solve the three static levels. The draw of the
* mismatch run holds across alterparam and reset.
set found_code = $&found
alterparam force = 1
alterparam code = $found_code

* level 1: 1 uA at gain 8, the wake level
alterparam ipd = 1e-6
alterparam gsel = 8
reset
op
let static_error = abs(v(in) - v(ref)) * 1e3
let signed_error = (v(in) - v(ref)) * 1e3
let static_output = -i(vmeas)
echo "wake: 1 uA at gain 8, input error $&static_error mV, output $&static_output A"
wrdata wake_final.txt static_output
set worst = $&static_error
set found_error = $&signed_error

* level 2: no input at gain 8
alterparam ipd = 0
reset
op
let static_error = abs(v(in) - v(ref)) * 1e3
echo "wake: no input at gain 8, input error $&static_error mV"
if static_error > $worst
  set worst = $&static_error
end

* level 3: full scale at gain 1
alterparam ipd = 80e-6
alterparam gsel = 1
reset
op
let static_error = abs(v(in) - v(ref)) * 1e3
echo "wake: 80 uA at gain 1, input error $&static_error mV"
if static_error > $worst
  set worst = $&static_error
end
echo "cal_error_mv = $worst"

* Solve the neighbouring codes at the wake level. The nearest code's error is the
* rounding share; what the found code adds to it comes from the decisions.
let low_code = max($found_code - 1, 0)
let high_code = min($found_code + 1, 63)
set low_code = $&low_code
set high_code = $&high_code
alterparam ipd = 1e-6
alterparam gsel = 8
alterparam code = $low_code
reset
op
let low_error = (v(in) - v(ref)) * 1e3
set low_error = $&low_error
alterparam code = $high_code
reset
op
let low_error = $low_error
let high_error = (v(in) - v(ref)) * 1e3
let search_step_mv = abs(high_error - low_error) / ($high_code - $low_code)
let rounding_mv = min(abs($found_error), min(abs(low_error), abs(high_error)))
let search_error_mv = abs($found_error) - rounding_mv
echo "wake: codes $low_code, $found_code, $high_code give $&low_error, $found_error, $&high_error mV"
echo "search_step_mv = $&search_step_mv"
echo "rounding_mv = $&rounding_mv"
echo "search_error_mv = $&search_error_mv"
.endc
.end
