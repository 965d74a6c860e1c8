* Six-bit current trim DAC

.subckt trim_dac vdd vss pd ref ibias t5 t4 t3 t2 t1 t0 rounding outp outn
* power-down inverters
* Inverters use l=0.5 because minimum-length ones leak about 1 uA in total at ff, 125 C.
XMipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMipdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMipdxn pdx pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMipdxp pdx pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code inverters
XMit5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit5xn t5x t5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit5xp t5x t5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit4xn t4x t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit4xp t4x t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit3xn t3x t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit3xp t3x t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit2xn t2x t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit2xp t2x t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit1xn t1x t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit1xp t1x t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMit0xn t0x t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMit0xp t0x t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMiroundn roundb rounding vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiroundp roundb rounding vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMiroundxn roundx roundb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiroundxp roundx roundb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias diode, four units so the tail takes a quarter of ibias
XMbd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down pulls, long to keep their leakage off the nA nodes
XMbu ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference amplifier, 0.25 uA tail
XMtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, large area for a low offset on ref
XMinp load ref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn drive force tail vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMld load load vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo drive load vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole on the follower gate
XCc drive vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMdoff drive pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower holds force at ref
XMr master drive force vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 600 kOhm: ten 60 kOhm segments; unit current is vref/(200*R)
XR1 force r1 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=60
XR10 r9 vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* master diode, five units at 0.1 uA each
XMm1 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm2 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm3 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm4 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm5 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmo ndiode master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmu master pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS diode, ten units at 10 nA each
XMn1 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn6 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn7 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn8 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn9 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn10 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd ndiode pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit diode sink
XMsu line ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias sink, 80 nA
XMsc1 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc2 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc3 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc4 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc5 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc6 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc7 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc8 vcas ndiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias diode, strong inversion puts the summing nodes near vdd - 0.5 V
XMcb vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcu vcas pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit diode, four units at 2.5 nA each
XMud1 line line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMud2 line line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMud3 line line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMud4 line line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMuu line pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unary cells of eight units; t5 owns four, t4 two, t3 one
XMu1_1 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_2 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_3 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_4 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_5 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_6 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_7 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_8 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc1p c1 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc1n c1 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu2_1 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_2 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_3 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_4 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_5 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_6 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_7 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_8 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc2p c2 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc2n c2 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu3_1 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_2 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_3 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_4 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_5 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_6 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_7 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_8 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc3p c3 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc3n c3 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu4_1 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_2 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_3 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_4 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_5 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_6 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_7 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_8 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc4p c4 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc4n c4 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu5_1 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu5_2 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu5_3 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu5_4 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu5_5 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu5_6 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu5_7 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu5_8 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc5p c5 t4b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc5n c5 t4x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu6_1 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu6_2 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu6_3 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu6_4 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu6_5 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu6_6 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu6_7 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu6_8 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc6p c6 t4b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc6n c6 t4x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu7_1 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu7_2 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu7_3 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu7_4 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu7_5 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu7_6 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu7_7 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu7_8 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc7p c7 t3b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc7n c7 t3x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* binary cells
XMu8_1 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu8_2 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu8_3 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu8_4 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc8p c8 t2b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc8n c8 t2x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu9_1 c9 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu9_2 c9 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc9p c9 t1b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc9n c9 t1x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu10_1 c10 line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsc10p c10 t0b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc10n c10 t0x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rounding cell of one unit: it feeds outn alone, so it lowers the difference by half a code step
XMur cr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsrp cr roundb sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dump to vss when off, long so it leaks little at 125 C
XMsrd cr roundx vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output cascodes, small drains keep outp and outn near 2 fF
XMcp outp vcas sump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn outn vcas sumn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
