* Pedestal current, cancel fraction and headroom

.include spice/bias.spice
.include spice/pedestal.spice

* supply and the bias's other lines, held near their diode level
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vamp ib_amp 0 0.9
Vdac ib_dac 0 0.9
Vcas ib_cas 0 0.9

* in held at the reference, out at the load's far end, every segment on
Vin in 0 {vref}
Vout out 0 {vterm}
Vsegment segment 0 {vdd}

Xbias vdd 0 pd ib_amp ib_dac ib_cas ib_ped bias
Xped vdd 0 pd ib_ped in out segment segment segment segment pedestal

.csparam supply={vdd}
.control
set num_threads=1

* pedestal and cancel at gain 8
op
let pedestal_ua = 1e6 * i(vin)
let cancel_ua = 1e6 * i(vout)
let cancel_fraction_pct = 100 * (1 - cancel_ua / (8 * pedestal_ua))
let bias_line_v = v(ib_ped)
echo "pedestal $&pedestal_ua uA, cancel $&cancel_ua uA, bias line at $&bias_line_v V"
echo "pedestal_ua = $&pedestal_ua"
echo "cancel_fraction_pct = $&cancel_fraction_pct"

* lowest headroom that keeps the cancel within 1% of its value at out = 0.5 V
dc Vout 0.5 1.98 0.005
let cancel = i(vout)
let ratio = cancel / cancel[0]
meas dc knee_v when ratio=0.99 fall=1
let headroom_v = supply - knee_v
echo "headroom_v = $&headroom_v"

* change of the cancel over the gain bench's output range, 0.79 to 1.16 V
meas dc cancel_low find cancel at=0.79
meas dc cancel_high find cancel at=1.16
let cancel_change_na = 1e9 * abs(cancel_low - cancel_high)
echo "cancel_change_na = $&cancel_change_na"

* supply current of the bias and the pedestal in power-down
alter Vpd dc = supply
op
let powerdown_na = -1e9 * i(vdd)
echo "powerdown_na = $&powerdown_na"
.endc
.end
