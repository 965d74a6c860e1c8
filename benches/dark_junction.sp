* Wake-up in the dark at gain 8, a photodiode with its junction

.include spice/vga_core.spice
.include benches/photodiode.spice

* force = 0 lets the controller drive the core, force = 1 holds the found code
.param force=0 code=32 gsel=8
.param rbridge={force > 0.5 ? 1e12 : 1} rforce={force > 0.5 ? 1 : 1e12}

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode of 5 pF with its junction and a 1 GOhm shunt, no light
Xpd in vpdc photodiode area=1 rshunt=1g

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pins through 1 kOhm with 2 ns edges, gain 8
Vclks clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clks clk 1k
Vpds pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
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
echo "dark: transient from power-down release"
tran 5n 20u

* output current, input-node error, ready and cal for the settling script
let output = -i(vmeas)
let error = v(in) - v(ref)
let ready_pin = v(ready)
let cal_pin = v(cal)
wrdata dark.txt output error ready_pin cal_pin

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

* Hold the found code and solve the static dark level.
set found_code = $&found
alterparam force = 1
alterparam code = $found_code
reset
op
let dark_error_mv = abs(v(in) - v(ref)) * 1e3
let static_output = -i(vmeas)
let dark_output_ua = static_output * 1e6
wrdata dark_final.txt static_output
echo "dark_error_mv = $&dark_error_mv"
echo "dark_output_ua = $&dark_output_ua"
.endc
.end
