* Bias start-up

* case a: supply ramp with pd held low
Vdda vdda 0 pwl(0 0 100u {vdd})
Vloada vloada 0 pwl(0 0 100u {vdd})
Vpda pdsa 0 0
Rpda pdsa pda 1k
Xba vdda 0 pda iampa idaca icasa ipeda bias
XLampa iampa iampa vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLdaca idaca idaca vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLpeda ipeda ipeda vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
* reference for the cascode servo
Vrefa refa 0 {vref}
Xca vdda 0 pda icasa refa gatea sa sa sa sa cas3a cas2a cas1a cas0a cascode_bias
Rsa vdda sa 1k
Rgatea vloada gatea 13.5k
Xma gatea gatea outa cas3a cas2a cas1a cas0a 0 mirror
Routa vloada outa 5k

* case b: full supply, pd released at 100 us
Vddb vddb 0 {vdd}
Vloadb vloadb 0 {vdd}
Vpdb pdsb 0 pwl(0 {vdd} 100u {vdd} 100.002u 0)
Rpdb pdsb pdb 1k
Xbb vddb 0 pdb iampb idacb icasb ipedb bias
XLampb iampb iampb vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLdacb idacb idacb vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLpedb ipedb ipedb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
Vrefb refb 0 {vref}
Xcb vddb 0 pdb icasb refb gateb sb sb sb sb cas3b cas2b cas1b cas0b cascode_bias
Rsb vddb sb 1k
Rgateb vloadb gateb 13.5k
Xmb gateb gateb outb cas3b cas2b cas1b cas0b 0 mirror
Routb vloadb outb 5k

.save @m.xba.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xbb.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xba.xmo1c_1.msky130_fd_pr__nfet_01v8[id] @m.xbb.xmo1c_1.msky130_fd_pr__nfet_01v8[id]
.save @m.xba.xms1.msky130_fd_pr__nfet_01v8[id] @m.xbb.xms1.msky130_fd_pr__nfet_01v8[id]
.save @m.xba.xms2.msky130_fd_pr__nfet_01v8[id] @m.xbb.xms2.msky130_fd_pr__nfet_01v8[id]
.save v(cas3a) v(cas3b) i(vddb)

.control
set num_threads=1
echo "startup: running supply ramp and pd release"
tran 20n 125u 0 50n

* settle from the end of the ramp, resp. pd falling
let t0 = 100u
let last = length(time) - 1
let corea = @m.xba.xmn1.msky130_fd_pr__nfet_01v8[id]
let coreb = @m.xbb.xmn1.msky130_fd_pr__nfet_01v8[id]
let finala = corea[last]
let finalb = coreb[last]
let outsidea = (abs(corea - finala) gt 0.02 * abs(finala)) * (time ge t0)
let outsideb = (abs(coreb - finalb) gt 0.02 * abs(finalb)) * (time ge t0)
let lasta = vecmax(outsidea * time)
let lastb = vecmax(outsideb * time)
let settlea = 1e6 * (lasta - t0) * (lasta gt t0)
let settleb = 1e6 * (lastb - t0) * (lastb gt t0)

* treat a core that never started as unsettled
let settlea = settlea + 1000 * (finala lt 100n)
let settleb = settleb + 1000 * (finalb lt 100n)
let settle_us = max(settlea, settleb)
echo "core current a = $&finala, b = $&finalb"
echo "settle a = $&settlea us, b = $&settleb us"

* start-up branch at the end
let startupa = abs(@m.xba.xms1.msky130_fd_pr__nfet_01v8[id][last]) + abs(@m.xba.xms2.msky130_fd_pr__nfet_01v8[id][last])
let startupb = abs(@m.xbb.xms1.msky130_fd_pr__nfet_01v8[id][last]) + abs(@m.xbb.xms2.msky130_fd_pr__nfet_01v8[id][last])
let startup_branch_na = 1e9 * max(startupa, startupb)

* ib_amp of each case against the other
let ampa = @m.xba.xmo1c_1.msky130_fd_pr__nfet_01v8[id][last]
let ampb = @m.xbb.xmo1c_1.msky130_fd_pr__nfet_01v8[id][last]
let bias_error_pct = 100 * abs(ampa - ampb) / max(abs(ampb), 1n)
let ib_amp_na = 1e9 * ampb
let vcas_v = v(cas3b)[last]

* cascode gates after pd release
let casb = v(cas3b)
let outsidec = (abs(casb - vcas_v) gt 0.02 * vcas_v) * (time ge t0)
let lastc = vecmax(outsidec * time)
let vcas_settle_us = 1e6 * (lastc - t0) * (lastc gt t0)

* supply current while powered down
meas tran idd_pd avg i(vddb) from=90u to=99u
let idd_powerdown_na = 1e9 * abs(idd_pd)

echo "settle_us = $&settle_us"
echo "startup_branch_na = $&startup_branch_na"
echo "bias_error_pct = $&bias_error_pct"
echo "ib_amp_na = $&ib_amp_na"
echo "vcas_v = $&vcas_v"
echo "vcas_settle_us = $&vcas_settle_us"
echo "idd_powerdown_na = $&idd_powerdown_na"
.endc
.end
