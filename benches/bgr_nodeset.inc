* bgr_nodeset.inc: start of midvbe_bgr's regulating operating point
* ----------------------------------------------------------------------------------------------
* An op from a loose guess can land on a solution where the loop does not regulate (va - vb of
* 100 mV, or a node at -3 V), so every op of the block starts from this guess. Before its first
* analysis a deck sets temp_c to the run's temperature with alterparam and reset.

* A deck whose transient starts from 0 V sets guess_scale to 0: its first op, with every source
* at 0 V, then starts from the same state. A tran with uic would also take the nodeset as its
* initial state, and from 0 V with uic the kit's res_xhigh_po can settle a node at -1e7 V.
.param guess_scale = 1
.param temp_c      = 27
.param supply_v    = {vdd}
.param va_guess    = {0.63 - 0.002 * (temp_c - 27)}

.nodeset v(vref)={1.23 * guess_scale} v(vr_ptat)={1.23 * guess_scale}
+ v(xdut.va)={va_guess * guess_scale} v(xdut.vb)={va_guess * guess_scale}
+ v(xdut.tail)={(va_guess + 1.1) * guess_scale} v(xdut.pgate)={(supply_v - 1.6) * guess_scale}
+ v(xdut.vtop)={1.32 * guess_scale} v(xdut.e4)={va_guess * guess_scale}
* the op-amp: folded cascode, its bias cell and the clamps of NB and TAIL
+ v(xdut.xamp.y1)={(supply_v - 1.65) * guess_scale}
+ v(xdut.xamp.nb)={1.07 * guess_scale} v(xdut.xamp.nc)={1.17 * guess_scale}
+ v(xdut.xamp.f1)={0.3 * guess_scale} v(xdut.xamp.f2)={0.3 * guess_scale}
+ v(xdut.xamp.pb)={(supply_v - 1.35) * guess_scale}
+ v(xdut.xamp.na)={(0.76 - 0.0015 * (temp_c - 27)) * guess_scale}
+ v(xdut.xamp.rr)={0.08 * guess_scale} v(xdut.xamp.su)={0}
+ v(xdut.xamp.rt)={(va_guess + 1.0 - 0.0015 * (temp_c - 27)) * guess_scale}
+ v(xdut.xamp.gt)={min(supply_v - 0.05, 2.78 - 0.0055 * (temp_c - 27)) * guess_scale}
+ v(xdut.xamp.dx)={supply_v * guess_scale} v(xdut.xamp.dr)={min(supply_v, 1.88 - 0.0022 * (temp_c - 27)) * guess_scale}
+ v(xdut.xamp.rb)={1.07 * guess_scale} v(xdut.xamp.bl)={1.0 * guess_scale}
* the mirror legs' sources, under their resistors
+ v(xdut.xmir.sm1)={(supply_v - 0.3) * guess_scale} v(xdut.xmir.sm2)={(supply_v - 0.3) * guess_scale}
+ v(xdut.xmir.sm3)={(supply_v - 0.3) * guess_scale} v(xdut.xmir.sm4)={(supply_v - 0.3) * guess_scale}
+ v(xdut.xmir.sms0)={supply_v * guess_scale} v(xdut.xmir.sms1)={supply_v * guess_scale}
