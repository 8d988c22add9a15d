* mctc: one mismatch sample, trimmed at 27 C, VREF from -40 to 125 C at its code
* ----------------------------------------------------------------------------------------------

xdut vdd 0 vref vr_ptat pd t0 t1 t2 t3 t4 midvbe_bgr

* supply, power-down low, code from the trim
vvdd vdd 0 dc {vdd}
vpd  pd  0 dc 0
.param pin_v = {vdd}
.include trim_pins.inc

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.include bgr_nodeset.inc
.include $ROOT/design/trim_target.spice

.include trim.ctl

* the trimmed code at 27 C, then the sweep at that code only
.control
set num_threads=1
option numdgt=9
shell rm -f mctc.txt
alterparam temp_c = 27
reset
option temp = 27
op
let code = const.trim_code
let temp_c = 27
let vref_v = v(vref)
let va_vb_v = v(xdut.va) - v(xdut.vb)
print code temp_c vref_v va_vb_v >> mctc.txt
let vref16_v = const.trim_vref16
print vref16_v
destroy all
set sweep_codes = ( $&const.trim_code )
set sweep_file = mctc.txt
.endc

.include sweep.ctl
.end
