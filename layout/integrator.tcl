# Pesra integrator core: unit capacitor array, decoupling caps and the assembly with integrator_active

set here [file dirname [file normalize [info script]]]

# Active cell: the OTA, the integrator switches and their ties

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
        {XML pmos 2 2 36 {avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd ramp avdd} pb_out}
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

# Coordinates in um on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Sites of the same net that touch side by side
proc islands {planName net} {
    upvar 1 $planName plan
    set seen [dict create]
    set found {}
    foreach key [lsort -dictionary [array names plan]] {
        if {$plan($key) ne $net || [dict exists $seen $key]} continue
        set group {}
        set todo [list $key]
        dict set seen $key 1
        while {[llength $todo]} {
            set todo [lassign $todo site]
            lappend group $site
            lassign [split $site ,] i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set next [expr {$i + $di}],[expr {$j + $dj}]
                if {[info exists plan($next)] && $plan($next) eq $net && ![dict exists $seen $next]} {
                    dict set seen $next 1
                    lappend todo $next
                }
            }
        }
        lappend found $group
    }
    return $found
}

# TopMetal2 down to Metal4; the Metal4 run leaves at y - 1
proc stack_down {x y} {
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect m6 [expr {$x - 1.2}] [expr {$y - 2.6}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 2.3}] [expr {$x + 0.5}] [expr {$y - 0.75}]
    square m4 $x [expr {$y - 1.0}] 0.15
    square via6 $x $y 0.95
    rect via5 [expr {$x - 0.4}] [expr {$y - 2.2}] [expr {$x + 0.4}] [expr {$y - 1.4}]
    square via4 $x [expr {$y - 1.0}] 0.15
    return [expr {$y - 1.0}]
}

# TopVia2 on a MIM top plate: the MIM contact is cleared under it
proc plate_via {x y} {
    box values [um [expr {$x - 0.95}]] [um [expr {$y - 0.95}]] [um [expr {$x + 0.95}]] [um [expr {$y + 0.95}]]
    erase mimcc
    paint mimcap
    paint m7
    paint via6
}

# Metal4 at (x, y) down to the given metal level, one via a step to the west of x
proc drop {x y level} {
    for {set n 3} {$n >= $level} {incr n -1} {
        set at [expr {$x - 0.6 * ($n - $level)}]
        if {$n < 3} {
            rect m[expr {$n + 1}] [expr {$at - 0.75}] [expr {$y - 0.15}] [expr {$at + 0.15}] [expr {$y + 0.15}]
        }
        square m$n $at $y 0.15
        square via$n $at $y 0.15
    }
}

proc metal {layer} {
    return [string map {metal m} [string tolower $layer]]
}

# The plates of merged units are wide metal, so 0.6 um between bottom plates keeps M5.f
set pitch 5.8
set last 24
set ports {vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b trim0 trim1 trim2 trim3
           trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd avss}
set westnets {vbase t3 t2 t1 ramp sum rp2 rp1 vref t0 lp1 lp2}

# Unit plan: dummy ring, Cs units beside the centre, trim groups mirrored through it
for {set j 0} {$j <= $last} {incr j} {
    for {set i 0} {$i <= $last} {incr i} {
        if {$i == 0 || $j == 0 || $i == $last || $j == $last} {
            set bottom($i,$j) avss
            set top($i,$j) avss
        } else {
            set bottom($i,$j) ramp
            set top($i,$j) sum
        }
    }
}
set bottom(11,12) lp1
set top(11,12) rp1
set bottom(13,12) lp2
set top(13,12) rp2
foreach {net j first count} {t3 13 4 8  t2 14 10 4  t1 12 9 2  t0 12 8 1} {
    for {set i $first} {$i < $first + $count} {incr i} {
        set bottom($i,$j) $net
        set bottom([expr {$last - $i}],[expr {$last - $j}]) $net
    }
}
foreach net {ramp avss} {
    if {[llength [islands bottom $net]] != 1} { error "$net bottom plates are not in one piece" }
}
if {[llength [islands top sum]] != 1} { error "sum top plates are not in one piece" }

# Array
cellname create integrator_array
load integrator_array
for {set j 0} {$j <= $last} {incr j} {
    for {set i 0} {$i <= $last} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 4.6}] [expr {$y + 4.6}]
        rect m6 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 3.8}] [expr {$y + 3.8}]
        if {$i < $last && $bottom($i,$j) eq $bottom([expr {$i + 1}],$j)} {
            rect m5 [expr {$x + 4.6}] [expr {$y + 1}] [expr {$x + $pitch - 0.6}] [expr {$y + 3}]
        }
        if {$j < $last && $bottom($i,$j) eq $bottom($i,[expr {$j + 1}])} {
            rect m5 [expr {$x + 1}] [expr {$y + 4.6}] [expr {$x + 3}] [expr {$y + $pitch - 0.6}]
        }
        if {$i < $last && $top($i,$j) eq $top([expr {$i + 1}],$j)} {
            rect m6 [expr {$x + 3.8}] [expr {$y + 1}] [expr {$x + $pitch + 0.2}] [expr {$y + 3}]
        }
        if {$j < $last && $top($i,$j) eq $top($i,[expr {$j + 1}])} {
            rect m6 [expr {$x + 1}] [expr {$y + 3.8}] [expr {$x + 3}] [expr {$y + $pitch + 0.2}]
        }
    }
}
for {set j 0} {$j <= $last} {incr j} {
    for {set i 0} {$i <= $last} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        rect mimcap $x $y [expr {$x + 4}] [expr {$y + 4}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 3.8}] [expr {$y + 3.8}]
    }
}

# Dummy plates joined on the west side
set y [expr {12 * $pitch}]
rect m5 -3.0 [expr {$y + 1}] -0.6 [expr {$y + 3}]
rect m6 -3.0 [expr {$y + 1}] 0.2 [expr {$y + 3}]
rect via5 -2.6 [expr {$y + 1.6}] -1.8 [expr {$y + 2.4}]

# Bottom plate taps, one Metal4 track for each net in a row, spread out against coupling
set exits {}
foreach net {lp1 lp2 t0 t1 t2 t3 ramp} {
    foreach group [islands bottom $net] {
        set east [lindex [lsort -dictionary -decreasing $group] 0]
        if {$net eq "ramp"} { set east 23,6 }
        lassign [split $east ,] i j
        if {![info exists tracks($j)]} { set tracks($j) {} }
        if {$net ni $tracks($j)} { lappend tracks($j) $net }
        set y [expr {$j * $pitch + 0.3 + 1.2 * [lsearch $tracks($j) $net]}]
        set x [expr {$i * $pitch + 4.2}]
        rect m4 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        rect via4 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        if {![info exists start($net,$y)] || $x < $start($net,$y)} { set start($net,$y) $x }
    }
}
foreach key [lsort [array names start]] {
    lassign [split $key ,] net y
    lappend exits [list $net $y $start($key)]
}

# Top plate taps for the Cs units and sum
plate_via [expr {11 * $pitch + 2}] [expr {12 * $pitch + 1.15}]
plate_via [expr {13 * $pitch + 2}] [expr {12 * $pitch + 2.85}]
plate_via [expr {23 * $pitch + 2}] [expr {18 * $pitch + 1.15}]

# Integrator core
cellname create integrator
load integrator
box values 0um 0um 0um 0um
getcell integrator_array child 0 0 parent 0um 0um

# Top plates out on TopMetal2
set y [expr {12 * $pitch}]
rect m7 [expr {11 * $pitch + 1}] [expr {$y - 4.8}] [expr {11 * $pitch + 3}] [expr {$y + 2.1}]
rect m7 [expr {11 * $pitch + 1}] [expr {$y - 4.8}] 151.0 [expr {$y - 2.8}]
rect m7 149.0 47.4 151.0 [expr {$y - 2.8}]
rect m7 [expr {13 * $pitch + 1}] [expr {$y + 1.9}] 155.0 [expr {$y + 3.9}]
rect m7 153.0 [expr {$y + 1.9}] 155.0 100.0
rect m7 [expr {23 * $pitch + 1}] [expr {18 * $pitch + 0.15}] 148.0 [expr {18 * $pitch + 2.15}]
lappend exits [list rp1 [stack_down 150.0 48.4] 150.0]
lappend exits [list rp2 [stack_down 154.0 99.0] 154.0]
lappend exits [list sum [stack_down 147.0 [expr {18 * $pitch + 1.15}]] 147.0]

# Decoupling caps under the array, bottom plates on avss with the dummies
rect m5 -0.6 -40.0 75.1 -0.4
foreach {net x via} {vref 0.0 -10.0  vbase 38.0 -26.0} {
    rect m6 [expr {$x + 0.2}] -37.9 [expr {$x + 36.3}] -1.8
    rect mimcap $x -38.1 [expr {$x + 36.5}] -1.6
    rect mimcc [expr {$x + 0.2}] -37.9 [expr {$x + 36.3}] -1.8
    set stack [expr {$net eq "vref" ? 80.0 : 84.0}]
    rect m7 [expr {$x + 17.25}] [expr {$via - 1}] [expr {$stack + 1}] [expr {$via + 1}]
    plate_via [expr {$x + 18.25}] $via
    lappend exits [list $net [stack_down $stack $via] $stack]
}

# avss from the caps to the active cell
set bus -39.3
rect m4 0.0 [expr {$bus - 0.5}] 75.0 [expr {$bus + 0.5}]
rect via4 1.0 [expr {$bus - 0.15}] 74.0 [expr {$bus + 0.15}]

# Active cell beside the channel
draw_active
load integrator
set channel 158.0
set column 1.2
set active_x [expr {$channel + $column * ([llength $westnets] - 1) + 1.6}]

# Column order for the active cell at height shift, west to east, empty when there is none.
# A net whose exit lies level with another net's pin takes a column west of it. Otherwise
# the columns follow westnets. A left plate never lies beside a top plate or sum, because
# that coupling adds to Cs.
proc channel_order {westnets exits shift} {
    global active_pins
    set pending $westnets
    set order {}
    while {[llength $pending]} {
        set free {}
        foreach a $pending {
            lassign [dict get $active_pins $a] layer x1 y1 x2 y2
            set level [expr {$shift + ($y1 + $y2) / 2.0}]
            set blocked 0
            foreach exit $exits {
                lassign $exit b y
                if {$b ne $a && $b in $pending && abs($y - $level) < 0.65} { set blocked 1 }
            }
            if {!$blocked} { lappend free $a }
        }
        if {![llength $free]} { return {} }
        set next ""
        set previous [lindex $order end]
        foreach a $free {
            if {!([string match lp* $a] && $previous in {sum rp1 rp2}) &&
                !([string match lp* $previous] && $a in {sum rp1 rp2})} {
                set next $a
                break
            }
        }
        if {$next eq ""} { return {} }
        lappend order $next
        set pending [lsearch -all -inline -not -exact $pending $next]
    }
    return $order
}

# The west pins go in the gap between exits nearest the array centre, or as near it as an order allows
set band_low 1e9
set band_high -1e9
foreach net $westnets {
    lassign [dict get $active_pins $net] layer x1 y1 x2 y2
    set band_low [expr {min($band_low, $y1)}]
    set band_high [expr {max($band_high, $y2)}]
}
set levels [lsort -real [lmap exit $exits {lindex $exit 1}]]
set centre [expr {12 * $pitch + 2}]
set wanted [expr {$centre - ($band_low + $band_high) / 2.0}]
set best 1e9
foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
    set middle [expr {($low + $high) / 2.0}]
    if {$high - $low - 1.4 > $band_high - $band_low && abs($middle - $centre) < $best} {
        set best [expr {abs($middle - $centre)}]
        set wanted [expr {$middle - ($band_low + $band_high) / 2.0}]
    }
}
set wanted [expr {round($wanted * 200.0) / 200.0}]
set order {}
for {set step 0} {$step < 2000 && ![llength $order]} {incr step} {
    set active_y [expr {$wanted + 0.1 * ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
    if {$active_y >= -30.0} { set order [channel_order $westnets $exits $active_y] }
}
if {![llength $order]} { error "no channel order for the active cell" }
puts [format "integrator_active at (%.3f, %.3f), channel columns %s" $active_x $active_y $order]
box values 0um 0um 0um 0um
getcell integrator_active child 0 0 parent [um $active_x] [um $active_y]
dict for {net pin} $active_pins {
    lassign $pin layer x1 y1 x2 y2
    set pins($net) [list [metal $layer] [expr {$active_x + $x1}] [expr {$active_y + $y1}] \
        [expr {$active_x + $x2}] [expr {$active_y + $y2}]]
}

# Channel: Metal4 across, Metal3 up and down
foreach net $order {
    set x [expr {$channel + $column * [lsearch $order $net]}]
    lassign $pins($net) layer x1 y1 x2 y2
    set level [expr {($y1 + $y2) / 2.0}]
    set low $level
    set high $level
    foreach exit $exits {
        lassign $exit name y from
        if {$name ne $net} continue
        rect m4 $from [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        square via3 $x $y 0.15
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect m3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    square via3 $x $level 0.15
    set half [expr {min(0.15, ($y2 - $y1) / 2.0)}]
    set into [expr {min($x1 + 0.2, $x2)}]
    switch $layer {
        m4 {
            rect m4 [expr {$x - 0.15}] [expr {$level - 0.15}] $x1 [expr {$level + 0.15}]
        }
        m3 {
            rect m4 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x1 - 0.7}] [expr {$level + 0.15}]
            rect m3 [expr {$x1 - 1.0}] [expr {$level - 0.15}] $x1 [expr {$level + 0.15}]
            rect via3 [expr {$x1 - 1.0}] [expr {$level - 0.15}] [expr {$x1 - 0.7}] [expr {$level + 0.15}]
        }
        default { error "$net pin is on $layer, not metal3 or metal4" }
    }
    rect $layer $x1 [expr {$level - $half}] $into [expr {$level + $half}]
}

# avss bus up into its pin
lassign $pins(avss) layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
set level [string index $layer 1]
rect m4 75.0 [expr {$bus - 0.5}] [expr {$x - 0.6 * max(0, 3 - $level) + 0.15}] [expr {$bus + 0.5}]
if {$level < 4} { drop $x $bus $level }
set half [expr {min(0.15, ($x2 - $x1) / 2.0)}]
rect $layer [expr {$x - $half}] [expr {$bus - 0.15}] [expr {$x + $half}] [expr {$y1 + min(0.2, $y2 - $y1)}]

# Port labels on the active cell's pins
foreach net $ports {
    lassign $pins($net) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

select top cell
file mkdir [file join $here .. build layout]
gds write [file join $here .. build layout integrator.gds]

# netlist.tcl sources this file and quits after its extraction
if {![info exists extract_after]} { quit -noprompt }
