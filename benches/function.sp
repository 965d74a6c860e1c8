* Whole circuit: wake, self-trim and gain at every setting

.include spice/vga_core.spice

* force = 0 lets the controller drive the core, force = 1 holds a code and segments
.param force=0 code=32 segments=1 ipd=8u
.param rbridge={force > 0.5 ? 1e12 : 1} rforce={force > 0.5 ? 1 : 1e12}

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode: 10% and 100% of full scale at gains 1, 2, 4 and 8
Ipd vpdc in dc {ipd} pwl(0 8u 16u 8u 16.1u 80u 19u 80u 19.1u 4u 22u 4u 22.1u 40u 25u 40u
+ 25.1u 2u 28u 2u 28.1u 20u 31u 20u 31.1u 1u 34u 1u 34.1u 10u)
Rshunt in vpdc 1meg
Cpd in vpdc 5p

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pins through 1 kOhm with 2 ns edges
Vclks clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clks clk 1k
Vpds pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pds pd 1k
Vgain1s gain1s 0 dc 0 pwl(0 0 25u 0 25.002u {vdd})
Rgain1 gain1s gain1 1k
Vgain0s gain0s 0 dc 0 pwl(0 0 19u 0 19.002u {vdd} 25u {vdd} 25.002u 0 31u 0 31.002u {vdd})
Rgain0 gain0s gain0 1k

* The controller is wired as in vga, with a forcing path on each control line, because an
* operating point restarts the cosimulated controller from its reset state.
Xcore vdd 0 in ref out pd cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0 cmp gate gate vga_core
Abridge_in [clk pd gain1 gain0 cmp] [clk_d pd_d gain1_d gain0_d cmp_d] function_bridge_in
.model function_bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n
Actrl [clk_d pd_d gain1_d gain0_d cmp_d]
+ [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d] function_ctrl
.model function_ctrl d_cosim simulation="$ROOT/build/cosim/vga_ctrl_cosim.so"
Abridge_out [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d]
+ [ready cal_b crst_b rounding_b t5_b t4_b t3_b t2_b t1_b t0_b s3_b s2_b s1_b s0_b] function_bridge_out
.model function_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* controller lines, opened when the code is forced
Rcal cal_b cal {rbridge}
Rcrst crst_b crst {rbridge}
Rrounding rounding_b rounding {rbridge}
Rt5 t5_b t5 {rbridge}
Rt4 t4_b t4 {rbridge}
Rt3 t3_b t3 {rbridge}
Rt2 t2_b t2 {rbridge}
Rt1 t1_b t1 {rbridge}
Rt0 t0_b t0 {rbridge}
Rs3 s3_b s3 {rbridge}
Rs2 s2_b s2 {rbridge}
Rs1 s1_b s1 {rbridge}
Rs0 s0_b s0 {rbridge}

* forced lines: run, the found code, the segments the controller drove at each level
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
Vfs3 fs3 0 {floor(segments/8) - 2*floor(segments/16) > 0.5 ? vdd : 0}
Rfs3 fs3 s3 {rforce}
Vfs2 fs2 0 {floor(segments/4) - 2*floor(segments/8) > 0.5 ? vdd : 0}
Rfs2 fs2 s2 {rforce}
Vfs1 fs1 0 {floor(segments/2) - 2*floor(segments/4) > 0.5 ? vdd : 0}
Rfs1 fs1 s1 {rforce}
Vfs0 fs0 0 {floor(segments/1) - 2*floor(segments/2) > 0.5 ? vdd : 0}
Rfs0 fs0 s0 {rforce}
.csparam supply={vdd}

.control
set num_threads=1
save i(vmeas) v(ready) v(in) v(ref) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(s3) v(s2) v(s1) v(s0)
echo "function: transient from power-down release through the eight levels"
tran 5n 37u
set transient = $curplot

* average each level over its last microsecond
meas tran lo1 avg i(vmeas) from=15u to=16u
meas tran hi1 avg i(vmeas) from=18u to=19u
meas tran lo2 avg i(vmeas) from=21u to=22u
meas tran hi2 avg i(vmeas) from=24u to=25u
meas tran lo4 avg i(vmeas) from=27u to=28u
meas tran hi4 avg i(vmeas) from=30u to=31u
meas tran lo8 avg i(vmeas) from=33u to=34u
meas tran hi8 avg i(vmeas) from=36u to=37u

* slope between 10% and 100% of full scale in the transient; the load current flows into out
let tran_errors = vector(4)
let tran_errors[0] = abs((lo1 - hi1) / 72u / 1 - 1)
let tran_errors[1] = abs((lo2 - hi2) / 36u / 2 - 1)
let tran_errors[2] = abs((lo4 - hi4) / 18u / 4 - 1)
let tran_errors[3] = abs((lo8 - hi8) / 9u / 8 - 1)
let tran_gain_error_pct = 100 * vecmax(tran_errors)

* trim code kept by the controller
let last = length(v(t5)) - 1
let found = floor(0.5 + (32*v(t5)[last] + 16*v(t4)[last] + 8*v(t3)[last] + 4*v(t2)[last] + 2*v(t1)[last] + v(t0)[last]) / supply)
meas tran ready_v find v(ready) at=37u
echo "trim_code = $&found"

* read the segments the controller drove at the end of each level
let segment_lines = (8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0)) / supply
compose level_time values 15.9e-6 18.9e-6 21.9e-6 24.9e-6 27.9e-6 30.9e-6 33.9e-6 36.9e-6
compose level_input values 8e-6 80e-6 4e-6 40e-6 2e-6 20e-6 1e-6 10e-6
let level_segments = vector(8)
let level_output = vector(8)
let index = 0
while index < 8
  let time_now = level_time[index]
  meas tran segments_now find segment_lines at=$&time_now
  let level_segments[index] = floor(0.5 + segments_now)
  let index = index + 1
end

* Hold the found code and each level's segments, and solve the level's static output.
* At the slow corners a level's window opens before the loop's slow mode has ended.
set found_code = $&found
alterparam force = 1
alterparam code = $found_code
let index = 0
while index < 8
  set level_index = $&index
  let segments_now = level_segments[index]
  let input_now = level_input[index]
  set segment_value = $&segments_now
  set input_value = $&input_now
  alterparam segments = $segment_value
  alterparam ipd = $input_value
  reset
  op
  let static_output = -i(vmeas)
  set static_output = $&static_output
  echo "function: level $level_index, $input_value A at segments $segment_value, output $static_output A"
  setplot $transient
  let level_output[$level_index] = $static_output
  let index = $level_index + 1
end

* slope between 10% and 100% of full scale at each setting
let gain_1 = (level_output[1] - level_output[0]) / 72u
let gain_2 = (level_output[3] - level_output[2]) / 36u
let gain_4 = (level_output[5] - level_output[4]) / 18u
let gain_8 = (level_output[7] - level_output[6]) / 9u
let errors = vector(4)
let errors[0] = abs(gain_1 / 1 - 1)
let errors[1] = abs(gain_2 / 2 - 1)
let errors[2] = abs(gain_4 / 4 - 1)
let errors[3] = abs(gain_8 / 8 - 1)
let gain_error_pct = 100 * vecmax(errors)
let trim_code = found

echo "gain_1 = $&gain_1"
echo "gain_2 = $&gain_2"
echo "gain_4 = $&gain_4"
echo "gain_8 = $&gain_8"
echo "trim_code = $&trim_code"
echo "ready_v = $&ready_v"
echo "tran_gain_error_pct = $&tran_gain_error_pct"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
