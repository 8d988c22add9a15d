* dvbe: midvbe_pnp8 after extraction, VBE1 - VBE2 against eta V_T ln 8
* ----------------------------------------------------------------------------------------------
* 1 uA into Q1's m1 units together and 1 uA into Q2's 8 m1 units together, a current density
* ratio of 8 for every m1, so VBE1 - VBE2 = eta V_T ln 8 (the lecture notes' Delta V = eta V_T
* ln n). Prints its error against that hand value in percent. The cell has no supply: the emitter
* currents are forced, so nothing here depends on vdd.

xdut e1 e2 e3 e4 0 midvbe_pnp8

* emitter currents; Q3 and Q4 carry 1 uA as in the core
ie1 0 e1 dc 1u
ie2 0 e2 dc 1u
ie3 0 e3 dc 1u
ie4 0 e4 dc 1u

* eta: the kit's model card of pnp_05v5_W3p40L3p40 sets nf = 1.000 x dknfpp5x = 1.0009 at every
* corner (its tnf1, tnf2 move it by under 0.06 % over -40 to 125 C, left out of the hand value)
.param eta = 1.0009
* the hand value at the run's own temperature: k/q = 8.617333e-5 V/K
bhand hand 0 v = {eta} * 8.617333262e-5 * (temper + 273.15) * ln(8)
btemp tc 0 v = temper

.control
set num_threads=1
op
let dvbe = v(e1) - v(e2)
let dvbe_mv = dvbe * 1e3
let hand_mv = v(hand) * 1e3
let dvbe_err_pct = (dvbe - v(hand)) / v(hand) * 100
let temp_c = v(tc)
print temp_c dvbe_mv hand_mv dvbe_err_pct
.endc
.end
