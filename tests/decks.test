# Tests of the block runs shared between benches

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts decks.tcl]

proc scratch {} {
    set folder [file join [temporaryDirectory] decks[clock clicks]]
    file mkdir $folder
    return $folder
}

proc write {path text} {
    set stream [open $path w]
    puts $stream $text
    close $stream
    return $path
}

proc tiny {header netlist value} {
    return "* tiny\n.include \"$header\"\n.include \"$netlist\"\nv1 a 0 $value\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"
}

test shared-once {two benches with equal headers in other folders share one run} -body {
    set top [scratch]
    set one [write [file join $top h1.spice] "* run at tt, fullscale=0.25\n.temp 27\n.param fullscale=0.25"]
    set two [write [file join $top h2.spice] "* run at tt, fullscale=0.5\n.temp 27\n.param fullscale=0.5"]
    set netlist [write [file join $top cells.spice] "* The cells of bench model"]
    set other [write [file join $top cells2.spice] "* The cells of bench agreement"]
    set first [decks::shared $top $one $netlist [list a [tiny $one $netlist 0.3]]]
    set second [decks::shared $top $two $other [list a [tiny $two $other 0.3]]]
    list [expr {$first eq $second}] [regexp {v\(a\) = 3\.0+e-01} [runs::read_text [file join $first a run.log]]]
} -result {1 1}

test shared-corner {another temperature gets runs of its own} -body {
    set top [scratch]
    set one [write [file join $top h1.spice] ".temp 27"]
    set two [write [file join $top h2.spice] ".temp 85"]
    set netlist [write [file join $top cells.spice] "* cells"]
    set first [decks::shared $top $one $netlist [list a [tiny $one $netlist 0.3]]]
    set second [decks::shared $top $two $netlist [list a [tiny $two $netlist 0.3]]]
    expr {$first ne $second}
} -result 1

test shared-failed {a failed block run fails every bench that shares it} -body {
    set top [scratch]
    set header [write [file join $top h.spice] ".temp 27"]
    set netlist [write [file join $top cells.spice] "* cells"]
    set bad "* bad\n.include \"$header\"\n.include \"$netlist\"\nv1 a 0 nonsense(\n.control\nop\n.endc\n.end"
    catch {decks::shared $top $header $netlist [list a $bad]}
    decks::shared $top $header $netlist [list a $bad]
} -returnCodes error -match glob -result {block run failed*}

test shared-unfinished {a run that never ends fails after the last poll} -body {
    set top [scratch]
    set header [write [file join $top h.spice] ".temp 27"]
    set netlist [write [file join $top cells.spice] "* cells"]
    set decks [list a [tiny $header $netlist 0.3]]
    set key [lindex [exec sha256sum << [join [list a [string map [list $header HEADER $netlist NETLIST] [tiny $header $netlist 0.3]] [decks::without_run_lines [runs::read_text $header]] [decks::without_run_lines [runs::read_text $netlist]]] \n]] 0]
    file mkdir [file join $top build blocks $key]
    write [file join $top build blocks $key owner] 1
    decks::shared $top $header $netlist $decks 2
} -returnCodes error -match glob -result {*did not finish within 2 polls}

cleanupTests
