# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dline.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
set cells [list cells/dline.sp cells/dstage.sp cells/rbias.sp]
if {[info exists env(LAYOUT_BUILD)]} {
    set build [file normalize $env(LAYOUT_BUILD)]
}
if {[info exists env(LAYOUT_CELLS)]} {
    set cells $env(LAYOUT_CELLS)
}
file mkdir $build
cd $build

# rules and pitches, um
set wire 0.2
set rail 0.5
set via_end 0.15
set track_pitch 0.6
# tap tracks twice the bias pitch apart: at 0.6 um, neighbouring taps that switch in opposite
# directions coupled so that every other stage was 10 to 20 ps slower
set middle_pitch 1.2
# pairs of nets: the first one's middle track is drawn at least as long as the second one's
set matched_wires {p8 p7 p0 p15}
set outer_pitch 1.2
set track_gap 0.8
set track_min 1.0
set channel_clearance 0.25
set device_gap 0.3
set tier_gap 0.4
set resistor_gap 1.0
set tap_width 1.2
set diff_tap {0.6 0.8}
set tap_inset 0.3
set gate_contact 0.37
set riser_clearance 0.6
set strap_margin 0.1
set jog_patch 0.6
set jog_pad 0.4
set narrow 0.45
set well_margin 0.31
set stub_clearance 0.45
set bias_gap 2.0
set align_reach 1.5
set tap_reach 12.0
set via_pitch 0.42

set top_nets {vdda vbp}
set bottom_nets {vss vbn pd}
set bias_instance xbias
set tile_order {xbias xsm xs0 xs1 xs2 xs3 xs4 xs5 xs6 xs7 xs8}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

source [file join $root layout place.tcl]

# ports and devices from the cells
eval [exec python3 [file join $root layout netlist.py] dline {*}[lmap path $cells {file join $root $path}]]
set device_by_name [dict create]
foreach device $devices {
    dict set device_by_name [dict get $device name] $device
}

proc instance_of {name} {
    set parts [split $name /]
    if {[llength $parts] > 1} {
        return [lindex $parts 0]
    }
    return ""
}

proc is_pmos {device} {
    return [expr {[dict get $device model] eq "sg13_lv_pmos"}]
}

# body nets are the substrate and the well, so they must be the rails
foreach device $devices {
    set body [dict get $device b]
    if {[is_pmos $device] && $body ne "vdda"} {
        error "[dict get $device name]: pmos body $body is not vdda"
    }
    if {![is_pmos $device] && $body ne "vss"} {
        error "[dict get $device name]: body $body is not vss"
    }
}

# one tile a stage or bias instance, which takes the dummy gates and pull-downs on its outputs
set tile_devices [dict create]
foreach tile $tile_order {
    dict set tile_devices $tile {}
}
set loose {}
foreach device $devices {
    set tile [instance_of [dict get $device name]]
    if {$tile eq ""} {
        lappend loose $device
    } elseif {![dict exists $tile_devices $tile]} {
        error "instance $tile has no tile"
    } else {
        dict lappend tile_devices $tile [dict get $device name]
    }
}

set output_tile [dict create]
foreach tile $tile_order {
    if {$tile eq $bias_instance} {
        continue
    }
    foreach name [dict get $tile_devices $tile] {
        set drain [dict get $device_by_name $name d]
        if {[instance_of $drain] eq "" && $drain ni {vdda vss vbn vbp}} {
            dict set output_tile $drain $tile
        }
    }
}
foreach device $loose {
    set name [dict get $device name]
    set tile ""
    foreach pin {g d} {
        set net [dict get $device $pin]
        if {[dict exists $output_tile $net]} {
            set tile [dict get $output_tile $net]
            break
        }
    }
    if {$tile eq ""} {
        error "$name is on no stage output"
    }
    dict lappend tile_devices $tile $name
}

# stacks: a head or tail on its rail, with the devices on its inner node below or above it.
# the halves of a stage are not interleaved, so each head's drain meets its own switch and
# keeper by a short strap instead of a track
proc find_stacks {tile names rail} {
    global device_by_name
    set stacks {}
    set used {}
    foreach name $names {
        set device [dict get $device_by_name $name]
        if {([dict get $device model] eq "sg13_lv_pmos") != ($rail eq "vdda")} {
            continue
        }
        set inner ""
        foreach {pin other} {d s s d} {
            if {[dict get $device $pin] eq $rail && [instance_of [dict get $device $other]] eq $tile} {
                set inner [dict get $device $other]
                set inner_pin $other
            }
        }
        if {$inner eq "" || [dict get $device g] eq $inner} {
            continue
        }
        set members {}
        set clean 1
        foreach other_name $names {
            if {$other_name eq $name} {
                continue
            }
            set other [dict get $device_by_name $other_name]
            set on [lmap pin {d g s} {expr {[dict get $other $pin] eq $inner}}]
            if {[lindex $on 1] || ([lindex $on 0] && [lindex $on 2])} {
                set clean 0
            } elseif {[lindex $on 0] || [lindex $on 2]} {
                if {[dict get $other model] ne [dict get $device model]} {
                    set clean 0
                }
                lappend members $other_name
            }
        }
        if {$clean && [llength $members] > 0} {
            lappend stacks [dict create outer $name inner_net $inner inner_pin $inner_pin members $members]
            lappend used $name {*}$members
        }
    }
    return [list $stacks $used]
}

# device cells from the kit's generators
set cell_cache [dict create]
set generated 0

proc read_mag {path} {
    set labels [dict create]
    set core {}
    set diffusion {}
    set layer ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x0 y0 x1 y1 text]} {
            dict set labels $text [list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]
                  && $layer ni {nwell checkpaint}} {
            set box [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
            set core [merge_box $core $box]
            if {[string match *diff* $layer]} {
                set diffusion [merge_box $diffusion $box]
            }
        }
    }
    close $handle
    return [list $labels $core $diffusion]
}

proc merge_box {total box} {
    if {$total eq ""} {
        return $box
    }
    lassign $total cx0 cy0 cx1 cy1
    lassign $box bx0 by0 bx1 by1
    return [list [expr {min($cx0, $bx0)}] [expr {min($cy0, $by0)}] [expr {max($cx1, $bx1)}] [expr {max($cy1, $by1)}]]
}

proc device_cell {model width length gate_top} {
    global cell_cache generated gate_contact
    set key "$model/$width/$length/$gate_top"
    if {[dict exists $cell_cache $key]} {
        return [dict get $cell_cache $key]
    }
    load scratch
    box values 0 0 0 0
    set instance gen[incr generated]
    if {$model eq "rhigh"} {
        magic::gencell sg13g2::rhigh $instance w $width l $length m 1 nx 1 bar 0 guard 0
    } else {
        # the kit's 0.22 um offset puts narrow devices' gate contacts within M1.b and V1.b
        # of the source and drain
        magic::gencell sg13g2::$model $instance w $width l $length m 1 nf 1 guard 0 \
            topc $gate_top botc [expr {1 - $gate_top}] full_metal 1 gate_to_polycont $gate_contact
    }
    set celldef [instance list celldef $instance]
    select cell $instance
    delete
    load $celldef
    save $celldef
    lassign [read_mag $celldef.mag] labels core diffusion
    if {$diffusion eq ""} {
        set diffusion $core
    }
    set entry [dict create cell $celldef core $core diffusion $diffusion labels $labels]
    dict set cell_cache $key $entry
    return $entry
}

# devices lie turned, gate across the row, so each has a top and a bottom face and its gate
# contact at the right end, where p and n gates on one net can line up
proc device_shape {name top_pin} {
    global device_by_name
    set device [dict get $device_by_name $name]
    set model [dict get $device model]
    set entry [device_cell $model [dict get $device w] [dict get $device l] 0]
    set orient 90
    if {$model ne "rhigh"} {
        set labels [dict get $entry labels]
        lassign [turn $orient {*}[dict get $labels [string toupper $top_pin]]] - top_y
        lassign [turn $orient {*}[dict get $labels [expr {$top_pin eq "d" ? "S" : "D"}]]] - other_y
        if {$top_y < $other_y} {
            set orient 270
        }
        set entry [device_cell $model [dict get $device w] [dict get $device l] [expr {$orient == 90}]]
    }
    set labels [dict get $entry labels]
    set core [turn_box $orient [dict get $entry core]]
    lassign $core x0 y0 x1 y1
    return [dict create name $name device $device cell [dict get $entry cell] orient $orient core $core top_pin $top_pin \
        diffusion [turn_box $orient [dict get $entry diffusion]] labels $labels \
        width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]]
}

# plan: tiles left to right; a tile is stack columns and then a loose column
set plan {}
set complements {}
foreach tile $tile_order {
    set names [dict get $tile_devices $tile]
    set columns {}
    if {$tile ne $bias_instance} {
        lassign [find_stacks $tile $names vdda] p_stacks p_used
        lassign [find_stacks $tile $names vss] n_stacks n_used
        if {[llength $p_stacks] != [llength $n_stacks]} {
            error "$tile: [llength $p_stacks] pmos stacks and [llength $n_stacks] nmos stacks"
        }
        set outputs {}
        foreach p_stack $p_stacks n_stack $n_stacks {
            lappend columns [list $p_stack $n_stack]
            set member [dict get $device_by_name [lindex [dict get $p_stack members] 0]]
            lappend outputs [dict get $member [expr {[dict get $member s] eq [dict get $p_stack inner_net] ? "d" : "s"}]]
        }
        if {[llength $outputs] == 2} {
            lappend complements $outputs
        }
        set rest {}
        foreach name $names {
            if {$name ni [concat $p_used $n_used]} {
                lappend rest $name
            }
        }
        set names $rest
    }
    lappend plan [dict create tile $tile columns $columns loose $names]
}

# placement
set placed {}
set taps {}

# pins that go to the middle, as offsets from the core's left edge
proc middle_offsets {shape role} {
    global top_nets bottom_nets
    if {$role eq "outer"} {
        return {}
    }
    set device [dict get $shape device]
    lassign [dict get $shape core] x0 - - -
    set labels [dict get $shape labels]
    set orient [dict get $shape orient]
    if {[dict get $device model] eq "rhigh"} {
        return [lmap label {R1 R2} pin {r1 r2} {
            list [expr {[lindex [turn $orient {*}[dict get $labels $label]] 0] - $x0}] [dict get $device $pin]
        }]
    }
    set is_p [is_pmos $device]
    set top_pin [dict get $shape top_pin]
    set inward_pin [expr {$is_p == ($top_pin eq "d") ? "s" : "d"}]
    set result {}
    lassign [dict get $shape diffusion] dx0 - dx1 -
    if {$role eq "member" || [dict get $device d] ne [dict get $device s]} {
        lappend result [list [expr {($dx0 + $dx1) / 2.0 - $x0}] [dict get $device $inward_pin]]
    }
    set gate [dict get $device g]
    if {$role eq "member" || $gate ni [expr {$is_p ? $top_nets : $bottom_nets}]} {
        lappend result [list [expr {[lindex [turn $orient {*}[dict get $labels G]] 0] - $x0}] $gate]
    }
    return $result
}

# an n device goes where its middle pins keep clear of the p stubs of other nets, first
# where one of them lines up with a p stub of its own net, else further right
set p_middle {}
set tier_right [dict create]

proc pins_clear {offsets left} {
    global p_middle stub_clearance
    foreach offset $offsets {
        lassign $offset dx net
        foreach other $p_middle {
            lassign $other ox onet
            if {$onet ne $net && abs($left + $dx - $ox) < $stub_clearance} {
                return 0
            }
        }
    }
    return 1
}

proc clear_left {shape role left floor} {
    global p_middle align_reach
    set offsets [middle_offsets $shape $role]
    if {[is_pmos [dict get $shape device]]} {
        foreach offset $offsets {
            lassign $offset dx net
            lappend p_middle [list [expr {$left + $dx}] $net]
        }
        return $left
    }
    set aligned {}
    foreach offset $offsets {
        lassign $offset dx net
        foreach other $p_middle {
            lassign $other ox onet
            set candidate [expr {$ox - $dx}]
            if {$onet eq $net && $candidate >= $floor - 1e-9 && abs($candidate - $left) <= $align_reach} {
                lappend aligned $candidate
            }
        }
    }
    set left [expr {max($left, $floor)}]
    foreach candidate [lsort -real $aligned] {
        if {[pins_clear $offsets $candidate]} {
            return $candidate
        }
    }
    for {set count 0} {$count < 1000} {incr count} {
        if {[pins_clear $offsets $left]} {
            return $left
        }
        set left [expr {$left + 0.05}]
    }
    error "[dict get $shape name]: no place clear of the p stubs"
}

proc add_device {name top_pin tier left role} {
    global placed tier_right device_gap
    set shape [device_shape $name $top_pin]
    set floor [expr {[dict exists $tier_right $tier] ? [dict get $tier_right $tier] + $device_gap : $left}]
    set left [clear_left $shape $role $left $floor]
    dict set tier_right $tier [expr {$left + [dict get $shape width]}]
    dict set shape tier $tier
    dict set shape left $left
    dict set shape role $role
    lappend placed $shape
    return [expr {$left + [dict get $shape width]}]
}

proc face_pins {device} {
    return [list [list d [dict get $device d]] [list s [dict get $device s]]]
}

proc loose_top_pin {device} {
    global top_nets bottom_nets
    if {[dict get $device model] eq "rhigh"} {
        return r1
    }
    lassign [face_pins $device] first second
    if {[is_pmos $device]} {
        return [outward_pin $first $second $top_nets]
    }
    set out [outward_pin $first $second $bottom_nets]
    return [expr {$out eq "d" ? "s" : "d"}]
}

# loose devices in the order of the nets they sit on, so a tap's dummies line up
proc by_net {names} {
    global device_by_name
    set order {}
    set keyed {}
    foreach name $names {
        set device [dict get $device_by_name $name]
        set net [expr {[dict get $device model] eq "rhigh" ? "" : [dict get $device g]}]
        if {$net in {vss vdda pd}} {
            set net [dict get $device d]
        }
        if {$net ni $order} {
            lappend order $net
        }
        lappend keyed [list [lsearch -exact $order $net] $name]
    }
    return [lmap item [lsort -integer -index 0 $keyed] {lindex $item 1}]
}

# a long row gets a tap of its own now and then, for LU.b
proc place_row {names x tier} {
    global device_by_name device_gap resistor_gap taps tap_width tap_reach
    set last_tap $x
    foreach name $names {
        if {$x - $last_tap > $tap_reach && $tier in {p_hi n_lo}} {
            set x [expr {$x + $device_gap}]
            lappend taps [list $tier [expr {$x + $tap_width / 2.0}]]
            set x [expr {$x + $tap_width}]
            set last_tap $x
        }
        set device [dict get $device_by_name $name]
        set gap [expr {[dict get $device model] eq "rhigh" ? $resistor_gap : $device_gap}]
        set x [add_device $name [loose_top_pin $device] $tier [expr {$x + $gap}] loose]
    }
    return $x
}

proc stack_width {stack} {
    global device_gap
    set outer [device_shape [dict get $stack outer] [dict get $stack inner_pin]]
    set total [expr {-$device_gap}]
    foreach name [dict get $stack members] {
        set total [expr {$total + $device_gap + [dict get [device_shape $name s] width]}]
    }
    return [expr {max([dict get $outer width], $total)}]
}

# members first, then the head or tail centred over them; returns the right edge
proc place_stack {stack center upper lower is_p} {
    global device_by_name device_gap placed
    set inner [dict get $stack inner_net]
    set widths [lmap name [dict get $stack members] {dict get [device_shape $name s] width}]
    set x [expr {$center - ([tcl::mathop::+ {*}$widths] + $device_gap * ([llength $widths] - 1)) / 2.0}]
    set first $x
    foreach name [dict get $stack members] {
        set device [dict get $device_by_name $name]
        set inner_pin [expr {[dict get $device d] eq $inner ? "d" : "s"}]
        set top_pin [expr {$is_p ? $inner_pin : [expr {$inner_pin eq "d" ? "s" : "d"}]}]
        set right [add_device $name $top_pin [expr {$is_p ? $lower : $upper}] $x member]
        if {$name eq [lindex [dict get $stack members] 0]} {
            set first [dict get [lindex $placed end] left]
        }
        set x [expr {$right + $device_gap}]
    }
    set middle [expr {($first + $right) / 2.0}]
    set outer_name [dict get $stack outer]
    set outer_top [expr {$is_p ? [expr {[dict get $stack inner_pin] eq "d" ? "s" : "d"}] : [dict get $stack inner_pin]}]
    set shape [device_shape $outer_name $outer_top]
    set outer_right [add_device $outer_name $outer_top [expr {$is_p ? $upper : $lower}] \
        [expr {$middle - [dict get $shape width] / 2.0}] outer]
    return [expr {max($right, $outer_right)}]
}

set x 0.0
set bias_right 0.0
foreach step $plan {
    foreach column [dict get $step columns] {
        lassign $column p_stack n_stack
        set width [expr {max([stack_width $p_stack], [stack_width $n_stack])}]
        set center [expr {$x + $device_gap + $width / 2.0}]
        set p_right [place_stack $p_stack $center p_hi p_lo 1]
        set n_right [place_stack $n_stack $center n_hi n_lo 0]
        set x [expr {max($x + $device_gap + $width, $p_right, $n_right)}]
    }
    set x [expr {$x + $device_gap}]
    lappend taps [list p_hi [expr {$x + $tap_width / 2.0}]] [list n_lo [expr {$x + $tap_width / 2.0}]]
    set x [expr {$x + $tap_width}]
    set p_names {}
    set n_names {}
    foreach name [by_net [dict get $step loose]] {
        if {[is_pmos [dict get $device_by_name $name]]} {
            lappend p_names $name
        } else {
            lappend n_names $name
        }
    }
    # the bias devices take the outer rows, so their own tracks can fill the rows between.
    # the replica pair xpm and xpd is not interleaved, since split halves would stretch
    # vbn and vbp across each other's pins in the bias tracks
    if {[dict get $step tile] eq $bias_instance} {
        set x [expr {max([place_row $p_names $x p_hi], [place_row $n_names $x n_lo]) + $device_gap}]
        lappend taps [list p_hi [expr {$x + $tap_width / 2.0}]] [list n_lo [expr {$x + $tap_width / 2.0}]]
        set x [expr {$x + $tap_width}]
        set bias_right $x
        set x [expr {$x + $bias_gap}]
    } else {
        set x [expr {max([place_row $p_names $x p_lo], [place_row $n_names $x n_hi])}]
    }
}
set x [expr {$x + $device_gap}]
lappend taps [list p_hi [expr {$x + $tap_width / 2.0}]] [list n_lo [expr {$x + $tap_width / 2.0}]]
set width_total [expr {$x + $tap_width}]

# tier heights
set tap_height [expr {$tap_inset * 2 + [lindex $diff_tap 1]}]
set height [dict create p_hi $tap_height p_lo $tap_height n_hi $tap_height n_lo $tap_height]
foreach shape $placed {
    set tier [dict get $shape tier]
    dict set height $tier [expr {max([dict get $height $tier], [dict get $shape height])}]
}

# pins: faces, gates and resistor ends, each going up or down to a channel or strapped
proc channel_of {tier direction} {
    if {[string match p_* $tier]} {
        return [expr {$direction eq "up" ? "top" : "middle"}]
    }
    return [expr {$direction eq "up" ? "middle" : "bottom"}]
}

set pins {}
set straps {}
set jogs {}
set narrow_pads {}

proc label_at {shape label} {
    global origin
    lassign [turn [dict get $shape orient] {*}[dict get [dict get $shape labels] $label]] lx ly
    lassign [dict get $origin [dict get $shape name]] ox oy
    return [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
}

# rows along y from the bottom channel up; n_lo bottom at 0. the bias tracks fill the rows
# between the bias tile's outer rows, and the middle channel grows if they do not fit
proc tier_spans {middle_tracks bias_tracks} {
    global height tier_gap channel_clearance track_pitch middle_pitch
    set spans [dict create]
    set y 0.0
    dict set spans n_lo [list $y [set y [expr {$y + [dict get $height n_lo]}]]]
    set bias_base [expr {$y + $channel_clearance}]
    set y [expr {$y + $tier_gap}]
    dict set spans n_hi [list $y [set y [expr {$y + [dict get $height n_hi]}]]]
    set middle_base [expr {$y + $channel_clearance}]
    set y [expr {$middle_base + max(0, $middle_tracks - 1) * $middle_pitch + $channel_clearance}]
    set bias_top [expr {$bias_base + max(0, $bias_tracks - 1) * $track_pitch + $channel_clearance}]
    set y [expr {max($y, $bias_top - [dict get $height p_lo] - $tier_gap)}]
    dict set spans p_lo [list $y [set y [expr {$y + [dict get $height p_lo]}]]]
    set y [expr {$y + $tier_gap}]
    dict set spans p_hi [list $y [set y [expr {$y + [dict get $height p_hi]}]]]
    return [list $spans $middle_base $bias_base]
}

proc tier_middle {tier} {
    global tier_span
    lassign [dict get $tier_span $tier] y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

proc set_origins {} {
    global placed origin
    set origin [dict create]
    foreach shape $placed {
        lassign [dict get $shape core] x0 y0 x1 y1
        set ox [snap [expr {[dict get $shape left] - $x0}]]
        set oy [snap [expr {[tier_middle [dict get $shape tier]] - ($y0 + $y1) / 2.0}]]
        dict set origin [dict get $shape name] [list $ox $oy]
    }
}

proc collect_pins {} {
    global placed pins straps jogs narrow_pads top_nets bottom_nets narrow origin
    set pins {}
    set straps {}
    set jogs {}
    set narrow_pads {}
    set face_by_net [dict create]
    foreach shape $placed {
        set device [dict get $shape device]
        set tier [dict get $shape tier]
        set name [dict get $shape name]
        set is_p [string match p_* $tier]
        set outer_home [expr {$is_p ? $top_nets : $bottom_nets}]
        lassign [dict get $origin $name] ox oy
        lassign [dict get $shape diffusion] dx0 - dx1 -
        set stripe [list [expr {$ox + $dx0}] [expr {$ox + $dx1}]]
        if {[dict get $device model] eq "rhigh"} {
            foreach label {R1 R2} pin {r1 r2} {
                lassign [label_at $shape $label] px py
                lappend pins [list [dict get $device $pin] $px $py [expr {$is_p ? "down" : "up"}] $name]
            }
            continue
        }
        lassign [label_at $shape D] - d_y
        lassign [label_at $shape S] - s_y
        lassign [label_at $shape G] g_x g_y
        set center [expr {($ox * 2 + $dx0 + $dx1) / 2.0}]
        set top_pin [expr {$d_y > $s_y ? "d" : "s"}]
        set bottom_pin [expr {$top_pin eq "d" ? "s" : "d"}]
        set faces [dict create $top_pin [list up [expr {max($d_y, $s_y)}]] $bottom_pin [list down [expr {min($d_y, $s_y)}]]]
        set role [dict get $shape role]
        set outward [expr {$is_p ? "up" : "down"}]
        set gate_left [expr {$g_x < $center}]
        if {[dict get $device w] < $narrow} {
            foreach pin {d s} {
                lappend narrow_pads [list $center [lindex [dict get $faces $pin] 1] $gate_left]
            }
        }

        # faces
        if {[dict get $device d] eq [dict get $device s]} {
            lappend straps [list $center [lindex [dict get $faces d] 1] $center [lindex [dict get $faces s] 1]]
            foreach pin {d s} {
                lassign [dict get $faces $pin] direction face_y
                if {$direction eq $outward} {
                    lappend pins [list [dict get $device $pin] $center $face_y $outward $name]
                }
            }
        } else {
            foreach pin {d s} {
                lassign [dict get $faces $pin] direction face_y
                set net [dict get $device $pin]
                if {$role eq "outer" && $direction ne $outward} {
                    dict lappend face_by_net $net [list $stripe $face_y outer]
                } elseif {$role eq "member" && $direction eq $outward} {
                    dict lappend face_by_net $net [list $stripe $face_y member]
                } else {
                    lappend pins [list $net $center $face_y $direction $name]
                }
            }
        }

        # gate: out of the row where nothing is in the way and the net lives there
        set gate [dict get $device g]
        set direction [expr {$outward eq "up" ? "down" : "up"}]
        if {$role eq "outer" || ($role eq "loose" && $gate in $outer_home)} {
            set direction $outward
        }
        lappend pins [list $gate $g_x $g_y $direction $name]
    }

    # inner nodes: members strap to their stack's outer device
    dict for {net faces} $face_by_net {
        set outer [lsearch -inline -all -exact -index 2 $faces outer]
        set members [lsearch -inline -all -exact -index 2 $faces member]
        if {[llength $outer] != 1} {
            error "inner node $net has [llength $outer] outer faces"
        }
        lassign [lindex $outer 0] outer_stripe outer_y
        # a member beyond the head or tail's stripe reaches it by a metal3 jog
        foreach member $members {
            lassign $member stripe member_y
            if {[catch {strap_x $stripe $outer_stripe $::strap_margin} sx]} {
                lassign $outer_stripe outer_left outer_right
                set mx [expr {([lindex $stripe 0] + [lindex $stripe 1]) / 2.0}]
                set reach [expr {min($::jog_pad, ($outer_right - $outer_left) / 2.0)}]
                set tx [expr {min(max($mx, $outer_left + $reach), $outer_right - $reach)}]
                foreach other $jogs {
                    if {[lindex $other 3] == $outer_y && abs([lindex $other 2] - $tx) < $::via_pitch} {
                        set tx [lindex $other 2]
                    }
                }
                lappend jogs [list $mx $member_y $tx $outer_y]
            } else {
                lappend straps [list $sx $member_y $sx $outer_y]
            }
        }
    }
}

# first pass finds the middle channel's height, second places the rows for it
set tier_span [lindex [tier_spans 1 1] 0]
set_origins
collect_pins

proc tap_pins {} {
    global taps
    set result {}
    foreach tap $taps {
        lassign $tap tier tx
        set up [string match p_* $tier]
        lappend result [list [expr {$up ? "vdda" : "vss"}] $tx [tier_middle $tier] [expr {$up ? "up" : "down"}] tap]
    }
    return $result
}

proc route_pins {} {
    global pins bias_right
    set result {}
    foreach pin [concat $pins [tap_pins]] {
        lassign $pin net px py direction owner
        set tier [expr {$owner eq "tap" ? ($direction eq "up" ? "p_hi" : "n_lo") : [owner_tier $owner]}]
        set side [channel_of $tier $direction]
        if {$side eq "middle" && $px <= $bias_right} {
            set side bias
        }
        lappend result [list $net $px $py $side $owner]
    }
    return $result
}

proc owner_tier {name} {
    global placed
    foreach shape $placed {
        if {[dict get $shape name] eq $name} {
            return [dict get $shape tier]
        }
    }
    error "no device $name"
}

proc plan_tracks {routed} {
    global risers sides_of track_gap track_min riser_clearance complements matched_wires
    set sides_of [dict create]
    set xs_of [dict create]
    foreach pin $routed {
        lassign $pin net px py side
        if {![dict exists $sides_of $net] || $side ni [dict get $sides_of $net]} {
            dict lappend sides_of $net $side
        }
        dict lappend xs_of $net $side $px
    }

    # a riser sits by the net's pins in its least used channel
    set risers [dict create]
    dict for {net sides} $sides_of {
        if {[llength $sides] < 2} {
            continue
        }
        set fewest ""
        foreach side $sides {
            set xs [lmap {s x} [dict get $xs_of $net] {expr {$s eq $side ? $x : [continue]}}]
            if {$fewest eq "" || [llength $xs] < [llength $fewest]} {
                set fewest $xs
            }
        }
        dict set risers $net [snap [free_position $fewest [dict values $risers] $riser_clearance 0.05]]
    }

    set tracks [dict create]
    set counts [dict create]
    foreach side {top middle bias bottom} {
        set spans [dict create]
        foreach pin $routed {
            lassign $pin net px py pin_side
            if {$pin_side ne $side} {
                continue
            }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] left right
                dict set spans $net [list [expr {min($left, $px)}] [expr {max($right, $px)}]]
            } else {
                dict set spans $net [list $px $px]
            }
        }
        dict for {net px} $risers {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] left right
                dict set spans $net [list [expr {min($left, $px)}] [expr {max($right, $px)}]]
            }
        }
        # the last stage's outputs have no next stage, so their wires are drawn as long as those of
        # the stage before, to the left, and every tap sees about the same wire
        foreach {net like} $matched_wires {
            if {[dict exists $spans $net] && [dict exists $spans $like]} {
                lassign [dict get $spans $net] left right
                lassign [dict get $spans $like] like_left like_right
                set short [expr {($like_right - $like_left) - ($right - $left)}]
                if {$short > 0} {
                    dict set spans $net [list [expr {$left - $short}] $right]
                }
            }
        }
        dict for {net span} $spans {
            lassign $span left right
            if {$right - $left < $track_min} {
                dict set spans $net [list $left [expr {$left + $track_min}]]
            }
        }
        lassign [left_edge $spans $track_gap $complements] result count
        # the bias rails run next to the rows, so their many gate stubs stay short
        set result [reorder_tracks $result $count {vbp vbn} {vdda vss}]
        dict set tracks $side $result
        dict set counts $side $count
    }
    return [list $tracks $counts]
}

lassign [plan_tracks [route_pins]] tracks track_count
lassign [tier_spans [dict get $track_count middle] [dict get $track_count bias]] tier_span middle_base bias_base
set_origins
collect_pins
set routed [route_pins]
lassign [plan_tracks $routed] tracks track_count

lassign [dict get $tier_span p_hi] - p_top
set top_base [expr {$p_top + $channel_clearance}]
set bottom_base [expr {-$channel_clearance}]

proc track_y {side net} {
    global tracks top_base middle_base bias_base bottom_base track_pitch outer_pitch middle_pitch
    set index [lindex [dict get $tracks $side $net] 0]
    switch $side {
        top {return [expr {$top_base + $index * $outer_pitch}]}
        middle {return [expr {$middle_base + $index * $middle_pitch}]}
        bias {return [expr {$bias_base + $index * $track_pitch}]}
        bottom {return [expr {$bottom_base - $index * $outer_pitch}]}
    }
}

# devices
load dline
foreach shape $placed {
    lassign [dict get $origin [dict get $shape name]] ox oy
    box values 0 0 0 0
    getcell [dict get $shape cell] [dict get $shape orient] child 0 0 parent $ox $oy
}

# well and taps
set half [expr {$wire / 2.0}]
lassign [dict get $tier_span p_lo] well_bottom -
set well_bottom [expr {$well_bottom - $well_margin}]
foreach shape $placed {
    if {[string match p_* [dict get $shape tier]]} {
        lassign [dict get $shape diffusion] - dy0 - -
        lassign [dict get $origin [dict get $shape name]] - oy
        set well_bottom [expr {min($well_bottom, $oy + $dy0 - $well_margin)}]
    }
}
rect nwell 0 $well_bottom $width_total [expr {$p_top + $well_margin}]
foreach tap $taps {
    lassign $tap tier cx
    set cy [tier_middle $tier]
    lassign $diff_tap dx dy
    set well [string match p_* $tier]
    rect [expr {$well ? "nsd" : "psd"}] [expr {$cx - $dx / 2}] [expr {$cy - $dy / 2}] [expr {$cx + $dx / 2}] [expr {$cy + $dy / 2}]
    rect [expr {$well ? "nsc" : "psc"}] [expr {$cx - 0.08}] [expr {$cy - $dy / 2 + 0.12}] [expr {$cx + 0.08}] [expr {$cy + $dy / 2 - 0.12}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy - $dy / 2 + 0.07}] [expr {$cx + 0.15}] [expr {$cy + $dy / 2 - 0.07}]
    rect via1 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

# narrow source and drain pads are below M1.d, so they grow away from the gate contact
foreach pad $narrow_pads {
    lassign $pad px py gate_left
    if {$gate_left} {
        rect metal1 [expr {$px - 0.105}] [expr {$py - 0.15}] [expr {$px + 0.25}] [expr {$py + 0.15}]
    } else {
        rect metal1 [expr {$px - 0.25}] [expr {$py - 0.15}] [expr {$px + 0.105}] [expr {$py + 0.15}]
    }
}

# straps on metal2
foreach strap $straps {
    lassign $strap x0 y0 x1 y1
    rect metal2 [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x1 + $half}] [expr {max($y0, $y1) + $half}]
}
foreach jog $jogs {
    lassign $jog mx my tx ty
    set toward [expr {$ty > $my ? 1 : -1}]
    rect metal2 [expr {$mx - $half}] [expr {$my - $half * $toward}] [expr {$mx + $half}] [expr {$my + $jog_patch * $toward}]
    rect via2 [expr {$mx - $half}] [expr {$my - $half}] [expr {$mx + $half}] [expr {$my + $half}]
    rect metal3 [expr {$mx - $half}] [expr {min($my, $ty) - $via_end}] [expr {$mx + $half}] [expr {max($my, $ty) + $via_end}]
    rect metal3 [expr {min($mx, $tx) - $via_end}] [expr {$ty - $half}] [expr {max($mx, $tx) + $via_end}] [expr {$ty + $half}]
    rect metal2 [expr {$tx - $jog_pad}] [expr {$ty - $half}] [expr {$tx + $jog_pad}] [expr {$ty + $half}]
    rect via2 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
}

# stubs on metal2, tracks on metal3. stubs of one net that meet a track closer than a via
# pitch share one via and a metal2 bridge, to avoid V2.b and M2.b
set vias [dict create]
foreach pin $routed {
    lassign $pin net px py side
    set ty [track_y $side $net]
    set y0 [expr {min($py, $ty) - $via_end}]
    set y1 [expr {max($py, $ty) + $via_end}]
    rect metal2 [expr {$px - $half}] $y0 [expr {$px + $half}] $y1
    set shared ""
    if {[dict exists $vias $side/$net]} {
        foreach vx [dict get $vias $side/$net] {
            if {abs($vx - $px) < $via_pitch} {
                set shared $vx
            }
        }
    }
    if {$shared eq ""} {
        rect via2 [expr {$px - $half}] [expr {$ty - $half}] [expr {$px + $half}] [expr {$ty + $half}]
        dict lappend vias $side/$net $px
    } else {
        rect metal2 [expr {min($px, $shared) - $half}] [expr {$ty - $via_end}] [expr {max($px, $shared) + $half}] [expr {$ty + $via_end}]
    }
}
dict for {side nets} $tracks {
    dict for {net track} $nets {
        lassign $track - left right
        set ty [track_y $side $net]
        set width [expr {$net in {vdda vss} ? $rail : $wire}]
        rect metal3 [expr {$left - $via_end}] [expr {$ty - $width / 2}] [expr {$right + $via_end}] [expr {$ty + $width / 2}]
    }
}

# risers on metal4
dict for {net px} $risers {
    set ys [lmap side [dict get $sides_of $net] {track_y $side $net}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $via_end}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $via_end}]
    rect metal4 [expr {$px - $half}] $y0 [expr {$px + $half}] $y1
    foreach y $ys {
        rect via3 [expr {$px - $half}] [expr {$y - $half}] [expr {$px + $half}] [expr {$y + $half}]
    }
}

# ports on metal3, in the schematic's order
set index 0
foreach net $ports {
    incr index
    set side ""
    foreach candidate {middle bias top bottom} {
        if {[dict exists $tracks $candidate $net]} {
            set side $candidate
            break
        }
    }
    if {$side eq ""} {
        error "port $net has no wire"
    }
    set left [lindex [dict get $tracks $side $net] 1]
    set lx [snap [expr {$left - $via_end + 0.02}]]
    set ly [snap [track_y $side $net]]
    box values $lx $ly $lx $ly
    label $net FreeSans 0.2 0 0 0 c metal3
    port make $index
    if {$net in {vdda vss}} {
        port use [expr {$net eq "vdda" ? "power" : "ground"}]
        port class bidirectional
    }
}

select top cell
puts "dline: [llength $placed] devices, tracks [dict get $track_count top] top,\
    [dict get $track_count middle] middle, [dict get $track_count bias] bias,\
    [dict get $track_count bottom] bottom, box [box values]"
cellname delete scratch
save dline
gds write dline_magic
quit -noprompt
