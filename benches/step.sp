* Settling and peaks after large light steps at gains 1 and 8

.include spice/vga_core.spice
.include benches/photodiode.spice

.param code=32 ipd=80u gsel=1

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode: gain 1 steps, then gain 8 steps from 20 us, the last to 10% of full scale
Ipd vpdc in dc {ipd} pwl(0 8u 5u 8u 5.1u 80u 10u 80u 10.1u 0 15u 0 15.1u 80u 20u 80u 20.1u 1u
+ 25u 1u 25.1u 10u 30u 10u 30.1u 0 35u 0 35.1u 10u 40u 10u 40.1u 0 45u 0 45.1u 1u)
Xpd in vpdc photodiode area=1 rshunt=1meg

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* controls through 1 kOhm: run, code from the parameter, gain 1 then gain 8 at 20 us
Vpds pds 0 0
Rpd pds pd 1k
Vcals cals 0 0
Rcal cals cal 1k
Vcrsts crsts 0 0
Rcrst crsts crst 1k
Vrounds rounds 0 0
Rround rounds rounding 1k
Vt5s t5s 0 {floor(code/32) - 2*floor(code/64) > 0.5 ? vdd : 0}
Rt5 t5s t5 1k
Vt4s t4s 0 {floor(code/16) - 2*floor(code/32) > 0.5 ? vdd : 0}
Rt4 t4s t4 1k
Vt3s t3s 0 {floor(code/8) - 2*floor(code/16) > 0.5 ? vdd : 0}
Rt3 t3s t3 1k
Vt2s t2s 0 {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
Rt2 t2s t2 1k
Vt1s t1s 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
Rt1 t1s t1 1k
Vt0s t0s 0 {floor(code/1) - 2*floor(code/2) > 0.5 ? vdd : 0}
Rt0 t0s t0 1k
Vs3s s3s 0 dc {gsel > 7 ? vdd : 0} pwl(0 0 20u 0 20.002u {vdd})
Rs3 s3s s3 1k
Vs2s s2s 0 dc {gsel > 3 ? vdd : 0} pwl(0 0 20u 0 20.002u {vdd})
Rs2 s2s s2 1k
Vs1s s1s 0 dc {gsel > 1 ? vdd : 0} pwl(0 0 20u 0 20.002u {vdd})
Rs1 s1s s1 1k
Vs0s s0s 0 {vdd}
Rs0 s0s s0 1k

Xcore vdd 0 in ref out pd cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0 cmp gate gate vga_core

.csparam supply={vdd}

.control
set num_threads=1
save i(vmeas) v(in) v(ref) v(xcore.xamp.large_high_off) v(xcore.xamp.large_low_off)
tran 5n 50u
let output = -i(vmeas)
let error = v(in) - v(ref)
wrdata step.txt output error
echo "step run written"

* input node and the large-error path's flags, 1 while on
let input = v(in)
let high_on = 1 - v(xcore.xamp.large_high_off) / supply
let low_on = 1 - v(xcore.xamp.large_low_off) / supply
wrdata step_large.txt output input high_on low_on
echo "step peaks written"

* Solve the static output of each measured level, so settling is read against its final
* value rather than the end of a level that the loop's slow mode still moves.
alterparam ipd = 80e-6
alterparam gsel = 1
reset
op
let static_output = -i(vmeas)
wrdata step_final_gain1.txt static_output
alterparam ipd = 10e-6
alterparam gsel = 8
reset
op
let static_output = -i(vmeas)
wrdata step_final_gain8.txt static_output
alterparam ipd = 1e-6
reset
op
let static_output = -i(vmeas)
wrdata step_final_gain8_low.txt static_output

* no light and the first level, for the peaks of the falls
alterparam ipd = 0
reset
op
let static_output = -i(vmeas)
wrdata step_final_gain8_dark.txt static_output
alterparam gsel = 1
reset
op
let static_output = -i(vmeas)
wrdata step_final_gain1_dark.txt static_output
alterparam ipd = 8e-6
reset
op
let static_output = -i(vmeas)
wrdata step_final_gain1_first.txt static_output
echo "step static levels written"
.endc
.end
