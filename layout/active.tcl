# integrator_active: the OTA, the integrator switches and their ties

# routing grid
set active_wire 0.28
set active_pitch 0.55

proc active_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc active_box {layer x1 y1 x2 y2} {
    set xa [active_snap [expr {min($x1, $x2)}]]
    set xb [active_snap [expr {max($x1, $x2)}]]
    set ya [active_snap [expr {min($y1, $y2)}]]
    set yb [active_snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A wire between two via centres; its ends reach 0.15 um past them for the via end caps.
proc active_wire {layer x1 y1 x2 y2} {
    set half [expr {$::active_wire / 2.0}]
    if {abs($x1 - $x2) < 1e-6} {
        active_box $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - 0.15}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + 0.15}]
    } else {
        active_box $layer [expr {min($x1, $x2) - 0.15}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + 0.15}] [expr {$y1 + $half}]
    }
}

proc active_via {type x y} {
    active_box $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via stack from metal1 up to metal4 with landing pads large enough for the minimum area
proc active_stack {x y} {
    active_wire metal1 $x [expr {$y - 0.12}] $x [expr {$y + 0.12}]
    active_wire metal2 $x [expr {$y - 0.12}] $x [expr {$y + 0.12}]
    active_wire metal3 $x [expr {$y - 0.12}] $x [expr {$y + 0.12}]
    foreach type {via1 via2 via3} {
        active_via $type $x $y
    }
}

# Magic writes no EXTBlock (111/0) for rppd, and the extractor then finds no resistor.
# We write the layer into a small GDS cell of our own and read it with readonly set,
# so Magic copies it unchanged into every GDS it writes.
proc active_gds_record {type data} {
    return [binary format Sa* [expr {[string length $data] + 4}] $type$data]
}

proc active_extblock {path name x1 y1 x2 y2} {
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    set stream [active_gds_record [binary format S 0x0002] [binary format S 600]]
    append stream [active_gds_record [binary format S 0x0102] $date]
    append stream [active_gds_record [binary format S 0x0206] "PESRA\0"]
    append stream [active_gds_record [binary format S 0x0305] \
        [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A54]]
    append stream [active_gds_record [binary format S 0x0502] $date]
    set padded $name
    if {[string length $padded] % 2} {
        append padded "\0"
    }
    append stream [active_gds_record [binary format S 0x0606] $padded]
    append stream [active_gds_record [binary format S 0x0800] ""]
    append stream [active_gds_record [binary format S 0x0D02] [binary format S 111]]
    append stream [active_gds_record [binary format S 0x0E02] [binary format S 0]]
    append stream [active_gds_record [binary format S 0x1003] [binary format I* $points]]
    append stream [active_gds_record [binary format S 0x1100] ""]
    append stream [active_gds_record [binary format S 0x0700] ""]
    append stream [active_gds_record [binary format S 0x0400] ""]
    set file [open $path wb]
    puts -nonewline $file $stream
    close $file
    set readonly [gds readonly]
    gds readonly true
    gds read $path
    gds readonly $readonly
}

# generator cells and their terminals
proc active_make {device params} {
    set name [magic::gencell_makecell sg13g2::$device {*}$params]
    load $name
    select top cell
    set bbox [lmap value [box values] {expr {$value}}]
    set labels [dict create]
    for {set index 1} {$index <= [port last]} {incr index} {
        set label [port $index name]
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        dict set labels $label [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    load integrator_active
    return [dict create name $name bbox $bbox labels $labels]
}

# Terminals of a MOS cell in its own coordinates: S/D from the left, then the gates
proc active_mos_terminals {cell nf} {
    set labels [dict get $cell labels]
    if {$nf == 1} {
        return [list [list [dict get $labels D] [dict get $labels S]] [list [dict get $labels G]]]
    }
    lassign [dict get $labels D0] x0 y0
    set pitch [expr {[lindex [dict get $labels S1] 0] - $x0}]
    lassign [dict get $labels G0] gx gy
    set diffusions {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend diffusions [list [expr {$x0 + $k * $pitch}] $y0]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [list [expr {$gx + $k * $pitch}] $gy]
    }
    return [list $diffusions $gates]
}

# Rows, bottom to top. A MOS entry is {instance device w l nf diffusion-nets gate-nets}, where w
# is one finger's width as the generator takes it (the schematic gives the total).
proc active_rows {} {
    # Any capacitance from lp1 or lp2 to rp1, rp2 or sum adds to a Cs unit. The left-plate
    # switches therefore sit at the west end and the right-plate switches at the east end,
    # with the trim and reset switches between them, so lp and rp wires never meet.
    set switches {
        {XMVN1 nmos 0.3 0.13 1 {vref lp1} phi1}
        {XMAS1 nmos 0.3 0.13 1 {a1 lp1} phi2}
        {XMAR1 nmos 0.3 0.13 1 {a1 avss} avdd}
        {XMAP1 nmos 0.15 0.13 1 {a1 vref} avss}
        {XMVN2 nmos 0.3 0.13 1 {vref lp2} phi1}
        {XMAS2 nmos 0.3 0.13 1 {a2 lp2} phi2}
        {XMAR2 nmos 0.3 0.13 1 {a2 avss} range}
        {XMAP2 nmos 0.15 0.13 1 {a2 vref} range_b}
        {XMTN0 nmos 2 0.13 1 {t0 ramp} trim0}
        {XMTV0 nmos 0.3 0.13 1 {t0 vbase} trim0_b}
        {XMTN1 nmos 2 0.13 1 {t1 ramp} trim1}
        {XMTV1 nmos 0.3 0.13 1 {t1 vbase} trim1_b}
        {XMTN2 nmos 2 0.13 1 {t2 ramp} trim2}
        {XMTV2 nmos 0.3 0.13 1 {t2 vbase} trim2_b}
        {XMTN3 nmos 2 0.13 1 {t3 ramp} trim3}
        {XMTV3 nmos 0.3 0.13 1 {t3 vbase} trim3_b}
        {XMR2 nmos 1 0.13 1 {ramp mid} int_rst}
        {XMR3 nmos 0.3 0.13 1 {vbase mid} int_rst_b}
        {XMR1 nmos 1 0.13 1 {mid sum} int_rst}
        {XMSP1 nmos 0.15 0.13 1 {vbase s1} avss}
        {XMSR1 nmos 0.15 0.13 1 {sum s1} avdd}
        {XMSS1 nmos 0.15 0.13 1 {s1 rp1} phi2e}
        {XMBS1 nmos 0.15 0.13 1 {rp1 vbase} phi1e}
        {XMBS2 nmos 0.15 0.13 1 {vbase rp2} phi1e}
        {XMSS2 nmos 0.15 0.13 1 {rp2 s2} phi2e}
        {XMSR2 nmos 0.15 0.13 1 {s2 sum} range}
        {XMSP2 nmos 0.15 0.13 1 {s2 vbase} range_b}
    }
    # XM3B and XM4B share their source
    set mirror {
        {XM3A nmos 4 1 1 {d1 m3} d1}
        {XM4A nmos 4 1 1 {m4 n1} d1}
        {XM34B nmos 1.5 12 2 {m3 avss m4} d1}
        {XM6A nmos 4 0.5 5 {ramp m6 ramp m6 ramp m6} n1}
        {XM6B nmos 1 2 5 {m6 avss m6 avss m6 avss} n1}
    }
    # Input pair in ABBA, XM1 (gate sum, drain d1) outside. The end fingers are dummies
    # with every terminal on cs, which LVS drops. XMVP1 and XMVP2 lead the row, above
    # the other left-plate switches.
    set pair {
        {XMVP1 pmos 0.3 0.13 1 {lp1 vref} phi1_b}
        {XMVP2 pmos 0.3 0.13 1 {vref lp2} phi1_b}
        {XMT pmos 2 2 9 {cs avdd cs avdd cs avdd cs avdd cs avdd} pb_tail}
        {XM12 pmos 5 2 10 {cs cs d1 cs n1 cs n1 cs d1 cs cs} {cs sum sum vbase vbase vbase vbase sum sum cs}}
        {XMTP0 pmos 2 0.13 1 {t0 ramp} trim0_b}
        {XMTP1 pmos 2 0.13 1 {t1 ramp} trim1_b}
        {XMTP2 pmos 2 0.13 1 {t2 ramp} trim2_b}
        {XMTP3 pmos 2 0.13 1 {t3 ramp} trim3_b}
    }
    set load {
        {XML pmos 2 2 24 {avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd} pb_out}
    }
    return [list $switches $mirror $pair $load]
}

# Rows left to right from x = 1.5 with 1 um between cells. Terminals are
# {net x y side row}, y above the row's bottom; side down is a source or drain, up a gate.
proc active_place {rows} {
    set placed {}
    set terminals {}
    set heights {}
    set width 0
    set row_index 0
    foreach row $rows {
        set x 1.5
        set height 0
        foreach entry $row {
            lassign $entry instance kind w l nf diffusion_nets gate_nets
            set cell [active_make sg13_lv_$kind [list w $w l $l nf $nf botc 0 \
                viasrc 0 viadrn 0 viagate 0]]
            lassign [dict get $cell bbox] x1 y1 x2 y2
            set origin_x [expr {$x - $x1}]
            lappend placed [list $instance [dict get $cell name] $row_index $origin_x [expr {-$y1}]]
            lassign [active_mos_terminals $cell $nf] diffusions gates
            if {[llength $gate_nets] == 1} {
                set gate_nets [lrepeat $nf $gate_nets]
            }
            foreach point $diffusions net $diffusion_nets {
                lassign $point px py
                lappend terminals [list $net [expr {$origin_x + $px}] [expr {$py - $y1}] down $row_index]
            }
            foreach point $gates net $gate_nets {
                lassign $point px py
                lappend terminals [list $net [expr {$origin_x + $px}] [expr {$py - $y1}] up $row_index]
            }
            set height [expr {max($height, $y2 - $y1)}]
            set x [expr {$x + $x2 - $x1 + 1.0}]
        }
        lappend heights $height
        set width [expr {max($width, $x + 0.5)}]
        incr row_index
    }
    return [dict create placed $placed terminals $terminals heights $heights width $width]
}

# A terminal's channel: the sources and drains of row r go down into band r, gates up into band r + 1
proc active_channel {terminal} {
    lassign $terminal net x y side row
    return [list [expr {$side eq "down" ? $row : $row + 1}] $side]
}

# Metal4 trunk columns, 0.55 um apart from x = 1: one for each net that leaves the cell
# or uses more than one channel, as close as possible to the mean of its terminals.
proc active_trunks {terminals needed fixed width} {
    set pitch $::active_pitch
    set channels [dict create]
    foreach terminal $terminals {
        dict lappend channels [lindex $terminal 0] [active_channel $terminal]
    }
    dict for {net used} $channels {
        if {[llength [lsort -unique $used]] > 1 && $net ni $needed} {
            lappend needed $net
        }
    }
    set taken [dict create]
    set trunk_x [dict create]
    dict for {net x} $fixed {
        set column [expr {round(($x - 1.0) / $pitch)}]
        dict set taken $column 1
        dict set trunk_x $net [expr {1.0 + $column * $pitch}]
    }
    set wanted {}
    foreach net $needed {
        if {[dict exists $trunk_x $net]} continue
        set xs [lmap terminal $terminals {
            if {[lindex $terminal 0] ne $net} continue
            lindex $terminal 1
        }]
        set centre [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / [llength $xs] : $width / 2.0}]
        lappend wanted [list $net $centre]
    }
    set columns [expr {int(($width - 2.0) / $pitch)}]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net centre
        set best -1
        for {set column 0} {$column < $columns} {incr column} {
            if {[dict exists $taken $column]} continue
            set distance [expr {abs(1.0 + $column * $pitch - $centre)}]
            if {$best < 0 || $distance < $best_distance} {
                set best $column
                set best_distance $distance
            }
        }
        if {$best < 0} {
            error "no trunk column left for $net"
        }
        dict set taken $best 1
        dict set trunk_x $net [expr {1.0 + $best * $pitch}]
    }
    return $trunk_x
}

# Metal3 tracks by left-edge packing in each channel; each net's track runs from its
# leftmost to its rightmost terminal or trunk. Returns {band side net} -> {track low high}.
proc active_tracks {terminals trunk_x} {
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        dict lappend spans [active_channel $terminal] $net $x
    }
    set track_of [dict create]
    dict for {channel pairs} $spans {
        set xs_of [dict create]
        foreach {net x} $pairs {
            dict lappend xs_of $net $x
        }
        set list {}
        dict for {net xs} $xs_of {
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            # short tracks are stretched to the minimum metal area
            if {$high - $low < 0.4} {
                set middle [expr {($low + $high) / 2.0}]
                set low [active_snap [expr {$middle - 0.2}]]
                set high [active_snap [expr {$middle + 0.2}]]
            }
            lappend list [list $net $low $high]
        }
        set ends {}
        foreach item [lsort -real -index 1 $list] {
            lassign $item net low high
            set chosen -1
            for {set track 0} {$track < [llength $ends]} {incr track} {
                if {[lindex $ends $track] + 0.65 < $low} {
                    set chosen $track
                    break
                }
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $high
            } else {
                lset ends $chosen $high
            }
            dict set track_of [list {*}$channel $net] [list $chosen $low $high]
        }
    }
    return $track_of
}

# Heights, bottom to top. Band b holds the gate vias and tracks of row b - 1, a tap, then
# the source and drain tracks and vias of row b. Band 0 starts above the south pads.
proc active_bands {heights track_of} {
    set pitch $::active_pitch
    set count [dict create]
    dict for {key value} $track_of {
        set channel [lrange $key 0 1]
        set used [expr {[lindex $value 0] + 1}]
        if {![dict exists $count $channel] || [dict get $count $channel] < $used} {
            dict set count $channel $used
        }
    }
    set plan [dict create]
    set y 1.0
    set rows [llength $heights]
    for {set band 0} {$band <= $rows} {incr band} {
        if {$band > 0} {
            set y [expr {$y + 0.4}]
            dict set plan gate_via $band $y
            set tracks [expr {[dict exists $count "$band up"] ? [dict get $count "$band up"] : 0}]
            for {set track 0} {$track < $tracks} {incr track} {
                set y [expr {$y + $pitch}]
                dict set plan track "$band up $track" $y
            }
        }
        set y [expr {$y + 0.8}]
        dict set plan tap $band $y
        set y [expr {$y + 0.25}]
        if {$band == $rows} break
        set tracks [expr {[dict exists $count "$band down"] ? [dict get $count "$band down"] : 0}]
        for {set track [expr {$tracks - 1}]} {$track >= 0} {incr track -1} {
            set y [expr {$y + $pitch}]
            dict set plan track "$band down $track" $y
        }
        set y [expr {$y + $pitch}]
        dict set plan source_via $band $y
        set y [active_snap [expr {$y + 0.4}]]
        dict set plan bottom $band $y
        set y [expr {$y + [lindex $heights $band]}]
    }
    dict set plan top [expr {$y + 0.8}]
    return $plan
}

proc draw_active {} {
    global active_pins
    set half [expr {$::active_wire / 2.0}]
    # The west strips go bottom to top in this order. The lp trunks then end below every
    # other strip, and the quiet nets keep the lp strips away from rp and sum.
    set west_nets {lp1 lp2 ramp t0 t1 t2 t3 vref vbase rp1 rp2 sum}
    set south_nets {phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b
        trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd avss}

    cellname create integrator_active
    load integrator_active
    box values 0 0 0 0

    # transistor rows
    set layout [active_place [active_rows]]
    set terminals [dict get $layout terminals]
    set heights [dict get $layout heights]

    # Nulling resistor in ten straight segments in series, then the Miller cap
    set segments 10
    set resistor [active_make rppd [list w 0.5 l [expr {233.0 / $segments}] nx $segments \
        bar 0 guard 0 vias 0]]
    set cap [active_make cap_cmim {w 19.8 l 19.8}]
    lassign [dict get $resistor bbox] rx1 ry1 rx2 ry2
    lassign [dict get $cap bbox] cx1 cy1 cx2 cy2
    set resistor_x [active_snap [expr {2.5 - $rx1}]]
    set cap_x [active_snap [expr {6.5 + $rx2 - $rx1 - $cx1}]]
    set passive_row [llength $heights]
    set ends [dict get $resistor labels]
    foreach {net end} [list n1 R2_0 cz R2_[expr {$segments - 1}]] {
        lassign [dict get $ends $end] ex ey
        lappend terminals [list $net [expr {$resistor_x + $ex}] [expr {$ey - $ry1}] down $passive_row]
    }
    lappend heights [expr {max($ry2 - $ry1, $cy2 - $cy1)}]
    set width [active_snap [expr {max([dict get $layout width], $cap_x + $cx2 + 2.0)}]]

    # routing plan; the cap's plates take trunks under it
    set cap_centre [expr {$cap_x + ($cx1 + $cx2) / 2.0}]
    set fixed [dict create cz [expr {$cap_centre - 5.0}] ramp [expr {$cap_centre + 5.0}]]
    set trunk_x [active_trunks $terminals [concat $west_nets $south_nets] $fixed $width]
    set track_of [active_tracks $terminals $trunk_x]
    set plan [active_bands $heights $track_of]

    # cells
    foreach item [dict get $layout placed] {
        lassign $item instance name row origin_x origin_y
        set px [active_snap $origin_x]
        set py [active_snap [expr {[dict get $plan bottom $row] + $origin_y}]]
        box values 0 0 0 0
        getcell $name child 0 0 parent ${px}um ${py}um
        identify $instance
    }
    set passive_bottom [dict get $plan bottom $passive_row]
    set resistor_y [active_snap [expr {$passive_bottom - $ry1}]]
    getcell [dict get $resistor name] child 0 0 parent ${resistor_x}um ${resistor_y}um
    identify XRZ
    set block integrator_active_extblock
    active_extblock [file join [pwd] $block.gds] $block [expr {$rx1 - 0.18}] [expr {$ry1 - 0.18}] \
        [expr {$rx2 + 0.18}] [expr {$ry2 + 0.18}]
    load integrator_active
    box values 0 0 0 0
    getcell $block child 0 0 parent ${resistor_x}um ${resistor_y}um
    identify XRZ_extblock
    set cap_y [active_snap [expr {$passive_bottom + 2.0 - $cy1}]]
    getcell [dict get $cap name] child 0 0 parent ${cap_x}um ${cap_y}um
    identify XCC

    # resistor segments joined top to top and bottom to bottom
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign [dict get $ends ${end}_$k] xa ya
        lassign [dict get $ends ${end}_[expr {$k + 1}]] xb yb
        active_wire metal1 [expr {$resistor_x + $xa}] [expr {$resistor_y + $ya}] \
            [expr {$resistor_x + $xb}] [expr {$resistor_y + $yb}]
    }

    # Terminal stubs: metal1 out of the cell, via1, metal2 to the track, via2.
    # The metal1 starts at the contact centre to keep clear of the gate contact.
    foreach terminal $terminals {
        lassign $terminal net x y side row
        lassign [active_channel $terminal] band
        set x [active_snap $x]
        set y [active_snap [expr {$y + [dict get $plan bottom $row]}]]
        if {$side eq "down"} {
            set via [dict get $plan source_via $band]
            active_box metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$via - 0.15}]
        } else {
            set via [dict get $plan gate_via $band]
            active_box metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$via + 0.15}]
        }
        set track [lindex [dict get $track_of [list $band $side $net]] 0]
        set ty [dict get $plan track "$band $side $track"]
        active_via via1 $x $via
        active_wire metal2 $x $via $x $ty
        active_via via2 $x $ty
    }

    # tracks
    set trunk_points [dict create]
    dict for {key value} $track_of {
        lassign $key band side net
        lassign $value track low high
        set ty [dict get $plan track "$band $side $track"]
        active_wire metal3 $low $ty $high $ty
        if {[dict exists $trunk_x $net]} {
            active_via via3 [dict get $trunk_x $net] $ty
            dict lappend trunk_points $net $ty
        }
    }

    # One n-well over the two PMOS rows; ties in every band but the top one
    set nwell_low [expr {[dict get $plan bottom 2] - 0.8}]
    set nwell_high [expr {[dict get $plan bottom 3] + [lindex $heights 3] + 0.8}]
    active_box nwell 0.25 $nwell_low [expr {$width - 0.25}] $nwell_high
    foreach band {0 1 2 3 4} kind {ptap ptap ptap ntap ptap} {
        set ty [dict get $plan tap $band]
        if {$kind eq "ptap"} {
            lassign {psd psc avss} diffusion contact net
        } else {
            lassign {nsd nsc avdd} diffusion contact net
        }
        active_box $diffusion 0.6 [expr {$ty - 0.15}] [expr {$width - 0.6}] [expr {$ty + 0.15}]
        active_box $contact 0.67 [expr {$ty - 0.08}] [expr {$width - 0.67}] [expr {$ty + 0.08}]
        active_box metal1 0.62 [expr {$ty - 0.14}] [expr {$width - 0.62}] [expr {$ty + 0.14}]
        active_stack [dict get $trunk_x $net] $ty
        dict lappend trunk_points $net $ty
    }

    # Miller cap: a metal5 tab on the bottom plate, a TopMetal1 strap from the top plate
    set plate_bottom [expr {$cap_y + $cy1}]
    set rx [dict get $trunk_x ramp]
    set ry [expr {$plate_bottom - 0.6}]
    active_box metal5 [expr {$rx - 0.4}] [expr {$plate_bottom - 1.0}] [expr {$rx + 0.4}] [expr {$plate_bottom + 0.3}]
    active_via via4 $rx $ry
    dict lappend trunk_points ramp $ry
    set zx [dict get $trunk_x cz]
    set zy [expr {$plate_bottom - 2.8}]
    active_box metal6 [expr {$zx - 1.0}] [expr {$zy - 0.8}] [expr {$zx + 1.0}] [expr {$plate_bottom + 2.5}]
    active_box via5 [expr {$zx - 0.31}] [expr {$zy - 0.31}] [expr {$zx + 0.31}] [expr {$zy + 0.31}]
    active_box metal5 [expr {$zx - 0.6}] [expr {$zy - 0.6}] [expr {$zx + 0.6}] [expr {$zy + 0.6}]
    active_via via4 $zx $zy
    dict lappend trunk_points cz $zy

    # pins: metal3 pads on the south edge, metal3 strips to the west edge above the cap
    set active_pins [dict create]
    foreach net $south_nets {
        set tx [dict get $trunk_x $net]
        set pin [list metal3 [active_snap [expr {$tx - $half}]] 0 [active_snap [expr {$tx + $half}]] 0.6]
        active_box {*}$pin
        active_via via3 $tx 0.3
        dict lappend trunk_points $net 0.3
        dict set active_pins $net $pin
    }
    set y [dict get $plan top]
    foreach net $west_nets {
        set strip [expr {$net in {sum ramp} ? 0.5 : $half}]
        set y [expr {$y + $strip}]
        set tx [dict get $trunk_x $net]
        set pin [list metal3 0 [active_snap [expr {$y - $strip}]] [active_snap [expr {$tx + 0.15}]] \
            [active_snap [expr {$y + $strip}]]]
        active_box {*}$pin
        active_via via3 $tx $y
        dict lappend trunk_points $net $y
        dict set active_pins $net $pin
        set y [expr {$y + $strip + 0.5}]
    }

    # trunks
    dict for {net points} $trunk_points {
        set tx [dict get $trunk_x $net]
        active_wire metal4 $tx [tcl::mathfunc::min {*}$points] $tx [tcl::mathfunc::max {*}$points]
    }

    save integrator_active
}
