* loop: loop gain at the op-amp's output, double injection
* ----------------------------------------------------------------------------------------------

* The probe must sit inside midvbe_bgr, so the block is built here from its cells. These lines
* copy the instances of build/netlist/midvbe_bgr.spice, net for net, except that xamp's OUT is
* pgo, joined to pgate through the probe. tests/test_step4_benches.py compares them with the
* schematic's netlist.
xpnp va e2 e3 e4 VSS midvbe_pnp8
xres vb e2 VR_PTAT e3 vtop e4 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 VSS midvbe_rarray
xmir VDD pgate va vb VR_PTAT vtop pdb midvbe_mirror
xamp va vb pgo tail VDD VSS PD pdb midvbe_amp
xstart VDD VSS PD pdb pgate VR_PTAT va vb vtop VREF midvbe_start
xtrim VDD VSS tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 T0 T1 T2 T3 T4 VREF midvbe_trimsel

* probe, pgate on the load side and pgo on the op-amp's side
vinj pgate pgo dc 0 ac 0
iinj 0 pgo dc 0 ac 0

* supply, power-down low, code 16
vvss VSS 0 dc 0
vvdd VDD 0 dc {vdd}
vpd  PD  0 dc 0
vt0  T0  0 dc 0
vt1  T1  0 dc 0
vt2  T2  0 dc 0
vt3  T3  0 dc 0
vt4  T4  0 dc {vdd}

* the start of benches/bgr_nodeset.inc, on the nets of this level
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.param temp_c   = 27
.param va_guess = {0.63 - 0.002 * (temp_c - 27)}
.nodeset v(vref)=1.23 v(vr_ptat)=1.23 v(va)={va_guess} v(vb)={va_guess} v(tail)={va_guess + 1.1}
+ v(pgate)={vdd - 1.6} v(pgo)={vdd - 1.6} v(vtop)=1.32 v(e4)={va_guess}
+ v(xamp.y1)={vdd - 1.65} v(xamp.nb)=1.07 v(xamp.nc)=1.17 v(xamp.f1)=0.3 v(xamp.f2)=0.3
+ v(xamp.pb)={vdd - 1.35} v(xamp.na)={0.76 - 0.0015 * (temp_c - 27)} v(xamp.rr)=0.08
+ v(xamp.su)=0 v(xamp.rt)={va_guess + 1.0 - 0.0015 * (temp_c - 27)}
+ v(xamp.gt)={min(vdd - 0.05, 2.78 - 0.0055 * (temp_c - 27))} v(xamp.dx)={vdd}
+ v(xamp.dr)={min(vdd, 1.88 - 0.0022 * (temp_c - 27))} v(xamp.rb)=1.07 v(xamp.bl)=1.0
+ v(xmir.sm1)={vdd - 0.3} v(xmir.sm2)={vdd - 0.3} v(xmir.sm3)={vdd - 0.3} v(xmir.sm4)={vdd - 0.3}
+ v(xmir.sms0)={vdd} v(xmir.sms1)={vdd}

.control
set num_threads=1
option numdgt=9
alterparam temp_c = $temp
reset
op
let va_vb_mv = (v(va) - v(vb)) * 1e3
let tail_vsd_v = v(vdd) - v(tail)
print va_vb_mv tail_vsd_v
.endc

.include loop.ctl
.end
