* Amplifier gain from in to its output, loop opened at the array gate

.include __HEADER__
.include __NETLIST__
.include __ROOT__/spice/vga_core.spice

* mode 0 is run, where the main amplifier drives the gate, and 1 is calibration, where the hold
* amplifier does
.param code=32 gsel=8 ipd=10u mode=0

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode
Ipd vpdc in {ipd}
Rshunt in vpdc 1meg
Cpd in vpdc 5p

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* controls through 1 kOhm: run, code and segments from the parameters
Vpds pds 0 0
Rpd pds pd 1k
Vcals cals 0 {mode > 0.5 ? vdd : 0}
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
Vs3s s3s 0 {gsel > 7 ? vdd : 0}
Rs3 s3s s3 1k
Vs2s s2s 0 {gsel > 3 ? vdd : 0}
Rs2 s2s s2 1k
Vs1s s1s 0 {gsel > 1 ? vdd : 0}
Rs1 s1s s1 1k
Vs0s s0s 0 {vdd}
Rs0 s0s s0 1k

* The loop stays closed at DC through the inductor, and the source drives the array gate in AC.
Xcore vdd 0 in ref out pd cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0 cmp gdrv gate vga_core
Lbreak gdrv gate 1e9
Cinject gate inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let gate_dc = v(gate)
echo "gate_v = $&gate_dc"

* gain at 1 Hz, where it nears its DC value, then in the mid band and below the zero
foreach frequency 1 20e3 1e6
  ac lin 1 $frequency $frequency
  let amplifier = abs(v(gdrv) / (v(in) - v(ref)))
  echo "amplifier_gain_$frequency = $&amplifier"
end

* the hold amplifier in calibration, in the mid band and below its zero
alterparam mode = 1
reset
op
foreach frequency 20e3 1e6
  ac lin 1 $frequency $frequency
  let amplifier = abs(v(gdrv) / (v(in) - v(ref)))
  echo "hold_gain_$frequency = $&amplifier"
end
.endc
.end
