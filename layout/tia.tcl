# TIA, dummy TIA and DCOC sink of blocks/tia.sp from the SKY130 kit's device generators (make layout)

# sizes as in the schematic (total width, length, fingers)
set pmos {w 104 l 0.35 nf 26} ;# XMP1, XMP2
set nmos {w 52 l 0.15 nf 26} ;# XMN1, XMN2
set sink {w 4 l 1 nf 1}      ;# XMS1, XMS2
set rf_length 16.5           ;# XRF1, XRF2, res_high_po_0p69

# fingers of one unit in the interleaved rows, and of the unused unit at either end
set unit_fingers 13
set end_fingers 2

set folder build/layout

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# vias with their own metal, stretched where the next layer needs more
proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.32 0.26
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.37 0.28
    centred m3 $x $y 0.4 0.4
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.5 0.5
    centred m4 $x $y 0.4 0.4
    centred via3 $x $y 0.32 0.32
}

# the stack from a device's metal1 up to metal4
proc stack {x y} {
    via1 $x $y
    centred m2 $x $y 0.4 0.4
    via2 $x $y
    via3 $x $y
}

proc hline {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# A cell from the kit's generator. magic::gencell_makecell would do, but it prints a
# failed draw and goes on, so the same steps are taken here and a failure stops the script.
# The generator draws in internal units, so those are set around it.
proc generate {device args} {
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    set cell ${device}_[magic::get_gencell_hash $parameters]
    if {$cell ni [cellname list allcells]} {
        set saved [units]
        units internal
        cellname create $cell
        pushstack $cell
        sky130::${device}_draw $parameters
        property library sky130
        property gencell $device
        property parameters $parameters
        popstack
        units {*}$saved
    }
    return $cell
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# one transistor with its origin at (x, y), gate contacts top and bottom and metal1 on
# every drain unless told
proc device {kind flavour x y finger_width length fingers {top 1} {bottom 1} {drain_metal 100}} {
    place [generate sky130_fd_pr__${kind}fet_01v8${flavour} \
        w $finger_width l $length nf $fingers m 1 guard 0 topc $top botc $bottom viadrn $drain_metal] $x $y
}

# finger pitch, and the centres of contacts and gates of a device centred at x
proc finger_pitch {length fingers} {
    global gate_to_contact shortest_pitched_gate
    set half [expr {$length / 2.0}]
    if {$fingers > 1 && $length < $shortest_pitched_gate} {
        set half [expr {$shortest_pitched_gate / 2.0}]
    }
    return [expr {2 * ([on_grid $half] + $gate_to_contact)}]
}

proc contacts {x length fingers} {
    set pitch [finger_pitch $length $fingers]
    set centres {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend centres [expr {$x + ($index - $fingers / 2.0) * $pitch}]
    }
    return $centres
}

proc gates {x length fingers} {
    set pitch [finger_pitch $length $fingers]
    set centres {}
    foreach contact [lrange [contacts $x $length $fingers] 0 end-1] {
        lappend centres [expr {$contact + $pitch / 2.0}]
    }
    return $centres
}

# substrate and well ties under a metal1 rail
proc tap_rail {kind x1 x2 y} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

proc label_on {name layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
    port make
}

# Magic carries on, and exits with 0, after an error in its script, so the drawing runs under one catch.
if {[catch {
    # The generator's own spacings, which fix where its contacts land. Its pfet procedures
    # set 0.32 um from gate to poly contact, and it widens the pitch of fingers shorter than 0.185 um.
    set gate_to_contact [dict get $sky130::ruleset gate_to_diffcont]
    set poly_contact_offset [dict create p 0.32 n [dict get $sky130::ruleset gate_to_polycont]]
    set shortest_pitched_gate 0.185

    drc off
    cellname create tia
    load tia
    units microns
    box values 0 0 0 0

    # unit sizes and order
    foreach row {p n} size [list $pmos $nmos] {
        dict with size {
            if {$nf % (2 * $unit_fingers) != 0} {
                error "$nf fingers do not split into an even number of $unit_fingers-finger units per device"
            }
            set finger_width($row) [expr {double($w) / $nf}]
            set length($row) $l
            set units($row) [expr {$nf / $unit_fingers}]
        }
        if {$finger_width($row) < 1.2} {
            error "fingers of $finger_width($row) um leave no room for three tracks"
        }
        set half_width($row) [expr {$finger_width($row) / 2.0}]
        set gate_row($row) [expr {$half_width($row) + [dict get $poly_contact_offset $row]}]
    }
    if {$units(p) != $units(n)} {
        error "the p and n rows need as many units each, not $units(p) and $units(n)"
    }

    # Columns in ABBA order, so that both halves have their centroid in the middle, and
    # a short unused unit at each end, so that no half alone sits at the array's edge.
    set order end
    for {set column 0} {$column < 2 * $units(p)} {incr column} {
        lappend order [expr {$column % 4 == 0 || $column % 4 == 3 ? "signal" : "dummy"}]
    }
    lappend order end
    set columns [llength $order]

    dict with sink {
        set sink_width [expr {double($w) / $nf}]
        set sink_length $l
        set sink_fingers $nf
    }
    set sink_half [expr {$sink_width / 2.0}]
    set sink_gate_row [expr {$sink_half + [dict get $poly_contact_offset n]}]

    # floorplan, bottom to top: sinks, vss rail, n row, gate channel, p row, vdd rail
    set track 0.45
    set y_sink [expr {$sink_gate_row + 1.2}]
    set y_vss [expr {$y_sink + $sink_gate_row + 0.7}]
    set y_n [expr {$y_vss + 1.2 + $gate_row(n)}]
    set y_channel [expr {$y_n + $gate_row(n)}]
    set channel_track 0.8
    set y_in [expr {$y_channel + $channel_track}]
    set y_shield [expr {$y_channel + 2 * $channel_track}]
    set y_dummy_in [expr {$y_channel + 3 * $channel_track}]
    set y_p [expr {$y_channel + 4 * $channel_track + $gate_row(p)}]
    set y_vdd [expr {$y_p + $gate_row(p) + 0.7}]
    set top [expr {$y_vdd + 1.2}]

    # columns, each with its strap at the left
    set end_gap 0.5
    set x_start 1.0
    set x_end $x_start
    foreach half $order {
        set fingers [expr {$half eq "end" ? $end_fingers : $unit_fingers}]
        set span 0
        foreach row {p n} {
            set span [expr {max($span, $fingers * [finger_pitch $length($row) $fingers])}]
        }
        lappend column_fingers $fingers
        lappend x_straps $x_end
        lappend x_centres [expr {$x_end + $end_gap + $span / 2.0}]
        set x_end [expr {$x_end + $span + 2 * $end_gap}]
    }

    # Row tracks in metal2 over the contacts. The supply runs between out and ref,
    # and a vss track between in and dummy_in, to keep the two halves apart.
    set tracks(p) [dict create out [expr {$y_p + $track}] vdd $y_p ref [expr {$y_p - $track}]]
    set tracks(n) [dict create ref [expr {$y_n + $track}] vss $y_n out [expr {$y_n - $track}]]
    set drains {signal out dummy ref end {}}
    set gate_net {signal in dummy dummy_in end {}}

    # metal3 risers at the right of the rows
    set riser_pitch 0.9
    set x_riser(ref) [expr {$x_end + 0.5}]
    set x_riser(out) [expr {$x_riser(ref) + $riser_pitch}]
    set x_riser(dummy_in) [expr {$x_riser(out) + $riser_pitch}]
    set x_riser(in) [expr {$x_riser(dummy_in) + $riser_pitch}]

    # interleaved rows of XMP1/XMP2 above XMN1/XMN2
    for {set column 0} {$column < $columns} {incr column} {
        set half [lindex $order $column]
        set fingers [lindex $column_fingers $column]
        set x_strap [lindex $x_straps $column]
        set x [lindex $x_centres $column]

        # The p unit has its gate contacts only on the channel side, so that no gate wire
        # runs along the vdd rail. The generator puts the poly contacts of the short n
        # gates on alternate sides, so the n unit needs both.
        foreach row {p n} y [list $y_p $y_n] supply {vdd vss} sides {-1 {1 -1}} {
            device $row _lvt $x $y $finger_width($row) $length($row) $fingers \
                [expr {1 in $sides}] [expr {-1 in $sides}] 0
            foreach side $sides {
                hline m1 [expr {$x_strap - 0.13}] [lindex [gates $x $length($row) $fingers] end] \
                    [expr {$y + $side * $gate_row($row)}] 0.23
            }

            # Even contacts are drains, odd ones sources, and an end unit has all on its supply.
            # The generator leaves the drains without metal1, to keep it away from the gates,
            # and each drain reaches its track through one contact of our own.
            set index 0
            foreach contact [contacts $x $length($row) $fingers] {
                set net [expr {$index % 2 || $half eq "end" ? $supply : [dict get $drains $half]}]
                if {$index % 2 == 0} {
                    centred mcon $contact [dict get $tracks($row) $net] 0.17 0.17
                }
                via1 $contact [dict get $tracks($row) $net]
                incr index
            }

            # an end unit's gate on its own rail
            if {$half eq "end"} {
                vline m1 $x_strap [expr {$y - $gate_row($row) - 0.115}] [expr {$y + $gate_row($row) + 0.115}] 0.26
                vline m1 $x_strap $y [expr {$row eq "p" ? $y_vdd : $y_vss}] 0.26
            }
        }

        # gate strap from the bottom of the n unit across the channel, onto its gate track
        if {$half ne "end"} {
            vline m1 $x_strap [expr {$y_n - $gate_row(n) - 0.115}] [expr {$y_p - $gate_row(p) + 0.115}] 0.26
            via1 $x_strap [expr {[dict get $gate_net $half] eq "in" ? $y_in : $y_dummy_in}]
        }

        # supplies to the rails in metal3, over the tracks
        vline m3 $x_strap [dict get $tracks(p) vdd] $y_vdd 0.4
        via2 $x_strap [dict get $tracks(p) vdd]
        vline m3 $x_strap $y_shield $y_vss 0.4
        via2 $x_strap $y_shield
        via2 $x_strap [dict get $tracks(n) vss]
        foreach y [list $y_vdd $y_vss] {
            via1 $x_strap $y
            via2 $x_strap $y
        }
    }

    # Row tracks, gate tracks and the risers they reach. A signal track starts at the
    # first column of its half, so that none runs over the end unit.
    set x_first [expr {$x_start - 0.2}]
    foreach half {signal dummy} drain {out ref} gate {in dummy_in} {
        set x_from [expr {[lindex $x_straps [lsearch $order $half]] - 0.2}]
        set x_track($drain) $x_from
        set x_track($gate) $x_from
    }
    foreach row {p n} {
        dict for {net y} $tracks($row) {
            if {$net in {vdd vss}} {
                hline m2 $x_first [expr {$x_end - $end_gap + 0.2}] $y 0.26
            } else {
                hline m2 $x_track($net) [expr {$x_riser($net) + 0.2}] $y 0.26
                via2 $x_riser($net) $y
            }
        }
    }
    foreach net {in dummy_in} y [list $y_in $y_dummy_in] {
        hline m2 $x_track($net) [expr {$x_riser($net) + 0.2}] $y 0.26
        via2 $x_riser($net) $y
    }
    hline m2 $x_first [expr {$x_end - $end_gap + 0.2}] $y_shield 0.26

    # n-well over the p row, with its tap under the vdd rail
    rect nwell [expr {$x_start - 1.0}] [expr {$y_p - $half_width(p) - 0.5}] [expr {$x_end + 0.2}] [expr {$y_vdd + 0.6}]
    tap_rail n [expr {$x_start - 0.6}] [expr {$x_end - 0.2}] $y_vdd
    tap_rail p [expr {$x_start - 0.6}] [expr {$x_end - 0.2}] $y_vss

    # DCOC sinks XMS1 and XMS2 side by side under the vss rail
    set sink_pitch [expr {($sink_fingers + 1) * [finger_pitch $sink_length $sink_fingers] + 1.0}]
    set sink_tracks [dict create dummy_in [expr {$y_sink + 2 * $track}] vss $y_sink in [expr {$y_sink - 2 * $track}]]
    # The pair straddles the supply strap of the last column, which takes their sources to
    # the rail, and so lies next to the risers, to keep the sink tracks short.
    set x_sinks [lindex $x_straps end]
    foreach name {in dummy_in} x [list [expr {$x_sinks - $sink_pitch / 2.0}] [expr {$x_sinks + $sink_pitch / 2.0}]] {
        device n "" $x $y_sink $sink_width $sink_length $sink_fingers
        set sink_contacts($name) [contacts $x $sink_length $sink_fingers]
        set sink_gates($name) [gates $x $sink_length $sink_fingers]
        set index 0
        foreach contact $sink_contacts($name) {
            via1 $contact [dict get $sink_tracks [expr {$index % 2 ? "vss" : $name}]]
            incr index
        }
        foreach side {1 -1} {
            hline m1 [lindex $sink_gates($name) 0] [lindex $sink_gates($name) end] \
                [expr {$y_sink + $side * $sink_gate_row}] 0.23
        }
    }

    # the sinks' sources reach the rail through the n row's supply straps above them
    set x1 [expr {[lindex $sink_contacts(in) 0] - 0.35}]
    set x2 [expr {[lindex $sink_contacts(dummy_in) end] + 0.35}]
    set joined 0
    foreach x_strap $x_straps {
        if {$x_strap > $x1 + 0.2 && $x_strap < $x2 - 0.2} {
            vline m3 $x_strap [dict get $sink_tracks vss] $y_vss 0.4
            via2 $x_strap [dict get $sink_tracks vss]
            incr joined
        }
    }
    if {$joined == 0} {
        error "no supply strap lies over the sinks"
    }
    hline m2 $x1 $x2 [dict get $sink_tracks vss] 0.26
    foreach net {in dummy_in} {
        hline m2 [expr {[lindex $sink_contacts($net) 0] - 0.2}] [expr {$x_riser($net) + 0.2}] [dict get $sink_tracks $net] 0.26
        via2 $x_riser($net) [dict get $sink_tracks $net]
    }

    # XMS2 held off by its gate on the vss rail
    vline m1 [lindex $sink_gates(dummy_in) 0] [expr {$y_sink + $sink_gate_row}] $y_vss 0.4

    # feedback resistors RF1 and RF2 side by side, right of the risers
    set x_rf(in) [expr {$x_riser(in) + 2.0}]
    set x_rf(dummy_in) [expr {$x_rf(in) + 2.0}]
    set y_rf [expr {$top / 2.0}]
    set head [expr {$rf_length / 2.0 + 1.0}]
    set rf_cell [generate sky130_fd_pr__res_high_po_0p69 l $rf_length guard 0]
    foreach input {in dummy_in} output {out ref} side {1 -1} {
        place $rf_cell $x_rf($input) $y_rf

        # heads reached in metal4, the stubs of the two resistors a track apart
        set y_out [expr {$y_rf + $head + $side * $track}]
        set y_in_head [expr {$y_rf - $head - $side * $track}]
        foreach net [list $output $input] y [list $y_out $y_in_head] {
            stack $x_rf($input) $y
            via3 $x_riser($net) $y
            hline m4 $x_riser($net) $x_rf($input) $y 0.4
            set reach($net) $y
        }
    }

    # risers, from their lowest to their highest connection, and the ports' ends
    set top [expr {max($top, $y_rf + $head + 2.0)}]
    set bottom [expr {min(0, $y_rf - $head - 2.0)}]
    set reaches(out) [list [dict get $tracks(p) out] [dict get $tracks(n) out] $reach(out) $top]
    set reaches(ref) [list [dict get $tracks(p) ref] [dict get $tracks(n) ref] $reach(ref) $top]
    set reaches(in) [list $y_in [dict get $sink_tracks in] $reach(in) $bottom]
    set reaches(dummy_in) [list $y_dummy_in [dict get $sink_tracks dummy_in] $reach(dummy_in)]
    foreach net {out ref in dummy_in} {
        vline m3 $x_riser($net) [tcl::mathfunc::min {*}$reaches($net)] [tcl::mathfunc::max {*}$reaches($net)] 0.4
    }
    vline m1 [lindex $sink_gates(in) 0] $bottom [expr {$y_sink - $sink_gate_row}] 0.4

    # ports
    label_on out m3 $x_riser(out) [expr {$top - 0.3}]
    label_on ref m3 $x_riser(ref) [expr {$top - 0.3}]
    label_on in m3 $x_riser(in) [expr {$bottom + 0.3}]
    label_on dcoc_gate m1 [lindex $sink_gates(in) 0] [expr {$bottom + 0.3}]
    label_on vdd m1 [expr {$x_start - 0.4}] $y_vdd
    label_on vss m1 [expr {$x_start - 0.4}] $y_vss

    # write the layout
    file mkdir $folder
    set cells [lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
    foreach cell $cells {
        cellname filepath $cell $folder
    }
    writeall force {*}$cells
    gds write $folder/tia.gds
} message]} {
    puts stderr "layout/tia.tcl: $message"
    exit 1
}
quit -noprompt
