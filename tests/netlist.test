# Tests of the merged netlist written from Magic's extraction

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]

set small [lean_netlist [read_file [file join $root tests cases pex_small.spice]] small \
    {in out vdd vss} {"* generated for the test"}]

# Card of element name, as {nodes... model {parameter value ...}}
proc card {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $name} continue
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend parameters {*}[split $word =]
            } else {
                lappend nodes $word
            }
        }
        return [list {*}$nodes $parameters]
    }
    return {}
}

proc value {text name parameter} {
    set parameters [lindex [card $text $name] end]
    return [spice_number [dict get $parameters $parameter]]
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
}

proc elements {text pattern} {
    return [lmap line [split $text \n] {
        if {![string match $pattern $line]} continue
        lindex $line 0
    }]
}

test spice_number-1 {suffixes} -body {
    list [near [spice_number 0.12664m] 1.2664e-4] [near [spice_number 2u] 2e-6] \
        [near [spice_number 1meg] 1e6] [near [spice_number 0.38p] 3.8e-13] [spice_number 0]
} -result {1 1 1 1 0.0}

test spice_cards-1 {continuations joined, inline comments cut} -body {
    spice_cards "X1 a b\n+ cap_cmim w=4u \$ plate\nC1 a b 1f \$ **FLOATING"
} -result {{X1 a b cap_cmim w=4u} {C1 a b 1f}}

test netlist-1 {header and ports} -body {
    lrange [split $small \n] 0 1
} -result {{* generated for the test} {.subckt small in out vdd vss}}

test netlist-2 {fingers with drain and source swapped are one device that keeps the width and areas} -body {
    set first [card $small X0]
    list [lrange $first 0 4] [near [expr {[value $small X0 w] * [value $small X0 m]}] 4e-6] \
        [near [expr {[value $small X0 ad] * 2}] 0.76e-12] [near [expr {[value $small X0 as] * 2}] 1.06e-12] \
        [near [expr {[value $small X0 pd] * 2}] 4.76e-6] [near [expr {[value $small X0 ps] * 2}] 7.06e-6] \
        [card $small X1]
} -result {{out in vdd vdd sg13_lv_pmos} 1 1 1 1 1 {}}

test netlist-3 {parallel capacitor units counted with their own m, a turned or larger one apart} -body {
    list [value $small X3 m] [lrange [card $small X5] 0 2] [lrange [card $small X7] 0 2] \
        [card $small X4] [card $small X12]
} -result {4.0 {bot top cap_cmim} {top bot cap_cmim} {} {}}

test netlist-4 {shorted devices dropped, a dummy with its body apart kept} -body {
    list [card $small X6] [card $small X8] [lrange [card $small X9] 0 3]
} -result {{} {} {core_mid core_mid core_mid vdd}}

test netlist-5 {resistors in parallel either way round are one} -body {
    list [lrange [card $small X10] 0 3] [value $small X10 m] [card $small X11]
} -result {{a b vss rppd} 2.0 {}}

test netlist-6 {every wiring capacitor kept but a shorted one, in node order with plain names} -body {
    lmap name [elements $small Cw*] { list $name {*}[lrange [card $small $name] 0 2] }
} -result {{Cw0 core_mid vss 0.1f} {Cw1 in out 0.5f} {Cw2 in vdd 0} {Cw3 island_1 out 0.2f}}

test netlist-7 {a node on capacitors alone gets a DC path} -body {
    list [elements $small R*] [card $small Rfloat0]
} -result {Rfloat0 {island_1 0 1e15 {}}}

test netlist-8 {a lone device keeps its sizes, with drain and source in name order} -body {
    card $small X2
} -result {core_mid in out vss sg13_lv_nmos {l 0.5u w 1u ad 2e-13 pd 1.4e-06 as 2e-13 ps 1.4e-06}}

cleanupTests
