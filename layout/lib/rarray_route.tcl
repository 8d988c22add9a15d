# ----------------------------------------------------------------------------------------------
# layout/lib/rarray_route.tcl: columns, heads and lanes of midvbe_rarray
# ----------------------------------------------------------------------------------------------
# Plain Tcl, no Magic commands. A column is a place along the row: 0 and N+1 hold the dummies,
# 1..N the units in the order of interleave. Every unit has two heads, side t (top) and b
# (bottom). A lane is a horizontal metal2 track on one side of the row, lane 0 nearest the units.

# ---------------------------------------------------------------- heads
# rarray_heads ORDER CHAINS returns a dict {COLUMN SIDE} -> net. ORDER names the group of each of
# columns 1..N. CHAINS holds {GROUP LEFT RIGHT INNER STRINGS ...}: the group's units form STRINGS
# parallel series strings from LEFT to RIGHT, string j taking the group's columns j, j+S, j+2S ...
# (S = STRINGS), so that every string spreads along the row as its group does. A string runs in
# column order with LEFT at the free head of its leftmost unit. Its inner node k, between its
# units k-1 and k, is INNER$k for a group of one string and INNER${j}_$k for string j of several.
# An empty INNER stands for GROUP_n.
#
# A single string of a group is off the row's centre. In the palindromic row string j is the
# mirror image of string S-1-j, so the parallel pair still cancels a linear gradient to first
# order.
#
# The leftmost unit of every string has its free head on side t and the links then alternate
# b, t, b ... along the string, so that no link has to pass the resistor body.
proc rarray_heads {order chains} {
    if {[llength $chains] % 5} {
        error "rarray_heads: expected GROUP LEFT RIGHT INNER STRINGS entries, got \"$chains\""
    }
    set heads [dict create]
    foreach {group left right inner strings} $chains {
        set cols {}
        set col 0
        foreach g $order {
            incr col
            if {$g eq $group} {lappend cols $col}
        }
        set n [llength $cols]
        if {$n == 0} {error "rarray_heads: group $group has no unit in the row"}
        if {![regexp {^[1-9][0-9]*$} $strings] || $n % $strings} {
            error "rarray_heads: the $n units of group $group do not split into \"$strings\"\
                strings of equal length"
        }
        if {$inner eq ""} {set inner ${group}_n}
        set length [expr {$n / $strings}]

        for {set j 0} {$j < $strings} {incr j} {
            set units {}
            for {set k $j} {$k < $n} {incr k $strings} {lappend units [lindex $cols $k]}
            set prefix [expr {$strings > 1 ? "$inner${j}_" : $inner}]
            # node k is the far head of unit k-1 and the near head of unit k, on t for even k
            for {set k 0} {$k <= $length} {incr k} {
                set net [expr {$k == 0 ? $left : ($k == $length ? $right : "$prefix$k")}]
                set side [expr {$k % 2 ? "b" : "t"}]
                if {$k > 0} {dict set heads [list [lindex $units [expr {$k - 1}]] $side] $net}
                if {$k < $length} {dict set heads [list [lindex $units $k] $side] $net}
            }
        }
    }
    set missing [expr {[llength $order] * 2 - [dict size $heads]}]
    if {$missing} {error "rarray_heads: $missing heads belong to no chain"}
    return $heads
}

# ---------------------------------------------------------------- nets and lanes
# rarray_nets HEADS NCOL -> dict net -> {cross CROSSCOL t {COLS} b {COLS}}
# A net with heads on both sides gets its own column right of the right dummy (NCOL = N + 2, N + 3,
# ...), where a vertical metal1 joins its two lanes; CROSSCOL is -1 for the others.
proc rarray_nets {heads ncol} {
    set nets [dict create]
    dict for {key net} $heads {
        lassign $key col side
        if {![dict exists $nets $net]} {dict set nets $net [dict create cross -1 t {} b {}]}
        dict with nets $net {lappend $side $col}
    }
    set next $ncol
    foreach net [lsort -dictionary [dict keys $nets]] {
        if {[llength [dict get $nets $net t]] && [llength [dict get $nets $net b]]} {
            dict set nets $net cross $next
            incr next
        }
    }
    return $nets
}

# rarray_lanes NETS -> dict {NET SIDE} -> {LANE LO HI}: the span LO..HI (columns) of the net's
# lane on that side. A net with a single head on a side and no cross column needs no lane there.
# Greedy by left end, which uses as many lanes as the deepest overlap of spans.
proc rarray_lanes {nets} {
    set lanes [dict create]
    foreach side {t b} {
        set spans {}
        dict for {net info} $nets {
            set cols [dict get $info $side]
            if {![llength $cols]} continue
            set cross [dict get $info cross]
            if {$cross >= 0} {lappend cols $cross}
            if {[llength $cols] < 2} continue
            set cols [lsort -integer $cols]
            lappend spans [list [lindex $cols 0] [lindex $cols end] $net]
        }
        set ends {}
        foreach span [lsort -integer -index 0 [lsort -dictionary -index 2 $spans]] {
            lassign $span lo hi net
            set lane 0
            while {$lane < [llength $ends] && [lindex $ends $lane] >= $lo} {incr lane}
            if {$lane == [llength $ends]} {lappend ends $hi} else {lset ends $lane $hi}
            dict set lanes [list $net $side] [list $lane $lo $hi]
        }
    }
    return $lanes
}
