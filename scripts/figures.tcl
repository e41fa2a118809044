# Figures of the converter benches from the waveforms their decks write
#
# usage: tclsh scripts/figures.tcl convert|transfer|offset|ramp [waves]
# The waves default to $SIGNOFF_DIR/waves.txt, where a deck's wrdata puts them.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval figures {}

proc figures::fraction {conversion} {
    if {![dict exists $conversion fraction]} {
        error "the conversion at [dict get $conversion start] s has no fractional code (valid [dict get $conversion valid], error [dict get $conversion error])"
    }
    return [dict get $conversion fraction]
}

# Failed conversions, and each conversion's code and fractional code. The
# benches run two conversions, and one that never started is a failure too.
proc figures::convert {waves {expected 2}} {
    set lines {}
    set conversions [measure::conversions $waves]
    set failures [expr {max($expected - [llength $conversions], 0)}]
    foreach conversion $conversions {
        incr failures [measure::failed $conversion]
        lappend lines "code = [dict get $conversion code]"
        if {[dict exists $conversion fraction]} {
            lappend lines [format "fraction_code = %.4f" [dict get $conversion fraction]]
        }
        if {[dict exists $conversion vin]} {
            lappend lines [format "input_lsb = %.4f" [measure::ideal $conversion]]
        }
    }
    lappend lines "failures = $failures"
    return $lines
}

# 1 when ngspice found the operating point by Newton, gmin or source stepping,
# 0 when it fell back to a transient operating point, which hides a floating node
proc figures::operating_point {log} {
    if {![regexp {Initial Transient Solution|Operating point} $log]} {
        error "the log shows no operating point"
    }
    return [expr {![regexp {Transient op started} $log]}]
}

# Gain error from a conversion at 1/8 of scale and one at 7/8, in that order
proc figures::transfer {waves} {
    set conversions [measure::conversions $waves]
    if {[llength $conversions] != 2} {
        error "a transfer holds two conversions, at 1/8 and 7/8 of scale, not [llength $conversions]"
    }
    lassign $conversions low high
    set lines [convert $waves]
    set ideal_low [measure::ideal $low]
    set ideal_high [measure::ideal $high]
    if {abs($ideal_low - 32) > 0.5 || abs($ideal_high - 224) > 0.5} {
        error [format "the inputs lie at %.2f and %.2f LSB, not 32 and 224" $ideal_low $ideal_high]
    }
    set span [expr {[fraction $high] - [fraction $low]}]
    set error [measure::gain_error [fraction $low] [fraction $high]]
    lappend lines [format "span_lsb = %.4f" $span] [format "gain_error_pct = %.4f" $error]
    return $lines
}

# Offset of each conversion: its fractional code less its input in LSB
proc figures::offset {waves} {
    set lines {}
    foreach conversion [measure::conversions $waves] {
        lappend lines [format "offset_lsb = %.4f" [expr {[fraction $conversion] - [measure::ideal $conversion]}]]
    }
    return $lines
}

# Each range's mean step, their ratio, and the worst staircase INL
proc figures::ramp {waves} {
    set steps [measure::range_steps $waves]
    set worst 0.0
    foreach staircase [measure::staircases $waves] {
        set inl [measure::worst [measure::inl [dict get $staircase levels]]]
        if {abs($inl) > abs($worst)} {
            set worst $inl
        }
    }
    return [list [format "step_025_mv = %.6f" [expr {1e3 * [dict get $steps step_025]}]] \
        [format "step_050_mv = %.6f" [expr {1e3 * [dict get $steps step_050]}]] \
        [format "step_ratio = %.6f" [dict get $steps ratio]] \
        [format "staircase_inl_steps = %.4f" $worst]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv figure path
    if {$figure ni {convert transfer offset ramp}} {
        puts stderr "usage: tclsh scripts/figures.tcl convert|transfer|offset|ramp \[waves\]"
        exit 2
    }
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "Error: no waveform file given and SIGNOFF_DIR is not set"
            exit 1
        }
        set path [file join $env(SIGNOFF_DIR) waves.txt]
    }
    if {[catch {
        set required {time}
        puts [join [figures::$figure [measure::read_waves $path $required]] \n]
        set log [file join [file dirname $path] run.log]
        if {$figure eq "convert" && [file exists $log]} {
            set stream [open $log r]
            puts "op_default_stepping = [figures::operating_point [read $stream]]"
            close $stream
        }
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
