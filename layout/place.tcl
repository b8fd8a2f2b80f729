# left-edge track assignment; spans is a dict of net {left right}. the nets of a pair in apart
# keep off neighbouring tracks where their spans overlap, on a new track if need be
proc left_edge {spans gap {apart {}}} {
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set result [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] left right
        if {$right < $left} {
            error "net $net: span $left to $right"
        }
        set free {}
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + $gap <= $left} {
                lappend free $index
            }
        }
        set chosen -1
        foreach index $free {
            if {![next_to_partner $net $index $left $right $result $apart]} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0 && [llength $free] > 0
            && [next_to_partner $net [llength $ends] $left $right $result $apart]} {
            set chosen [lindex $free 0]
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        dict set result $net [list $chosen $left $right]
    }
    return [list $result [llength $ends]]
}

proc next_to_partner {net index left right result apart} {
    foreach pair $apart {
        if {$net ni $pair} {
            continue
        }
        set partner [lindex [lsearch -inline -all -not -exact $pair $net] 0]
        if {![dict exists $result $partner]} {
            continue
        }
        lassign [dict get $result $partner] other other_left other_right
        if {abs($other - $index) == 1 && $other_left <= $right && $left <= $other_right} {
            return 1
        }
    }
    return 0
}

# the candidate nearest the mean that keeps clear of every taken position
proc free_position {candidates taken clearance step} {
    set mean [expr {[tcl::mathop::+ {*}$candidates] / double([llength $candidates])}]
    set nearest [lsort -real -index 0 [lmap x $candidates {list [expr {abs($x - $mean)}] $x}]]
    set tries [lmap item $nearest {lindex $item 1}]
    for {set count 1} {$count <= 10000} {incr count} {
        lappend tries [expr {$mean + $count * $step}] [expr {$mean - $count * $step}]
    }
    foreach x $tries {
        set clear 1
        foreach other $taken {
            if {abs($x - $other) < $clearance} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "no free position near $mean"
}

# magic's orientations: 90 turns clockwise
proc turn {orient x y} {
    switch $orient {
        0 {return [list $x $y]}
        90 {return [list $y [expr {-$x}]]}
        270 {return [list [expr {-$y}] $x]}
    }
    error "orientation $orient"
}

proc turn_box {orient box} {
    lassign $box x0 y0 x1 y1
    lassign [turn $orient $x0 $y0] ax ay
    lassign [turn $orient $x1 $y1] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# which of two face nets looks out of the row: the one earlier in outer, else the first
proc outward_pin {first second outer} {
    lassign $first first_pin first_net
    lassign $second second_pin second_net
    set first_rank [lsearch -exact $outer $first_net]
    set second_rank [lsearch -exact $outer $second_net]
    if {$second_rank >= 0 && ($first_rank < 0 || $second_rank < $first_rank)} {
        return $second_pin
    }
    return $first_pin
}

# a strap's x inside both stripes, nearest the lower one's middle
proc strap_x {lower upper margin} {
    lassign $lower lower_left lower_right
    lassign $upper upper_left upper_right
    set left [expr {max($lower_left, $upper_left) + $margin}]
    set right [expr {min($lower_right, $upper_right) - $margin}]
    if {$left > $right + 1e-9} {
        error "stripes $lower and $upper do not overlap"
    }
    set middle [expr {($lower_left + $lower_right) / 2.0}]
    return [expr {min(max($middle, $left), $right)}]
}

# renumber the tracks of a channel so the tracks of first come first and those of last go last
proc reorder_tracks {result count first last} {
    set rank {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rank [list $index 1]
    }
    dict for {net track} $result {
        set index [lindex $track 0]
        if {$index >= $count} {
            error "net $net: track $index of $count"
        }
        if {$net in $first} {
            lset rank $index 1 0
        } elseif {$net in $last} {
            lset rank $index 1 2
        }
    }
    set order [lmap item [lsort -integer -index 1 $rank] {lindex $item 0}]
    set reordered [dict create]
    dict for {net track} $result {
        dict set reordered $net [lreplace $track 0 0 [lsearch -exact $order [lindex $track 0]]]
    }
    return $reordered
}
