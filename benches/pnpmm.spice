* pnpmm: midvbe_pnp8 after extraction, one mismatch sample per run
* ----------------------------------------------------------------------------------------------
* The same PTAT current into Q1's group and into Q2's (a density ratio of 8), swept over
* -40..125 C. Prints the part of VBE1 - VBE2 that is not PTAT across the range: its deviation from
* the PTAT line through its 27 C value, at 125 C less that at -40 C, in uV. The cell has no
* supply: the currents are forced, so nothing here depends on vdd.

.include $ROOT/design/sizing.spice

xdut e1 e2 e3 e4 0 midvbe_pnp8

* PTAT currents of the core's branches, i_ua at 27 C; Q3 and Q4 idle at 1 uA
bi1 0 e1 i = {i_ua * 1e-6 / 300.15} * (temper + 273.15)
bi2 0 e2 i = {i_ua * 1e-6 / 300.15} * (temper + 273.15)
ie3 0 e3 dc 1u
ie4 0 e4 dc 1u
btemp tc 0 v = temper

.control
set num_threads=1
dc temp -40 125 1
let dv = v(e1) - v(e2)
* rows 0, 67 and 165 of the sweep are -40, 27 and 125 C
let t_lo = v(tc)[0]
let t_27 = v(tc)[67]
let t_hi = v(tc)[165]
let dv_27_mv = dv[67] * 1e3
let dev_lo = dv[0] - dv[67] * (t_lo + 273.15) / (t_27 + 273.15)
let dev_hi = dv[165] - dv[67] * (t_hi + 273.15) / (t_27 + 273.15)
let nonptat_uv = (dev_hi - dev_lo) * 1e6
print t_lo t_27 t_hi dv_27_mv nonptat_uv
.endc
.end
