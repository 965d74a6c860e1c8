* Output current mirror

.subckt mirror in gate out cas3 cas2 cas1 cas0 vss
* input device, 54 um2 for matching: Vdsat 0.19 V at 80 uA, 125 C
XM1 in gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* unit bottoms, same size as the input device
XMu0 u0 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMu1 u1 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMu2 u2 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMu3 u3 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMu4 u4 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMu5 u5 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMu6 u6 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMu7 u7 gate vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* unit cascodes, short and wide: Vdsat 0.07 V at 80 uA, ss cold
XMc0 out cas0 u0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc1 out cas1 u1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc2 out cas2 u2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc3 out cas2 u3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc4 out cas3 u4 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc5 out cas3 u5 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc6 out cas3 u6 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc7 out cas3 u7 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends
