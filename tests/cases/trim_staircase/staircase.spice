* staircase.spice: midvbe_bgr whose VREF is a staircase of the trim code
* ----------------------------------------------------------------------------------------------
* VREF is stair_v0 plus stair_lsb a code, read back from the pins at half of vdd, plus a
* parabola of stair_curve about stair_t0 in the temperature that the op runs at. VR_PTAT reads
* temp_c / 100, to show the parameter that the nodeset was drawn at.

.subckt midvbe_bgr VDD VSS VREF VR_PTAT PD T0 T1 T2 T3 T4

* code from the pins
bcode code VSS v = (v(T0, VSS) > {vdd / 2}) + 2 * (v(T1, VSS) > {vdd / 2})
+ + 4 * (v(T2, VSS) > {vdd / 2}) + 8 * (v(T3, VSS) > {vdd / 2}) + 16 * (v(T4, VSS) > {vdd / 2})

* outputs
bvref VREF VSS v = {stair_v0} + {stair_lsb} * v(code)
+ + {stair_curve} * (temper - {stair_t0}) * (temper - {stair_t0})
bvr   VR_PTAT VSS v = {temp_c / 100}

* core and op-amp nodes that the benches probe or nodeset
bva   va VSS v = {stair_va}
bvb   vb VSS v = {stair_va - stair_offset}
rtail tail VSS 1meg
rpg   pgate VSS 1meg
btop  vtop VSS v = v(VREF, VSS) + {stair_top_gap}
be4   e4 VSS v = {stair_e4}
xamp  VSS stair_amp
xmir  VSS stair_mirror
.ends

.subckt stair_amp VSS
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

.subckt stair_mirror VSS
rsm1 sm1 VSS 1meg
rsm2 sm2 VSS 1meg
rsm3 sm3 VSS 1meg
rsm4 sm4 VSS 1meg
rsms0 sms0 VSS 1meg
rsms1 sms1 VSS 1meg
.ends
