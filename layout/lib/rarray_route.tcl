# Connectivity and track assignment of midvbe_rarray, in columns and lanes (no Magic commands).
#
# A column is a place along the row: 0 and N+1 hold the dummies, 1..N the units in the order of
# interleave. Every unit has two heads, side t (top) and b (bottom). A lane is a horizontal metal2
# track on one side of the row, lane 0 nearest the units.

# rarray_heads ORDER CHAINS
#   ORDER:  group name of columns 1..N (interleave's result).
#   CHAINS: {GROUP LEFT RIGHT INNER ...}: each group is one series string through its units in
#           column order; LEFT is the net at the free head of its leftmost unit, RIGHT at the free
#           head of its rightmost unit; node j (j = 1..n-1, between its units j-1 and j) is named
#           INNER$j, or GROUP_n$j when INNER is empty.
# The leftmost unit's free head is on side t; the series links then alternate b, t, b, ... so that
# no link has to pass the resistor body. Returns a dict {COLUMN SIDE} -> net.
proc rarray_heads {order chains} {
    set heads [dict create]
    foreach {group left right inner} $chains {
        set cols {}
        set col 0
        foreach g $order {
            incr col
            if {$g eq $group} {lappend cols $col}
        }
        set n [llength $cols]
        if {$n == 0} {error "rarray_heads: group $group has no unit in the row"}
        if {$inner eq ""} {set inner ${group}_n}
        # side of node j: t for even j, b for odd j; node 0 is LEFT, node n is RIGHT
        for {set j 0} {$j <= $n} {incr j} {
            set net [expr {$j == 0 ? $left : ($j == $n ? $right : "$inner$j")}]
            set side [expr {$j % 2 ? "b" : "t"}]
            # node j is the head of unit j-1 (its far end) and of unit j (its near end)
            if {$j > 0} {dict set heads [list [lindex $cols [expr {$j - 1}]] $side] $net}
            if {$j < $n} {dict set heads [list [lindex $cols $j] $side] $net}
        }
    }
    set missing [expr {[llength $order] * 2 - [dict size $heads]}]
    if {$missing} {error "rarray_heads: $missing heads belong to no chain"}
    return $heads
}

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
