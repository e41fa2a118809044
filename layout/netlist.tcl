# Simulated netlist of the drawn integrator core, merged from Magic's extraction

# Terminals that may be exchanged without changing the device
proc swappable {model} {
    switch -regexp -- $model {
        {^sg13_(lv|hv)_[np]mos$} { return {0 2} }
        {^(rppd|rsil|rhigh)$} { return {0 1} }
        default { return {} }
    }
}

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value unit]} {
        error "not a number: $text"
    }
    set unit [string tolower $unit]
    foreach {suffix factor} $scale {
        if {[string match $suffix* $unit]} { return [expr {$value * $factor}] }
    }
    return [expr {double($value)}]
}

# Cards with continuation lines joined and inline comments cut
proc spice_cards {text} {
    set cards {}
    foreach line [split $text \n] {
        regsub {\s+\$.*$} $line {} line
        set line [string trim $line]
        if {[string match +* $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc net_name {node} {
    return [regsub -all {[^A-Za-z0-9_\[\]]} $node _]
}

# Parallel devices as one card each; a device is {name nodes model parameters}
proc merge_devices {devices} {
    set order {}
    foreach device $devices {
        lassign $device name nodes model parameters
        if {[llength [lsort -unique $nodes]] == 1} continue
        set areas [dict create]
        set sizes {}
        set count 1
        foreach {key value} $parameters {
            switch -- [string tolower $key] {
                m { set count [spice_number $value] }
                ad - as - pd - ps { dict set areas [string tolower $key] [spice_number $value] }
                default { lappend sizes [string tolower $key] $value }
            }
        }
        set pair [swappable $model]
        if {[llength $pair] == 2} {
            lassign $pair first second
            if {[string compare [lindex $nodes $first] [lindex $nodes $second]] > 0} {
                set a [lindex $nodes $first]
                lset nodes $first [lindex $nodes $second]
                lset nodes $second $a
                foreach {x y} {ad as pd ps} {
                    set swapped [dict create]
                    if {[dict exists $areas $x]} { dict set swapped $y [dict get $areas $x] }
                    if {[dict exists $areas $y]} { dict set swapped $x [dict get $areas $y] }
                    set areas [dict merge [dict remove $areas $x $y] $swapped]
                }
            }
        }
        set key [list $model $nodes [lsort -stride 2 -index 0 $sizes]]
        if {![info exists merged($key)]} {
            lappend order $key
            set merged($key) [list $name 0 [dict create]]
        }
        lassign $merged($key) first total sums
        dict for {area value} $areas {
            set before [expr {[dict exists $sums $area] ? [dict get $sums $area] : 0.0}]
            dict set sums $area [expr {$before + $count * $value}]
        }
        set merged($key) [list $first [expr {$total + $count}] $sums]
    }

    set cards {}
    foreach key $order {
        lassign $key model nodes sizes
        lassign $merged($key) name total sums
        set words [list $name {*}$nodes $model]
        foreach {size value} $sizes { lappend words $size=$value }
        foreach area {ad pd as ps} {
            if {[dict exists $sums $area]} { lappend words $area=[format %.6g [expr {[dict get $sums $area] / $total}]] }
        }
        if {$total != 1} { lappend words m=[format %.6g $total] }
        lappend cards [join $words]
    }
    return $cards
}

# Netlist of subcircuit name from ext2spice's text
proc lean_netlist {text name ports header} {
    set devices {}
    set wires {}
    set wired {}
    set driven [dict create]
    foreach port $ports { dict set driven $port 1 }
    foreach card [spice_cards $text] {
        if {$card eq "" || [string match {[*.]*} $card]} continue
        set words [regexp -all -inline {\S+} $card]
        switch -- [string toupper [string index $card 0]] {
            X {
                set first [lsearch -regexp $words =]
                if {$first < 0} { set first [llength $words] }
                set nodes [lmap node [lrange $words 1 $first-2] {net_name $node}]
                set parameters {}
                foreach word [lrange $words $first end] {
                    lappend parameters {*}[split $word =]
                }
                lappend devices [list [lindex $words 0] $nodes [lindex $words $first-1] $parameters]
                foreach node $nodes { dict set driven $node 1 }
            }
            C {
                lassign $words - a b value
                set a [net_name $a]
                set b [net_name $b]
                if {$a eq $b} continue
                lappend wires [list {*}[lsort [list $a $b]] $value]
                lappend wired $a $b
            }
            default { error "unexpected card in the extraction: $card" }
        }
    }

    set lines $header
    lappend lines ".subckt $name [join $ports]"
    lappend lines {*}[merge_devices $devices]

    # Magic's order of capacitors changes from run to run
    set count 0
    foreach wire [lsort $wires] {
        lappend lines "Cw$count [join $wire]"
        incr count
    }

    # Metal that touches no device, such as an rppd's body between its contacts, gets a DC path
    # through 1e15 ohm to ground as in signoff's own netlist, since ngspice can't solve a floating node
    set count 0
    foreach node [lsort -unique $wired] {
        if {![dict exists $driven $node]} {
            lappend lines "Rfloat$count $node 0 1e15"
            incr count
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Draw the core and extract it flattened, with signoff's settings. The drawing is extracted in memory
# because Magic recognises an rppd read from GDS only where EXTBlock lies in the same cell.
proc extract_core {folder cell} {
    uplevel #0 [list set extract_after 1]
    uplevel #0 [list source [file join $folder $cell.tcl]]
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}_raw.spice

    # Port order of the drawing script, which is the schematic's
    set ports [uplevel #0 {set ports}]
    set header [list "* Generated by layout/netlist.tcl from Magic's extraction of the core that $cell.gds holds; do not edit" \
                    "* Parallel devices are merged into one with m, shorted ones dropped, every wiring capacitor kept"]
    write_file ${cell}_pex.spice [lean_netlist [read_file ${cell}_raw.spice] $cell $ports $header]
}

if {[namespace exists ::magic]} {
    if {[catch {extract_core [file dirname [file normalize [info script]]] integrator} problem]} {
        puts stderr "Error: $problem"
    } else {
        puts "netlist.tcl finished"
    }
    quit -noprompt
}
