* Input pedestal and output cancel

.subckt pedestal vdd vss pd ibias in out s3 s2 s1 s0
* own input inverters
* Logic gates use l=0.5 because minimum-length ones leak about 0.2 uA each at ff, 125 C.
XMpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsb3p sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb3n sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsb2p sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb2n sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsb1p sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb1n sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsb0p sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb0n sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restore pd
XMpdip pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdin pdi pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* segment enables, on = s and not pd
XMe3p1 e3m sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe3p2 on3 pdi e3m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe3n1 on3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe3n2 on3 pdi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf3p off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf3n off3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2p1 e2m sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2p2 on2 pdi e2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2n1 on2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2n2 on2 pdi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf2p off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf2n off2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe1p1 e1m sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1p2 on1 pdi e1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1n1 on1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe1n2 on1 pdi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf1p off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf1n off1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe0p1 e0m sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe0p2 on0 pdi e0m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe0n1 on0 sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe0n2 on0 pdi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf0p off0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf0n off0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference cell on two bias units, the same as a cancel cell
* The cascode's drain drives the mains' gates and Rb below it gives the cascode gate, so the
* bias sink on ibias sets both lines and the mains keep their Vdsat with margin.
* Rd, 29 kOhm: 60 mV of degeneration at tt, for matching and noise, within the cancel's headroom
XRdr vdd rs vss sky130_fd_pr__res_high_po w=0.35 l=28
* main, 48 um2 for matching, gm/I about 12 at 2 uA so its thermal noise stays low
XMr rd mg rs rs sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
* cascode, short and wide: Vdsat 0.08 to 0.12 V
XMrc mg ibias rd rd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 72 kOhm, 0.15 V at tt: at 29 kOhm the mains fell out of saturation at ss_cold
XRb mg ibias vss sky130_fd_pr__res_high_po w=0.35 l=70

* power-down pull-up, mains off, then ibias follows through Rb
XMpu mg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pedestal into in, 13 fingers against a cell's 12, so k is 1/13
* Its Rd is 12/13 of a cell's, so each finger carries a cell finger's current and k holds
* over corners; the mains' 48 um2 and the degeneration hold it under mismatch.
XRdp vdd ps vss sky130_fd_pr__res_high_po w=0.35 l=25.85
* main, long and degenerated, moderate to strong inversion: as much overdrive and degeneration
* as the cancel cells' 0.42 V of headroom allows, since they must be its copies
XMp pd1 mg ps ps sky130_fd_pr__pfet_01v8 w=13 l=4 nf=13 ad=2.03 as=2.03 pd=18.06 ps=18.06
* small cascode, so in gains only about 3 fF
XMpc in ibias pd1 pd1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cancel cells, one a gain unit, switched on their cascode gates like the mirror's units
* Bodies on the sources: each cell sits in its own well, so no body effect eats headroom.
XRd0 vdd c0s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc0 c0d mg c0s c0s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk0 out k0 c0d c0d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd1 vdd c1s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc1 c1d mg c1s c1s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk1 out k1 c1d c1d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd2 vdd c2s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc2 c2d mg c2s c2s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk2 out k2 c2d c2d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd3 vdd c3s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc3 c3d mg c3s c3s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk3 out k2 c3d c3d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd4 vdd c4s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc4 c4d mg c4s c4s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk4 out k3 c4d c4d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd5 vdd c5s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc5 c5d mg c5s c5s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk5 out k3 c5d c5d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd6 vdd c6s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc6 c6d mg c6s c6s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk6 out k3 c6d c6d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd7 vdd c7s vss sky130_fd_pr__res_high_po w=0.35 l=28
XMc7 c7d mg c7s c7s sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMk7 out k3 c7d c7d sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segment switches: cascode gate to ibias when on, to vdd when off
XMt3n k3 on3 ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3p k3 off3 ibias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3 k3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2n k2 on2 ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2p k2 off2 ibias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 k2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1n k1 on1 ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1p k1 off1 ibias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1 k1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt0n k0 on0 ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0p k0 off0 ibias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo0 k0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads of the gate lines
Cwmg mg vss 30f
Cwibias ibias vss 30f
.ends
