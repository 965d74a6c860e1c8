* Trim DAC wake-up settling

.param tpd=1u

Vdd vdd 0 {vdd}
Vref refsrc 0 {vref}
Rref refsrc ref 1k
* bias sink, steps on at pd fall with a 0.3 us rise
Ibias ibias 0 PWL(0 0 {tpd} 0 {tpd+0.3u} 1u)
* pd falls through 1 kOhm with a 2 ns edge
Vpd pdsrc 0 PWL(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
Rpd pdsrc pd 1k
* code 63, rounding off
Vt5 t5 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 {vdd}
Vt0 t0 0 {vdd}
Vround rounding 0 0
* outputs at node 1's level
Voutp outp 0 0.8
Voutn outn 0 0.8

Xdac vdd 0 pd ref ibias t5 t4 t3 t2 t1 t0 rounding outp outn trim_dac

* gear integration: trapezoidal ringing on the meter currents would read as a settling tail
.option method=gear

.control
set num_threads=1
set noaskquit
echo "trim_dac_wake: transient through pd fall"
save i(voutp) i(voutn)
tran 2n 16u 0 5n
let diff = i(voutp) - i(voutn)
* take the final value over the last 2 us
meas tran final avg diff from=14u to=16u
* find the last sample outside 0.3% of it
let band = 0.003 * abs(final)
let outside = abs(diff - final) gt band
let last_out = maximum(time * outside)
let settle_us = (last_out - 1u) * 1e6
let final_na = final * 1e9
echo "final_na = $&final_na"
echo "settle_us = $&settle_us"
.endc
.end
