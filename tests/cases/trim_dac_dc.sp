* Trim DAC code sweep

.param code=0 round=0 pdon=0

Vdd vdd 0 {vdd}
Vref refsrc 0 {vref}
Rref refsrc ref 1k
* bias sink, off in power-down as the bias block is
Ibias ibias 0 {1u*(1-pdon)}
Vpd pd 0 {vdd*pdon}
Vt5 t5 0 {vdd*floor(code/32)}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vround rounding 0 {vdd*round}
* outputs at node 1's level
Voutp outp 0 0.8
Voutn outn 0 0.8

Xdac vdd 0 pd ref ibias t5 t4 t3 t2 t1 t0 rounding outp outn trim_dac

.control
set num_threads=1
set noaskquit
let codes = vector(10)
compose codes values 0 1 15 16 31 32 47 48 62 63
let ip0 = vector(10)
let in0 = vector(10)
let ip1 = vector(10)
let in1 = vector(10)

* sweep codes without rounding
let k = 0
while k < 10
  let c = codes[k]
  alterparam code = $&c
  alterparam round = 0
  reset
  op
  let ip0[k] = i(voutp)
  let in0[k] = i(voutn)
  echo "trim_dac: code $&c rounding 0: outp $&i(voutp) outn $&i(voutn)"
  let k = k + 1
end

* sweep codes with rounding
let k = 0
while k < 10
  let c = codes[k]
  alterparam code = $&c
  alterparam round = 1
  reset
  op
  let ip1[k] = i(voutp)
  let in1[k] = i(voutn)
  echo "trim_dac: code $&c rounding 1: outp $&i(voutp) outn $&i(voutn)"
  let k = k + 1
end

* derive figures; rounding_lsb is signed, negative when the rounding cell lowers the difference
let diff0 = ip0 - in0
let unit = (diff0[9] - diff0[0]) / 126
let unit_na = unit * 1e9
let diff_code0_na = diff0[0] * 1e9
let diff_code63_na = diff0[9] * 1e9
let step_15_16_lsb = (diff0[3] - diff0[2]) / (2 * unit)
let step_31_32_lsb = (diff0[5] - diff0[4]) / (2 * unit)
let step_47_48_lsb = (diff0[7] - diff0[6]) / (2 * unit)
let diff1 = ip1 - in1
let rounding_lsb = mean(diff1 - diff0) / (2 * unit)
let sum_spread_pct = 100 * (maximum(ip0 + in0) - minimum(ip0 + in0)) / mean(ip0 + in0)
echo "unit_na = $&unit_na"
echo "diff_code0_na = $&diff_code0_na"
echo "diff_code63_na = $&diff_code63_na"
echo "step_15_16_lsb = $&step_15_16_lsb"
echo "step_31_32_lsb = $&step_31_32_lsb"
echo "step_47_48_lsb = $&step_47_48_lsb"
echo "rounding_lsb = $&rounding_lsb"
echo "sum_spread_pct = $&sum_spread_pct"

* take supply current from a transient at mid code
alterparam code = 31
alterparam round = 0
reset
tran 1u 400u
meas tran idd avg i(vdd) from=300u to=400u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* take power-down current from a transient
alterparam pdon = 1
reset
tran 1u 100u
meas tran ipd avg i(vdd) from=50u to=100u
let pd_current_na = -ipd * 1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end
