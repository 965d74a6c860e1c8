* Power-down release under light

.include spice/vga_core.spice
.include spice/vga.spice
.include benches/photodiode.spice

* light and gain of the case, set again before the second case
.param ipd=80u gsel=1

* supplies and reference
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
Rref refs ref 1k
Vpdc vpdc 0 {vpdc}
Vterm vterm 0 {vterm}

* photodiode with its junction and a 1 GOhm shunt, light from the start
Ipd vpdc in dc {ipd}
Xpd in vpdc photodiode area=1 rshunt=1g

* load to the ADC
Vmeas out outm 0
XRload outm vterm 0 sky130_fd_pr__res_high_po w=1 l=14.2
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pins through 1 kOhm with 2 ns edges: pd high at the operating point, released at 1 us
Vclks clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clks clk 1k
Vpds pds 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pds pd 1k
Vgain1s gain1s 0 {gsel > 3 ? vdd : 0}
Vgain0s gain0s 0 {(gsel == 2 || gsel == 8) ? vdd : 0}
Rgain1 gain1s gain1 1k
Rgain0 gain0s gain0 1k

Xvga vdd 0 in ref out pd gain1 gain0 clk ready vga

.control
set num_threads=1
save v(in) v(xvga.xcore.xamp.woken)

* pd falls at 1 us; judge the first 15 us after it
let release = 1.002e-6
let stop = release + 15e-6
let in_max = 0
let in_min = 10
let excursion = 0
let sense_latest = 0

* Run both cases, 80 uA at gain 1 and 1 uA at gain 8.
let case = 0
while case < 2
  if case = 0
    alterparam ipd = 80e-6
    alterparam gsel = 1
    echo "release: 80 uA at gain 1"
  else
    alterparam ipd = 1e-6
    alterparam gsel = 8
    echo "release: 1 uA at gain 8"
  end
  reset
  tran 2n 16.1u

  * peaks of in after release
  meas tran case_max max v(in) from=$&release to=$&stop
  meas tran case_min min v(in) from=$&release to=$&stop

  * hand-over: the bias sense fires, then the excursion of in over 200 ns
  meas tran handover when v(xvga.xcore.xamp.woken)=0.9 rise=1
  let after = handover + 200e-9
  meas tran in_handover find v(in) at=$&handover
  meas tran handover_high max v(in) from=$&handover to=$&after
  meas tran handover_low min v(in) from=$&handover to=$&after
  let case_excursion = max(handover_high - in_handover, in_handover - handover_low) * 1e3
  let sense_us = (handover - release) * 1e6
  echo "release: in from $&case_min to $&case_max V; sense fires $&sense_us us after pd falls, excursion $&case_excursion mV"
  wrdata release_case{$&case}.txt v(in) v(xvga.xcore.xamp.woken)

  * worst over the cases
  let in_max = max(in_max, case_max)
  let in_min = min(in_min, case_min)
  let excursion = max(excursion, case_excursion)
  let sense_latest = max(sense_latest, sense_us)
  let case = case + 1
end

echo "in_max_v = $&in_max"
echo "in_min_v = $&in_min"
echo "handover_excursion_mv = $&excursion"
echo "sense_wake_us = $&sense_latest"
.endc
.end
