* Output charge of light pulses after wake-up

.include spice/vga_core.spice
.include spice/vga.spice
.include benches/photodiode.spice

* light pulses from 25 us, 10 us apart: 100 ns edges, 2 us flat tops
.param ipulse=5u g1=1 g0=1
.param t1=25u t2=35u t3=45u t4=55u

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode with its junction
Ipd vpdc in pwl(0 0 {t1} 0 {t1+0.1u} {ipulse} {t1+2.1u} {ipulse} {t1+2.2u} 0
+ {t2} 0 {t2+0.1u} {ipulse} {t2+2.1u} {ipulse} {t2+2.2u} 0
+ {t3} 0 {t3+0.1u} {ipulse} {t3+2.1u} {ipulse} {t3+2.2u} 0
+ {t4} 0 {t4+0.1u} {ipulse} {t4+2.1u} {ipulse} {t4+2.2u} 0)
Xpd in vpdc photodiode area=1 rshunt=1meg

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pins through 1 kOhm with 2 ns edges: wake at 1 us, gain from the parameters
Vclks clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clks clk 1k
Vpds pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pds pd 1k
Vgain1s gain1s 0 {g1 * vdd}
Rgain1 gain1s gain1 1k
Vgain0s gain0s 0 {g0 * vdd}
Rgain0 gain0s gain0 1k

Xvga vdd 0 in ref out pd gain1 gain0 clk ready vga

.control
set num_threads=1
save i(vmeas) v(in) v(ready)

* 5 uA at gain 8
echo "pulse: 5 uA at gain 8"
tran 5n 65.2u
meas tran ready_gain8_v find v(ready) at=24u
let output = -i(vmeas)
let input = v(in)
wrdata pulse_gain8.txt output input

* 40 uA at gain 1
echo "pulse: 40 uA at gain 1"
alterparam ipulse = 40u
alterparam g1 = 0
alterparam g0 = 0
reset
tran 5n 65.2u
meas tran ready_gain1_40_v find v(ready) at=24u
let output = -i(vmeas)
let input = v(in)
wrdata pulse_gain1_40.txt output input

* 80 uA at gain 1
echo "pulse: 80 uA at gain 1"
alterparam ipulse = 80u
reset
tran 5n 65.2u
meas tran ready_gain1_80_v find v(ready) at=24u
let output = -i(vmeas)
let input = v(in)
wrdata pulse_gain1_80.txt output input
echo "pulse runs written"
.endc
.end
