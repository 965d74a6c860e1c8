* Wake-up: calibrate at 1 uA and gain 8, then hold the trim at zero and full scale

.include spice/vga_core.spice
.include spice/vga.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode: 1 uA, then dark at 24 us, then 80 uA at 32 us
Ipd vpdc in pwl(0 1u 24u 1u 24.1u 0 32u 0 32.1u 80u)
Rshunt in vpdc 1meg
Cpd in vpdc 5p

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pins through 1 kOhm with 2 ns edges: gain 8, then gain 1 at 32 us
Vclks clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clks clk 1k
Vpds pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pds pd 1k
Vgains gains 0 pwl(0 {vdd} 32u {vdd} 32.002u 0)
Rgain1 gains gain1 1k
Rgain0 gains gain0 1k

Xvga vdd 0 in ref out pd gain1 gain0 clk ready vga

.options reltol=1e-4
.control
set num_threads=1
save i(vmeas) v(in) v(ref) v(ready)
tran 5n 40u

* output current, input-node error and ready for the settling script
let output = -i(vmeas)
let error = v(in) - v(ref)
let ready_pin = v(ready)
wrdata wake.txt output error ready_pin
.endc
.end
