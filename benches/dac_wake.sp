* Trim DAC wake-up after a long power-down

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k

* pd falls at 1 us through 1 kOhm with a 2 ns edge
Vpds pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pds pd 1k

* full-scale code, rounding off, each through 1 kOhm
Vcodes codes 0 {vdd}
Rt5 codes t5 1k
Rt4 codes t4 1k
Rt3 codes t3 1k
Rt2 codes t2 1k
Rt1 codes t1 1k
Rt0 codes t0 1k
Vrounds rounds 0 0
Rround rounds rounding 1k

* real bias; its amplifier output feeds the first-stage load below
Xbias vdd 0 pd ib_amp ib_dac ib_cas ib_ped bias
XMamp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcas ib_cas ib_cas vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMped ib_ped ib_ped vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06

* DAC under test
Xdac vdd 0 pd ref ib_dac t5 t4 t3 t2 t1 t0 rounding dacp dacn trim_dac

* first-stage load as in the amplifier: 0.5 uA a side from the bias into a long NMOS diode
Vmp dacp trimp 0
Vmn dacn trimn 0
XMtp trimp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn trimn ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnp trimp trimp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnn trimn trimn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cwp trimp 0 3f
Cwn trimn 0 3f
Cwdac ib_dac 0 10f

* gear integration: trapezoidal ringing on the meter currents would read as a settling tail
.option method=gear

.control
set num_threads=1
save i(vmp) i(vmn) v(pd)
tran 2n 8u 0 5n
let diff = i(vmp) - i(vmn)
* take the final value over the last microsecond
meas tran final avg diff from=7u to=8u
* last sample outside 1% of it, counted from pd falling
let band = 0.01 * abs(final)
let outside = abs(diff - final) gt band
let last_out = maximum(time * outside)
let dac_wake_us = (last_out - 1u) * 1e6
let full_scale_na = final * 1e9
echo "full_scale_na = $&full_scale_na"
echo "dac_wake_us = $&dac_wake_us"
.endc
.end
