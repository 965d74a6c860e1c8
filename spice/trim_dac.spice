* Six-bit current trim DAC
* Typed out by spice/trim_dac.py; change the script, then run it.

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

* bias diode, two units at 0.5 uA
XMbd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull the bias line up in power-down
XMbu ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference amplifier tail, four units: 2 uA for slew on the drive node
XMtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 150 kOhm degeneration a side: a wide linear range, so the drive node slews briefly
* One bar each: the joins of a series string, loaded by gmin stepping, kept the operating point from converging at ss_cold.
XRsr tail sr vss sky130_fd_pr__res_high_po w=0.35 l=150
XRsf tail sf vss sky130_fd_pr__res_high_po w=0.35 l=150
* input pair, 16 um2 each: offset on force is an error of the unit current
* W/L of 4 and 150 kOhm give the tail about 0.15 V more at ss, 1.62 V, -40 C
XMpr nl ref sr sr sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpf drive force sf sf sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
XMnl nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMno drive nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole of the reference loop, 0.6 pF: 60 degrees at the cold corners
XCd drive vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* Hold the drive node on ref in power-down: it then starts 0.3 V closer to the sinks' threshold.
XMdoff drive pdx ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* line buffer: three sinks for the line diode, degenerated to keep the loop gain low
XMb1 line drive nb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 line drive nb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 line drive nb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb nb vss vss sky130_fd_pr__res_high_po w=0.35 l=42
* cascode diode's sink, 1 uA mirrored from the bias input
* It stays outside the reference loop: fed from drive, it gave the loop a second path that kept
* gmin stepping from reaching the operating point at ss_cold.
XMvp1 vcs ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvp2 vcs ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvd vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc vcas vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* line diode: its gm sets the line pole, which the reference loop's margin needs
XMld line line vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMlu line pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode gate diode, strong inversion: the units keep 0.3 to 0.5 V across them
XMcb vcas vcas ncb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Cut the diode and hold vcas at vss in power-down: the diode then pulls it up fast at wake-up.
XMcs ncb pdx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcd vcas pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica of eight units, cascoded like the summing nodes, on 510 kOhm
XMrep1 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrep2 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrep3 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrep4 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrep5 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrep6 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrep7 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrep8 rd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrepc1 force vcas rd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrepc2 force vcas rd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference resistor, 510 kOhm in one bar
XRforce force vss vss sky130_fd_pr__res_high_po w=0.35 l=505

* unary cells of eight units; t5 owns four, t4 two, t3 one
XMu1_1 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu1_2 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu1_3 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu1_4 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu1_5 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu1_6 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu1_7 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu1_8 c1 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs1p c1 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1n c1 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu2_1 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu2_2 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu2_3 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu2_4 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu2_5 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu2_6 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu2_7 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu2_8 c2 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs2p c2 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2n c2 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu3_1 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu3_2 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu3_3 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu3_4 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu3_5 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu3_6 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu3_7 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu3_8 c3 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs3p c3 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3n c3 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu4_1 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu4_2 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu4_3 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu4_4 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu4_5 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu4_6 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu4_7 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu4_8 c4 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs4p c4 t5b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4n c4 t5x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu5_1 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu5_2 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu5_3 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu5_4 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu5_5 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu5_6 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu5_7 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu5_8 c5 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs5p c5 t4b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs5n c5 t4x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu6_1 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu6_2 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu6_3 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu6_4 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu6_5 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu6_6 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu6_7 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu6_8 c6 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs6p c6 t4b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs6n c6 t4x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu7_1 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu7_2 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu7_3 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu7_4 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu7_5 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu7_6 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu7_7 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu7_8 c7 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs7p c7 t3b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs7n c7 t3x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* binary cells
XMu8_1 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu8_2 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu8_3 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu8_4 c8 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs8p c8 t2b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs8n c8 t2x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu9_1 c9 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMu9_2 c9 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs9p c9 t1b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs9n c9 t1x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu10_1 c10 line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMs10p c10 t0b sump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs10n c10 t0x sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rounding cell of one unit: it feeds outn alone, so it lowers the difference by half a step
XMur cr line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMsrp cr roundb sumn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dump to vss when off, long so it leaks little at 125 C
XMsrd cr roundx vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keepers: one unit on each summing node, so neither node empties at the end codes
XMkp sump line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMkn sumn line vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=7 ad=0.203 as=0.203 pd=1.98 ps=1.98

* dividers: one leg of 32 delivers, the rest go to vss; the leg is also the output cascode
XMop outp vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp1 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp3 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp4 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp5 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp6 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp7 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp8 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp9 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp10 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp11 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp12 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp13 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp14 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp15 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp16 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp17 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp18 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp19 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp20 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp21 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp22 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp23 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp24 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp25 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp26 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp27 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp28 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp29 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp30 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp31 vss vcas sump vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon outn vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn1 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn2 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn3 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn4 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn5 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn6 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn7 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn8 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn9 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn10 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn11 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn12 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn13 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn14 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn15 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn16 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn17 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn18 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn19 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn20 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn21 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn22 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn23 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn24 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn25 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn26 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn27 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn28 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn29 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn30 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn31 vss vcas sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
