# Trim code from one mid-code transfer in each range (command bench trim)
#
# Runs benches/transfer.sp at trim code 8 in the 0.25 V and the 0.5 V range,
# side by side, on the models and netlist that signoff hands over, and
# prints each range's untrimmed gain error and the code that cancels their
# mean at 0.39 % a code.

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval trim {
    variable middle 8
    # A trim code adds 2 units to a CF of 512
    variable percent_per_code [expr {100.0 * 2 / 512}]
}

# Trim code that cancels a mean gain error in % of full scale. Each code
# switches 2 more units into CF, which shortens the step and widens the
# span, so a positive error (span too wide) asks for a lower code.
proc trim::code {mean} {
    variable middle
    variable percent_per_code
    set code [expr {$middle - round($mean / $percent_per_code)}]
    return [expr {min(max($code, 0), 15)}]
}

# The transfer deck for one range, with the trim bits of the middle code
# and the range set last, so that they win.
proc trim::deck {root header netlist fullscale} {
    variable middle
    set params [list fullscale $fullscale]
    foreach bit {0 1 2 3} {
        lappend params trim_b$bit [expr {($middle >> $bit) & 1}]
    }
    return [decks::deck $root $header $netlist transfer.sp "trim transfer, $fullscale V range" $params]
}

proc trim::run {root header netlist folder} {
    set runs {}
    foreach {name fullscale} {025 0.25 050 0.5} {
        lappend runs [file join $folder $name] [deck $root $header $netlist $fullscale]
    }
    set failed [decks::run $runs]

    set errors 0
    set results {}
    foreach {name fullscale} {025 0.25 050 0.5} {
        set place [file join $folder $name]
        if {[dict exists $failed $place]} {
            puts stderr "ngspice failed in range $name: [dict get $failed $place]"
            incr errors
            continue
        }
        set lines [figures::transfer [measure::read_waves [file join $place waves.txt] {time}]]
        regexp {gain_error_pct = (\S+)} [join $lines \n] -> error
        regexp {failures = (\S+)} [join $lines \n] -> failures
        if {$failures != 0} {
            puts stderr "range $name: $failures failed conversions"
            incr errors
        }
        dict set results $name $error
    }
    if {$errors} {
        exit 1
    }
    set mean [expr {([dict get $results 025] + [dict get $results 050]) / 2.0}]
    puts [format "gain_error_untrimmed_025_pct = %.4f" [dict get $results 025]]
    puts [format "gain_error_untrimmed_050_pct = %.4f" [dict get $results 050]]
    puts [format "trim_code = %d" [code $mean]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "Error: $name is not set; run this through signoff"
            exit 1
        }
    }
    trim::run [pwd] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)
}
