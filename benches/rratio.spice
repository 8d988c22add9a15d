* rratio: the ratios of midvbe_rarray's strings to R1
* ----------------------------------------------------------------------------------------------
* The same current into R1, R2 and R2' end to end, and the tap of code 16, each foot held at
* 0.6 V, about where the PNP emitters hold them in the core; each ratio to R1 is printed against
* its ratio of unit counts (design/sizing.spice), in percent. The cell has no supply: the
* currents are forced, so nothing here depends on vdd.

.include $ROOT/design/sizing.spice

xdut r1p r1m r2p r2m r2xp r2xm
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ 0 midvbe_rarray

i1 0 r1p dc {i_ua * 1e-6}
i2 0 r2p dc {i_ua * 1e-6}
i2x 0 r2xp dc {i_ua * 1e-6}
v1 r1m 0 dc 0.6
v2 r2m 0 dc 0.6
v2x r2xm 0 dc 0.6

* ratios of unit counts: R1 is n_r1 units (strings in parallel); R2' is n_r2x_low units, the fine
* section of n_fine units, then the tapped section, n_tap units in series shunted by n_shunt
* units; tap k sits k/n_tap of the way up the section
.param sec = {n_tap * n_shunt / (n_tap + n_shunt)}
bk2 k2 0 v = {n_r2 / n_r1}
bk2x k2x 0 v = {(n_r2x_low + n_fine + sec) / n_r1}
bk16 k16 0 v = {(n_r2x_low + n_fine + sec * 16 / n_tap) / n_r1}

.control
set num_threads=1
op
let r1 = v(r1p) - v(r1m)
let r2_r1 = (v(r2p) - v(r2m)) / r1
let r2x_r1 = (v(r2xp) - v(r2xm)) / r1
let r2x16_r1 = (v(tap16) - v(r2xm)) / r1
let r1_kohm = r1 / (@i1[dc]) / 1e3
let r2_r1_err_pct = (r2_r1 / v(k2) - 1) * 100
let r2x_r1_err_pct = (r2x_r1 / v(k2x) - 1) * 100
let r2x16_r1_err_pct = (r2x16_r1 / v(k16) - 1) * 100
print r1_kohm r2_r1 r2x_r1 r2x16_r1 r2_r1_err_pct r2x_r1_err_pct r2x16_r1_err_pct
.endc
.end
