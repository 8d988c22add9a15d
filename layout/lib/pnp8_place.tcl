# ----------------------------------------------------------------------------------------------
# layout/lib/pnp8_place.tcl: unit roles of midvbe_pnp8's grid
# ----------------------------------------------------------------------------------------------
# pnp8_place ROWS COLS Q1ROWS Q1COLS N returns the grid as a list of rows, bottom row first, each
# a list of roles (Q1 Q2 Q3 Q4 QD). The core is ROWS x COLS with Q1's block at its centre and Q2
# in the rest, N units of Q2 for each of Q1's; Q3 and Q4 take one column each beside the core, in
# the row below its middle; dummies fill those columns and ring the whole grid.

proc pnp8_place {rows cols q1_rows q1_cols n} {
    foreach {name value} [list rows $rows cols $cols q1_rows $q1_rows q1_cols $q1_cols n $n] {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "pnp8_place: $name is \"$value\", not a whole number above 0"
        }
    }
    if {($rows - $q1_rows) % 2 || ($cols - $q1_cols) % 2 || $q1_rows > $rows || $q1_cols > $cols} {
        error "pnp8_place: a $q1_rows x $q1_cols block has no centred place in a $rows x $cols core"
    }
    set q1 [expr {$q1_rows * $q1_cols}]
    if {$rows * $cols != (1 + $n) * $q1} {
        error "pnp8_place: a $rows x $cols core holds [expr {$rows * $cols}] units, not\
            $q1 of Q1 and [expr {$n * $q1}] of Q2"
    }

    set r0 [expr {($rows - $q1_rows) / 2}]
    set c0 [expr {($cols - $q1_cols) / 2}]
    set side [expr {1 + ($rows - 1) / 2}]
    set grid {}
    for {set r 0} {$r < $rows + 2} {incr r} {
        set line {}
        for {set c 0} {$c < $cols + 4} {incr c} {
            set cr [expr {$r - 1}]
            set cc [expr {$c - 2}]
            if {$cr >= 0 && $cr < $rows && $cc >= 0 && $cc < $cols} {
                if {$cr >= $r0 && $cr < $r0 + $q1_rows && $cc >= $c0 && $cc < $c0 + $q1_cols} {
                    lappend line Q1
                } else {
                    lappend line Q2
                }
            } elseif {$r == $side && $c == 1} {
                lappend line Q3
            } elseif {$r == $side && $c == $cols + 2} {
                lappend line Q4
            } else {
                lappend line QD
            }
        }
        lappend grid $line
    }
    return $grid
}
