# Pesra integrator core: unit capacitor array, decoupling caps and the assembly with integrator_active

# ACTIVE_STUB names a stand-in for the active cell while active.tcl is redrawn
set here [file dirname [file normalize [info script]]]
if {[info exists ::env(ACTIVE_STUB)]} {
    source $::env(ACTIVE_STUB)
} elseif {[file exists [file join $here active.tcl]]} {
    source [file join $here active.tcl]
} else {
    error "no active.tcl beside [info script]"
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
# the columns follow westnets. When strict, a left plate never lies beside a top plate or
# sum, because that coupling adds to Cs.
proc channel_order {westnets exits shift strict} {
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
        if {$next eq "" && $strict} { return {} }
        if {$next eq ""} { set next [lindex $free 0] }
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
foreach strict {1 0} {
    for {set step 0} {$step < 2000 && ![llength $order]} {incr step} {
        set active_y [expr {$wanted + 0.1 * ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$active_y >= -30.0} { set order [channel_order $westnets $exits $active_y $strict] }
    }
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
