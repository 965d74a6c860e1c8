* Drawn mirror gain at every setting

.include spice/mirror.spice

.param gsel=8

* input current, sensed for the cascode replica
Vref ref 0 {vref}
Iin 0 inm 8u
Vsense inm in 0

* gate held by the bench so that in sits at vref, as the amplifier holds it.
* Its output is bounded to the rails, because an unbounded one lets the
* operating point settle with M1 in triode and in near 0.86 V.
Bgate gate 0 v = 0.9 + 0.9 * tanh(1e4 * (v(in) - v(ref)))
.nodeset v(in)=0.3 v(gate)=0.7

* cascode gate voltage: a diode-connected copy of a unit cascode on vref,
* carrying the unit current, so vcas is vref plus a cascode VGS
Frep 0 vcas Vsense 1
XMrep vcas vcas ref 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* segments on at vcas, off at vss
Ecas0 cas0 0 vcas 0 1
Ecas1 cas1 0 vcas 0 {gsel > 1 ? 1 : 0}
Ecas2 cas2 0 vcas 0 {gsel > 3 ? 1 : 0}
Ecas3 cas3 0 vcas 0 {gsel > 7 ? 1 : 0}

* output held at 1.0 V
Vout out 0 1.0

Xdut in gate out cas3 cas2 cas1 cas0 0 mirror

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
  dc Iin $low_current $high_current $span_current
  let output = -i(vout)
  let slope = (output[1] - output[0]) / $span_current
  let error = abs(slope / $g - 1)
  if error > $worst
    set worst = "$&error"
  end
  let in_high = v(in)[1]
  let vcas_high = v(vcas)[1]
  echo "gain $g: slope $&slope, at full scale in $&in_high V and vcas $&vcas_high V"
end

let gain_error_pct = 100 * $worst
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
