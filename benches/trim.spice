* trim: VREF at the 32 codes loaded through the trim register
* ----------------------------------------------------------------------------------------------

xdut vdd 0 vref vr_ptat pd t0 t1 t2 t3 t4 midvbe_bgr

vvdd vdd 0 dc {vdd}
vpd  pd  0 dc 0

* ---- serial load of codes 0 to 31, one 20 us slot each
* In slot n, from t_first + n x 20 us, six clock cycles shift code n in MSB first and latch it;
* VREF and the selected tap are read at hold_at and again at test_at with itest drawn from VREF.
* The controls change on the clock's falling edges, where its piecewise-linear corners make the
* time steps.
.param t_first = 10e-6
.param slot    = 20e-6
.param hold_at = 13.5e-6
.param test_at = 19.5e-6
.param itest   = 20e-9
.csparam t_first = {t_first}
.csparam slot    = {slot}
.csparam hold_at = {hold_at}
.csparam test_at = {test_at}
.csparam itest   = {itest}

.func slot_of(t)   {floor((t - t_first) / slot)}
.func into(t)      {t - t_first - slot * slot_of(t)}
.func loading(t)   {t >= t_first && t < t_first + 32 * slot}
.func bit_of(n, b) {floor(n / pow(2, b)) - 2 * floor(n / pow(2, b + 1))}

vclk  clk_a  0 pwl(0 0 0.45u 0 0.55u 1 0.9u 1 1u 0 1.45u 0 1.55u 1 1.9u 1 2u 0 2.45u 0 2.55u 1
+                  2.9u 1 3u 0 3.45u 0 3.55u 1 3.9u 1 4u 0 4.45u 0 4.55u 1 4.9u 1 5u 0 5.45u 0
+                  5.55u 1 5.9u 1 6u 0 {slot} 0) td={t_first} r=0
vrst  rstn_a 0 pwl(0 0 2u 0 2.1u 1)
bsen  sen_a  0 v = (loading(time) && into(time) < 5e-6) ? 1 : 0
bld   ld_a   0 v = (loading(time) && into(time) >= 5e-6 && into(time) < 6e-6) ? 1 : 0
bsdi  sdi_a  0 v = (loading(time) && into(time) < 5e-6)
+                  ? bit_of(slot_of(time), 4 - floor(into(time) / 1e-6)) : 0

* ---- trim register, bridges at the supply
aadc [clk_a rstn_a sen_a sdi_a ld_a] [clk rstn sen sdi ld] adc_in
.model adc_in adc_bridge(in_low = 0.4 in_high = 0.6)
adut [clk rstn sen sdi ld] [sdo q4 q3 q2 q1 q0] null trimreg
.model trimreg d_cosim simulation = "$ROOT/build/rtl/trim_reg.so"
adac [q0 q1 q2 q3 q4] [t0_l t1_l t2_l t3_l t4_l] dac_out
.model dac_out dac_bridge(out_low = 0 out_high = 1 t_rise = 200n t_fall = 200n)
bt0 t0 0 v = v(vdd) * v(t0_l)
bt1 t1 0 v = v(vdd) * v(t1_l)
bt2 t2 0 v = v(vdd) * v(t2_l)
bt3 t3 0 v = v(vdd) * v(t3_l)
bt4 t4 0 v = v(vdd) * v(t4_l)

* test current for the on-resistance of the switch path, late in each slot
vtest  test_a 0 pwl(0 0 14u 0 14.5u 1 {test_at} 1 {slot} 0) td={t_first} r=0
bitest vref   0 i = itest * v(test_a)

* At reltol 1e-4 the VREF of every code read the same to 1 uV as at 1e-5 (tt), a thousandth of
* an LSB, in half the time.
.options reltol=1e-4 noinit
.include bgr_nodeset.inc

.control
set num_threads=1
option numdgt=9
shell rm -f trim.txt
alterparam temp_c = $temp
reset
let stop = const.t_first + 32 * const.slot
tran 2u $&stop

* one group a code: the code on the pins, VREF, loop error, tail VSD and the switch path's
* resistance
let index = 0
while index lt 32
  let start = const.t_first + index * const.slot
  let hold = start + const.hold_at
  let test = start + const.test_at
  meas tran vref_hold find v(vref) at = $&hold
  meas tran vref_test find v(vref) at = $&test
  meas tran tap_hold find v(xdut.tap$&index) at = $&hold
  meas tran tap_test find v(xdut.tap$&index) at = $&test
  meas tran va_hold find v(xdut.va) at = $&hold
  meas tran vb_hold find v(xdut.vb) at = $&hold
  meas tran tail_hold find v(xdut.tail) at = $&hold
  meas tran pin0 find v(t0_l) at = $&hold
  meas tran pin1 find v(t1_l) at = $&hold
  meas tran pin2 find v(t2_l) at = $&hold
  meas tran pin3 find v(t3_l) at = $&hold
  meas tran pin4 find v(t4_l) at = $&hold
  let code = index
  let pins_code = pin0 + 2 * pin1 + 4 * pin2 + 8 * pin3 + 16 * pin4
  let vref_v = vref_hold
  let va_vb_v = va_hold - vb_hold
  let tail_vsd_v = v(vdd)[0] - tail_hold
  let ron_ohm = ((tap_test - vref_test) - (tap_hold - vref_hold)) / const.itest
  print code pins_code vref_v va_vb_v tail_vsd_v ron_ohm >> trim.txt
  let index = index + 1
end
.endc
.end
