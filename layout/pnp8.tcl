# midvbe_pnp8: the PTAT core's emitters, drawn from build/layout/sizing.tcl; writes build/gds/midvbe_pnp8.gds.
# A 5 x 7 grid of the kit's fixed vertical PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40, placed by reference):
# Q1 at the centre, the eight Q2 units on the 3 x 3 ring around it (common centroid, so a linear gradient of
# Is across the array moves Q1 and the mean of Q2 alike and drops out of VBE1 - VBE2), Q3 and Q4 one pitch
# beyond on the centre row, and a full ring of dummies, so every active unit has a unit on each side and
# sees the same etch, implant and well proximity. The collector is the substrate: all collectors, bases and
# dummy emitters are VSS, with a p+ guard ring around the array.
# Layers: VSS on li (the dummy emitters too) and a metal1 mesh over the collector rings; emitters on metal2
# (E2 a ring through the eight Q2 centres, E3 and E4 out along the centre row); E1 and E2 leave on metal3
# along the centre column, E1 upwards across the E2 ring, E2 downwards from it.

source build/layout/sizing.tcl
source [file join [file dirname [info script]] lib pnp8_geom.tcl]

# Eight Q2 units are the eight neighbours of Q1 in a 3 x 3 block; another ratio needs another placement.
if {$sizing(n_pnp) != 8} {
    puts stderr "layout/pnp8.tcl: sizing(n_pnp) = $sizing(n_pnp), this placement holds exactly 8 Q2 units"
    exit 1
}

units internal
snap internal
set cell midvbe_pnp8
load $cell
box values 0um 0um 1um 1um
set per_um [lindex [box values] 2]
proc um {x} { return [expr {int(round($x * $::per_um))}] }

# ---- parameters
set nrow 5                      ;# rows of units, incl. the dummy ring
set ncol 7                      ;# columns of units, incl. the dummy ring
set dev  sky130_fd_pr__pnp_05v5_W3p40L3p40

# Facts of the kit cell (sky130_fd_pr__rf_pnp_05v5_W3p40L3p40.mag), measured from its lower-left corner.
set ring_in [um 0.13]           ;# collector p+ ring's outer edge, inside the cell edge
set base_in [um 1.305]          ;# base n+ ring's inner edge on li (the emitter's li starts 0.31 um further in)

# Drawn here.
set gw     [um 0.50]            ;# guard ring: p+ tap width, outside the outer collector rings
set cut_w  [um 0.17]            ;# licon and mcon strip width (one row of 0.17 um cuts)
set mesh_w [um 0.90]            ;# VSS metal1 over each shared collector ring
set pad_v1 [um 2.00]            ;# via1 array on each active emitter (its metal1 is a 3.05 um square)
set pad_m2 [um 2.40]            ;# metal2 pad over it: > via1 + 2 x 0.085 um
set e_w2   [um 1.20]            ;# emitter wires on metal2
set e_v2   [um 0.80]            ;# via2 array where E1 and E2 go up
set e_w3   [um 1.20]            ;# emitter wires on metal3

# ---- placement: one unit to learn the kit cell's size, then the grid
box values 0 0 0 0
magic::gencell sky130::$dev probe nx 1 ny 1
select cell probe
set unit [lindex [box values] 2]
delete

# Neighbouring units overlap by their 0.13 um margins so that their collector rings abut and merge into one
# shared p+ ring; their bases (n-wells) are then 1.27 um apart, the n-well spacing rule (nwell.2a).
set pitch [expr {$unit - 2 * $ring_in}]
# The guard ring's outer edge is the cell's origin.
set off [expr {$gw - $ring_in}]
set half [expr {$unit / 2}]
set rc [expr {($nrow - 1) / 2}]
set cc [expr {($ncol - 1) / 2}]

proc role {r c} {
    global rc cc
    set dr [expr {abs($r - $rc)}]
    set dc [expr {$c - $cc}]
    if {$dr == 0 && $dc == 0} { return Q1 }
    if {$dr <= 1 && abs($dc) <= 1} { return Q2 }
    if {$dr == 0 && $dc == -2} { return Q3 }
    if {$dr == 0 && $dc == 2} { return Q4 }
    return QD
}

array set count {Q1 0 Q2 0 Q3 0 Q4 0 QD 0}
for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$off + $c * $pitch}]
        set y [expr {$off + $r * $pitch}]
        set kind [role $r $c]
        set name ${kind}_$count($kind)
        incr count($kind)
        box values $x $y $x $y
        magic::gencell sky130::$dev $name nx 1 ny 1
        set org($r,$c) [list $x $y]
        set ctr($r,$c) [list [expr {$x + $half}] [expr {$y + $half}]]
        set kindof($r,$c) $kind
        # Base to collector on li: a frame from the collector ring over the gap to the base ring's inner
        # edge; a dummy's li is one plate, which takes its emitter too.
        set lx0 [expr {$x + $ring_in}]
        set ly0 [expr {$y + $ring_in}]
        set lx1 [expr {$x + $unit - $ring_in}]
        set ly1 [expr {$y + $unit - $ring_in}]
        if {$kind eq "QD"} {
            pnp8_rect locali $lx0 $ly0 $lx1 $ly1
        } else {
            pnp8_frame locali $lx0 $ly0 $lx1 $ly1 [expr {$base_in - $ring_in}]
        }
    }
}
if {$count(Q2) != $sizing(n_pnp)} {
    puts stderr "layout/pnp8.tcl: placed $count(Q2) Q2 units for sizing(n_pnp) = $sizing(n_pnp)"
    exit 1
}

# ---- VSS: a p+ guard ring around the array, and a metal1 mesh on every shared collector ring and the guard
set x0 [expr {$off + $ring_in}]
set y0 $x0
set x1 [expr {$x0 + $ncol * $pitch}]
set y1 [expr {$y0 + $nrow * $pitch}]
set W [expr {$x1 + $gw}]
set H [expr {$y1 + $gw}]
pnp8_frame psubdiff 0 0 $W $H $gw
pnp8_frame locali 0 0 $W $H $gw
set g [expr {($gw - $cut_w) / 2}]
pnp8_frame psubdiffcont $g $g [expr {$W - $g}] [expr {$H - $g}] $cut_w

set enc [expr {($mesh_w - $cut_w) / 2}]
for {set c 0} {$c <= $ncol} {incr c} {
    set x [expr {$x0 + $c * $pitch}]
    pnp8_strap metal1 mcon $x $y0 $x $y1 $mesh_w $enc
}
for {set r 0} {$r <= $nrow} {incr r} {
    set y [expr {$y0 + $r * $pitch}]
    pnp8_strap metal1 mcon $x0 $y $x1 $y $mesh_w $enc
}

# ---- emitters: via1 onto each active emitter, a metal2 pad over it
foreach key [array names kindof] {
    if {$kindof($key) eq "QD"} continue
    lassign $ctr($key) x y
    pnp8_via metal2 $x $y $pad_m2
    pnp8_via via1 $x $y $pad_v1
}

# E2: a metal2 ring through the eight Q2 centres, the same wire into every unit.
lassign $ctr([expr {$rc - 1}],[expr {$cc - 1}]) ex0 ey0
lassign $ctr([expr {$rc + 1}],[expr {$cc + 1}]) ex1 ey1
pnp8_strap metal2 "" $ex0 $ey0 $ex1 $ey0 $e_w2 0
pnp8_strap metal2 "" $ex0 $ey1 $ex1 $ey1 $e_w2 0
pnp8_strap metal2 "" $ex0 $ey0 $ex0 $ey1 $e_w2 0
pnp8_strap metal2 "" $ex1 $ey0 $ex1 $ey1 $e_w2 0

# E3 and E4: out along the centre row on metal2, to the left and right edges.
lassign $ctr($rc,[expr {$cc - 2}]) x3 yc
lassign $ctr($rc,[expr {$cc + 2}]) x4 yc
set h2 [expr {$e_w2 / 2}]
pnp8_rect metal2 0 [expr {$yc - $h2}] $x3 [expr {$yc + $h2}]
pnp8_rect metal2 $x4 [expr {$yc - $h2}] $W [expr {$yc + $h2}]

# E1 up from Q1 and E2 down from the ring's lower side, on metal3 along the centre column.
lassign $ctr($rc,$cc) xc yc
set h3 [expr {$e_w3 / 2}]
pnp8_via via2 $xc $yc $e_v2
pnp8_rect metal3 [expr {$xc - $h3}] [expr {$yc - $h3}] [expr {$xc + $h3}] $H
pnp8_via via2 $xc $ey0 $e_v2
pnp8_rect metal3 [expr {$xc - $h3}] 0 [expr {$xc + $h3}] [expr {$ey0 + $h3}]

# ---- ports at the cell's edges, in the schematic's order E1 E2 E3 E4 VSS
set lp [um 0.5]
pnp8_port E1 metal3 1 [expr {$xc - $h3}] [expr {$H - $lp}] [expr {$xc + $h3}] $H
pnp8_port E2 metal3 2 [expr {$xc - $h3}] 0 [expr {$xc + $h3}] $lp
pnp8_port E3 metal2 3 0 [expr {$yc - $h2}] $lp [expr {$yc + $h2}]
pnp8_port E4 metal2 4 [expr {$W - $lp}] [expr {$yc - $h2}] $W [expr {$yc + $h2}]
set hm [expr {$mesh_w / 2}]
pnp8_port VSS metal1 5 [expr {$x0 - $hm}] [expr {$y0 - $hm}] [expr {$x0 + $hm}] [expr {$y0 + $hm}]

select top cell
puts "midvbe_pnp8: [expr {double($W) / $per_um}] um x [expr {double($H) / $per_um}] um"
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
