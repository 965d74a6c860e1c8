* Whole circuit: wake, self-trim and gain at every setting

.include spice/vga_core.spice
.include spice/vga.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode: 10% and 100% of full scale at gains 1, 2, 4 and 8
Ipd vpdc in pwl(0 8u 16u 8u 16.1u 80u 19u 80u 19.1u 4u 22u 4u 22.1u 40u 25u 40u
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
Vpds pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pds pd 1k
Vgain1s gain1s 0 pwl(0 0 25u 0 25.002u {vdd})
Rgain1 gain1s gain1 1k
Vgain0s gain0s 0 pwl(0 0 19u 0 19.002u {vdd} 25u {vdd} 25.002u 0 31u 0 31.002u {vdd})
Rgain0 gain0s gain0 1k

Xvga vdd 0 in ref out pd gain1 gain0 clk ready vga
.csparam supply={vdd}

.control
set num_threads=1
save i(vmeas) v(ready) v(in) v(ref) v(xvga.t5) v(xvga.t4) v(xvga.t3) v(xvga.t2) v(xvga.t1) v(xvga.t0)
tran 5n 37u

* average each level over its last microsecond
meas tran lo1 avg i(vmeas) from=15u to=16u
meas tran hi1 avg i(vmeas) from=18u to=19u
meas tran lo2 avg i(vmeas) from=21u to=22u
meas tran hi2 avg i(vmeas) from=24u to=25u
meas tran lo4 avg i(vmeas) from=27u to=28u
meas tran hi4 avg i(vmeas) from=30u to=31u
meas tran lo8 avg i(vmeas) from=33u to=34u
meas tran hi8 avg i(vmeas) from=36u to=37u

* slope between 10% and 100% of full scale; the load current flows into out
let gain_1 = (lo1 - hi1) / 72u
let gain_2 = (lo2 - hi2) / 36u
let gain_4 = (lo4 - hi4) / 18u
let gain_8 = (lo8 - hi8) / 9u
let errors = vector(4)
let errors[0] = abs(gain_1 / 1 - 1)
let errors[1] = abs(gain_2 / 2 - 1)
let errors[2] = abs(gain_4 / 4 - 1)
let errors[3] = abs(gain_8 / 8 - 1)
let gain_error_pct = 100 * vecmax(errors)

* trim code kept by the controller
meas tran c5 find v(xvga.t5) at=37u
meas tran c4 find v(xvga.t4) at=37u
meas tran c3 find v(xvga.t3) at=37u
meas tran c2 find v(xvga.t2) at=37u
meas tran c1 find v(xvga.t1) at=37u
meas tran c0 find v(xvga.t0) at=37u
let trim_code = (32*c5 + 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0) / supply
meas tran ready_v find v(ready) at=37u

echo "gain_1 = $&gain_1"
echo "gain_2 = $&gain_2"
echo "gain_4 = $&gain_4"
echo "gain_8 = $&gain_8"
echo "trim_code = $&trim_code"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
