* Controller cosimulation test

.param vdd=1.8
.param target=37.3 gain1_level=1 gain0_level=1

* clock, 2 MHz, rising at 0.45 us
vclock clock_source 0 pulse(0 {vdd} 0.449u 2n 2n 248n 500n)
rclock clock_source clk 1k
cclock clk 0 50f

* power-down released at 1 us
vpd pd_source 0 pwl(0 {vdd} 0.999u {vdd} 1.001u 0)
rpd pd_source pd 1k
cpd pd 0 50f

* gain pins
vgain1 gain1_source 0 {gain1_level*vdd}
rgain1 gain1_source gain1 1k
cgain1 gain1 0 50f
vgain0 gain0_source 0 {gain0_level*vdd}
rgain0 gain0_source gain0 1k
cgain0 gain0 0 50f

* input bridges
abridge_in [clk pd gain1 gain0 cmp] [clk_d pd_d gain1_d gain0_d cmp_d] bridge_in
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n

* controller, first node of each vector is its highest bit
actrl [clk_d pd_d gain1_d gain0_d cmp_d]
+ [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d] controller
.model controller d_cosim simulation="$ROOT/build/cosim/vga_ctrl_cosim.so"

* output bridges
abridge_out [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d]
+ [ready cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* code readback
bcode code 0 v=(32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/{vdd}
bsegments segments 0 v=(8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0))/{vdd}

* Shift the trial level down by half a step while rounding is on, so the kept code is the nearest one.
blevel level 0 v=v(code) - 0.5*v(rounding)/{vdd}

* bench comparator, high while the trial level is below target
bcompare cmp_source 0 v={vdd}*u({target} - v(level))
rcmp cmp_source cmp 1k
ccmp cmp 0 50f

.control
set num_threads=1
save v(pd) v(cal) v(crst) v(rounding) v(ready) v(code) v(segments)
echo "ctrl_cosim: transient"
tran 2n 16u

* power-down state
meas tran reset_code find v(code) at=0.9u
meas tran reset_segments find v(segments) at=0.9u
meas tran reset_cal find v(cal) at=0.9u

* timing
meas tran pd_release when v(pd)=0.9 fall=1
meas tran ready_time when v(ready)=0.9 rise=1
meas tran search_start when v(rounding)=0.9 rise=1
meas tran cal_fall when v(cal)=0.9 fall=1
meas tran crst_rise when v(crst)=0.9 rise=1
meas tran crst_fall when v(crst)=0.9 fall=1
meas tran crst_area integ v(crst) from=0 to=16u
meas tran rounding_area integ v(rounding) from=0 to=16u

* final state
meas tran code_final find v(code) at=15.9u
meas tran segments_final find v(segments) at=15.9u

* figures
let trim_code = floor(code_final + 0.5)
let seg_code = floor(segments_final + 0.5)
let reset_trim_code = floor(reset_code + 0.5)
let reset_seg_code = floor(reset_segments + 0.5)
let ready_us = (ready_time - pd_release)*1e6
let reset_cal_level = floor(reset_cal/1.8 + 0.5)
let cal_release_cycles = (cal_fall - pd_release)/500n
let search_cycles = (cal_fall - search_start)/500n
let rounding_cycles = rounding_area/1.8/500n
let crst_high_ns = crst_area/1.8*1e9
let crst_width_ns = (crst_fall - crst_rise)*1e9
let crst_lead_ns = (crst_rise - search_start)*1e9
echo "trim_code = $&trim_code"
echo "seg_code = $&seg_code"
echo "reset_trim_code = $&reset_trim_code"
echo "reset_seg_code = $&reset_seg_code"
echo "ready_us = $&ready_us"
echo "reset_cal_level = $&reset_cal_level"
echo "cal_release_cycles = $&cal_release_cycles"
echo "search_cycles = $&search_cycles"
echo "rounding_cycles = $&rounding_cycles"
echo "crst_high_ns = $&crst_high_ns"
echo "crst_width_ns = $&crst_width_ns"
echo "crst_lead_ns = $&crst_lead_ns"
.endc

.end
