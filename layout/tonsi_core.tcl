# Run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tonsi_core.tcl

set netlist_path cells/tonsi_core.spice
set gds_path build/gds/tonsi_core.gds

# STACKS
# Each cell is one column of devices, listed from the bottom up, NMOS under the well and PMOS in it.
# A device of the netlist that no stack names stops the build. drive_below turns a dummy's drive contact
# down, away from a switch's gate-net bar above it; gap_above adds room above a device; gate_li gives the
# length of li on a switch's gate-net strip, which balances its drive's coupling against its dummy's.
set columns {
    a {memory memorya gate gatea mirror 0
       nmos {biasamplifierloada compensationa amplifiera cascodea memorya dummyfasta gatefasta gateslowa dummyslowa}
       pmos {amplifierloada biasa biascascodea biasamplifiera biascompensationa}
       inputs {gatefasta up gateslowa down} downward {cascodea memorya} drive_below {dummyfasta} gap_above {dummyfasta 1.0}
       gate_li {gatefasta 1.1 gateslowa 1.1}}
    p {memory memoryp gate gatep mirror 0
       nmos {biascompensationp biasamplifierp biasp biascascodep amplifierloadp dummyslowp_n gateslowp_n gatefastp_n dummyfastp_n}
       pmos {dummyfastp_p gatefastp_p gateslowp_p dummyslowp_p memoryp cascodep amplifierp compensationp biasamplifierloadp}
       inputs {gateslowp_n up gatefastp_n down gatefastp_p up gateslowp_p down} downward {memoryp}
       drive_below {dummyslowp_n dummyfastp_p} gate_li {gatefastp_p 0.75 gateslowp_p 0.375}}
    b {memory memoryb gate gateb mirror 1
       nmos {biasamplifierloadb compensationb amplifierb cascodeb memoryb dummyfastb gatefastb gateslowb dummyslowb}
       pmos {amplifierloadb biasb biascascodeb biasamplifierb biascompensationb}
       inputs {gatefastb up gateslowb down} downward {cascodeb memoryb} drive_below {dummyfastb} gap_above {dummyfastb 1.0}
       gate_li {gatefastb 1.1 gateslowb 1.1}}
}

# SPACINGS IN UM
set device_gap 0.6
set well_gap 2.0
set column_gap 5.0
set track_pitch 1.0
set track_width 0.5
set bus_pitch 1.4
set bus_width 0.6
set dummy_lift 1.0       ;# a dummy's poly contact off its strips' ends
set dummy_bar_gap 0.8    ;# a dummy's gate-net bar off its poly's end
set input_gap 0.8        ;# a switch's input bar off its drive row, room for a shield
set switch_gate_li 0.6   ;# gate-net li kept this far from a switch's input end

# NETLIST

proc read_netlist {path} {
    if {![file readable $path]} {error "cannot read the netlist $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim [lindex [split $raw ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "$path: a continuation line opens the file"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq "tonsi_core"} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            if {![regexp {^x(\w+)$} $first -> name] || [llength $words] < 6} {
                error "$path: cannot read the element '$line'"
            }
            set sizes [dict create]
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=([-+0-9.e]+)$} $word -> key value]} {
                    error "$path: cannot read '$word' of $name"
                }
                dict set sizes $key $value
            }
            foreach key {w l nf} {
                if {![dict exists $sizes $key]} {error "$path: $name has no $key"}
            }
            dict set devices $name [dict create \
                drain [lindex $words 1] gate [lindex $words 2] source [lindex $words 3] \
                body [lindex $words 4] model [lindex $words 5] \
                w [dict get $sizes w] l [dict get $sizes l] nf [expr {int([dict get $sizes nf])}]]
        }
    }
    if {![llength $ports]} {error "$path holds no .subckt tonsi_core"}
    if {![dict size $devices]} {error "$path: tonsi_core holds no devices"}
    return [list $ports $devices]
}

# DRAWING PRIMITIVES
# Coordinates are um in the column's own frame; the column's origin and mirror map them onto the core.

proc units_of {value} {return [expr {int(round($value * 200.0))}]}

proc to_core {x} {
    global frame
    return [expr {[dict get $frame origin] + [dict get $frame sign] * $x}]
}

proc paint_box {layer x1 y1 x2 y2} {
    set left [to_core $x1]
    set right [to_core $x2]
    if {$left > $right} {lassign [list $left $right] right left}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [units_of $left] [units_of $y1] [units_of $right] [units_of $y2]
    paint $layer
}

proc square {layer x y half} {paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc via_stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set sizes {0.085 0.13 0.14 0.16}
    for {set level [lsearch $levels $from]} {$level < [lsearch $levels $to]} {incr level} {
        if {$level > 0} {square [lindex $levels $level] $x $y 0.22}
        square [lindex $levels [expr {$level + 1}]] $x $y [expr {$level + 1 == 4 ? 0.3 : ($level + 1 == 3 ? 0.25 : 0.22)}]
        square [lindex $cuts $level] $x $y [lindex $sizes $level]
    }
}

# DEVICE PLAN
# Which net each strip carries, and whether its bar is drawn above (up) or below (down) the device.

proc plan_device {name device spec toward} {
    set memory [expr {$name eq [dict get $spec memory]}]
    set gate_net [dict get $spec gate]
    set drain [dict get $device drain]
    set source [dict get $device source]
    set fingers [expr {[dict get $device nf] + 2 * $memory}]

    # The memory's outer strips are its source, so that the dummy fingers beyond them sit wholly on it.
    # A gate switch has the gate net outside, so that its input is one narrow strip in the middle.
    set switch [expr {($source eq $gate_net) != ($drain eq $gate_net)}]
    set dummy [expr {!$memory && $source eq $gate_net && $drain eq $gate_net}]
    set outer_net [expr {$memory ? $source : $drain}]
    set inner_net [expr {$memory ? $drain : $source}]
    if {$switch} {
        set outer_net $gate_net
        set inner_net [expr {$source eq $gate_net ? $drain : $source}]
    }
    set nets {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set inner [expr {($index - $memory) % 2}]
        if {$memory && ($index == 0 || $index == $fingers)} {set inner 0}
        lappend nets [expr {$inner ? $inner_net : $outer_net}]
    }

    # A gate switch turns its input strips the way the stack says, so that the two switches of a cell
    # face each other with their inputs and their dummies with the gate net.
    if {$switch} {
        set other [expr {$source eq $gate_net ? $drain : $source}]
        if {![dict exists $spec inputs $name]} {error "$name is a gate switch, and its stack gives no direction for its input"}
        set direction [dict get $spec inputs $name]
        set facing [dict create $other $direction $gate_net [expr {$direction eq "up" ? "down" : "up"}]]
        set input_up [expr {$direction eq "up"}]
    } elseif {$source eq $gate_net} {
        # A dummy's strips all carry the gate net; its bar faces away from the drive's contact, which
        # is on top unless a switch's gate-net bar lies above.
        set input_up [expr {!([dict exists $spec drive_below] && $name in [dict get $spec drive_below])}]
        set facing [dict create $gate_net [expr {$input_up ? "down" : "up"}]]
    } elseif {[dict exists $spec downward] && $name in [dict get $spec downward]} {
        set facing [dict create $drain down $source up]
    } else {
        set facing [dict create $drain up $source down]
    }
    if {![info exists input_up]} {set input_up 1}
    return [dict create nets $nets facing $facing fingers $fingers memory $memory switch $switch dummy $dummy input_up $input_up gate_net $gate_net \
        gate_li [expr {[dict exists $spec gate_li $name] ? [dict get $spec gate_li $name] : 0}]]
}

# DEVICE GENERATION
# The generator draws the fingers with their contact columns; the bars that join them are drawn here.

proc selected_box {layer x1 y1 x2 y2} {
    box values [units_of $x1] [units_of $y1] [units_of $x2] [units_of $y2]
    select clear
    select area $layer
    set found [select bbox]
    set layers [lindex [what -list] 0]
    select clear
    if {![llength $layers]} {error "the generator drew no $layer where it was expected"}
    return [lmap value $found {expr {$value * 0.005}}]
}

proc generate {name device plan} {
    global generated dummy_lift switch_gate_li
    if {[dict exists $generated $name]} {return [dict get $generated $name]}
    set fingers [dict get $plan fingers]
    set switch [dict get $plan switch]
    set trimmed [expr {$switch || [dict get $plan dummy]}]
    set model [dict get $device model]
    if {[info commands ::sky130::${model}_draw] eq ""} {error "$name: the kit has no generator for $model"}
    set finger_width [expr {[dict get $device w] / double([dict get $device nf])}]
    set length [dict get $device l]
    set interleaved [expr {$fingers > 1 && $length < 0.26}]

    # A switch long enough for one row of gate contacts takes its drive from the input's end,
    # away from the gate net's bar.
    set topc 1
    set botc $interleaved
    if {($switch || [dict get $plan dummy]) && !$interleaved} {
        set topc [dict get $plan input_up]
        set botc [expr {!$topc}]
    }
    set parameters [dict merge [::sky130::${model}_defaults] [dict create \
        w $finger_width l $length nf $fingers m 1 guard 0 topc $topc botc $botc \
        viagate 0 viasrc [expr {$trimmed ? 0 : 100}] viadrn [expr {$trimmed ? 0 : 100}] diffcov 100]]
    load tonsi_core_$name -silent
    ::sky130::${model}_draw $parameters
    set pmos [string match *pfet* $model]
    set diffusion [expr {$pmos ? "pdiff" : "ndiff"}]

    # LIFTED DRIVE CONTACT
    # A dummy's poly contact and its li sit beside the ends of two gate-net strips, so the contact is
    # stretched up on the bare gate, away from them.
    if {[dict get $plan dummy] && $dummy_lift > 0} {
        lassign [selected_box $diffusion -1000 -1000 1000 1000] - diffusion_bottom - diffusion_top
        if {$topc} {
            box values [units_of -1000] [units_of [expr {$diffusion_top + 0.105}]] [units_of 1000] [units_of 1000]
        } else {
            box values [units_of -1000] [units_of -1000] [units_of 1000] [units_of [expr {$diffusion_bottom - 0.105}]]
        }
        select clear
        select area
        stretch [expr {$topc ? "n" : "s"}] [units_of $dummy_lift]
        select clear
    }

    # STRIPS AND GATE ROWS
    # With no bottom gate contacts the generator centres the device on its contacts, not its channel.
    lassign [selected_box $diffusion -1000 -1000 1000 1000] - diffusion_bottom - diffusion_top
    set half [expr {($diffusion_top - $diffusion_bottom) / 2.0}]
    set middle [expr {($diffusion_top + $diffusion_bottom) / 2.0}]
    lassign [selected_box li -1000 [expr {$middle - $half + 0.01}] 1000 [expr {$middle + $half - 0.01}]] left - right -
    lassign [selected_box li -1000 -1000 1000 1000] - li_bottom - li_top
    if {$trimmed} {
        set column_bottom [expr {$middle - $half}]
        set column_top [expr {$middle + $half}]
    } else {
        lassign [selected_box m1 -1000 -1000 1000 1000] - column_bottom - column_top
    }
    select top cell
    set outline [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    set first [expr {$left + 0.085}]
    set pitch [expr {($right - 0.085 - $first) / double($fingers)}]
    set strips {}
    for {set index 0} {$index <= $fingers} {incr index} {lappend strips [expr {$first + $index * $pitch}]}

    # TRIMMED CONTACTS
    # A gate switch keeps one contact at the far end of each strip, the input's toward its bar and the
    # gate net's toward the other, so that no contact or metal of the input faces one of the gate net.
    set anchors [lrepeat [llength $strips] $middle]
    if {$trimmed} {
        set contact [expr {$pmos ? "pdc" : "ndc"}]
        set anchors {}
        foreach x $strips net [dict get $plan nets] {
            set end [expr {[dict get $plan facing $net] eq "up" ? 1 : -1}]
            box values [units_of [expr {$x - 0.085}]] [units_of [expr {$middle - $half - 0.1}]] [units_of [expr {$x + 0.085}]] [units_of [expr {$middle + $half + 0.1}]]
            erase $contact
            erase li
            box values [units_of [expr {$x - 0.085}]] [units_of [expr {$middle - $half}]] [units_of [expr {$x + 0.085}]] [units_of [expr {$middle + $half}]]
            paint $diffusion
            set centre [expr {$middle + $end * ($half - 0.145)}]
            lappend anchors $centre
            box values [units_of [expr {$x - 0.085}]] [units_of [expr {$centre - 0.085}]] [units_of [expr {$x + 0.085}]] [units_of [expr {$centre + 0.085}]]
            paint $contact
            set inner [expr {$centre - $end * 0.165}]
            set outer [expr {$centre + $end * 0.165}]
            box values [units_of [expr {$x - 0.085}]] [units_of [expr {min($inner, $outer)}]] [units_of [expr {$x + 0.085}]] [units_of [expr {max($inner, $outer)}]]
            paint li

            # A listed switch's gate-net strip carries li for the given length from its contact, short of
            # the input's end. In A and B its drive then couples into the gate about as much as its
            # dummy's does; in P only the p halves carry it, and the charge they add offsets P's held current.
            set length [expr {min([dict get $plan gate_li], 2 * $half - $switch_gate_li)}]
            if {$switch && $net eq [dict get $plan gate_net] && $length > 0} {
                set reach [expr {$centre - $end * $length}]
                box values [units_of [expr {$x - 0.085}]] [units_of [expr {min($reach, $centre)}]] [units_of [expr {$x + 0.085}]] [units_of [expr {max($reach, $centre)}]]
                paint li
            }

            # The metal1 contact sits at the li pad's outer end, to keep the two nets' metal apart on narrow fingers.
            set via [expr {$centre + $end * 0.08}]
            box values [units_of [expr {$x - 0.085}]] [units_of [expr {$via - 0.085}]] [units_of [expr {$x + 0.085}]] [units_of [expr {$via + 0.085}]]
            paint mcon
            set inner [expr {$via - $end * 0.145}]
            box values [units_of [expr {$x - 0.115}]] [units_of [expr {min($inner, $via)}]] [units_of [expr {$x + 0.115}]] [units_of [expr {max($inner, $via)}]]
            paint m1
            lset anchors end $via
        }
    }
    dict set generated $name [dict create strips $strips anchors $anchors half $half middle $middle interleaved $interleaved outline $outline \
        gate_below [expr {!$topc}] \
        top_row [expr {$li_top - 0.085}] bottom_row [expr {$li_bottom + 0.085}] \
        column_bottom $column_bottom column_top $column_top \
        pmos $pmos]
    return [dict get $generated $name]
}

# COLUMN

proc stub {net x y} {
    global stubs
    dict lappend stubs $net [list $x $y]
}

proc draw_device {name device geometry plan cx cy} {
    global frame stubs spine_stubs gate_net dummy_bar_gap input_gap drive_shields
    set strips [dict get $geometry strips]
    set fingers [expr {[llength $strips] - 1}]
    set half [dict get $geometry half]
    set top_row [expr {$cy + [dict get $geometry top_row]}]
    set bottom_row [expr {$cy + [dict get $geometry bottom_row]}]
    set up_y [expr {$top_row + 0.7}]
    set low_contacts [expr {[dict get $geometry interleaved] || [dict get $geometry gate_below]}]
    set down_y [expr {[dict get $geometry gate_below] ? $bottom_row - 0.7 : ($low_contacts ? $bottom_row - 0.45 : $cy + [dict get $geometry column_bottom] - 0.45)}]
    # A dummy's gate-net bar stands off its poly's end, which it would otherwise face across 0.1 um
    if {[dict get $plan dummy]} {
        set up_y [expr {$up_y + $dummy_bar_gap}]
        set down_y [expr {$down_y - $dummy_bar_gap}]
    }
    # A switch's input bar stands off its drive row, with a grounded metal2 line between the two stubs
    if {[dict get $plan switch]} {
        if {[dict get $plan input_up]} {
            set up_y [expr {$up_y + $input_gap}]
        } else {
            set down_y [expr {$down_y - $input_gap}]
        }
    }
    set strips [lmap x $strips {expr {$cx + $x}}]
    set gate [dict get $device gate]
    set nets [dict get $plan nets]
    set facing [dict get $plan facing]
    set dummies [dict get $plan memory]

    # BARS
    foreach net [dict keys $facing] {
        set direction [dict get $facing $net]
        set bar_y [expr {$direction eq "up" ? $up_y : $down_y}]
        set xs {}
        foreach x $strips strip_net $nets anchor [dict get $geometry anchors] {
            if {$strip_net ne $net} continue
            lappend xs $x
            paint_box m1 [expr {$x - 0.115}] [expr {$cy + $anchor}] [expr {$x + 0.115}] [expr {$bar_y + ($direction eq "up" ? 0.22 : -0.22)}]
        }
        paint_box m1 [expr {[lindex $xs 0] - 0.115}] [expr {$bar_y - 0.22}] [expr {[lindex $xs end] + 0.115}] [expr {$bar_y + 0.22}]
        if {$net eq $gate_net} {
            via_stack [lindex $xs 0] $bar_y m1 m2
            lappend spine_stubs [list [lindex $xs 0] $bar_y]
        } else {
            via_stack [lindex $xs end] $bar_y m1 m2
            stub $net [lindex $xs end] $bar_y
        }
    }

    # GATE
    set centres {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend centres [expr {([lindex $strips $index] + [lindex $strips [expr {$index + 1}]]) / 2.0}]
    }
    if {$dummies} {
        # Dummy fingers: each gate is bridged in metal1 to the two source strips around it.
        foreach finger [list 0 [expr {$fingers - 1}]] {
            set xl [lindex $strips $finger]
            set xr [lindex $strips [expr {$finger + 1}]]
            foreach x [list $xl $xr] {paint_box m1 [expr {$x - 0.115}] $cy [expr {$x + 0.115}] $top_row}
            paint_box m1 [expr {$xl - 0.115}] [expr {$top_row - 0.15}] [expr {$xr + 0.115}] [expr {$top_row + 0.15}]
            square mcon [lindex $centres $finger] $top_row 0.085
        }
        paint_box li [lindex $centres 1] [expr {$top_row - 0.085}] [lindex $centres end-1] [expr {$top_row + 0.085}]
        set gx [lindex $centres 1]
        via_stack $gx $top_row li m2
        lappend spine_stubs [list $gx $top_row]
    } else {
        set gx [expr {[lindex $strips end] + 0.55}]
        set gate_row [expr {[dict get $geometry gate_below] ? $bottom_row : $top_row}]
        paint_box li [lindex $centres 0] [expr {$gate_row - 0.085}] [expr {$gx + 0.085}] [expr {$gate_row + 0.085}]
        if {[dict get $geometry interleaved]} {
            paint_box li [lindex $centres 0] [expr {$bottom_row - 0.085}] [expr {$gx + 0.085}] [expr {$bottom_row + 0.085}]
            paint_box li [expr {$gx - 0.085}] [expr {$bottom_row - 0.085}] [expr {$gx + 0.085}] [expr {$top_row + 0.085}]
        }
        via_stack $gx $gate_row li m2
        if {[dict get $plan switch]} {
            set input_y [expr {[dict get $plan input_up] ? $up_y : $down_y}]
            lappend drive_shields [list [expr {[lindex $strips 0] - 0.2}] [expr {($gate_row + $input_y) / 2.0}]]
        }
        if {$gate eq $gate_net} {
            lappend spine_stubs [list $gx $gate_row]
        } else {
            stub $gate $gx $gate_row
        }
    }
    set outline [dict get $geometry outline]
    return [list [expr {$down_y - 0.22}] [expr {max($up_y + 0.22, $cy + [lindex $outline 3])}] \
        [expr {max($gx + 0.3, [lindex $strips end] + 0.3, $cx + [lindex $outline 2])}]]
}

proc tap_strip {kind x y1 y2} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    paint_box $diffusion [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    paint_box $contact [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    paint_box li [expr {$x - 0.165}] [expr {$y1 + 0.12}] [expr {$x + 0.165}] [expr {$y2 - 0.12}]
    paint_box mcon [expr {$x - 0.085}] [expr {$y1 + 0.25}] [expr {$x + 0.085}] [expr {$y2 - 0.25}]
    paint_box m1 [expr {$x - 0.22}] [expr {$y1 + 0.15}] [expr {$x + 0.22}] [expr {$y2 - 0.15}]
}

proc tap_row {kind x1 x2 y} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    paint_box $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    paint_box $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    paint_box li [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
    paint_box mcon [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
    paint_box m1 [expr {$x1 + 0.08}] [expr {$y - 0.22}] [expr {$x2 - 0.08}] [expr {$y + 0.22}]

    # Metal2 on the row keeps the fringe of the drive stubs above off the memory's gate wiring.
    paint_box m2 [expr {$x1 + 0.08}] [expr {$y - 0.22}] [expr {$x2 - 0.08}] [expr {$y + 0.22}]
    foreach x [list [expr {$x1 + 0.6}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.6}]] {square via1 $x $y 0.13}
}

# Stacks one column into the cell target. Returns its width, its height and its tracks
# (net to x, bottom and top) with the ground plate as the net vss.
proc draw_column {target spec devices} {
    global frame stubs spine_stubs gate_net device_gap well_gap track_pitch track_width labels dummy_bar_gap input_gap drive_shields
    set stubs [dict create]
    set drive_shields {}
    set spine_stubs {}
    set gate_net [dict get $spec gate]
    set memory [dict get $spec memory]
    # Magic counts fringe out to 8 um, and a spine at 0.6 um coupled about 10 aF into each switch's wiring
    set spine_x -4.0
    set left_tap_x 1.8
    set device_left 3.0

    # GENERATE
    set geometries [dict create]
    set plans [dict create]
    set stack [concat [dict get $spec nmos] [dict get $spec pmos]]
    set memory_index [lsearch $stack $memory]
    foreach name $stack {
        set device [dict get $devices $name]
        if {$name eq $memory} {
            if {[dict get $device nf] % 2} {error "$name has an odd nf: a dummy finger at its drain end would not be shorted"}
            if {[dict get $device l] < 0.26} {error "$name is too short for its dummy fingers' gate contacts"}
        }
        set toward [expr {[lsearch $stack $name] < $memory_index ? "up" : "down"}]
        dict set plans $name [plan_device $name $device $spec $toward]
        dict set geometries $name [generate $name $device [dict get $plans $name]]
    }
    load $target -silent

    # PLACE AND WIRE
    set cursor 1.2
    set right_edge 0
    set regions {}
    set tap_rows {}
    set stacked {}
    foreach well {nmos pmos} {
        set region_right 0
        set region_bottom [expr {$cursor - 1.2}]
        if {$well eq "pmos"} {
            set cursor [expr {$cursor + $well_gap}]
            set region_bottom [expr {$cursor - 1.2}]
        }
        foreach name [dict get $spec $well] {
            set device [dict get $devices $name]
            set geometry [dict get $geometries $name]
            if {[dict get $geometry pmos] != ($well eq "pmos")} {error "$name is placed in the wrong well"}
            set outline [dict get $geometry outline]
            set wide [expr {[lindex $outline 2] - [lindex $outline 0] > 20.0}]
            if {$wide} {
                lappend tap_rows $well [expr {$cursor + 0.3}]
                set cursor [expr {$cursor + 0.6 + $device_gap}]
            }
            set cx [expr {$device_left - [lindex $outline 0]}]
            set bottom [expr {min([lindex $outline 1], [dict get $geometry column_bottom] - 0.9 - ([dict get $plans $name dummy] ? $dummy_bar_gap : 0))}]
            if {[dict get $geometry interleaved] || [dict get $geometry gate_below]} {set bottom [expr {min($bottom, [dict get $geometry bottom_row] - 0.8)}]}
            if {[dict get $plans $name switch] && ![dict get $plans $name input_up]} {set bottom [expr {$bottom - $input_gap}]}
            set cy [expr {$cursor - $bottom}]
            set cy [expr {round($cy * 200.0) / 200.0}]
            set cx [expr {round($cx * 200.0) / 200.0}]
            box values 0 0 0 0
            set placement [list child 0 0 parent [units_of [to_core $cx]] [units_of $cy]]
            if {[dict get $frame sign] < 0} {set placement [linsert $placement 0 h]}
            getcell tonsi_core_$name {*}$placement
            lassign [draw_device $name $device $geometry [dict get $plans $name] $cx $cy] low top right
            lappend stacked [list $name $well $low $top $right]
            set cursor [expr {$top + $device_gap}]
            if {[dict exists $spec gap_above $name]} {set cursor [expr {$cursor + [dict get $spec gap_above $name]}]}
            if {$wide} {
                lappend tap_rows $well [expr {$cursor + 0.3}]
                set cursor [expr {$cursor + 0.6 + $device_gap}]
            }
            set region_right [expr {max($region_right, $right)}]
            set right_edge [expr {max($right_edge, $right)}]
        }
        lappend regions $well $region_bottom [expr {$cursor + 0.6}] [expr {$region_right + 1.2}]
        set cursor [expr {$cursor + 0.6}]
    }
    set height [expr {$cursor + 0.6}]

    # TAPS AND WELL
    # Each well has a tap strip on both sides of its devices, so that no diffusion is over 15 um from a tap,
    # and a tap row across it above and below a device wider than 24 um.
    foreach {well y1 y2 right_tap_x} $regions {
        foreach {row_well y} $tap_rows {
            if {$row_well eq $well} {tap_row [expr {$well eq "nmos" ? "p" : "n"}] $left_tap_x $right_tap_x $y}
        }
        if {$well eq "nmos"} {
            tap_strip p $left_tap_x $y1 [expr {$y2 - 0.6}]
            via_stack $left_tap_x [expr {$y1 + 0.6}] m1 m3
            tap_strip p $right_tap_x $y1 [expr {$y2 - 0.6}]
            via_stack $right_tap_x [expr {$y1 + 0.6}] m1 m2
            stub vss $right_tap_x [expr {$y1 + 0.6}]
        } else {
            paint_box nwell [expr {$left_tap_x - 0.7}] [expr {$y1 - 0.4}] [expr {$right_tap_x + 1.0}] [expr {$y2 + 0.4}]
            tap_strip n $left_tap_x $y1 $y2
            tap_strip n $right_tap_x $y1 $y2
            paint_box m1 [expr {$left_tap_x - 0.22}] [expr {$y2 - 0.82}] [expr {$right_tap_x + 0.22}] [expr {$y2 - 0.38}]
            via_stack $right_tap_x [expr {$y2 - 0.6}] m1 m2
            stub vdd $right_tap_x [expr {$y2 - 0.6}]
        }
    }

    # DRIVE SHIELDS
    # Each switch's drive stub and input stub run side by side to the tracks, and a metal2 line between
    # them, tied to the grounded metal3 strip in front of the tracks, keeps the drive's edge off the input.
    set shield_end [expr {$right_edge + 3.2}]
    foreach shield $drive_shields {
        lassign $shield x y
        foreach {well y1 y2 right_tap_x} $regions {
            if {$y > $y1 + 0.5 && $y < $y2 - 0.5} {
                paint_box m2 $x [expr {$y - 0.15}] $shield_end [expr {$y + 0.15}]
                via_stack $shield_end $y m2 m3
            }
        }
    }

    # GATE-END SHIELDS
    # Where the gate-net bars of two switches or dummies face each other, a metal1 line tied to the tap
    # strip runs between them and past the input strip, whose end would otherwise see the other bar.
    foreach lower [lrange $stacked 0 end-1] upper [lrange $stacked 1 end] {
        lassign $lower lower_name lower_well - lower_top lower_right
        lassign $upper upper_name upper_well upper_low - upper_right
        if {$lower_well ne $upper_well} continue
        set lower_plan [dict get $plans $lower_name]
        set upper_plan [dict get $plans $upper_name]
        if {!([dict get $lower_plan switch] || [dict get $lower_plan dummy])} continue
        if {!([dict get $upper_plan switch] || [dict get $upper_plan dummy])} continue
        if {[dict get $lower_plan facing $gate_net] ne "up" || [dict get $upper_plan facing $gate_net] ne "down"} continue
        if {$upper_low - $lower_top < 0.16 + 2 * 0.14} continue
        set y [expr {($lower_top + $upper_low) / 2.0}]
        paint_box m1 $left_tap_x [expr {$y - 0.08}] [expr {max($lower_right, $upper_right) + 0.3}] [expr {$y + 0.08}]
    }

    # GATE SPINE
    # The memory gate runs on its own metal2 spine on the side away from the tracks, under a grounded
    # metal3 plate and beside the substrate tap.
    set ys [lmap point $spine_stubs {lindex $point 1}]
    foreach point $spine_stubs {
        lassign $point x y
        paint_box m2 [expr {$spine_x - 0.22}] [expr {$y - 0.22}] $x [expr {$y + 0.22}]
    }
    paint_box m2 [expr {$spine_x - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] [expr {$spine_x + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
    dict set labels $gate_net [list m2 [to_core $spine_x] [tcl::mathfunc::min {*}$ys]]
    paint_box m3 [expr {$spine_x - 0.6}] 0 [expr {$left_tap_x + 0.3}] $height

    # SPINE SHIELD
    # Grounded metal2 between the spine and the devices, cut where the stubs cross and tied to the plate
    # above, takes the spine's fringe off the switches' input and drive wiring.
    set shield_x [expr {$spine_x + 0.9}]
    set crossings [lsort -real $ys]
    set from [expr {[lindex $crossings 0] - 0.22}]
    foreach y [concat $crossings [expr {[lindex $crossings end] + 100}]] {
        set to [expr {min($y - 0.22 - 0.3, $height - 0.6)}]
        if {$from > 0.6 && $to - $from >= 0.6} {
            paint_box m2 [expr {$shield_x - 0.22}] $from [expr {$shield_x + 0.22}] $to
            via_stack $shield_x [expr {($from + $to) / 2.0}] m2 m3
        }
        set from [expr {$y + 0.22 + 0.3}]
    }

    # TRACKS
    set tracks [dict create vss_plate [list [expr {($left_tap_x + 0.3) / 2.0}] 0 $height]]
    set track_x [expr {$right_edge + 3.2}]

    # SHIELD
    # A grounded metal3 strip between the devices and the input's track keeps the track's fringe
    # off the memory beside it. It meets the ground stub of the substrate tap on its way out.
    set shield_top [expr {$height - 0.3}]
    paint_box m3 [expr {$track_x - $track_width / 2}] 0.3 [expr {$track_x + $track_width / 2}] $shield_top
    foreach point [dict get $stubs vss] {
        lassign $point x y
        via_stack $track_x $y m2 m3
    }
    dict set tracks vss_shield [list $track_x 0.3 $shield_top]
    set track_x [expr {$track_x + $track_pitch}]
    # The input's track is the nearest to the devices and the ground's the nearest to the next column.
    set inputs {}
    dict for {name plan} $plans {
        if {[dict get $plan switch]} {lappend inputs {*}[lsearch -all -inline -not [dict keys [dict get $plan facing]] $gate_net]}
    }
    # Each gate switch's and dummy's drive stub also runs over grounded metal1, which keeps its
    # fringe off the memory below.
    set drives {}
    dict for {name plan} $plans {
        set device [dict get $devices $name]
        if {[dict get $plan switch] || ([dict get $device source] eq $gate_net && [dict get $device drain] eq $gate_net)} {
            lappend drives [dict get $device gate]
        }
    }
    set order [lsort -unique $inputs]
    foreach net [lsort [dict keys $stubs]] {
        if {$net ni $order && $net ni {vdd vss}} {lappend order $net}
    }
    foreach net {vdd vss} {
        if {[dict exists $stubs $net]} {lappend order $net}
    }
    foreach net $order {
        set ys {}
        foreach point [dict get $stubs $net] {
            lassign $point x y
            paint_box m2 $x [expr {$y - 0.22}] $track_x [expr {$y + 0.22}]

            # An input's stub runs over grounded metal1 out to the tap strip, which keeps its fringe off the memory.
            if {$net in $inputs || $net in $drives} {
                foreach {well y1 y2 right_tap_x} $regions {
                    if {$y > $y1 && $y < $y2 && $x + 0.6 < $right_tap_x} {
                        paint_box m1 [expr {$x + 0.6}] [expr {$y - 0.22}] $right_tap_x [expr {$y + 0.22}]
                    }
                }
            }
            via_stack $track_x $y m2 m3
            lappend ys $y
        }
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        paint_box m3 [expr {$track_x - $track_width / 2}] $bottom [expr {$track_x + $track_width / 2}] $top
        dict set tracks $net [list $track_x $bottom $top]
        set track_x [expr {$track_x + $track_pitch}]
    }
    return [list [expr {$track_x - $track_pitch + 0.5}] $height $tracks]
}

# CORE

proc build {} {
    global netlist_path gds_path columns column_gap frame labels bus_pitch bus_width generated
    lassign [read_netlist $netlist_path] ports devices
    set placed {}
    dict for {key spec} $columns {
        foreach name [concat [dict get $spec nmos] [dict get $spec pmos]] {
            if {![dict exists $devices $name]} {error "the netlist has no device x$name"}
            lappend placed $name
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $placed} {error "x$name is in the netlist, and the layout does not know where to place it"}
    }

    # Each column is drawn once in a trial cell to learn its width, then in place.
    set generated [dict create]
    set labels [dict create]
    set widths [dict create]
    dict for {key spec} $columns {
        set frame [dict create origin 0 sign 1]
        lassign [draw_column tonsi_core_trial $spec $devices] width
        dict set widths $key $width
        load tonsi_core -silent
        cellname delete tonsi_core_trial
    }
    set origins [dict create p [expr {-[dict get $widths p] / 2.0}]]
    dict set origins a [expr {[dict get $origins p] - $column_gap - [dict get $widths a]}]
    dict set origins b [expr {-[dict get $origins a]}]

    set all_tracks [dict create]
    set top 0
    dict for {key spec} $columns {
        set frame [dict create origin [dict get $origins $key] sign [expr {[dict get $spec mirror] ? -1 : 1}]]
        lassign [draw_column tonsi_core $spec $devices] width height tracks
        set top [expr {max($top, $height)}]
        dict for {net track} $tracks {
            lassign $track x bottom track_top
            if {$net in {vss_plate vss_shield}} {set net vss}
            dict lappend all_tracks $net [list [to_core $x] $bottom $track_top]
        }
    }

    # BUSES
    # A net with tracks in more than one column is joined by a metal4 bus above the columns.
    set frame [dict create origin 0 sign 1]
    set bus_y [expr {$top + 2.0}]
    dict for {net places} $all_tracks {
        if {[llength $places] < 2} {
            lassign [lindex $places 0] x bottom track_top
            dict set labels $net [list m3 $x [expr {($bottom + $track_top) / 2.0}]]
            continue
        }
        set xs {}
        foreach place $places {
            lassign $place x bottom track_top
            paint_box m3 [expr {$x - 0.25}] [expr {$track_top - 0.5}] [expr {$x + 0.25}] [expr {$bus_y + 0.3}]
            via_stack $x $bus_y m3 m4
            lappend xs $x
        }
        paint_box m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$bus_y - $bus_width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$bus_y + $bus_width / 2}]
        dict set labels $net [list m4 [tcl::mathfunc::min {*}$xs] $bus_y]
        set bus_y [expr {$bus_y + $bus_pitch}]
    }

    # LABELS AND PORTS
    set number 0
    foreach net [concat $ports [lmap {key spec} $columns {dict get $spec gate}]] {
        if {![dict exists $labels $net]} {error "the net $net has no metal to carry its label"}
        lassign [dict get $labels $net] layer x y
        square $layer $x $y 0.1
        label $net c $layer
        if {$net in $ports} {
            port make [incr number]
        }
    }

    file mkdir [file dirname $gds_path]
    gds write $gds_path
}

if {[catch {build} message]} {
    puts stderr "tonsi_core.tcl: $message"
    exit 1
}
quit -noprompt
