* ideal_bgr.spice: midvbe_bgr of ideal elements for bench tests
* ----------------------------------------------------------------------------------------------
* The block is on while VDD is above on_at and PD is below half of vdd. Each figure follows
* from the global parameters that the test deck sets, by hand.

.subckt midvbe_bgr VDD VSS VREF VR_PTAT PD T0 T1 T2 T3 T4

* on or off
bon on VSS v = (v(VDD, VSS) > {on_at}) && (v(PD, VSS) < {vdd / 2}) ? 1 : 0

* VREF and the tail follow their targets through RC poles
bvref vref_set VSS v = v(on) * ({vref_level} + {line_slope} * (v(VDD, VSS) - 3.3))
rvref vref_set VREF {vref_r}
cvref VREF VSS {vref_tau / vref_r}
btail tail_set VSS v = v(on) * (v(VDD, VSS) - {vsd_mid} - {vsd_tilt} * (v(VDD, VSS) - 3.7))
rtail tail_set tail 1k
ctail tail VSS {tail_tau / 1k}

* PTAT core and op-amp nodes that the benches probe or nodeset
bvr   VR_PTAT VSS v = v(on) * {vref_level}
bva   va VSS v = 0.63
bvb   vb VSS v = 0.63 - {va_vb_slope} * (v(VDD, VSS) - {va_vb_at})
rpg   pgate VSS 1meg
rtop  vtop VSS 1meg
re4   e4 VSS 1meg
xamp  VSS ideal_amp
xmir  VSS ideal_mirror

* supply current
bidd VDD VSS i = v(on) > 0.5 ? {idd_on} : {idd_off}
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
