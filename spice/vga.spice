* Bedrock current VGA

.subckt vga vdd vss in ref out pd gain1 gain0 clk ready

* analog core, amplifier output joined to the array gate
Xcore vdd vss in ref out pd cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0 cmp gate gate vga_core

* input bridges
Abridge_in [clk pd gain1 gain0 cmp] [clk_d pd_d gain1_d gain0_d cmp_d] vga_bridge_in
.model vga_bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n

* controller in Verilator
* The first node of each vector is its highest bit, and a reversed list still simulates.
* din = {clk, pd, gain1, gain0, cmp}, dout = {ready, cal, crst, rounding, trim[5:0], seg[3:0]}
Actrl [clk_d pd_d gain1_d gain0_d cmp_d]
+ [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d] vga_ctrl_model
.model vga_ctrl_model d_cosim simulation="$ROOT/build/cosim/vga_ctrl_cosim.so"

* output bridges
* The controller outputs are bridge-driven and each analog block takes them through its own
* inverter, so no bridge drives more than a gate. The bridges swing from node 0, so vss must be at 0 V.
Abridge_out [ready_d cal_d crst_d rounding_d t5_d t4_d t3_d t2_d t1_d t0_d s3_d s2_d s1_d s0_d]
+ [ready cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0] vga_bridge_out
.model vga_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends
