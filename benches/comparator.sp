* Comparator flip point against the closed-loop null

.include spice/vga_core.spice

.param code=32 gsel=8 ipd=1u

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

* controls through 1 kOhm: code and segments from the parameters, cal and crst from the run
Vpds pds 0 0
Rpd pds pd 1k
Vcals cals 0 pwl(0 0 0.1u 0 0.102u {vdd})
Rcal cals cal 1k
Vcrsts crsts 0 pulse(0 {vdd} 0.1u 2n 2n 248n 1u)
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

* analog core laid out here, so the bench reaches node 1 (trimp)
Xbias vdd 0 pd ib_amp ib_dac ib_cas ib_ped bias
Xamp vdd 0 pd cal crst in ref gate ib_amp trimp trimn cmp amp
Xdac vdd 0 pd ref ib_dac t5 t4 t3 t2 t1 t0 rounding trimp trimn trim_dac
Xcas vdd 0 pd ib_cas ref gate s3 s2 s1 s0 cas3 cas2 cas1 cas0 cascode_bias
Xmirror in gate out cas3 cas2 cas1 cas0 0 mirror
Xped vdd 0 pd ib_ped in out s3 s2 s1 s0 pedestal

* the core's estimated wire loads
Cwin in 0 20f
Cwref ref 0 20f
Cwgdrv gate 0 20f
Cwtrimp trimp 0 3f
Cwtrimn trimn 0 3f
Cwamp ib_amp 0 10f
Cwdac ib_dac 0 10f
Cwcas ib_cas 0 10f
Cwped ib_ped 0 10f

* test current into node 1
Itest 0 trimp dc 0 ac 0

.option sparse
.csparam supply={vdd}
.control
set num_threads=1

* closed-loop null: the test current that puts in on ref
op
let error = v(in) - v(ref)
set error_zero = "$&error"
alter Itest dc = 5n
op
let gain = (v(in) - v(ref) - $error_zero) / 5n
let null = -$error_zero / gain
set volts_per_amp = "$&gain"
set null_current = "$&null"
echo "null current $null_current A, trim gain $volts_per_amp V/A"

* calibration from 0.1 us, the comparator reset each microsecond
let start_low = null - 20n
let start_high = null + 20n
set low = "$&start_low"
set high = "$&start_high"

* bisect on the decision of the third bit
repeat 11
  let trial = ($low + $high) / 2
  set trial_value = "$&trial"
  alter Itest dc = $trial_value
  tran 2n 3.1u
  meas tran decision find v(cmp) at=3.09u
  meas tran supply_level find v(vdd) at=3.09u
  if decision > supply_level / 2
    set low = "$trial_value"
  else
    set high = "$trial_value"
  end
end
let flip = ($low + $high) / 2
let flip_error_mv = 1e3 * abs((flip - $null_current) * $volts_per_amp)
echo "flip current $&flip A"
echo "flip_error_mv = $&flip_error_mv"
.endc
.end
