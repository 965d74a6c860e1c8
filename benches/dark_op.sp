* Dark output, operating point at gain 8

.include spice/vga_core.spice
.include $ROOT/benches/photodiode.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiodes, no light: a gigaohm one with its junction, and the specification's
Xpdg ing vpdc photodiode rshunt=1g area=1
Xpds ins vpdc photodiode rshunt=1meg area=1e-9

* loads to the ADC
Vmeasg outg outmg 0
XRloadg outmg vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCloadg outg 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Vmeass outs outms 0
XRloads outms vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCloads outs 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* controls through 1 kOhm: run, code 32, gain 8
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
Vlows lows 0 0
Rlow lows low 1k
Vons ons 0 {vdd}
Ron ons on 1k

* one core for each photodiode
Xcoreg vdd 0 ing ref outg pd cal crst rounding t5 low low low low low on on on on cmpg gateg gateg
+ vga_core
Xcores vdd 0 ins ref outs pd cal crst rounding t5 low low low low low on on on on cmps gates gates
+ vga_core

.control
set num_threads=1
op

* output sinks are positive
let output_gigaohm = 1e6 * -i(vmeasg)
let output_spec = 1e6 * -i(vmeass)
let error_gigaohm = 1e3 * abs(v(ing) - v(ref))
let error_spec = 1e3 * abs(v(ins) - v(ref))
echo "gigaohm photodiode: output $&output_gigaohm uA, input error $&error_gigaohm mV"
echo "specification's photodiode: output $&output_spec uA, input error $&error_spec mV"

* Take the worst of the two.
let dark_output_ua = output_gigaohm
if output_spec < output_gigaohm
  let dark_output_ua = output_spec
end
let dark_error_mv = error_gigaohm
if error_spec > error_gigaohm
  let dark_error_mv = error_spec
end
echo "dark_output_ua = $&dark_output_ua"
echo "dark_error_mv = $&dark_error_mv"
.endc
.end
