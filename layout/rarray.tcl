# ----------------------------------------------------------------------------------------------
# layout/rarray.tcl: midvbe_rarray, R1, R2 and R2' in one row
# ----------------------------------------------------------------------------------------------
# Draws build/gds/midvbe_rarray.gds from build/layout/sizing.tcl, run from the project root by
# `make layout`. Equal res_xhigh_po units stand side by side along x, their length along y, in
# the palindromic order of layout/lib/interleave.tcl, so every group has its centroid at the
# row's centre and the ratios R2/R1 and R2'/R1 hold under a linear gradient along the row. A
# dummy at each end gives the outer units the same neighbourhood as the inner ones. A group is
# one or more parallel series strings through its units in column order (layout/lib/
# rarray_route.tcl); the links run on metal2 lanes above and below the row, reached from the
# heads by via1. A p+ tap ring on VSS holds the substrate, the resistors' body, around the array.

source build/layout/sizing.tcl
source layout/lib/interleave.tcl
source layout/lib/rarray_route.tcl

set cell midvbe_rarray
set model sky130_fd_pr__$sizing(res_model)

# The kit draws res_xhigh_po in fixed widths, one generator each; the model must be the width's.
set wtag [string map {. p} [format %.2f $sizing(w_um)]]
if {![string match *_$wtag $model]} {
    error "sizing: res_model $sizing(res_model) is not the device of width $sizing(w_um) um"
}

units internal
snap internal
load $cell
box 0 0 1um 1um
set S [lindex [box values] 2]   ;# internal units per um
proc i {um} {expr {int(round($um * $::S))}}

# ---------------------------------------------------------------- the unit, measured once
box 0 0 0 0
magic::gencell sky130::$model unit_probe w $sizing(w_um) l $sizing(l_um) nx 1 guard 0
set unit [instance list celldef unit_probe]
select cell unit_probe
delete
load $unit
select top cell
lassign [box values] ux0 uy0 ux1 uy1
set uw [expr {$ux1 - $ux0}]
set uh [expr {$uy1 - $uy0}]
set ucx [expr {($ux0 + $ux1) / 2}]
set ucy [expr {($uy0 + $uy1) / 2}]
foreach {side y0 y1} [list t $ucy $uy1 b $uy0 $ucy] {
    box values $ux0 $y0 $ux1 $y1
    select clear
    select area metal1
    lassign [select bbox] x0 y0 x1 y1
    set head($side) [list [expr {$x0 - $ucx}] [expr {$y0 - $ucy}] [expr {$x1 - $ucx}] [expr {$y1 - $ucy}]]
}
select clear
load $cell
# Heads relative to the unit's centre: metal1 from hin (the inner edge, next to the body) to hout.
lassign $head(t) x0 hin x1 hout
set hx [expr {($x1 - $x0) / 2}]
if {$head(b) ne [list $x0 [expr {-$hout}] $x1 [expr {-$hin}]] || $x0 != -$x1 || $uw % 2 || $uh % 2} {
    error "$unit: its heads are not centred and mirror images about its centre: $head(t) $head(b)"
}

# ---------------------------------------------------------------- rules used (um)
# res_xhigh_po to res_xhigh_po: the kit generator's own spacing between the fingers of one device.
set res_space [i 0.48]
set via    [i 0.26]     ;# via1 as Magic draws it: 0.15 um cut with 0.055 um of metal each side
set pad    [i 0.32]     ;# metal1 and metal2 around a via1: 0.085 um on every side
set lpitch [i 0.48]     ;# metal2 lanes of width pad, 0.16 um apart (m2.2 asks 0.14 um)
set lane0  [i 0.20]     ;# lane 0 centre above the head's inner edge: its pad just on the head
set ring_w [i 0.41]     ;# tap ring: 0.17 um licon and mcon with 0.12 um of diffusion, li, metal1
set cut_w  [i 0.17]
set ring_gap_res [i 0.5]  ;# ring diffusion to the resistors' poly (poly.9 asks 0.48 um to p+ diff)
set ring_gap_met [i 0.3]  ;# ring metal1 to the lanes' pads and stubs

set pitch [expr {$uw + $res_space}]

# ---------------------------------------------------------------- order and connectivity
set counts [list R1 [expr {$sizing(r1_series) * $sizing(r1_strings)}] R2 $sizing(n_r2) \
                R2XL $sizing(n_r2x_low) R2XF [expr {$sizing(fine_series) * $sizing(fine_strings)}] \
                R2XT $sizing(n_tap) R2XS [expr {$sizing(shunt_series) * $sizing(shunt_strings)}]]
set order [interleave $counts]
set n [llength $order]
# The strings of xschem/midvbe_rarray.sch. R2XT unit k runs from TAP(k+1) down to TAPk, so with
# unit k in the k-th R2XT column its inner node k is TAPk and R2XP tops the last unit. R2XL
# starts at R2XM: with n_r2x_low and fine_series both odd, R2XL and R2XF then meet their inner
# node r2xf on side b only, and r2xf needs no cross column.
set chains [list \
    R1   R1P  R1M  {}  $sizing(r1_strings) \
    R2   R2P  R2M  {}  1 \
    R2XL R2XM r2xf {}  1 \
    R2XF TAP0 r2xf {}  $sizing(fine_strings) \
    R2XT TAP0 R2XP TAP 1 \
    R2XS TAP0 R2XP {}  $sizing(shunt_strings)]
set heads [rarray_heads $order $chains]
set nets [rarray_nets $heads [expr {$n + 2}]]
set lanes [rarray_lanes $nets]
set ports [list R1P R1M R2P R2M R2XP R2XM]
for {set k 0} {$k < $sizing(n_tap)} {incr k} {lappend ports TAP$k}

proc xc {col} {expr {$col * $::pitch}}
# centre y of lane LANE on SIDE
proc ly {side lane} {
    set y [expr {$::hin + $::lane0 + $lane * $::lpitch}]
    expr {$side eq "t" ? $y : -$y}
}
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}
proc via1 {x y} {
    set p [expr {$::pad / 2}]
    set v [expr {$::via / 2}]
    rect metal1 [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect metal2 [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}
proc sgn {side} {expr {$side eq "t" ? 1 : -1}}

# ---------------------------------------------------------------- units
for {set col 0} {$col <= $n + 1} {incr col} {
    if {$col == 0 || $col == $n + 1} {
        set name RD_[expr {$col ? 1 : 0}]
    } else {
        set g [lindex $order [expr {$col - 1}]]
        dict incr seen $g
        set name ${g}_[expr {[dict get $seen $g] - 1}]
    }
    box values [expr {[xc $col] - $uw / 2}] [expr {-$uh / 2}] \
        [expr {[xc $col] - $uw / 2}] [expr {-$uh / 2}]
    set use [getcell $unit]
    select cell $use
    identify $name
    select clear
}

# ---------------------------------------------------------------- lanes, stubs and vias
set lane_out $hout
dict for {key span} $lanes {
    lassign $key net side
    lassign $span lane lo hi
    set y [ly $side $lane]
    set s [sgn $side]
    set p [expr {$pad / 2}]
    rect metal2 [expr {[xc $lo] - $p}] [expr {$y - $p}] [expr {[xc $hi] + $p}] [expr {$y + $p}]
    foreach col [dict get $nets $net $side] {
        # stub from the head's inner edge out to the lane (inside the head where the lane is)
        rect metal1 [expr {[xc $col] - $p}] [expr {$s * $hin}] [expr {[xc $col] + $p}] $y
        via1 [xc $col] $y
    }
    set lane_out [expr {max($lane_out, abs($y) + $p)}]
    if {$net in $ports} {
        box values [expr {[xc $lo] + $pitch / 2}] $y [expr {[xc $lo] + $pitch / 2}] $y
        label $net FreeSans 0.3um 0 0 0 c metal2
        port make
    }
}
# nets with heads on both sides: a metal1 column right of the right dummy joins their lanes
dict for {net info} $nets {
    set col [dict get $info cross]
    if {$col < 0} continue
    set yt [ly t [lindex [dict get $lanes [list $net t]] 0]]
    set yb [ly b [lindex [dict get $lanes [list $net b]] 0]]
    rect metal1 [expr {[xc $col] - $pad / 2}] $yb [expr {[xc $col] + $pad / 2}] $yt
    via1 [xc $col] $yt
    via1 [xc $col] $yb
}
# a port on a single head is labelled on that head
dict for {key net} $heads {
    lassign $key col side
    if {$net ni $ports || [dict exists $lanes [list $net $side]]} continue
    set s [sgn $side]
    rect metal1 [expr {[xc $col] - $hx}] [expr {$s * $hin}] [expr {[xc $col] + $hx}] [expr {$s * $hout}]
    set y [expr {$s * ($hin + $hout) / 2}]
    box values [xc $col] $y [xc $col] $y
    label $net FreeSans 0.3um 0 0 0 c metal1
    port make
}

# ---------------------------------------------------------------- tap ring on VSS
set last [expr {$n + 1}]
dict for {net info} $nets {set last [expr {max($last, [dict get $info cross])}]}
set rx0 [expr {[xc 0] - $uw / 2 - $ring_gap_res}]
set rx1 [expr {max([xc [expr {$n + 1}]] + $uw / 2, [xc $last] + $pad / 2) + $ring_gap_res}]
set ry1 [expr {max($uh / 2 + $ring_gap_res, $lane_out + $ring_gap_met)}]
set ry0 [expr {-$ry1}]
# outer edges
set ox0 [expr {$rx0 - $ring_w}]
set ox1 [expr {$rx1 + $ring_w}]
set oy0 [expr {$ry0 - $ring_w}]
set oy1 [expr {$ry1 + $ring_w}]
foreach layer {psd li metal1} {
    rect $layer $ox0 $oy0 $ox1 $ry0
    rect $layer $ox0 $ry1 $ox1 $oy1
    rect $layer $ox0 $oy0 $rx0 $oy1
    rect $layer $rx1 $oy0 $ox1 $oy1
}
# contacts along each side, kept off the corners; the cuts fill each strip
set c0 [expr {($ring_w - $cut_w) / 2}]
set c1 [expr {$c0 + $cut_w}]
set ends [i 0.3]
foreach layer {psc mcon} {
    rect $layer [expr {$rx0 + $ends}] [expr {$oy0 + $c0}] [expr {$rx1 - $ends}] [expr {$oy0 + $c1}]
    rect $layer [expr {$rx0 + $ends}] [expr {$ry1 + $c0}] [expr {$rx1 - $ends}] [expr {$ry1 + $c1}]
    rect $layer [expr {$ox0 + $c0}] [expr {$ry0 + $ends}] [expr {$ox0 + $c1}] [expr {$ry1 - $ends}]
    rect $layer [expr {$rx1 + $c0}] [expr {$ry0 + $ends}] [expr {$rx1 + $c1}] [expr {$ry1 - $ends}]
}
# at a corner, clear of the mcon strips
box values [expr {$ox0 + $ring_w / 2}] [expr {$oy0 + $ring_w / 2}] \
    [expr {$ox0 + $ring_w / 2}] [expr {$oy0 + $ring_w / 2}]
label VSS FreeSans 0.3um 0 0 0 c metal1
port make
# dummies: both heads strapped straight out to the ring
foreach col [list 0 [expr {$n + 1}]] {
    foreach s {1 -1} {
        rect metal1 [expr {[xc $col] - $hx}] [expr {$s * $hin}] [expr {[xc $col] + $hx}] \
            [expr {$s * ($ry1 + $ring_w / 2)}]
    }
}

# ---------------------------------------------------------------- out
select top cell
puts "midvbe_rarray: [llength $order] units + 2 dummies, order [join $order { }]"
puts "midvbe_rarray: size [expr {($ox1 - $ox0) / double($S)}] x [expr {($oy1 - $oy0) / double($S)}] um"
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
