* Segment ratios of the output array

.include __HEADER__
.include __NETLIST__

* segment k alone, or all four at 4
.param selection=4

* supplies and reference
Vdd vdd 0 {vdd}
Vref ref 0 {vref}
Vterm vterm 0 {vterm}
Vpd pd 0 0

* bias for the cascode gate servo, its other outputs held near their diode level
Xbias vdd 0 pd ib_amp ib_dac ib_cas ib_ped bias
Vamp ib_amp 0 0.9
Vdac ib_dac 0 0.9
Vped ib_ped 0 0.9

* input current into in, as from the photodiode
Iin vdd in 1u

* The ideal loop holds in at ref, so only the array and its cascode bias set the ratio.
Eloop gate 0 in ref 1e5

* segments through 1 kOhm
Vs3s s3s 0 {abs(selection - 3) < 0.5 || selection > 3.5 ? vdd : 0}
Rs3 s3s sg3 1k
Vs2s s2s 0 {abs(selection - 2) < 0.5 || selection > 3.5 ? vdd : 0}
Rs2 s2s sg2 1k
Vs1s s1s 0 {abs(selection - 1) < 0.5 || selection > 3.5 ? vdd : 0}
Rs1 s1s sg1 1k
Vs0s s0s 0 {abs(selection - 0) < 0.5 || selection > 3.5 ? vdd : 0}
Rs0 s0s sg0 1k
Xcas vdd 0 pd ib_cas ref gate sg3 sg2 sg1 sg0 cas3 cas2 cas1 cas0 cascode_bias

* array and the load to the ADC
Xmirror in gate out cas3 cas2 cas1 cas0 0 mirror
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2

.control
set num_threads=1

* slope of each segment alone, then of all four
foreach segment 0 1 2 3 4
  alterparam selection = $segment
  reset
  dc Iin 1u 10u 9u
  let output = -i(vmeas)
  let ratio = (output[1] - output[0]) / 9u
  let drain_error = v(in)[1] - v(ref)[1]
  echo "ratio_$segment = $&ratio"
  echo "input_offset_$segment = $&drain_error"
end
.endc
.end
