* Supply current: calibrated with no input, then power-down

.include spice/vga_core.spice
.include spice/vga.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode, dark
Rshunt in vpdc 1meg
Cpd in vpdc 5p

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pins through 1 kOhm with 2 ns edges: wake at 1 us, power down at 25 us
Vclks clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clks clk 1k
Vpds pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 25u 0 25.002u {vdd})
Rpd pds pd 1k
Vgains gains 0 {vdd}
Rgain1 gains gain1 1k
Rgain0 gains gain0 1k

Xvga vdd 0 in ref out pd gain1 gain0 clk ready vga

.control
set num_threads=1
save i(vdd) v(ready)
tran 5n 32u

* The controller runs in d_cosim and draws nothing from vdd.
meas tran idd_run avg i(vdd) from=20u to=24u
meas tran idd_off avg i(vdd) from=30u to=32u
meas tran ready_v find v(ready) at=24u
let idd_quiescent_ua = -1e6 * idd_run
let idd_powerdown_na = -1e9 * idd_off
echo "idd_quiescent_ua = $&idd_quiescent_ua"
echo "idd_powerdown_na = $&idd_powerdown_na"
.endc
.end
