* Probe of case 2 of the second review: does one mismatch sample survive alterparam and reset?
* R1 and R2/R1 are read after three resets in one run; the three must agree, and differ between samples.
* Run: signoff sim tests/cases/probe_reset/probe_reset.toml reset --schematic --samples 3
.include $ROOT/design/sizing.spice
.param code = 0
xdut r1p r1m r2p r2m r2xp r2xm
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ 0 midvbe_rarray
i1 0 r1p dc {i_ua * 1e-6 * (1 + code * 0)}
v1 r1m 0 dc 0.6
i2 0 r2p dc 2u
v2 r2m 0 dc 0.6
.control
set num_threads=1
op
let r1a = (v(r1p) - v(r1m)) / 2e-6
let ka = (v(r2p) - v(r2m)) / (v(r1p) - v(r1m))
alterparam code = 1
reset
op
let r1b = (v(r1p) - v(r1m)) / 2e-6
let kb = (v(r2p) - v(r2m)) / (v(r1p) - v(r1m))
alterparam code = 2
reset
op
let r1c = (v(r1p) - v(r1m)) / 2e-6
let kc = (v(r2p) - v(r2m)) / (v(r1p) - v(r1m))
let step_ab_ppm = (op2.kb / op1.ka - 1) * 1e6
let step_ac_ppm = (op3.kc / op1.ka - 1) * 1e6
print op1.r1a op2.r1b op3.r1c step_ab_ppm step_ac_ppm
.endc
.end
