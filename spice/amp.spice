* Input amplifier with self-calibration

.subckt amp vdd vss pd cal crst sense ref gate ibias trimp trimn cmp

* own input inverters
* Logic gates use l=0.5 because minimum-length ones leak about 0.2 uA each at ff, 125 C.
XMipdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicap calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMican calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicrp crstb crst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMicrn crstb crst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restore cal and crst
XMcip cali calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcin cali calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrip crsti crstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrin crsti crstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restore pd
XMpip pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpin pdi pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* run = !cal and !pd
XMrunp1 runb calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrunp2 runb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrunn1 runb calb runm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrunn2 runm pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp run runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnn run runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cen = cal and !pd
XMcenp1 cenb cali vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcenp2 cenb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcenn1 cenb cali cenm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcenn2 cenm pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnp cen cenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnn cen cenb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* auto-zero switch on during reset and outside calibration
XMazgp1 azon crstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazgp2 azon cen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazgn1 azon crstb azm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazgn2 azm cen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazip azonb azon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazin azonb azon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias input, 4 uA from the bias block into four units, so each mirror keeps its ratio
XMpb1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull the bias line to vdd in power-down
XMpu ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias sense: woken once the bias line carries its current
* Three units of the line against a long load of 0.56 to 2.1 uA, so the sense fires at 20 to 70%
* of the line's current; in power-down the line sits at vdd and the load holds the sense low.
XMws1 wsense ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMws2 wsense ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMws3 wsense ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load, three long devices in series; w=0.5, since a w=0.42 l=20 nfet stops ngspice at ss
XMwl1 wsense vdd nwl1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwl2 nwl1 vdd nwl2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwl3 nwl2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Delay the sense by the node's capacitance, so Cc's charge from vpark has ended at the hand-over.
XCws wsense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Square the sense's slow ramp in two inverters first: on the ramp itself the switches of the
* hand-over half opened at different times, and the load drove gate up 0.13 V at ss_cold.
XMwap wsa wsense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwan wsa wsense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwbp wsb wsa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwbn wsb wsa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wokenb, the hand-over edge, drives the switches' gates directly
XMwip wokenb wsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMwin wokenb wsb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwop woken wokenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwon woken wokenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hen = cen and woken, one gate after wokenb, so the hold second stage starts with its load
XMhenp1 henm cenb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMhenp2 hen wokenb henm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMhenn1 hen cenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhenn2 hen wokenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhnp henb hen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhnn henb hen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

* second stage, 80 uA: gm2 near 1.8 mS keeps the output pole clear of the 6.7 MHz crossover at gain 1, ss_cold
XMn2 gate trimp ns2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* source switch, wide so it adds little degeneration
XMs2 ns2 run vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMp2 np2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8
* load switch in the drain, in series with a current source only
* The load stays off until the bias sense fires, and on in calibration, where it serves the hold stage.
XMsp2 gate wokenb np2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* Miller branch: S_cc on the node-1 side, then Rz, then Cc with its bottom plate on gate
* S_cc stays closed in power-down, so the Miller branch never floats
XMscc trimp cenb ncc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* In calibration Cc compensates the hold amplifier through its own Rh, half of Rz, so the loop's slow
* mode settles in half the time. The hold amplifier's node 1 (hold1) sits at the main node 1's run
* level, so Cc keeps the charge that run needs. In power-down hold1 rests on gate and Cc is empty.
* long, so its leakage in run draws no offset current from ntop
XMspk hold1 runb nrh vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRh nrh ntop vss sky130_fd_pr__res_high_po w=0.35 l=12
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

* park replica of node 1, calibration only: 40 uA at the second stage's density
XMpks pks ibias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
XMpkw vpark cenb pks vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5% narrower than half the second stage: its drain sits about 0.2 V higher, and DIBL at l=0.25 takes about 4 mV off its VGS
XMpkn vpark vpark npks vss sky130_fd_pr__nfet_01v8 w=22.8 l=0.25 nf=4 ad=3.306 as=4.959 pd=23.96 ps=35.94
* source resistance as the second stage's switch at half width: the same drop, so vpark matches node 1 in run within a few mV
* Its gate is on vdd: gated by cen it would let vpark float up in run and leak into node 1 through the reset switch.
XMpkss npks vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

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

* inverter input keeper, 6 to 23 pA to vss
* Between resets in calibration only off switches touch the inverter input (1e-19 S at ss_cold),
* and the operating point there fell back to a transient one. The keeper gives the node a DC path
* and moves the trip point by a few uV at the amplifier's input.
* 13 to 23 nA from the bias line, two long devices in series; w=0.5, since a w=0.42 l=20 pfet stops ngspice at ss
XMka1 nka1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMka2 nka ibias nka1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wide diode against a stack of three long devices: a ratio near 1/1000
XMkd nka nka vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9
XMkk1 ninv nka nkk1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkk2 nkk1 nka nkk2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkk3 nkk2 nka vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp the diode in power-down
XMkc nka pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
XMi2p cmp ninv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n cmp ninv1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* M1 diode-connected in power-down and until the bias sense fires, so the photocurrent keeps a path
* Long for low leakage into in, and wide: the first switches, w=2 and w=4, dropped 0.4 V at 80 uA
* and ss_cold, and put in at 1.15 V before the release.
XMhn sense wokenb gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMhp sense woken gate vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* hold amplifier, calibration only: the main first stage's pair and load on in and ref, at a 4 uA tail
* Its tail waits for the hand-over too, or it pulls hold1 and vpark down while Cc charges.
XMhts holds henb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMht holdt ibias holds vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMht2 holdt ibias holds vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMht3 holdt ibias holds vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMht4 holdt ibias holds vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhi hold1 sense holdt holdt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMhr holdd ref holdt holdt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMhd holdd holdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMho hold1 holdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold node 1 on gate in power-down, low in run
XMhq hold1 pdi gate vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Park hold1 and Cc's top plate on vpark until the bias sense fires, so Cc holds the hold stage's
* balanced charge at the hand-over; in power-down all three rest on gate through XMhq.
XMhpk hold1 wokenb vpark vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide, so Cc takes its charge before the hand-over; l=0.5 keeps its leakage into ntop in run low
XMnpk ntop wokenb vpark vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMhk hold1 run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* S_hold: hold second stage, a copy of the main one on the same load, switched in its source
XMh2 gate hold1 holdn vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* enabled at the hand-over, with its load
XMhs2 holdn hen vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* Slew boost of the main first stage. Each side of a sense pair is compared with three fifths of
* the sense tail, and a side above it adds 50 times its excess current to the tail.
* The boost stays armed in calibration, where both its inputs are on ref, so gm_a1 is the same in the
* search and in run. Unit-matched thresholds and 8 um2 sense devices hold the threshold against mismatch.
* sense tail, five units
XMxt1 xt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxt2 xt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxt3 xt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxt4 xt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxt5 xt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense pair and mirrors
XMxp1 xd1 inp xt xt sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XMxp2 xd2 ref xt xt sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XMxd1 xd1 xd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxd2 xd2 xd2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxo1 xx1 xd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxo2 xx2 xd2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* thresholds, three units a side
XMxh11 xx1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxh12 xx1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxh13 xx1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxh21 xx2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxh22 xx2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxh23 xx2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the decisions off outside their mode
XMxk1 xx1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxk2 xx2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* excess diodes, so the boost grows with the input beyond the threshold
XMxe1 xx1 xx1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxe2 xx2 xx2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost into the tail, 50 times the excess
XMxb1 tail xx1 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.5
XMxb2 tail xx2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.5

* Slew assist on the Miller node. A large step leaves Cc short of the gate's new level, and Cc
* then charges through Rz alone with a 1.6 us time constant, holding in off ref for several us.
* Past the boost threshold each side moves charge straight into Cc, sixteen times its excess current
* on a rise and twenty times on a fall.
* A bleed of a few nA on each mirror holds the assist off at balance, where the excess diodes still
* leak tens of pA at 125 C, and any standing current on ntop would flow into node 1 in run only.
* The copies match the excess diodes' size, since the kit's models are binned by width.
* bleed, 26 nA source and 6.5 nA sinks
XMzb zb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzbd zb zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzk1 zd1 zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzk2 zd2 zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink from ntop on a rising step
XMzp2 zd2 xx2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzd2 zd2 zd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Sixteen times is at most about 8 uA. A stronger sink lets a rise to 1 uA at gain 8 overshoot more,
* and a wider one leaks over 0.2 nA at 125 C into ntop, which in run only moves the null by 20 uV.
XMzs2 ntop zd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* source into ntop on a falling step, four times the copy in the middle mirror
XMzp1 zd1 xx1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzd1 zd1 zd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzm1 zm1 zd1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMzq1 zm1 zm1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bleed on the PMOS mirror too, or its gate creeps back up for microseconds after a falling step
XMzc zm1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzo1 ntop zm1 nzl vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Limit the source to about a quarter of the input current, or after a fall to 1 uA at gain 8 it
* drives the slow loop into a 50% overshoot. A 1/36 replica of M1, mirrored up nine times, sets the
* limit. Its 1 um finger falls in another width bin than M1's, so the share is 0.16 to 0.29 over
* the corners. A sink limit scaled the same way would close a positive loop through node 1, the
* second stage and gate, so the sink is bounded by its ratio alone.
XMzl nzl nzr vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMzrd nzr nzr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzr1 nzr gate nzrs vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off outside run, or the replica draws 1/36 of the photocurrent in power-down
XMzrs nzrs run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slew boost of the hold amplifier, the same cell on in and ref, calibration only
* sense tail, seven units
XMyts yts henb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMyt1 yt ibias yts vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyt2 yt ibias yts vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyt3 yt ibias yts vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyt4 yt ibias yts vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyt5 yt ibias yts vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyt6 yt ibias yts vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyt7 yt ibias yts vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense pair and mirrors
XMyp1 yd1 sense yt yt sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XMyp2 yd2 ref yt yt sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XMyd1 yd1 yd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyd2 yd2 yd2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyo1 yx1 yd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyo2 yx2 yd2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* thresholds, four units a side
XMyh11 yx1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyh12 yx1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyh13 yx1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyh14 yx1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyh21 yx2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyh22 yx2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyh23 yx2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyh24 yx2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the decisions off outside their mode
XMyk1 yx1 hen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyk2 yx2 hen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost devices into the tail, long so a full swing of their gates gives 10 to 60 uA
XMyb1 holdt yx1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMyb2 holdt yx2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Large-error path, run only. A window detector on in - ref with a tail of its own pushes current
* into node 1 past some 90 mV of error (tt), so gate moves at the second stage's full rate while
* Rz carries the push and Cc integrates it. It senses only in and ref: nothing connects in to
* gate, and the amplifier never senses its own output.
* Each side's excess over two thirds of the tail sets the push, so the push fades to nothing at
* the threshold and the exit leaves gate where it is. Off, each push device's gate is held near its
* rail by the side's threshold sink in triode.
* No hysteresis: 1 uA added to a side once on made the push jump by 2 uA at entry and exit, and
* each jump moved gate by 46 mV through Rz, enough to trip the other side in a 10 MHz relay cycle.
* tail, 12 uA from twelve 1 uA units, run only
* The tail's mirror has a diode of its own: its gate on the bias line would lower the pole of the
* second-stage load's gate and take 0.5 deg of the loop's phase margin.
XMlnb large_pbias large_bias large_pbias_source vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlns large_pbias_source run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off outside run through its diode, so no switch takes the tail's headroom
XMlpu large_pbias run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlpd1 large_pbias large_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlpd2 large_pbias large_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlt large_tail large_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=55.5 ps=64.76

* detector pair in strong inversion, so the push grows over about 0.25 V of error; wide enough to
* sense in up to about 0.5 V at ss_cold
XMla large_low sense large_tail large_tail sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMlb large_high ref large_tail large_tail sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* thresholds, four 2 uA units a side from a 2 uA diode, two thirds of the tail
* l=2 puts the units in strong inversion: at l=0.5 their mismatch spread a threshold by about
* 50 mV, and in some samples a side sat on at balance or let go near 25 mV. Narrow, so a sink in
* triode still loads its side with under 0.1 pF; the 0.2 pF of w=20 l=2 sinks slowed the side.
* Each ratio is repeated units, since fingers of the same width do not give the ratio in the kit's models.
XMlbs large_bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMlbd large_bias large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkl1 large_low large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkl2 large_low large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkl3 large_low large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkl4 large_low large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkh1 large_high large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkh2 large_high large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkh3 large_high large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkh4 large_high large_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* excess diodes
XMldl large_low large_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMldh large_high large_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* on flags for the benches, a copy of each excess against a bleed of about 26 nA
XMlfpl large_low_off ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlfnl large_low_off large_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlfph large_high_off ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlfnh large_high_off large_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the flags off outside run, where the bleed may be off
XMlrl large_low_off run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlrh large_high_off run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold both sides off outside run
XMlcl large_low runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlch large_high runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Escape for in far above ref. Past about 0.45 V at ss_cold the detector pair and the first stage
* run out of headroom and let go, and the photodiode's junction then holds in there for good.
* An NMOS on in feeds the high side directly, from a threshold voltage up.
XMle1 large_escape sense large_escape_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMle2 large_escape_source run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMled large_escape large_escape vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMleo1 large_high large_escape vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMleo2 large_high large_escape vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* in above ref: sink from node 1, twice the excess, so gate rises
XMloh1 trimp large_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMloh2 trimp large_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* in below ref: source into node 1, twice the excess through a PMOS mirror, so gate falls
* Narrow PMOS devices: node 1 has no phase margin to spare for their drains.
XMlml large_mirror large_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlpl large_mirror large_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlol1 trimp large_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlol2 trimp large_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull the mirror to vdd outside run
XMlul large_mirror run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cwgate gate vss 30f
Cwsense sense vss 20f
Cwn1 trimp vss 5f
Cwhold1 hold1 vss 5f
.ends
