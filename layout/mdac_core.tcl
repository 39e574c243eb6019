drc off
snap internal
set root [file normalize [file dirname [info script]]/..]
# MDAC_TOP=capset_half, capset or ota stops at that cell, to check it alone
set top_cell [expr {[info exists env(MDAC_TOP)] ? $env(MDAC_TOP) : "mdac_core"}]

# unit counts
set c1_units 39
set bridge_vcm_units 0
set trim_bits 6

# pitches in um
set unit 1.5
# the bridge unit 0.005 um wider each way (0.67 % more capacitance) centres both sets' trim spans
# in the window that the trim step and range rows leave (design notes, Capacitor set)
set bridge_size 1.505
set pitch_x 3.0
set pitch_y 3.3
set bus_pitch 0.8
set bus_width 0.4
set switch_pitch 3.2
set logic_half 43.0

# drawing primitives

proc snap5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.185}] [expr {$x + 0.165}] [expr {$y + 0.185}]
}

proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# m4 drops from the array's top plates down to their channel buses; returns net and x of each tap
proc m4_drops {drops bus_y top} {
    set taps {}
    foreach drop $drops {
        lassign $drop net x
        set y [dict get $bus_y $net]
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $top
        via3 $x $y
        lappend taps $net $x
    }
    return $taps
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc label_at {text layer x y} {
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $text c $layer
}

proc place {cell x y {turn ""}} {
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $cell {*}$turn child 0 0 parent [snap5 $x]um [snap5 $y]um
}

# one kit device, made once for each size
array set devices {}
proc device {type args} {
    global devices
    set key "$type $args"
    if {[info exists devices($key)]} { return $devices($key) }
    set scratch scratch[array size devices]
    cellname create $scratch
    load $scratch
    box 0 0 0 0
    magic::gencell sky130::$type d0 {*}$args
    set devices($key) [lindex [cellname list children $scratch] 0]
    return $devices($key)
}

# four sides of a rectangle of the given width, drawn inset from its outline
proc frame {layer x1 y1 x2 y2 width inset} {
    set a [expr {$x1 + $inset}]
    set b [expr {$y1 + $inset}]
    set c [expr {$x2 - $inset}]
    set d [expr {$y2 - $inset}]
    set e [expr {$width - 2 * $inset}]
    rect $layer $a $b $c [expr {$b + $e}]
    rect $layer $a [expr {$d - $e}] $c $d
    rect $layer $a $b [expr {$a + $e}] $d
    rect $layer [expr {$c - $e}] $b $c $d
}

# tap ring around one row of devices, li over its contacts
proc tap_ring {diff contact x1 y1 x2 y2} {
    frame $diff $x1 $y1 $x2 $y2 0.41 0
    frame $contact $x1 $y1 $x2 $y2 0.41 0.12
    frame li $x1 $y1 $x2 $y2 0.41 0.04
}

# schematic reading

proc subckt_lines {path name} {
    set text [read [open $path]]
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line {}]]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set inside 1; lappend lines $line; continue }
        if {$inside && [regexp -nocase {^\.ends} $line]} { break }
        if {$inside && $line ne "" && ![string match {\**} $line]} { lappend lines $line }
    }
    return $lines
}

proc params {fields} {
    set found {}
    foreach field $fields {
        if {[regexp {^(\w+)=(.*)$} $field -> key value]} { dict set found [string tolower $key] $value }
    }
    return $found
}

# capacitor units

# One MIM unit with its lower left corner at x y. The bottom plate is its own m3 island, which
# reaches 0.405 below the capm to hold the via to its m2 track and, for a dummy, the via3 that
# shorts it to the top plate.
proc mim_unit {x y {size ""}} {
    global unit
    if {$size eq ""} { set size $unit }
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + $size - 0.2}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.405}] [expr {$x + $size + 0.14}] [expr {$y + $size + 0.14}]
    rect m4 [expr {$x + 0.135}] [expr {$y + 0.135}] [expr {$x + $size - 0.135}] [expr {$y + $size - 0.135}]
}

proc dummy_short {x y} {
    global unit
    set cx [expr {$x + $unit / 2.0}]
    rect m4 [expr {$cx - 0.3}] [expr {$y - 0.405}] [expr {$cx + 0.3}] [expr {$y + 0.2}]
    via3 $cx [expr {$y - 0.24}]
}

# track offsets inside a column, spread across it to keep the plates' tracks apart
proc track_x {x index count} {
    if {$count < 2} { return [expr {$x + 0.06}] }
    return [expr {$x + 0.06 + round(1.26 / ($count - 1) * $index * 200.0) / 200.0}]
}

# An array is a dict of cells: {column row} -> {bottom top}. Places units, ties each bottom to
# its column's track of that net, links top plates of one net on m4, and returns
# the tracks {net x} and the m4 drops {net x} that the channel below must take.
proc draw_array {cells x0 y0 drops} {
    global unit pitch_x pitch_y bridge_size
    set tracks {}
    set index {}
    set count {}
    set highest {}
    dict for {place nets} $cells {
        lassign $place column row
        lassign $nets bottom top
        if {$top eq $bottom && $row != 0} continue
        set y [expr {$y0 + $row * $pitch_y}]
        if {![dict exists $index "$column $bottom"]} {
            set n [expr {[dict exists $count $column] ? [dict get $count $column] : 0}]
            dict set index "$column $bottom" $n
            dict set count $column [expr {$n + 1}]
            dict set highest "$column $bottom" $y
        }
        dict set highest "$column $bottom" [expr {max([dict get $highest "$column $bottom"], $y)}]
    }
    dict for {place nets} $cells {
        lassign $place column row
        lassign $nets bottom top
        set x [expr {$x0 + $column * $pitch_x}]
        set y [expr {$y0 + $row * $pitch_y}]
        mim_unit $x $y [expr {$nets eq {top bridge} ? $bridge_size : ""}]
        if {$top eq $bottom} {
            dummy_short $x $y
            if {$row != 0} continue
        }
        set tx [track_x $x [dict get $index "$column $bottom"] [dict get $count $column]]
        rect via2 [expr {$tx - 0.14}] [expr {$y - 0.38}] [expr {$tx + 0.14}] [expr {$y - 0.1}]
    }
    dict for {key n} $index {
        lassign $key column net
        set tx [track_x [expr {$x0 + $column * $pitch_x}] $n [dict get $count $column]]
        lappend tracks [list $net $tx]
        rect m2 [expr {$tx - 0.14}] [expr {$y0 - 2.0}] [expr {$tx + 0.14}] [expr {[dict get $highest $key] + 0.2}]
    }

    # Top plates of one net join as a tree grown from the drop, along columns first: every extra
    # link adds fringe capacitance onto the bottom plates below it. No link crosses a gap that
    # another net's drop runs down.
    set members {}
    dict for {place nets} $cells { dict lappend members [lindex $nets 1] $place }
    set seen {}
    dict for {net units} $members {
        set starts {}
        foreach drop $drops { if {[lindex $drop 0] eq $net} { lappend starts [lrange $drop 1 2] } }
        foreach start [concat $starts $units] {
            if {[dict exists $seen $start]} continue
            dict set seen $start 1
            set along [list $start]
            set across {}
            while {[llength $along] || [llength $across]} {
                if {[llength $along]} {
                    set here [lindex $along end]
                    set along [lrange $along 0 end-1]
                } else {
                    lassign [lindex $across 0] from here
                    set across [lrange $across 1 end]
                    if {[dict exists $seen $here]} continue
                    dict set seen $here 1
                    lassign [lsort -integer -index 0 [list $from $here]] left
                    lassign $left c r
                    set x [expr {$x0 + $c * $pitch_x}]
                    set y [expr {$y0 + $r * $pitch_y}]
                    rect m4 [expr {$x + $unit - 0.2}] [expr {$y + 0.6}] [expr {$x + $pitch_x + 0.2}] [expr {$y + 0.9}]
                }
                lassign $here c r
                foreach {dc dr} {0 1 0 -1 1 0 -1 0} {
                    set next [list [expr {$c + $dc}] [expr {$r + $dr}]]
                    if {![dict exists $cells $next] || [lindex [dict get $cells $next] 1] ne $net || [dict exists $seen $next]} continue
                    if {$dr != 0} {
                        dict set seen $next 1
                        lappend along $next
                        set x [expr {$x0 + $c * $pitch_x}]
                        set y [expr {$y0 + min($r, $r + $dr) * $pitch_y}]
                        rect m4 [expr {$x + 0.6}] [expr {$y + $unit - 0.2}] [expr {$x + 0.9}] [expr {$y + $pitch_y + 0.2}]
                        continue
                    }
                    set blocked 0
                    foreach drop $drops {
                        lassign $drop other gap below
                        if {$gap == min($c, $c + $dc) && $r < $below && $other ne $net} { set blocked 1 }
                    }
                    if {!$blocked} { lappend across [list $here $next] }
                }
            }
        }
    }

    # m4 drops: from the unit at {column row} down the gap to its right
    set dropped {}
    foreach drop $drops {
        lassign $drop net gap below
        set gx [expr {$x0 + $gap * $pitch_x + $unit + ($pitch_x - $unit) / 2.0}]
        set y [expr {$y0 + $below * $pitch_y}]
        rect m4 [expr {$x0 + $gap * $pitch_x + $unit - 0.2}] [expr {$y + 0.5}] [expr {$gx + 0.2}] [expr {$y + 1.0}]
        rect m4 [expr {$gx - 0.2}] [expr {$y0 - 2.0}] [expr {$gx + 0.2}] [expr {$y + 1.0}]
        lappend dropped [list $net $gx]
    }
    return [list $tracks $dropped]
}

# checkerboard C1/C2 array in a ring of dummies; of the two cells left over in its lowest row
# beside the centre, one holds the bridge unit and one is a dummy. The bridge unit's lower plate is
# on the top plates' net, which so reaches the channel outside the trim bits' tracks and buses.
# With the bridge unit in the odd column, its lower plate's neighbours are C1 units, which leaves
# 15.2 fF of top-plate wiring over C1 and 14.8 fF over C2 (extraction of the core).
# Returns the cells, the column and row counts and the bridge unit's place.
proc main_array {c1} {
    set columns 8
    set rows [expr {int(ceil((2.0 * $c1 + 2) / $columns))}]
    set cells {}
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set order {}
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            lappend order [list [expr {hypot($c - $centre_x, $r - $centre_y) + 0.001 * $c + 0.0001 * $r}] $c $r]
        }
    }
    set order [lsort -real -index 0 $order]
    set spare [expr {$columns * $rows - 2 * $c1 - 2}]
    set even {}
    set odd {}
    foreach entry $order {
        lassign $entry -> c r
        if {($c + $r) % 2} { lappend odd [list $c $r] } else { lappend even [list $c $r] }
    }
    # the two cells that the checkerboard leaves over sit in the lowest row, beside the centre
    set lowest [lsort -real -index 0 [lmap entry $order {
        lassign $entry -> c r
        if {$r != 0} continue
        list [expr {abs($c - $centre_x)}] $c $r
    }]]
    set h1 [lrange [lindex [lmap entry $lowest {if {[lindex $entry 1] % 2} continue; set entry}] 0] 1 2]
    set h2 [lrange [lindex [lmap entry $lowest {if {[lindex $entry 1] % 2 == 0} continue; set entry}] 0] 1 2]
    set even [lsearch -all -inline -not -exact $even $h1]
    set odd [lsearch -all -inline -not -exact $odd $h2]
    set special [dict create $h2 {top bridge} $h1 {ring ring}]
    for {set i 0} {$i < $spare} {incr i} {
        set pool [expr {$i % 2 ? $odd : $even}]
        dict set special [lindex $pool [expr {$i / 2}]] {dummy dummy}
    }
    for {set c -1} {$c <= $columns} {incr c} {
        for {set r -1} {$r <= $rows} {incr r} {
            set place [list $c $r]
            if {$c < 0 || $r < 0 || $c == $columns || $r == $rows} {
                dict set cells [list [expr {$c + 1}] [expr {$r + 1}]] {ring ring}
            } elseif {[dict exists $special $place]} {
                dict set cells [list [expr {$c + 1}] [expr {$r + 1}]] [dict get $special $place]
            } elseif {($c + $r) % 2} {
                dict set cells [list [expr {$c + 1}] [expr {$r + 1}]] {bottom2 top}
            } else {
                dict set cells [list [expr {$c + 1}] [expr {$r + 1}]] {bottom1 top}
            }
        }
    }
    set shift {{place} {list [expr {[lindex $place 0] + 1}] [expr {[lindex $place 1] + 1}]}}
    return [list $cells [expr {$columns + 2}] [expr {$rows + 2}] [apply $shift $h2]]
}

# binary trim array: the large bits in columns above, the small bits in the lowest row
proc trim_array {bits extra} {
    set rows 8
    set cells {}
    set column 0
    for {set bit [expr {$bits - 1}]} {$bit >= 3} {incr bit -1} {
        set count [expr {1 << $bit}]
        for {set i 0} {$i < $count} {incr i} {
            dict set cells [list [expr {$column + $i / $rows}] [expr {1 + $i % $rows}]] [list bit$bit bridge]
        }
        set column [expr {$column + int(ceil(double($count) / $rows))}]
    }
    set x 0
    for {set bit 2} {$bit >= 0} {incr bit -1} {
        for {set i 0} {$i < (1 << $bit)} {incr i} {
            dict set cells [list $x 0] [list bit$bit bridge]
            incr x
        }
    }
    for {set i 0} {$i < $extra} {incr i} {
        dict set cells [list $x [expr {1 + $i}]] {vcm bridge}
    }
    return [list $cells [expr {max($column, $x)}] [expr {$rows + 1}]]
}

# a bus order with an empty track either side of each quiet-sensitive net
proc spaced {nets sensitive} {
    set found {}
    foreach net $nets {
        if {[lsearch -exact $sensitive $net] < 0} { lappend found $net; continue }
        if {[lindex $found end] ne "-"} { lappend found - }
        lappend found $net -
    }
    return $found
}

# A bus order in which each quiet-sensitive net has an empty track and then a vssa shield
# track on either side. The shields ("=") are drawn by the caller and tied to vssa.
proc shielded {nets sensitive {space 1}} {
    set found {}
    set empty [lrepeat $space -]
    foreach net $nets {
        if {[lsearch -exact $sensitive $net] < 0} { lappend found $net; continue }
        while {[lindex $found end] eq "-"} { set found [lrange $found 0 end-1] }
        if {[lindex $found end] ne "="} { lappend found = }
        lappend found {*}$empty $net {*}$empty =
    }
    return $found
}

# the capset half

proc capset_half {logic_room} {
    global root c1_units bridge_vcm_units trim_bits pitch_x pitch_y unit bus_pitch bus_width switch_pitch
    cellname create capset_half
    load capset_half

    set lines [subckt_lines $root/circuit/capset.spice capset_half]
    set ports [lrange [lindex $lines 0] 2 end]
    set switches {}
    foreach line [lrange $lines 1 end] {
        set fields [split [regsub -all {\s+} $line { }] { }]
        if {[lsearch -exact $fields capset_switch] == 7} {
            set sizes [params [lrange $fields 8 end]]
            lappend switches [list [lindex $fields 0] {*}[lrange $fields 1 4] [dict get $sizes wn] [dict get $sizes wp]]
        }
    }

    # arrays
    lassign [main_array $c1_units] main main_columns main_rows bridge_unit
    lassign [trim_array $trim_bits $bridge_vcm_units] trim trim_columns trim_rows
    set array_y [expr {20.0 + 60 * $bus_pitch}]
    set main_x 4.0
    set trim_x [expr {$main_x + ($main_columns + 1) * $pitch_x}]
    set main_drops [list [list top [expr {[lindex $bridge_unit 0] - 2}] 1] [list ring 0 0] [list bridge {*}$bridge_unit]]
    lassign [draw_array $main $main_x $array_y $main_drops] main_tracks main_dropped
    lassign [draw_array $trim $trim_x $array_y [list [list bridge [expr {$trim_columns - 2}] 1]]] trim_tracks trim_dropped

    set tracks [concat $main_tracks $trim_tracks]
    set drops [concat $main_dropped $trim_dropped]

    # channel nets: the arrays' first, nearest the arrays, with empty tracks between plate buses
    set upper {bottom1 - ring vcm - bottom2 - bridge -}
    for {set bit 0} {$bit < $trim_bits} {incr bit} { lappend upper bit$bit }
    set lower {}
    foreach switch $switches {
        foreach net [lrange $switch 1 4] {
            if {[lsearch -exact $upper $net] < 0 && [lsearch -exact $lower $net] < 0} { lappend lower $net }
        }
    }
    foreach net {vdda vssa} { if {[lsearch -exact $lower $net] < 0} { lappend lower $net } }
    # The top plates' bus lies below the trim bits', between shields, so that no stub on its way to
    # the top plates runs past a trim bit: every fF from the top plates to a bit adds to that bit's
    # weight, while a bit's step reaches C1 through the bridge as 0.08 fF.
    set nets [concat $upper [shielded [concat top [spaced $lower {refup refdown}]] {top in out sum}]]
    set channel_top [expr {$array_y - 0.405 - 1.4}]
    set bus_y {}
    set shields {}
    set index 0
    foreach net $nets {
        set y [expr {$channel_top - $bus_width / 2.0 - $index * $bus_pitch}]
        if {$net eq "="} { lappend shields $y } elseif {$net ne "-"} { dict set bus_y $net $y }
        incr index
    }
    set channel_bottom [expr {$channel_top - [llength $nets] * $bus_pitch}]
    set taps {}
    foreach track $tracks {
        lassign $track net x
        set y [dict get $bus_y $net]
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$array_y - 2.0}]
        via2 $x $y
        dict lappend taps $net $x
    }
    foreach {net x} [m4_drops $drops $bus_y [expr {$array_y - 2.0}]] { dict lappend taps $net $x }
    set busy {}
    foreach track $tracks { lappend busy [lindex $track 1] }

    # the dummy ring joins vssa left of the switches
    foreach net {ring vssa} {
        dict lappend taps $net 2.0
        via2 2.0 [dict get $bus_y $net]
    }
    rect m2 1.86 [dict get $bus_y vssa] 2.14 [dict get $bus_y ring]

    # switches: nmos row below the pmos row, each pair sharing its a and b stubs
    set pmos_top [expr {$channel_bottom - 1.5}]
    set widest_p 0
    set widest_n 0
    foreach switch $switches {
        set widest_p [expr {max($widest_p, [lindex $switch 6])}]
        set widest_n [expr {max($widest_n, [lindex $switch 5])}]
    }
    set pmos_bottom [expr {$pmos_top - $widest_p - 4.0}]
    set nmos_top [expr {$pmos_bottom - 1.6}]
    set nmos_bottom [expr {$nmos_top - $widest_n - 4.0}]
    # each switch goes under the plate that it serves, in that order
    set wanted {}
    foreach switch $switches {
        set xs [expr {[dict exists $taps [lindex $switch 1]] ? [dict get $taps [lindex $switch 1]] : {0}}]
        lappend wanted [list [expr {[tcl::mathfunc::min {*}$xs] + ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) / 2.0}] $switch]
    }
    set switches [lmap entry [lsort -real -index 0 $wanted] {lindex $entry 1}]
    set placed_x [lmap entry [lsort -real -index 0 $wanted] {lindex $entry 0}]
    set x 5.0
    set first_x ""
    set shield_after ""
    foreach switch $switches want $placed_x {
        lassign $switch name a b on onb wn wp
        # switches on the signal and plate nets take their stubs further out, away from their gate stubs
        set reach [expr {$a in {top middle bridge} || $b in {in out sum} ? 1.4 : 0.9}]
        set x [expr {max($x, $want + 0.9) + $reach - 0.9}]
        if {$shield_after ne ""} { set x [expr {$x + 1.6}] }
        if {$first_x eq ""} { set first_x $x; set first_reach $reach }
        # keep the stubs that reach the array nets clear of the array tracks
        while 1 {
            set clear 1
            foreach stub [list [expr {$x - $reach}] [expr {$x + $reach}]] net [list $a $b] {
                if {[lsearch -exact $upper $net] < 0} continue
                foreach track $busy { if {abs($stub - $track) < 0.5} { set clear 0 } }
            }
            if {$clear} break
            set x [expr {$x + 0.1}]
        }
        set p [device sky130_fd_pr__pfet_01v8_lvt w $wp l 0.35 nf 1 guard 0 topc 1 botc 0]
        set n [device sky130_fd_pr__nfet_01v8_lvt w $wn l 0.15 nf 1 guard 0 topc 1 botc 0]
        load capset_half
        set yp [expr {$pmos_top - 2.0 - $wp / 2.0}]
        set yn [expr {$nmos_top - 2.0 - $wn / 2.0}]
        place $p $x $yp
        place $n $x $yn
        # The kit's devices put the gate pad on top and the diffusion centre below the origin.
        # Drain and source are taken near the top of the strips, to keep the stubs short.
        set yp_diff [expr {max($yp - 0.18, $yp + $wp / 2.0 - 0.48)}]
        set yn_diff [expr {max($yn - 0.155, $yn + $wn / 2.0 - 0.455)}]
        foreach yc [list $yp_diff $yn_diff] {
            rect m1 [expr {$x - $reach - 0.13}] [expr {$yc - 0.15}] [expr {$x - 0.2}] [expr {$yc + 0.15}]
            rect m1 [expr {$x + 0.2}] [expr {$yc - 0.15}] [expr {$x + $reach + 0.13}] [expr {$yc + 0.15}]
            via1 [expr {$x - $reach}] $yc
            via1 [expr {$x + $reach}] $yc
        }

        # Gate vias sit above the pads, clear of the drain strips. The nmos gate rises over the
        # pmos gate, not over its drain and source.
        set pad [expr {$yp + $wp / 2.0 + 0.14}]
        set gp [expr {$pad + 0.1}]
        rect m1 [expr {$x - 0.58}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
        via1 [expr {$x - 0.45}] $gp
        set pad [expr {$yn + $wn / 2.0 + 0.12}]
        set gn [expr {$pad + 0.1}]
        rect m1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$gn + 0.16}]
        via1 $x $gn
        foreach stub_x [list [expr {$x - $reach}] [expr {$x + $reach}] [expr {$x - 0.45}] $x] \
                from [list $yn_diff $yn_diff $gp $gn] net [list $a $b $onb $on] {
            set y [dict get $bus_y $net]
            rect m2 [expr {$stub_x - 0.13}] [expr {$from - 0.16}] [expr {$stub_x + 0.13}] [expr {$y + 0.2}]
            via2 $stub_x $y
            dict lappend taps $net $stub_x
        }
        # A vssa stub runs up beside the summing stub, between it and the next switch's stubs: a
        # trim bit's stub beside it put 2 fF from the summing node to a plate that follows the output.
        if {$shield_after ne ""} {
            lassign $shield_after sum_x sum_from
            set sx [expr {($sum_x + $x - $reach) / 2.0}]
            set sum_y [dict get $bus_y sum]
            set above [tcl::mathfunc::min {*}[lmap y $shields {expr {$y > $sum_y ? $y : 1e9}}]]
            rect m2 [expr {$sx - 0.13}] [expr {$sum_from - 0.16}] [expr {$sx + 0.13}] [expr {$above + 0.185}]
            foreach y $shields { if {$y <= $above} { via2 $sx $y } }
            via2 $sx [dict get $bus_y vssa]
            dict lappend taps vssa $sx
            set shield_after ""
        }
        if {$b eq "sum"} { set shield_after [list [expr {$x + $reach}] $yn_diff] }
        set last_x $x
        set last_reach $reach
        set x [expr {$x + $switch_pitch + $reach - 0.9}]
    }
    if {$shield_after ne ""} { error "capset_half: the summing switch is the last one, with no shield beside it" }

    # wells and guard rings, each tied up to its rail
    set ring_left [expr {$first_x - $first_reach - 1.1}]
    set ring_right [expr {$last_x + $last_reach + 1.1}]
    rect nwell [expr {$ring_left - 0.4}] [expr {$pmos_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$pmos_top + 0.4}]
    tap_ring nsd nsc $ring_left $pmos_bottom $ring_right $pmos_top
    tap_ring psd psc $ring_left $nmos_bottom $ring_right $nmos_top
    foreach net {vdda vssa} ring_top [list $pmos_top $nmos_top] {
        set stub_x [expr {$ring_left + 0.205}]
        if {$net eq "vssa"} { set stub_x [expr {$ring_right - 0.205}] }
        set y [expr {$ring_top - 0.205}]
        mcon $stub_x $y
        via1 $stub_x $y
        set bus [dict get $bus_y $net]
        rect m2 [expr {$stub_x - 0.13}] [expr {$y - 0.16}] [expr {$stub_x + 0.13}] [expr {$bus + 0.2}]
        via2 $stub_x $bus
        dict lappend taps $net $stub_x
    }

    # shields strapped to vssa near the outer edge
    set strap_x 1.0
    dict lappend taps vssa $strap_x
    set ys [concat $shields [list [dict get $bus_y vssa]]]
    rect m2 [expr {$strap_x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] [expr {$strap_x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
    foreach y $ys { via2 $strap_x $y }

    # buses, shared ones out to the axis edge, the half's own ones out to the outer edge
    set width [expr {max($trim_x + $trim_columns * $pitch_x + 4.0, $ring_right + 2.0 + $logic_room)}]
    set own {in out sum refup refdown}
    dict for {net xs} $taps {
        set y [dict get $bus_y $net]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {[lsearch -exact $ports $net] >= 0} {
            if {[lsearch -exact $own $net] >= 0} { set left 0 } else { set right $width }
        }
        rect m3 [expr {$left - 0.2}] [expr {$y - $bus_width / 2.0}] [expr {$right + 0.2}] [expr {$y + $bus_width / 2.0}]
    }
    foreach y $shields {
        rect m3 [expr {$strap_x - 0.2}] [expr {$y - $bus_width / 2.0}] [expr {$width + 0.2}] [expr {$y + $bus_width / 2.0}]
    }
    foreach net $ports {
        if {![dict exists $taps $net]} { error "capset_half: no bus for port $net" }
        set y [dict get $bus_y $net]
        if {[lsearch -exact $own $net] >= 0} { set lx 0.0 } else { set lx [expr {$width - 0.2}] }
        label_at $net m3 $lx $y
    }
    port makeall
    return [list $width $channel_top $channel_bottom $nmos_bottom $bus_y]
}

# kit logic cells

proc lef_pins {} {
    global env
    set path $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    set pins {}
    set macro ""
    set pin ""
    set layer ""
    foreach line [split [read [open $path]] \n] {
        if {[regexp {^MACRO (\S+)} $line -> macro]} continue
        if {[regexp {^\s*SIZE ([\d.]+) BY} $line -> width]} { dict set pins $macro SIZE $width; continue }
        if {[regexp {^\s*PIN (\S+)} $line -> pin]} continue
        if {[regexp {^\s*OBS} $line]} { set pin "" }
        if {[regexp {^\s*LAYER (\S+)} $line -> layer]} continue
        if {$pin ne "" && $layer eq "li1" && [regexp {^\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)} $line -> x1 y1 x2 y2]} {
            set rects [expr {[dict exists $pins $macro $pin] ? [dict get $pins $macro $pin] : {}}]
            dict set pins $macro $pin [linsert $rects end [list $x1 $y1 $x2 $y2]]
        }
    }
    return $pins
}

# Where each pin of a cell takes its via: a point in one of its li rects, clear of the rails, with
# the pins' points spread along x as far as the rects allow.
proc pin_points {pins cell names} {
    set choices {}
    foreach name $names {
        set options {}
        foreach rect [dict get $pins $cell $name] {
            lassign $rect x1 y1 x2 y2
            set low [expr {max($y1 + 0.085, 0.56)}]
            set high [expr {min($y2 - 0.085, 2.16)}]
            if {$low > $high || $x2 - $x1 < 0.17} continue
            set y [expr {($low + $high) / 2.0}]
            foreach x [list [expr {$x1 + 0.085}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.085}]] {
                lappend options [list $x $y]
            }
        }
        if {$options eq {}} { error "no via place on $cell $name" }
        lappend choices $options
    }
    set best {}
    set best_gap -1
    foreach combination [combinations $choices] {
        set gap 10.0
        foreach a $combination {
            foreach b $combination {
                if {$a ne $b} { set gap [expr {min($gap, abs([lindex $a 0] - [lindex $b 0]))}] }
            }
        }
        if {$gap > $best_gap} { set best $combination; set best_gap $gap }
    }
    return $best
}

proc combinations {lists} {
    if {$lists eq {}} { return {{}} }
    set found {}
    foreach rest [combinations [lrange $lists 1 end]] {
        foreach item [lindex $lists 0] { lappend found [linsert $rest 0 $item] }
    }
    return $found
}

# One row of kit cells from x0, bottom rail at y0. Each entry is {cell pin net pin net ...}.
# Returns the stubs {net x y} that rise from the pins, with fill cells put in where two stubs
# of neighbouring cells would come too close, and a tap cell every tap_pitch.
proc logic_row {pins entries x0 y0 {tap_pitch 10.0}} {
    set x $x0
    set stubs {}
    set last -100.0
    set since_tap 100.0
    foreach entry $entries {
        set cell sky130_fd_sc_hd__[lindex $entry 0]
        set connections [lrange $entry 1 end]
        set names [dict keys $connections]
        set points [pin_points $pins $cell $names]
        if {$since_tap > $tap_pitch} {
            place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $y0
            set x [expr {$x + 0.46}]
            set since_tap 0.0
        }
        while {[expr {$x + [tcl::mathfunc::min {*}[lmap point $points {lindex $point 0}]]}] - $last < 0.42} {
            place sky130_fd_sc_hd__fill_1 $x $y0
            set x [expr {$x + 0.46}]
        }
        place $cell $x $y0
        foreach name $names point $points {
            lappend stubs [list [dict get $connections $name] [expr {$x + [lindex $point 0]}] [expr {$y0 + [lindex $point 1]}]]
            set last [expr {max($last, $x + [lindex $point 0])}]
        }
        set width [dict get $pins $cell SIZE]
        set x [expr {$x + $width}]
        set since_tap [expr {$since_tap + $width}]
    }
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $y0
    set x [expr {$x + 0.46}]
    return [list $stubs $x]
}

proc pin_stub {x y top} {
    mcon $x $y
    via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {min($y - 0.16, $top - 0.2)}] [expr {$x + 0.13}] [expr {max($y + 0.16, $top + 0.2)}]
    via2 $x $top
}

# the capacitor set: both halves, mirrored about the axis, with the logic between their switches

proc capset {half} {
    global root logic_half
    lassign $half width channel_top channel_bottom half_bottom bus_y
    set pins [lef_pins]
    cellname create capset
    load capset
    place capset_half 0 0
    place capset_half [expr {2 * $width}] 0 h

    set lines [subckt_lines $root/circuit/capset.spice capset]
    set ports [lrange [lindex $lines 0] 2 end]
    set entries {}
    foreach line [lrange $lines 1 end] {
        set fields [regsub -all {\s+} $line { }]
        set model [lindex $fields end]
        if {![string match sky130_fd_sc_hd__* $model]} continue
        set cell [string range $model 17 end]
        set nets [lrange $fields 1 end-5]
        set out [lindex $fields end-1]
        set output [lsearch -inline -regexp [dict keys [dict get $pins $model]] {^(X|Y|Q)$}]
        # kit netlists order inputs as the cell's pins are listed there
        set order [dict get {dlxtp_1 {D GATE} and2_1 {A B} a22o_1 {A1 A2 B1 B2} and3_1 {A B C} nor2_1 {A B} or2_1 {A B} inv_1 {A} buf_1 {A}} $cell]
        set entry [list $cell]
        foreach name $order net [lrange $nets 0 [expr {[llength $order] - 1}]] { lappend entry $name $net }
        lappend entry $output $out
        lappend entries $entry
    }

    # logic-only nets run in buses below the halves' channel
    set shared [dict keys $bus_y]
    set local {}
    foreach entry $entries {
        foreach {name net} [lrange $entry 1 end] {
            if {[lsearch -exact $shared $net] < 0 && [lsearch -exact $local $net] < 0} { lappend local $net }
        }
    }
    set local_y {}
    set index 0
    foreach net $local {
        dict set local_y $net [expr {$channel_bottom - 0.2 - $index * 0.8}]
        incr index
    }
    set row_y [expr {$channel_bottom - 0.2 - [llength $local] * 0.8 - 4.0}]
    set logic_x [expr {$width - $logic_half + 1.0}]
    lassign [logic_row $pins $entries $logic_x $row_y] stubs logic_end
    if {$logic_end > $width + $logic_half - 1.0} { error "capset: the logic row is [expr {$logic_end - $logic_x}] um long" }
    set taps {}
    foreach stub $stubs {
        lassign $stub net x y
        set top [expr {[dict exists $local_y $net] ? [dict get $local_y $net] : [dict get $bus_y $net]}]
        pin_stub $x $y $top
        dict lappend taps $net $x
    }
    dict for {net y} $local_y {
        set xs [dict get $taps $net]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {[lsearch -exact $ports $net] >= 0} { set right [expr {$width + $logic_half}] }
        rect m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    }

    # logic rails and their substrate, kept apart from vssa
    rect m1 [expr {$logic_x - 1.5}] [expr {$row_y - 0.24}] [expr {$logic_end + 1.0}] [expr {$row_y + 0.24}]
    rect m1 [expr {$logic_x - 1.5}] [expr {$row_y + 2.48}] [expr {$logic_end + 1.0}] [expr {$row_y + 2.96}]
    rect isosub [expr {$logic_x - 2.0}] [expr {$row_y - 1.0}] [expr {$logic_end + 1.5}] [expr {$row_y + 3.72}]

    # references cross under the switches, each half taking its own from the outer edge
    set low [expr {$half_bottom - 1.5}]
    set reference_y [dict create vrefp $low vrefn [expr {$low - 0.8}]]
    set right_edge [expr {2 * $width}]
    foreach net {vrefp vrefn} {
        set y [dict get $reference_y $net]
        rect m3 -2.0 [expr {$y - 0.2}] [expr {$right_edge + 2.0}] [expr {$y + 0.2}]
    }
    foreach {net x bus} [list vrefp -1.0 refup vrefn -1.6 refdown vrefn [expr {$right_edge + 1.0}] refup vrefp [expr {$right_edge + 1.6}] refdown] {
        set y [dict get $bus_y $bus]
        set edge [expr {$x < 0 ? 0.0 : $right_edge}]
        rect m3 [expr {min($x, $edge) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $edge) + 0.2}] [expr {$y + 0.2}]
        via2 $x $y
        set low_y [dict get $reference_y $net]
        rect m2 [expr {$x - 0.14}] [expr {$low_y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        via2 $x $low_y
    }

    # ports, each with the way in that the level above takes
    set outer {vinp in vinn in outp out outn out sump sum sumn sum}
    set access {}
    foreach net $ports {
        if {[dict exists $outer $net]} {
            set left [expr {[string index $net end] eq "p"}]
            set x [expr {$left ? 0.0 : $right_edge - 0.4}]
            set y [dict get $bus_y [dict get $outer $net]]
            rect m3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
            label_at $net m3 [expr {$x + 0.2}] $y
            dict set access $net [list [expr {$left ? "left" : "right"}] [expr {$left ? 0.0 : $right_edge}] $y]
        } elseif {[dict exists $reference_y $net]} {
            label_at $net m3 -1.8 [dict get $reference_y $net]
            dict set access $net [list bottom -1.8 [dict get $reference_y $net]]
        } elseif {$net eq "vddd"} {
            label_at $net m1 [expr {$logic_x - 0.8}] [expr {$row_y + 2.72}]
            dict set access $net [list rail [expr {$logic_x - 0.15}] [expr {$row_y + 2.72}]]
        } elseif {$net eq "vssd"} {
            label_at $net m1 [expr {$logic_x - 0.8}] $row_y
            dict set access $net [list rail [expr {$logic_x - 0.95}] $row_y]
        } elseif {[dict exists $local_y $net]} {
            label_at $net m3 [expr {$width + $logic_half}] [dict get $local_y $net]
            dict set access $net [list local [expr {$width + $logic_half}] [dict get $local_y $net]]
        } elseif {[dict exists $bus_y $net]} {
            set y [dict get $bus_y $net]
            rect m3 [expr {$width - 0.4}] [expr {$y - 0.2}] [expr {$width + 0.4}] [expr {$y + 0.2}]
            label_at $net m3 $width $y
            dict set access $net [list axis $width $y]
        } else {
            error "capset: port $net has no metal"
        }
    }
    port makeall
    return [list [expr {2 * $width}] $access [expr {$low - 1.2}] $width]
}

# the ota

# vertical m2 runs already drawn through a channel, {x low high}
set runs {}
proc clear {x from to} {
    global runs
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    foreach run $runs {
        lassign $run rx rlow rhigh
        if {abs($x - $rx) < 0.45 && $low < $rhigh + 0.6 && $high > $rlow - 0.6} { return 0 }
    }
    return 1
}
proc stub {x from to} {
    global runs
    rect m2 [expr {$x - 0.13}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.13}] [expr {max($from, $to) + 0.2}]
    via2 $x $to
    lappend runs [list $x [expr {min($from, $to)}] [expr {max($from, $to)}]]
}

# A transistor of the kit at x, its gate pad facing the channel: up for nmos, down for pmos.
# Returns {net x from} for its drain, gate and source stubs.
proc mos {model w l x edge nets} {
    lassign $nets d g s
    set cell [device $model w $w l $l nf 1 guard 0 topc 1 botc 0]
    load ota
    set reach [expr {$l / 2.0 + 0.825}]
    if {[string match *nfet* $model]} {
        set y [expr {$edge - 1.0 - $w / 2.0 - 0.12}]
        place $cell $x $y
        set centre [expr {max($y - 0.155, $y + $w / 2.0 - 0.455)}]
        set pad [expr {$y + $w / 2.0 + 0.12}]
        set gate [expr {$pad + 0.1}]
        rect m1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$gate + 0.16}]
    } else {
        set y [expr {$edge + 1.0 + $w / 2.0 + 0.14}]
        place $cell $x $y v
        set centre [expr {min($y + 0.18, $y - $w / 2.0 + 0.48)}]
        set pad [expr {$y - $w / 2.0 - 0.14}]
        set gate [expr {$pad - 0.1}]
        rect m1 [expr {$x - 0.145}] [expr {$gate - 0.16}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
    }
    via1 $x $gate
    rect m1 [expr {$x - $reach - 0.13}] [expr {$centre - 0.15}] [expr {$x - $l / 2.0 - 0.03}] [expr {$centre + 0.15}]
    rect m1 [expr {$x + $l / 2.0 + 0.03}] [expr {$centre - 0.15}] [expr {$x + $reach + 0.13}] [expr {$centre + 0.15}]
    via1 [expr {$x - $reach}] $centre
    via1 [expr {$x + $reach}] $centre
    return [list [list $d [expr {$x - $reach}] $centre] [list $g $x $gate] [list $s [expr {$x + $reach}] $centre]]
}

# a high-resistance poly resistor laid along the row, its heads at either end
proc poly_resistor {l x edge nets} {
    set cell [device sky130_fd_pr__res_high_po_0p35 l $l]
    load ota
    set y [expr {$edge - 2.0}]
    place $cell $x $y 90
    set head [expr {$l / 2.0 + 1.0}]
    via1 [expr {$x - $head}] $y
    via1 [expr {$x + $head}] $y
    return [list [list [lindex $nets 1] [expr {$x - $head}] $y] [list [lindex $nets 0] [expr {$x + $head}] $y]]
}

# devices as drawn: matched pairs split into interleaved segments, wide devices into segments
proc ota_rows {lines} {
    set devices {}
    foreach line [lrange $lines 1 end] {
        set fields [regsub -all {\s+} $line { }]
        set name [lindex $fields 0]
        set index [lsearch -regexp $fields {^sky130_}]
        if {$index < 0} continue
        set model [lindex $fields $index]
        set nets [lrange $fields 1 [expr {$index - 1}]]
        set values [params [lrange $fields [expr {$index + 1}] end]]
        lappend devices [list $name $model $nets $values]
    }
    set groups {}
    foreach device $devices {
        lassign $device name model nets values
        if {![regexp {fet} $model]} continue
        set key [list [regsub {\d+$} $name {}] $model [dict get $values w] [dict get $values l]]
        dict lappend groups $key $device
    }
    set nmos {}
    set pmos {}
    set most 10.0
    dict for {key members} $groups {
        lassign $key stem model w l
        set segments [expr {max(1, int(ceil($w / $most - 1e-9)))}]
        set part [expr {round($w / $segments * 100.0) / 100.0}]
        set order {}
        if {[llength $members] == 2 && $w > $most} {
            for {set i 0} {$i < $segments} {incr i} {
                lappend order {*}[expr {$i % 2 ? {1 0} : {0 1}}]
            }
        } else {
            foreach member $members { for {set i 0} {$i < $segments} {incr i} { lappend order [lsearch -exact $members $member] } }
        }
        foreach which $order {
            set member [lindex $members $which]
            set entry [list mos $model $part $l [lrange [lindex $member 2] 0 2]]
            if {[string match *nfet* $model]} { lappend nmos $entry } else { lappend pmos $entry }
        }
    }
    foreach device $devices {
        lassign $device name model nets values
        if {[string match *res_high_po* $model]} { lappend nmos [list resistor $model 0.35 [dict get $values l] $nets] }
    }
    return [list $devices [oriented $nmos] [oriented $pmos]]
}

# Each segment turned so that its left stub repeats its neighbour's right one, or failing
# that so that no output or input stub stands next to another net's.
proc oriented {row} {
    set quiet_sensitive {inp inn outp outn}
    set found {}
    set previous ""
    foreach entry $row {
        lassign $entry kind model w l nets
        if {$kind ne "mos"} { lappend found $entry; set previous ""; continue }
        lassign $nets d g s
        if {$s eq $previous && $d ne $previous} {
            set nets [list $s $g $d]
        } elseif {$d ne $previous && $d in $quiet_sensitive && $s ni $quiet_sensitive} {
            set nets [list $s $g $d]
        }
        lappend found [list $kind $model $w $l $nets]
        set previous [lindex $nets 2]
    }
    return $found
}

# extra room between two segments whose facing stubs differ and carry an input or output
proc apart {facing kind nets} {
    set left [expr {$kind eq "mos" ? [lindex $nets 0] : ""}]
    if {$facing eq "" || $left eq "" || $facing eq $left} { return 0.0 }
    if {$facing in {inp inn outp outn} || $left in {inp inn outp outn}} { return 1.5 }
    return 0.0
}

proc ota {} {
    global root runs bus_pitch bus_width
    set pins [lef_pins]
    cellname create ota
    load ota
    set runs {}
    set lines [subckt_lines $root/circuit/ota.spice ota]
    set ports [lrange [lindex $lines 0] 2 end]
    lassign [ota_rows $lines] devices nmos pmos

    # mim units: one column for each set of three, top plates dropped to the channel
    set groups {}
    set cells {}
    set logic {}
    foreach device $devices {
        lassign $device name model nets values
        if {[string match *cap_mim* $model]} {
            set key [list [lindex $nets 1] [lindex $nets 0]]
            if {[lsearch -exact $groups $key] < 0} { lappend groups $key }
            set column [lsearch -exact $groups $key]
            set row 0
            while {[dict exists $cells [list $column $row]]} { incr row }
            dict set cells [list $column $row] $key
        }
        if {[string match sky130_fd_sc_hd__* $model]} {
            set cell [string range $model 17 end]
            set order [dict get {dlxtp_1 {D GATE} nand2_1 {A B} a22oi_1 {A1 A2 B1 B2} inv_2 {A}} $cell]
            set output [expr {$cell eq "dlxtp_1" ? "Q" : "Y"}]
            set entry [list $cell]
            foreach pin $order net [lrange $nets 0 [expr {[llength $order] - 1}]] { lappend entry $pin $net }
            lappend entry $output [lindex $nets end]
            lappend logic $entry
        }
    }

    # channel: nets of the upper rows on top, nets of the nmos row below, shared ones between,
    # so that few stubs from above and below meet
    set below {}
    foreach entry $nmos { foreach net [lindex $entry 4] { dict set below $net 1 } }
    dict set below vssa 1
    set above {}
    foreach entry $pmos { foreach net [lindex $entry 4] { dict set above $net 1 } }
    dict for {place key} $cells { foreach net $key { dict set above $net 1 } }
    foreach entry $logic { foreach {pin net} [lrange $entry 1 end] { dict set above $net 1 } }
    dict set above vdda 1
    set nets {}
    foreach net [dict keys $above] { if {![dict exists $below $net]} { lappend nets $net } }
    # The cascodes' nets go lowest among the shared ones, the outputs last, to keep the
    # cascodes' drain stubs short beside their own gate and source stubs.
    set cascode {inp inn xp xn boostp boostn outp outn}
    foreach net [dict keys $above] { if {[dict exists $below $net] && $net ni $cascode} { lappend nets $net } }
    foreach net $cascode { if {[dict exists $above $net] && [dict exists $below $net]} { lappend nets $net } }
    foreach net [dict keys $below] { if {![dict exists $above $net]} { lappend nets $net } }
    set nets [shielded $nets {inp inn outp outn}]
    set channel_top [expr {[llength $nets] * $bus_pitch}]
    set bus_y {}
    set shields {}
    set index 0
    foreach net $nets {
        set y [expr {$channel_top - $bus_width / 2.0 - $index * $bus_pitch}]
        if {$net eq "="} { lappend shields $y } elseif {$net ne "-"} { dict set bus_y $net $y }
        incr index
    }
    set taps {}

    # nmos row below the channel
    set nmos_top -1.5
    set x 3.0
    set tallest 0
    set previous 0
    set facing ""
    foreach entry $nmos {
        lassign $entry kind model w l nets
        set half_width [expr {$kind eq "mos" ? $l / 2.0 + 1.1 : $l / 2.0 + 2.9}]
        set x [expr {$x + $previous + $half_width + [apart $facing $kind $nets]}]
        set facing [expr {$kind eq "mos" ? [lindex $nets 2] : ""}]
        if {$kind eq "mos"} {
            set stubs [mos $model $w $l $x $nmos_top $nets]
            set tallest [expr {max($tallest, $w + 2.5)}]
        } else {
            set stubs [poly_resistor $l $x $nmos_top $nets]
        }
        foreach found $stubs {
            lassign $found net sx from
            stub $sx $from [dict get $bus_y $net]
            dict lappend taps $net $sx
        }
        set previous $half_width
    }
    set nmos_right [expr {$x + $previous}]
    set nmos_bottom [expr {$nmos_top - $tallest - 2.0}]
    tap_ring psd psc 0.5 $nmos_bottom [expr {$nmos_right + 1.0}] $nmos_top

    # pmos row above it, each device moved on until its stubs miss the nmos ones
    set pmos_bottom [expr {$channel_top + 1.5}]
    set x 3.0
    set previous 0
    set tallest 0
    set facing ""
    foreach entry $pmos {
        lassign $entry kind model w l nets
        set half_width [expr {$l / 2.0 + 1.1}]
        set x [expr {$x + $previous + $half_width + [apart $facing $kind $nets]}]
        set facing [lindex $nets 2]
        set reach [expr {$l / 2.0 + 0.825}]
        while 1 {
            set ok 1
            foreach dx [list -$reach 0 $reach] net $nets {
                if {![clear [expr {$x + $dx}] [dict get $bus_y $net] $pmos_bottom]} { set ok 0 }
            }
            if {$ok} break
            set x [expr {$x + 0.1}]
        }
        foreach found [mos $model $w $l $x $pmos_bottom $nets] {
            lassign $found net sx from
            stub $sx $from [dict get $bus_y $net]
            dict lappend taps $net $sx
        }
        set tallest [expr {max($tallest, $w + 2.5)}]
        set previous $half_width
    }
    set pmos_right [expr {$x + $previous}]
    set pmos_top [expr {$pmos_bottom + $tallest + 2.0}]
    rect nwell 0.1 [expr {$pmos_bottom - 0.4}] [expr {$pmos_right + 1.4}] [expr {$pmos_top + 0.4}]
    tap_ring nsd nsc 0.5 $pmos_bottom [expr {$pmos_right + 1.0}] $pmos_top

    # ring ties
    foreach net {vdda vssa} edge [list $pmos_bottom $nmos_top] sign {1 -1} {
        set y [expr {$edge + $sign * 0.205}]
        set sx 0.705
        while {![clear $sx [dict get $bus_y $net] $y]} { set sx [expr {$sx + 0.1}] }
        mcon $sx $y
        via1 $sx $y
        stub $sx $y [dict get $bus_y $net]
        dict lappend taps $net $sx
    }

    # mim array right of the pmos row, moved on until its tracks miss the nmos stubs
    set array_y [expr {$channel_top + 1.4 + 0.405 + 2.0}]
    set drops {}
    dict for {place key} $cells {
        if {[lindex $place 1] == 0} { lappend drops [list [lindex $key 1] [lindex $place 0] 0] }
    }
    set array_x [expr {$pmos_right + 4.0}]
    global pitch_x pitch_y
    while 1 {
        set ok 1
        dict for {place key} $cells {
            set column [lindex $place 0]
            foreach index {0} {
                if {![clear [track_x [expr {$array_x + $column * $pitch_x}] 0 1] [dict get $bus_y [lindex $key 0]] $array_y]} { set ok 0 }
            }
        }
        if {$ok} break
        set array_x [expr {$array_x + 0.1}]
    }
    lassign [draw_array $cells $array_x $array_y $drops] tracks dropped
    foreach track $tracks {
        lassign $track net tx
        stub $tx [expr {$array_y - 2.0}] [dict get $bus_y $net]
        dict lappend taps $net $tx
    }
    foreach {net x} [m4_drops $dropped $bus_y [expr {$array_y - 2.0}]] { dict lappend taps $net $x }
    set array_right [expr {$array_x + [llength $groups] * $pitch_x + 1.0}]

    # logic row right of the array, on its own substrate
    set row_y [expr {$channel_top + 4.0}]
    set logic_x [expr {$array_right + 3.0}]
    while 1 {
        set trial [logic_stub_places $pins $logic $logic_x $row_y]
        set ok 1
        foreach stub $trial {
            lassign $stub net sx sy
            if {![clear $sx [dict get $bus_y $net] $sy]} { set ok 0 }
        }
        if {$ok} break
        set logic_x [expr {$logic_x + 0.46}]
    }
    lassign [logic_row $pins $logic $logic_x $row_y 100.0] stubs logic_end
    load ota
    foreach found $stubs {
        lassign $found net sx sy
        pin_stub $sx $sy [dict get $bus_y $net]
        lappend runs [list $sx [dict get $bus_y $net] $sy]
        dict lappend taps $net $sx
    }
    rect m1 [expr {$logic_x - 1.0}] [expr {$row_y - 0.24}] [expr {$logic_end + 1.0}] [expr {$row_y + 0.24}]
    rect m1 [expr {$logic_x - 1.0}] [expr {$row_y + 2.48}] [expr {$logic_end + 1.0}] [expr {$row_y + 2.96}]
    rect isosub [expr {$logic_x - 1.5}] [expr {$row_y - 1.0}] [expr {$logic_end + 1.5}] [expr {$row_y + 3.72}]

    # ports leave upwards from their own bus, over the pmos row, where no stub is in the way
    set width [expr {max($nmos_right + 3.0, $logic_end + 4.0)}]
    set top [expr {max($pmos_top + 0.4, $array_y + 3 * $pitch_y, $row_y + 3.72)}]
    foreach x [list [expr {$logic_x - 0.15}] [expr {$logic_x - 0.75}]] { lappend runs [list $x $row_y $top] }
    set access {}
    foreach net $ports {
        if {$net in {vddd vssd}} continue
        if {![dict exists $taps $net]} { error "ota: port $net has no metal" }
        set xs [dict get $taps $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set found ""
        for {set step 0} {$step < 4000} {incr step} {
            set x [expr {$centre + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
            if {$x < 1.0 || $x > $pmos_right} continue
            if {[clear $x [dict get $bus_y $net] $top]} { set found [snap5 $x]; break }
        }
        if {$found eq ""} { error "ota: no way out for $net" }
        stub $found $top [dict get $bus_y $net]
        dict lappend taps $net $found
        dict set access $net [list up $found $top]
        # keep the later ways out well away from an input's or output's
        if {$net in {inp inn outp outn}} {
            foreach offset {-1.8 -0.9 0.9 1.8} {
                lappend runs [list [expr {$found + $offset}] [dict get $bus_y $net] $top]
            }
        }
    }

    # shields strapped to vssa left of the rows
    set strap_x -0.6
    set right -1e9
    dict for {net xs} $taps { set right [expr {max($right, [tcl::mathfunc::max {*}$xs])}] }
    dict lappend taps vssa $strap_x
    set ys [concat $shields [list [dict get $bus_y vssa]]]
    rect m2 [expr {$strap_x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] [expr {$strap_x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
    foreach y $ys { via2 $strap_x $y }
    foreach y $shields {
        rect m3 [expr {$strap_x - 0.2}] [expr {$y - $bus_width / 2.0}] [expr {$right + 0.2}] [expr {$y + $bus_width / 2.0}]
    }

    dict for {net xs} $taps {
        set y [dict get $bus_y $net]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        rect m3 [expr {$left - 0.2}] [expr {$y - $bus_width / 2.0}] [expr {$right + 0.2}] [expr {$y + $bus_width / 2.0}]
    }
    foreach net $ports {
        if {$net eq "vddd"} {
            label_at $net m1 [expr {$logic_x - 0.8}] [expr {$row_y + 2.72}]
            dict set access $net [list rail [expr {$logic_x - 0.15}] [expr {$row_y + 2.72}]]
        } elseif {$net eq "vssd"} {
            label_at $net m1 [expr {$logic_x - 0.8}] $row_y
            dict set access $net [list rail [expr {$logic_x - 0.75}] $row_y]
        } else {
            lassign [dict get $access $net] kind x y
            label_at $net m2 $x [expr {$y - 0.1}]
        }
    }
    port makeall
    return [list $width $access $nmos_bottom $top]
}

# where logic_row would put the pin stubs, without drawing
proc logic_stub_places {pins entries x0 y0} {
    set x $x0
    set found {}
    set last -100.0
    set x [expr {$x + 0.46}]
    foreach entry $entries {
        set cell sky130_fd_sc_hd__[lindex $entry 0]
        set connections [lrange $entry 1 end]
        set names [dict keys $connections]
        set points [pin_points $pins $cell $names]
        while {[expr {$x + [tcl::mathfunc::min {*}[lmap point $points {lindex $point 0}]]}] - $last < 0.42} { set x [expr {$x + 0.46}] }
        foreach name $names point $points {
            lappend found [list [dict get $connections $name] [expr {$x + [lindex $point 0]}] [expr {$y0 + [lindex $point 1]}]]
            set last [expr {max($last, $x + [lindex $point 0])}]
        }
        set x [expr {$x + [dict get $pins $cell SIZE]}]
    }
    return $found
}

# the core: both capacitor sets side by side, the ota below them, joined through a channel between

proc core {set_info ota_info} {
    global root bus_pitch bus_width
    lassign $set_info set_width set_access set_bottom axis
    lassign $ota_info ota_width ota_access ota_bottom ota_top
    cellname create mdac_core
    load mdac_core

    set lines [subckt_lines $root/circuit/mdac_core.spice mdac_core]
    set ports [lrange [lindex $lines 0] 2 end]
    set instances {}
    foreach line [lrange $lines 1 end] {
        set fields [regsub -all {\s+} $line { }]
        if {![string match x* [lindex $fields 0]]} continue
        lappend instances [list [lindex $fields 0] [lrange $fields 1 end-1] [lindex $fields end]]
    }
    set formal [dict create capset [lrange [lindex [subckt_lines $root/circuit/capset.spice capset] 0] 2 end] \
                            ota [lrange [lindex [subckt_lines $root/circuit/ota.spice ota] 0] 2 end]]

    # every net that a lead reaches, and its leads
    set gap 26.0
    set leads {}
    set channel_nets {}
    set set_x 0.0
    set count 0
    foreach instance $instances {
        lassign $instance name actual model
        if {$model ne "capset"} continue
        foreach port [dict get $formal capset] net $actual {
            lappend leads [list $net capset $set_x $port]
            if {[lsearch -exact $channel_nets $net] < 0} { lappend channel_nets $net }
        }
        set set_x [expr {$set_x + $set_width + $gap}]
        incr count
    }
    if {$count != 2} { error "core: expected two capset instances, found $count" }
    foreach instance $instances {
        lassign $instance name actual model
        if {$model ne "ota"} continue
        foreach port [dict get $formal ota] net $actual {
            lappend leads [list $net ota 0 $port]
            if {[lsearch -exact $channel_nets $net] < 0} { lappend channel_nets $net }
        }
    }
    foreach net $ports { if {[lsearch -exact $channel_nets $net] < 0} { error "core: port $net reaches no instance" } }

    # placement
    set total [expr {2 * $set_width + $gap}]
    set ota_x [expr {max(0.0, ($total - $ota_width) / 2.0 - 10.0)}]
    set channel_bottom [expr {$ota_top + 2.0}]
    # the sets' signal nets on top, the ota's outputs at the bottom, next to their leads
    set first {vinp vinn outp outn sump sumn}
    set last {otap otan}
    set middle {}
    foreach net $channel_nets { if {$net ni $first && $net ni $last} { lappend middle $net } }
    set channel_nets [spaced [concat $first $middle $last] {cmr vcmfb}]
    set channel_nets [shielded $channel_nets {vinp vinn outp outn sump sumn otap otan} 2]
    set channel_top [expr {$channel_bottom + [llength $channel_nets] * $bus_pitch}]
    set set_y [expr {$channel_top + 1.5 - $set_bottom}]
    place ota $ota_x 0
    place capset 0 $set_y
    place capset [expr {$set_width + $gap}] $set_y
    set bus_y {}
    set index 0
    set shields {}
    foreach net $channel_nets {
        set y [expr {$channel_top - $bus_width / 2.0 - $index * $bus_pitch}]
        if {$net eq "="} { lappend shields $y } elseif {$net ne "-"} { dict set bus_y $net $y }
        incr index
    }

    # leads: m4 down from the sets, m2 up from the ota
    # The side leads are ranked by height, the lowest nearest the set, so that no jog crosses
    # another lead, and a vssa shield runs down between each two of them.
    set lead_offset 4.5
    set lead_pitch 2.4
    set rank {}
    set side_count {left 0 right 0}
    set side_top -1e9
    dict for {port place} $set_access {
        lassign $place kind px py
        if {$kind ni {left right}} continue
        set n 0
        dict for {other there} $set_access {
            if {[lindex $there 0] eq $kind && [lindex $there 2] < $py} { incr n }
        }
        dict set rank $port $n
        dict incr side_count $kind
        set side_top [expr {max($side_top, $py)}]
    }
    set taps {}
    set slots {left 0 right 0 axis 0 local 0 bottom 0}
    set previous ""
    foreach lead $leads {
        lassign $lead net owner origin port
        set target [dict get $bus_y $net]
        if {$owner eq "capset"} {
            if {$origin ne $previous} { set slots {left 0 right 0 axis 0 local 0 bottom 0}; set previous $origin }
            lassign [dict get $set_access $port] kind px py
            set py [expr {$py + $set_y}]
            set px [expr {$px + $origin}]
            switch $kind {
                left - right {
                    set n [dict get $rank $port]
                    set lx [expr {$kind eq "left" ? $px - $lead_offset - $n * $lead_pitch : $px + $lead_offset + $n * $lead_pitch}]
                    rect m3 [expr {min($px, $lx) - 0.2}] [expr {$py - 0.2}] [expr {max($px, $lx) + 0.2}] [expr {$py + 0.2}]
                }
                axis {
                    set n [dict get $slots axis]
                    dict incr slots axis
                    set lx [expr {$px - 30.0 + $n * 0.8}]
                }
                local {
                    set n [dict get $slots local]
                    dict incr slots local
                    set lx [expr {$origin + $axis + 3.0 + $n * 0.8}]
                    rect m3 [expr {$lx - 0.2}] [expr {$py - 0.2}] $px [expr {$py + 0.2}]
                }
                rail {
                    set lx $px
                    via1 $lx $py
                    via2 $lx $py
                    rect m3 [expr {$lx - 0.3}] [expr {$py - 0.3}] [expr {$lx + 0.3}] [expr {$py + 0.3}]
                }
                bottom {
                    set n [dict get $slots bottom]
                    dict incr slots bottom
                    set lx [expr {$px - $n * 0.7}]
                    rect m3 [expr {$lx - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
                }
            }
            via3 $lx $py
            rect m4 [expr {$lx - 0.2}] [expr {$target - 0.2}] [expr {$lx + 0.2}] [expr {$py + 0.2}]
            via3 $lx $target
        } else {
            lassign [dict get $ota_access $port] kind px py
            set lx [expr {$px + $ota_x}]
            if {$kind eq "rail"} { via1 $lx $py }
            rect m2 [expr {$lx - 0.14}] [expr {$py - 0.185}] [expr {$lx + 0.14}] [expr {$target + 0.185}]
            via2 $lx $target
        }
        dict lappend taps $net $lx
    }

    # channel buses, ports out to the left edge in the order of the schematic
    set left_edge -7.5
    dict for {net xs} $taps { set left_edge [expr {min($left_edge, [tcl::mathfunc::min {*}$xs] - 1.5)}] }
    # the n nets of the signal path leave on the right, so that each bus mirrors its p partner
    set right_edge [expr {$total - $left_edge}]
    set right_ports {vinn outn otan}
    dict for {net xs} $taps {
        set y [dict get $bus_y $net]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {$net in $right_ports} {
            set right $right_edge
        } elseif {[lsearch -exact $ports $net] >= 0} {
            set left $left_edge
        }
        rect m3 [expr {$left - 0.2}] [expr {$y - $bus_width / 2.0}] [expr {$right + 0.2}] [expr {$y + $bus_width / 2.0}]
    }
    foreach net $ports {
        set x [expr {$net in $right_ports ? $right_edge - 0.2 : $left_edge + 0.2}]
        label_at $net m3 $x [dict get $bus_y $net]
    }

    # shields between the side leads, down to the top channel shield
    set shield_top [tcl::mathfunc::max {*}$shields]
    foreach origin [list 0.0 [expr {$set_width + $gap}]] {
        foreach kind {left right} edge [list $origin [expr {$origin + $set_width}]] sign {-1 1} {
            for {set k 0} {$k <= [dict get $side_count $kind]} {incr k} {
                set sx [expr {$edge + $sign * ($lead_offset + ($k - 0.5) * $lead_pitch)}]
                rect m4 [expr {$sx - 0.2}] [expr {$shield_top - 0.2}] [expr {$sx + 0.2}] [expr {$side_top + $set_y + 1.0}]
                via3 $sx $shield_top
            }
        }
    }

    # shields across the channel, strapped to vssa left of the port ends
    set strap_x [expr {$left_edge - 1.2}]
    set right [expr {$total - $strap_x}]
    set vssa_y [dict get $bus_y vssa]
    rect m3 [expr {$strap_x - 0.2}] [expr {$vssa_y - $bus_width / 2.0}] $left_edge [expr {$vssa_y + $bus_width / 2.0}]
    set ys [concat $shields [list $vssa_y]]
    rect m2 [expr {$strap_x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] [expr {$strap_x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
    foreach y $ys { via2 $strap_x $y }
    foreach y $shields {
        rect m3 [expr {$strap_x - 0.2}] [expr {$y - $bus_width / 2.0}] [expr {$right + 0.2}] [expr {$y + $bus_width / 2.0}]
    }
    port makeall
    return [list $total $channel_bottom $channel_top]
}

# build, writing the GDS into the current folder

proc finish {cell} {
    load $cell
    gds write $cell.gds
    puts "WROTE $cell"
    quit -noprompt
}

if {[catch {
    set half [capset_half $logic_half]
    if {$top_cell eq "capset_half"} { finish capset_half }
    set set_info [capset $half]
    if {$top_cell eq "capset"} { finish capset }
    set ota_info [ota]
    if {$top_cell eq "ota"} { finish ota }
    core $set_info $ota_info
    finish mdac_core
}]} {
    puts "FAILED $::errorInfo"
    quit -noprompt
}
