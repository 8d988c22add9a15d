# ----------------------------------------------------------------------------------------------
# layout/pnp8.tcl: midvbe_pnp8, the PTAT core's PNP array
# ----------------------------------------------------------------------------------------------
# Draws build/gds/midvbe_pnp8.gds from build/layout/sizing.tcl: a grid of the kit's fixed vertical
# PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40, placed by reference). Q1's m1 units form the block at
# the centre of a common-centroid core and Q2's 8 m1 units fill the rest of it, so a linear
# gradient of Is moves Q1 and the mean of Q2 alike and drops out of VBE1 - VBE2. Q3 and Q4 sit
# beside the core, and a full ring of dummies gives every active unit a unit on each side. The
# collector is the substrate: collectors, bases and dummy emitters are VSS, with a p+ guard ring.
# VSS runs on li and a metal1 mesh over the shared collector rings. Emitters: a metal2 strap
# along each core row through the units of one group, then metal3. E2's straps join two metal3
# columns at the core's outer columns and a bar under the core, leaving at the bottom; E1's
# straps join one metal3 column at the centre, leaving at the top. E3 and E4 leave on metal2.

source build/layout/sizing.tcl
source [file join [file dirname [info script]] lib pnp8_geom.tcl]
source [file join [file dirname [info script]] lib pnp8_place.tcl]

if {[catch {pnp8_place $sizing(core_rows) $sizing(core_cols) $sizing(q1_rows) $sizing(q1_cols) \
        $sizing(n_pnp)} grid]} {
    puts stderr "layout/pnp8.tcl: $grid"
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
set nrow [llength $grid]
set ncol [llength [lindex $grid 0]]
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
array set count {Q1 0 Q2 0 Q3 0 Q4 0 QD 0}
for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$off + $c * $pitch}]
        set y [expr {$off + $r * $pitch}]
        set kind [lindex $grid $r $c]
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
if {$count(Q1) != $sizing(m1) || $count(Q2) != $sizing(n_pnp) * $sizing(m1)} {
    puts stderr "layout/pnp8.tcl: placed $count(Q1) Q1 and $count(Q2) Q2 units for m1 = $sizing(m1)"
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

# Each core row: one metal2 strap through every run of adjacent units of one group.
set rfirst 1
set rlast [expr {$nrow - 2}]
set cfirst 2
set clast [expr {$ncol - 3}]
set q1rows {}
for {set r $rfirst} {$r <= $rlast} {incr r} {
    set c $cfirst
    while {$c <= $clast} {
        set kind $kindof($r,$c)
        set end $c
        while {$end + 1 <= $clast && $kindof($r,[expr {$end + 1}]) eq $kind} { incr end }
        lassign $ctr($r,$c) xa y
        lassign $ctr($r,$end) xb y
        pnp8_strap metal2 "" $xa $y $xb $y $e_w2 0
        if {$kind eq "Q1" && $r ni $q1rows} { lappend q1rows $r }
        set c [expr {$end + 1}]
    }
}

# E2: a metal3 column on each outer core column, via2 on every row's end pad, and a bar under the
# core along the dummy row's centre line.
set h3 [expr {$e_w3 / 2}]
lassign $ctr(0,$cfirst) xl ybar
lassign $ctr(0,$clast) xr ybar
lassign $ctr($rlast,$cfirst) xl ytop
foreach x [list $xl $xr] col [list $cfirst $clast] {
    for {set r $rfirst} {$r <= $rlast} {incr r} {
        if {$kindof($r,$col) ne "Q2"} {
            puts stderr "layout/pnp8.tcl: the core's outer column holds $kindof($r,$col), E2's via would take it"
            exit 1
        }
    }
    pnp8_rect metal3 [expr {$x - $h3}] [expr {$ybar - $h3}] [expr {$x + $h3}] [expr {$ytop + $h3}]
    for {set r $rfirst} {$r <= $rlast} {incr r} {
        lassign $ctr($r,$col) x y
        pnp8_via via2 $x $y $e_v2
    }
}
pnp8_rect metal3 [expr {$xl - $h3}] [expr {$ybar - $h3}] [expr {$xr + $h3}] [expr {$ybar + $h3}]

# E1: one metal3 column at the centre of Q1's block, via2 on each Q1 row's strap.
set xc [expr {($xl + $xr) / 2}]
set ylow [lindex $ctr([lindex $q1rows 0],$cfirst) 1]
foreach r $q1rows {
    pnp8_via via2 $xc [lindex $ctr($r,$cfirst) 1] $e_v2
}
pnp8_rect metal3 [expr {$xc - $h3}] [expr {$ylow - $h3}] [expr {$xc + $h3}] $H
pnp8_rect metal3 [expr {$xc - $h3}] 0 [expr {$xc + $h3}] [expr {$ybar + $h3}]

# E3 and E4: out along their row on metal2, to the left and right edges.
set h2 [expr {$e_w2 / 2}]
foreach key [array names kindof] {
    switch $kindof($key) {
        Q3 { lassign $ctr($key) x3 y3 }
        Q4 { lassign $ctr($key) x4 y4 }
    }
}
pnp8_rect metal2 0 [expr {$y3 - $h2}] $x3 [expr {$y3 + $h2}]
pnp8_rect metal2 $x4 [expr {$y4 - $h2}] $W [expr {$y4 + $h2}]

# ---- ports at the cell's edges, in the schematic's order E1 E2 E3 E4 VSS
set lp [um 0.5]
pnp8_port E1 metal3 1 [expr {$xc - $h3}] [expr {$H - $lp}] [expr {$xc + $h3}] $H
pnp8_port E2 metal3 2 [expr {$xc - $h3}] 0 [expr {$xc + $h3}] $lp
pnp8_port E3 metal2 3 0 [expr {$y3 - $h2}] $lp [expr {$y3 + $h2}]
pnp8_port E4 metal2 4 [expr {$W - $lp}] [expr {$y4 - $h2}] $W [expr {$y4 + $h2}]
set hm [expr {$mesh_w / 2}]
pnp8_port VSS metal1 5 [expr {$x0 - $hm}] [expr {$y0 - $hm}] [expr {$x0 + $hm}] [expr {$y0 + $hm}]

select top cell
puts "midvbe_pnp8: [expr {double($W) / $per_um}] um x [expr {double($H) / $per_um}] um"
puts "midvbe_pnp8: placed [lmap k {Q1 Q2 Q3 Q4 QD} {list $k $count($k)}]"
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
