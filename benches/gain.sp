* Current gain at every setting, trim at mid code

.include spice/vga_core.spice

.param gsel=8 ipd=1u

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

* controls through 1 kOhm: run, code 32, segments from gsel
Vpds pds 0 0
Rpd pds pd 1k
Vcals cals 0 0
Rcal cals cal 1k
Vcrsts crsts 0 0
Rcrst crsts crst 1k
Vrounds rounds 0 0
Rround rounds rounding 1k
Vt5s t5s 0 {vdd}
Rt5 t5s t5 1k
Vt4s t4s 0 0
Rt4 t4s t4 1k
Vt3s t3s 0 0
Rt3 t3s t3 1k
Vt2s t2s 0 0
Rt2 t2s t2 1k
Vt1s t1s 0 0
Rt1 t1s t1 1k
Vt0s t0s 0 0
Rt0 t0s t0 1k
Vs3s s3s 0 {gsel > 7 ? vdd : 0}
Rs3 s3s s3 1k
Vs2s s2s 0 {gsel > 3 ? vdd : 0}
Rs2 s2s s2 1k
Vs1s s1s 0 {gsel > 1 ? vdd : 0}
Rs1 s1s s1 1k
Vs0s s0s 0 {vdd}
Rs0 s0s s0 1k

Xcore vdd 0 in ref out pd cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0 cmp gate gate vga_core

.control
set num_threads=1
set worst = 0

* slope between 10% and 100% of full scale at each gain
foreach g 1 2 4 8
  let low = 8e-6 / $g
  let high = 80e-6 / $g
  let span = high - low
  set low_current = "$&low"
  set high_current = "$&high"
  set span_current = "$&span"
  alterparam gsel = $g
  reset
  dc Ipd $low_current $high_current $span_current
  let output = -i(vmeas)
  let slope = (output[1] - output[0]) / $span_current
  let error = abs(slope / $g - 1)
  if error > $worst
    set worst = "$&error"
  end
  set last_slope = "$&slope"
  echo "gain $g: slope $&slope"
end

* Solve each gain from 1% to full scale for the datasheet's curve; the shunt's current counts as input.
foreach g 1 2 4 8
  alterparam gsel = $g
  foreach share 0.01 0.02 0.05 0.1 0.3 1
    let level = 80e-6 * $share / $g
    set level_current = "$&level"
    alterparam ipd = $level_current
    reset
    op
    let input = $level_current + (v(vpdc) - v(in)) / 1e6
    let ratio = -i(vmeas) / input
    echo "curve: gain $g, input $&input A, ratio $&ratio"
  end
end
echo "gain curves written"

* the last slope is gain 8
let gain8 = $last_slope
let gain_error_pct = 100 * $worst
echo "gain8 = $&gain8"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
