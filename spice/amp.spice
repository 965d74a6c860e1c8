* Input amplifier with self-calibration

.subckt amp vdd vss pd cal crst sense ref gate ibias trimp trimn cmp

* own input inverters
XMipdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicap calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMican calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicrp crstb crst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMicrn crstb crst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restore cal and crst
XMcip cali calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcin cali calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrip crsti crstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrin crsti crstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* run = !cal and !pd
XMrunp1 runb calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrunp2 runb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrunn1 runb calb runm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrunn2 runm pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp run runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnn run runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cen = cal and !pd
XMcenp1 cenb cali vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcenp2 cenb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcenn1 cenb cali cenm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcenn2 cenm pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnp cen cenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnn cen cenb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* auto-zero switch on during reset and outside calibration
XMazgp1 azon crstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazgp2 azon cen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazgn1 azon crstb azm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazgn2 azm cen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazip azonb azon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazin azonb azon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias input, 1 uA from the bias block
XMpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull the bias line to vdd in power-down
XMpu ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first-stage tail, one wide device: 1 uA sets gm_a1 near 10 uS
XMt tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 20 um2 each for offset, bodies on the tail for headroom
XMpi trimp inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMpr trimn ref tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirror load, long for first-stage gain and matching
XMnd trimn trimn vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMno trimp trimn vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input switches: sense in run, ref in calibration
XMss inp calb sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr inp cali ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, 40 uA: gm2 near 0.9 mS puts the output pole above 30 MHz
XMn2 gate trimp ns2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* source switch, wide so it adds little degeneration
XMs2 ns2 run vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMp2 np2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
* load switch in the drain, in series with a current source only
XMsp2 gate runb np2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* Miller branch: S_cc on the node-1 side, then Rz, then Cc with its bottom plate on gate
* S_cc stays closed in power-down, so the Miller branch never floats
XMscc trimp cenb ncc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMspk ncc cen vpark vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rz near 23 kOhm: gm_a1 Rz near 0.25
XRz ncc ntop vss sky130_fd_pr__res_high_po w=0.35 l=24
* Cc 70 pF: zero near 100 kHz
XCc1 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
XCc2 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
XCc3 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
XCc4 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
XCc5 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
XCc6 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
XCc7 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
XCc8 ntop gate sky130_fd_pr__cap_mim_m3_1 w=66 l=66
* estimated bottom-plate parasitic of Cc, 0.026 fF/um2
Cccbot gate vss 0.9p

* park replica of node 1, calibration only: 20 uA at the second stage's density
XMpks pks ibias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XMpkw vpark cenb pks vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5% narrower than half the second stage: its drain sits about 0.2 V higher, and DIBL at l=0.25 takes about 4 mV off its VGS
XMpkn vpark vpark npks vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.25 nf=2 ad=1.653 as=3.306 pd=11.98 ps=23.96
* source resistance as the second stage's switch at half width: the same drop, so vpark matches node 1 in run within a few mV
* Its gate is on vdd: gated by cen it would let vpark float up in run and leak into node 1 through the reset switch.
XMpkss npks vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* node-1 reset to the park level, complementary with half-size dummies
* l=0.35 cuts the off switches' leakage into node 1 at 125 C, which shifts the trip point.
XMcrn trimp crsti vpark vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcrp trimp crstb vpark vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcdn trimp crstb trimp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcdp trimp crsti trimp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica second stage for the comparator, calibration only
XMrn nrep trimp nrs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrs nrs cen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrp nrep nrep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coupling capacitor, top plate on the inverter side
XCac ninv nrep sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* auto-zeroed inverter, powered in calibration only
XMi1p ninv1 ninv vih vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1h vih cenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1n ninv1 ninv vif vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1f vif cen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Closing the auto-zero switch outside calibration keeps the inverter input off a floating DC level.
XMazn ninv azon ninv1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMazp ninv azonb ninv1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold the inverter output high outside calibration
XMi1u ninv1 cen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
XMi2p cmp ninv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n cmp ninv1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* S_hold: M1 diode-connected in calibration and power-down
XMhn sense runb gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhp sense run gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slew boost sense pair, 1 uA
XMxt xtail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMx3 x3d inp xtail xtail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx4 x4d ref xtail xtail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxd3 x3d x3d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxd4 x4d x4d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxo3 x3 x3d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxo4 x4 x4d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold 0.65 uA: a side must carry 65% of the sense tail, about 20 mV
XMth3 x3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=6.18 ps=6.18
XMth4 x4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=6.18 ps=6.18
* excess current diodes
XMxp3 x3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp4 x4 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost off outside run
XMxk3 x3 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxk4 x4 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boost into the tail, 100 times the excess
XMb3 tail x3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMb4 tail x4 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* estimated wire loads
Cwgate gate vss 30f
Cwsense sense vss 20f
Cwn1 trimp vss 5f
.ends
