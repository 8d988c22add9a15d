* ideal_bgr.spice: midvbe_bgr of ideal elements for the trim, powerup and mc benches
* ----------------------------------------------------------------------------------------------
* The block is on while VDD is above on_at and PD is below half of VDD. The taps sit tap_lsb
* apart from tap_base, move by vref_slope a volt of VDD from 3.3 V and by vref_curve (T - 27 C)^2,
* and VREF follows the tap that T0..T4 select through r_switch and a pole of time constant
* vref_tau. With off_cold, VREF sits 3 V high at -40 C for every starting guess above off_below,
* as a non-physical solution would. Each figure follows from the parameters that the test deck
* sets.

.subckt midvbe_bgr VDD VSS VREF VR_PTAT PD T0 T1 T2 T3 T4

* on or off, and the code on the pins
bon  on   VSS v = (v(VDD, VSS) > {on_at}) && (v(PD, VSS) < v(VDD, VSS) / 2) ? 1 : 0
bcode code VSS v = (v(T0, VSS) > v(VDD, VSS) / 2) + 2 * (v(T1, VSS) > v(VDD, VSS) / 2)
+                + 4 * (v(T2, VSS) > v(VDD, VSS) / 2) + 8 * (v(T3, VSS) > v(VDD, VSS) / 2)
+                + 16 * (v(T4, VSS) > v(VDD, VSS) / 2)

* taps
vtap0  tap0  VSS dc {tap_base + 0 * tap_lsb}
vtap1  tap1  VSS dc {tap_base + 1 * tap_lsb}
vtap2  tap2  VSS dc {tap_base + 2 * tap_lsb}
vtap3  tap3  VSS dc {tap_base + 3 * tap_lsb}
vtap4  tap4  VSS dc {tap_base + 4 * tap_lsb}
vtap5  tap5  VSS dc {tap_base + 5 * tap_lsb}
vtap6  tap6  VSS dc {tap_base + 6 * tap_lsb}
vtap7  tap7  VSS dc {tap_base + 7 * tap_lsb}
vtap8  tap8  VSS dc {tap_base + 8 * tap_lsb}
vtap9  tap9  VSS dc {tap_base + 9 * tap_lsb}
vtap10 tap10 VSS dc {tap_base + 10 * tap_lsb}
vtap11 tap11 VSS dc {tap_base + 11 * tap_lsb}
vtap12 tap12 VSS dc {tap_base + 12 * tap_lsb}
vtap13 tap13 VSS dc {tap_base + 13 * tap_lsb}
vtap14 tap14 VSS dc {tap_base + 14 * tap_lsb}
vtap15 tap15 VSS dc {tap_base + 15 * tap_lsb}
vtap16 tap16 VSS dc {tap_base + 16 * tap_lsb}
vtap17 tap17 VSS dc {tap_base + 17 * tap_lsb}
vtap18 tap18 VSS dc {tap_base + 18 * tap_lsb}
vtap19 tap19 VSS dc {tap_base + 19 * tap_lsb}
vtap20 tap20 VSS dc {tap_base + 20 * tap_lsb}
vtap21 tap21 VSS dc {tap_base + 21 * tap_lsb}
vtap22 tap22 VSS dc {tap_base + 22 * tap_lsb}
vtap23 tap23 VSS dc {tap_base + 23 * tap_lsb}
vtap24 tap24 VSS dc {tap_base + 24 * tap_lsb}
vtap25 tap25 VSS dc {tap_base + 25 * tap_lsb}
vtap26 tap26 VSS dc {tap_base + 26 * tap_lsb}
vtap27 tap27 VSS dc {tap_base + 27 * tap_lsb}
vtap28 tap28 VSS dc {tap_base + 28 * tap_lsb}
vtap29 tap29 VSS dc {tap_base + 29 * tap_lsb}
vtap30 tap30 VSS dc {tap_base + 30 * tap_lsb}
vtap31 tap31 VSS dc {tap_base + 31 * tap_lsb}

* selected tap through the switch path
bsel sel  VSS v = v(on) * ({tap_base} + {tap_lsb} * v(code) + {vref_slope} * (v(VDD, VSS) - 3.3)
+                + {vref_curve} * (temper - 27) * (temper - 27)
+                + 3 * {off_cold} * (temper < -39) * ({guess_scale} > {off_below}))
rsw  sel  VREF {r_switch}
cref VREF VSS {vref_tau / r_switch}

* PTAT core and op-amp nodes that the benches probe or nodeset
bvr   VR_PTAT VSS v = v(on) * {tap_base}
bva   va VSS v = 0.63
bvb   vb VSS v = 0.63
btail tail VSS v = v(VDD, VSS) - {tail_vsd}
rpg   pgate VSS 1meg
btop  vtop VSS v = v(VDD, VSS)
re4   e4 VSS 1meg
xamp  VSS ideal_amp
xmir  VSS ideal_mirror
.ends

.subckt ideal_amp VSS
ry1 y1 VSS 1meg
rnb nb VSS 1meg
rnc nc VSS 1meg
rf1 f1 VSS 1meg
rf2 f2 VSS 1meg
rpb pb VSS 1meg
rna na VSS 1meg
rrr rr VSS 1meg
rsu su VSS 1meg
rrt rt VSS 1meg
rgt gt VSS 1meg
rdx dx VSS 1meg
rdr dr VSS 1meg
rrb rb VSS 1meg
rbl bl VSS 1meg
.ends

.subckt ideal_mirror VSS
rsm1 sm1 VSS 1meg
rsm2 sm2 VSS 1meg
rsm3 sm3 VSS 1meg
rsm4 sm4 VSS 1meg
rsms0 sms0 VSS 1meg
rsms1 sms1 VSS 1meg
.ends
