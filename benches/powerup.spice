* powerup: VREF when the sequencer raises READY
* ----------------------------------------------------------------------------------------------

xdut vdd 0 vref vr_ptat pd t0 t1 t2 t3 t4 midvbe_bgr

.include $ROOT/design/trim_target.spice

* The transient ramps VDD from 0 V with the sequencer in power-on reset. The settled value is then
* an op with the block's pins held where the sequencer leaves them (settle = 1): PD low and the
* target code.
.param settle   = 0
.param ramp_end = 10e-6
.csparam ramp_end = {ramp_end}
.param bit0   = {target_code - 2 * floor(target_code / 2)}
.param bit1   = {floor(target_code / 2) - 2 * floor(target_code / 4)}
.param bit2   = {floor(target_code / 4) - 2 * floor(target_code / 8)}
.param bit3   = {floor(target_code / 8) - 2 * floor(target_code / 16)}
.param bit4   = {floor(target_code / 16) - 2 * floor(target_code / 32)}

* ---- supply, 1 MHz clock, power-on reset released at 12 us, EN high
vvdd  vdd    0 pwl(0 {settle * vdd} {ramp_end} {vdd})
vclk  clk_a  0 pulse(0 1 0.5u 0.1u 0.1u 0.4u 1u)
vpor  por_a  0 pwl(0 0 12u 0 12.1u 1)
ven   en_a   0 dc 1
vhsen hsen_a 0 dc 0
vhsdi hsdi_a 0 dc 0
vhld  hld_a  0 dc 0
vc0   c0_a   0 dc {bit0}
vc1   c1_a   0 dc {bit1}
vc2   c2_a   0 dc {bit2}
vc3   c3_a   0 dc {bit3}
vc4   c4_a   0 dc {bit4}

* ---- sequencer with its trim register, bridges at the supply
aadc [clk_a por_a en_a c4_a c3_a c2_a c1_a c0_a hsen_a hsdi_a hld_a]
+    [clk por en c4 c3 c2 c1 c0 hsen hsdi hld] adc_in
.model adc_in adc_bridge(in_low = 0.4 in_high = 0.6)
adut [clk por en c4 c3 c2 c1 c0 hsen hsdi hld] [pd_q ready_q sdo q4 q3 q2 q1 q0] null pwrseq
.model pwrseq d_cosim simulation = "$ROOT/build/rtl/pwr_seq.so"
adac [pd_q ready_q q0 q1 q2 q3 q4] [pd_l ready_l t0_l t1_l t2_l t3_l t4_l] dac_out
.model dac_out dac_bridge(out_low = 0 out_high = 1 t_rise = 100n t_fall = 100n)
bpd pd 0 v = v(vdd) * (settle > 0.5 ? 0 : v(pd_l))
bt0 t0 0 v = v(vdd) * (settle > 0.5 ? bit0 : v(t0_l))
bt1 t1 0 v = v(vdd) * (settle > 0.5 ? bit1 : v(t1_l))
bt2 t2 0 v = v(vdd) * (settle > 0.5 ? bit2 : v(t2_l))
bt3 t3 0 v = v(vdd) * (settle > 0.5 ? bit3 : v(t3_l))
bt4 t4 0 v = v(vdd) * (settle > 0.5 ? bit4 : v(t4_l))

* Gear integration: with the trapezoidal rule the clock's breakpoints held the step near its
* least through the VDD ramp at ff_hot_5v0, and the run did not end in 30 minutes.
.options reltol=1e-4 noinit method=gear
.include bgr_nodeset.inc

.control
set num_threads=1
option numdgt=9
shell rm -f powerup.txt
alterparam temp_c = $temp

* power-up from 0 V, as start-up case a starts
alterparam guess_scale = 0
reset
tran 2u 560u
meas tran ready_s when v(ready_l) = 0.5 rise = 1
meas tran pd_fall_s when v(pd_l) = 0.5 fall = 1
meas tran vref_ready_v find v(vref) at = $&ready_s
let after = ready_s + 1e-6
meas tran t0_ready find v(t0_l) at = $&after
meas tran t1_ready find v(t1_l) at = $&after
meas tran t2_ready find v(t2_l) at = $&after
meas tran t3_ready find v(t3_l) at = $&after
meas tran t4_ready find v(t4_l) at = $&after
let ready_us = (ready_s - const.ramp_end) * 1e6
let pd_fall_us = (pd_fall_s - const.ramp_end) * 1e6
let code_ready = t0_ready + 2 * t1_ready + 4 * t2_ready + 8 * t3_ready + 16 * t4_ready
let target_code = const.target_code
print ready_us >> powerup.txt
print pd_fall_us >> powerup.txt
print code_ready >> powerup.txt
print target_code >> powerup.txt
print vref_ready_v >> powerup.txt
destroy all

* settled: the op at the pins the sequencer leaves
alterparam settle = 1
alterparam guess_scale = 1
reset
op
let vref_settled_v = v(vref)
let va_vb_v = v(xdut.va) - v(xdut.vb)
let tail_vsd_v = v(vdd) - v(xdut.tail)
print vref_settled_v >> powerup.txt
print va_vb_v >> powerup.txt
print tail_vsd_v >> powerup.txt
.endc
.end
