* iq: supply current of midvbe_bgr at code 16
* ----------------------------------------------------------------------------------------------

xdut vdd 0 vref vr_ptat pd t0 t1 t2 t3 t4 midvbe_bgr

* supply, power-down low, code 16
vvdd vdd 0 dc {vdd}
vpd  pd  0 dc 0
vt0  t0  0 dc 0
vt1  t1  0 dc 0
vt2  t2  0 dc 0
vt3  t3  0 dc 0
vt4  t4  0 dc {vdd}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.include bgr_nodeset.inc

.control
set num_threads=1
option numdgt=9
alterparam temp_c = $temp
reset
op
let idd_ua = -i(vvdd) * 1e6
let va_vb_mv = (v(xdut.va) - v(xdut.vb)) * 1e3
let tail_vsd_v = v(vdd) - v(xdut.tail)
* headroom of the folded cascode's output side: the input device and the cascode under pgate
let pair_vsd_v = v(xdut.tail) - v(xdut.xamp.f2)
let casc_vds_v = v(xdut.pgate) - v(xdut.xamp.f2)
print idd_ua va_vb_mv tail_vsd_v pair_vsd_v casc_vds_v
.endc
.end
