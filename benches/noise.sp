* Comparator and input noise, estimated from .noise

.include spice/vga_core.spice

.param code=32 gsel=8 ipd=1u

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode
Ipd vpdc in dc {ipd} ac 0
Rshunt in vpdc 1meg
Cpd in vpdc 5p

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* controls through 1 kOhm: code and segments from the parameters, cal set by the run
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

* copy of the load resistor, alone, for its own noise
Iloadcopy 0 loadcopy dc 0 ac 0
XRloadcopy loadcopy 0 0 sky130_fd_pr__res_high_po w=1 l=14.2

.option sparse
.csparam supply={vdd}
.control
set num_threads=1

* trim gain in run: volts at the input for amperes into node 1
op
let error = v(in) - v(ref)
set error_zero = "$&error"
alter Itest dc = 5n
op
let gain = abs((v(in) - v(ref) - $error_zero) / 5n)
set volts_per_amp = "$&gain"
echo "trim gain $volts_per_amp V/A"

* balance node 1 on the park level in calibration
alter Vcals dc = $&supply
set low = -500n
set high = 500n
repeat 40
  let trial = ($low + $high) / 2
  set trial_value = "$&trial"
  alter Itest dc = $trial_value
  op
  if v(trimp) < v(xamp.vpark)
    set low = "$trial_value"
  else
    set high = "$trial_value"
  end
end
echo "node 1 balanced at $trial_value A"

* input-referred current noise up to 1/(2 * 750 ns)
noise v(trimp) Itest dec 20 100 666.7k

* the integrated plot is the current one
let comparator_noise_uv = 1e6 * inoise_total * $volts_per_amp
echo "The noise figure is an estimate from .noise; transient runs are noiseless."
echo "comparator_noise_uv = $&comparator_noise_uv"

* back to run, 1 uA at gain 8, with the pedestal in
alter Vcals dc = 0
alter Itest dc = 0
op
let run_error = 1e3 * (v(in) - v(ref))
echo "run: in - ref $&run_error mV, pedestal and photodiode into M1"

* current gain at 100 kHz
alter Ipd acmag = 1
ac lin 1 100k 100k
let gain_100k = abs(i(vmeas))
set gain_at_100k = "$&gain_100k"
echo "current gain at 100 kHz $gain_at_100k"
alter Ipd acmag = 0

* input-referred noise at 100 kHz, with the load's own noise
noise v(out) Ipd lin 1 100k 100k
let total_input = inoise_spectrum
set total_input_noise = "$&total_input"

* noise current of the load alone
noise v(loadcopy) Iloadcopy lin 1 100k 100k
let load_current = inoise_spectrum
set load_current_noise = "$&load_current"

* Remove the load's share, which is the ADC's termination and not the amplifier's.
let load_input = $load_current_noise / $gain_at_100k
let input_noise_pa = 1e12 * sqrt($total_input_noise^2 - load_input^2)
echo "input noise with the load $total_input_noise A/sqrt(Hz), load share $&load_input A/sqrt(Hz)"
echo "The input noise is an estimate from .noise at one frequency."
echo "input_noise_pa = $&input_noise_pa"
.endc
.end
