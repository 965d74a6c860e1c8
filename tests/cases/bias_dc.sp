* Bias and mirror operating point

Vdd vdd 0 {vdd}
Vpd pds 0 0
Rpd pds pd 1k
Vload vload 0 {vdd}
Vbias vdd vddbias 0
Vcasb vdd vddcas 0
Xb vddbias 0 pd iamp idac icas iped bias
XLamp iamp iamp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLped iped iped vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
Vref ref 0 0.3
Xc vddcas 0 pd icas ref gate ss ss ss ss cas3 cas2 cas1 cas0 cascode_bias
Rs vdd ss 1k

* unit current of 80 uA, output swept by a source
Iin vload gate 80u
Xm gate gate out cas3 cas2 cas1 cas0 0 mirror
Vout out 0 pwl(0 1.0 14u 1.0 15u 0.5)

.save v(xm.u0) v(cas0) i(vout) i(vbias) i(vcasb) v(iamp) v(icas)
.control
set num_threads=1
echo "bias_dc: settling, then output stepped to 0.5 V"
tran 20n 20u 0 50n
let last = length(time) - 1
meas tran bottom_vds_v avg v(xm.u0) from=13u to=14u
let vcas_v = v(cas0)[last]
let idd_bias_ua = 1e6 * i(vbias)[last]
let idd_cascode_bias_ua = 1e6 * i(vcasb)[last]
let ib_amp_node_v = v(iamp)[last]
echo "bottom_vds_v = $&bottom_vds_v"
echo "vcas_v = $&vcas_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_cascode_bias_ua = $&idd_cascode_bias_ua"
echo "ib_amp_node_v = $&ib_amp_node_v"

meas tran iout_hi avg i(vout) from=13u to=14u
meas tran iout_lo avg i(vout) from=19u to=20u
let droop_pct = 100 * (iout_hi - iout_lo) / iout_hi
let gain_total = -iout_hi / 80u
echo "gain_total = $&gain_total"
echo "droop_pct = $&droop_pct"
.endc
.end
