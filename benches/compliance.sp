* Output compliance at 80 uA

.include spice/vga_core.spice

.param code=32 gsel=8 ipd=10u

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

* output held by a source in place of the load, ramped slowly from 1.0 V to 0.5 V
Vout out 0 pwl(0 1 8u 1 18u 0.5 20u 0.5)

* controls through 1 kOhm: run, code and segments from the parameters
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

* 80 uA out at each gain: settle at 1.0 V, then ramp down to 0.5 V
foreach g 1 2 4 8
  let input = 80e-6 / $g - 0.3e-6
  alterparam gsel = $g
  alterparam ipd = $&input
  reset
  tran 20n 20u
  meas tran reference avg i(vout) from=7u to=8u
  meas tran highest max i(vout) from=8u to=20u
  meas tran lowest min i(vout) from=8u to=20u
  let droop = 100 * abs(highest - reference) / abs(reference)
  let rise = 100 * abs(lowest - reference) / abs(reference)
  if rise > droop
    let droop = rise
  end
  if droop > $worst
    set worst = "$&droop"
  end
  echo "gain $g: output at 1.0 V $&reference A, change $&droop %"
end

let droop_pct = $worst
echo "droop_pct = $&droop_pct"
.endc
.end
