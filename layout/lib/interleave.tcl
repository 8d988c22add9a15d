# Order of the unit resistors of midvbe_rarray along its row (dummies excluded).
#
# interleave {NAME COUNT NAME COUNT ...} returns a list of group names, one per unit, left to right.
# The list is a palindrome, so every group's centroid is the row's centre: a linear gradient of sheet
# resistance or of temperature along the row then shifts every group by the same fraction, and the
# ratios R2/R1 and R2'/R1 keep their unit counts to first order. A palindrome holds at most one group
# of odd count, whose odd unit takes the centre; two odd groups make one impossible.
#
# Spread: unit j (from 0) of a group of n units in a row of N wants position (j + 1/2) N/n, the
# even spacing of that group alone. The left half takes the first floor(n/2) units of every group,
# sorted by that position; the right half is its mirror. Ties go to the group named first.

proc interleave {groups} {
    if {[catch {llength $groups} npairs] || $npairs == 0 || $npairs % 2} {
        error "interleave: expected pairs NAME COUNT, got \"$groups\""
    }
    set names {}
    set total 0
    set odd {}
    set centre {}
    foreach {name count} $groups {
        if {$name eq "" || $name in $names} {
            error "interleave: group name \"$name\" is empty or repeated"
        }
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "interleave: count of $name is \"$count\", not a whole number of units above 0"
        }
        lappend names $name
        incr total $count
        if {$count % 2} {
            lappend odd "$name ($count)"
            set centre [list $name]
        }
    }
    if {[llength $odd] > 1} {
        error "interleave: no mirror-symmetric order: groups [join $odd {, }] have odd counts,\
            and only one odd group can take the centre of the row"
    }

    # Wanted positions as exact fractions num/den of the row, so that equal places tie exactly.
    set wants {}
    set rank 0
    foreach {name count} $groups {
        for {set j 0} {$j < $count / 2} {incr j} {
            lappend wants [list [expr {(2 * $j + 1) * $total}] [expr {2 * $count}] $rank $name]
        }
        incr rank
    }
    set half {}
    foreach want [lsort -command _interleave_cmp $wants] {
        lappend half [lindex $want 3]
    }
    return [concat $half $centre [lreverse $half]]
}

proc _interleave_cmp {a b} {
    lassign $a an ad ar
    lassign $b bn bd br
    set d [expr {$an * $bd - $bn * $ad}]
    if {$d != 0} {return [expr {$d < 0 ? -1 : 1}]}
    return [expr {$ar - $br}]
}
