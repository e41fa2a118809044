# Tests of the code, offset, gain and INL measurements

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root scripts trim.tcl]

proc case_path {name} {
    global root
    return [file join $root tests cases $name]
}

proc case {name} {
    return [measure::read_waves [case_path $name] {time}]
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

proc scratch {text} {
    set path [makeFile $text scratch.txt]
    return $path
}

# trim::run in an interpreter of its own, with each range's transfer bench
# replaced by a gain error and a count of failed conversions, as in
# {025 {1.36 0} 050 {0.20 0}}. Returns the lines it printed and how it ended.
proc trim_run {figures} {
    global root
    set child [interp create]
    $child eval [list source [file join $root scripts trim.tcl]]
    $child eval [list set figures $figures]
    $child eval {
        set printed {}
        rename puts tcl_puts
        proc puts {args} {
            if {[llength $args] == 1 || [lindex $args 0] in {stdout stderr}} {
                lappend ::printed [lindex $args end]
            } else {
                tcl_puts {*}$args
            }
        }
        proc exit {{code 0}} {
            return -code error "exit $code"
        }
        proc decks::deck {args} {
            return deck
        }
        proc decks::run {decks} {
            return {}
        }
        proc measure::read_waves {path required} {
            return [file tail [file dirname $path]]
        }
        proc figures::transfer {range} {
            lassign [dict get $::figures $range] error failures
            return [list "failures = $failures" "gain_error_pct = $error"]
        }
    }
    if {[catch {$child eval {trim::run root header netlist folder}} message]} {
        set ended $message
    } else {
        set ended done
    }
    set printed [$child eval {set printed}]
    interp delete $child
    return [list {*}$printed $ended]
}

# Ideal staircase

test ideal-code {the ideal case converts to code 20} -body {
    set conversions [measure::conversions [case ideal.txt]]
    list [llength $conversions] [dict get [lindex $conversions 0] code] [dict get [lindex $conversions 0] valid]
} -result {1 20 1}

test ideal-fraction {the fractional code resolves the quarter step} -body {
    set conversion [lindex [measure::conversions [case ideal.txt]] 0]
    list [near [dict get $conversion fraction] 20.25 0.005] \
        [near [dict get $conversion reference crossing] 10.5 0.005] \
        [near [dict get $conversion signal crossing] 30.75 0.005]
} -result {1 1 1}

test ideal-counts {the reference trips after 11 strobes and the signal after 31} -body {
    set conversion [lindex [measure::conversions [case ideal.txt]] 0]
    list [dict get $conversion reference count] [dict get $conversion signal count]
} -result {11 31}

test ideal-input {the input in LSB comes from vin and vrefs} -body {
    near [measure::ideal [lindex [measure::conversions [case ideal.txt]] 0]] 20.25 1e-6
} -result 1

test ideal-offset {the ideal case has no offset} -body {
    set line [lindex [figures::offset [case ideal.txt]] 0]
    regexp {offset_lsb = (\S+)} $line -> value
    near $value 0.0 0.005
} -result 1

test ideal-inl {an ideal staircase has no INL} -body {
    set worst 0.0
    foreach staircase [measure::staircases [case ideal.txt]] {
        set worst [expr {max($worst, abs([measure::worst [measure::inl [dict get $staircase levels]]]))}]
    }
    near $worst 0.0 1e-4
} -result 1

test ideal-passes {the ideal case is no failed conversion} -body {
    lindex [figures::convert [case ideal.txt] 1] end
} -result {failures = 0}

test missing-conversion {a conversion that never started is a failure} -body {
    lindex [figures::convert [case ideal.txt] 2] end
} -result {failures = 1}

# Read edges

# Only the falling edge sees this comp high, since it drops in the low half
test read-falling-edge {the decision is read on the falling clk edge after the strobe} -body {
    set ramp [measure::ramp [case ramp_comp_drops.txt] {0.0 5e-6}]
    list [dict get $ramp count] [dict get $ramp tripped] [near [dict get $ramp crossing] 1.8 1e-6]
} -result {2 1 1}

# A rising edge would see each step 80 % done
test read-settled-levels {staircase levels are read before the falling edges, once each step has settled} -body {
    set staircases [measure::staircases [case staircase_slow.txt]]
    set staircase [lindex $staircases 0]
    set levels {}
    foreach level [dict get $staircase levels] expected {0.200 0.201 0.202 0.203} {
        lappend levels [near $level $expected 1e-9]
    }
    list [llength $staircases] [dict get $staircase range] [llength [dict get $staircase levels]] {*}$levels
} -result {1 0 4 1 1 1 1}

# Offset

test offset-signs {pedestals of +0.6 and -0.35 LSB read as offsets of -0.6 and +0.35 LSB} -body {
    set values {}
    foreach line [figures::offset [case offset.txt]] {
        regexp {offset_lsb = (\S+)} $line -> value
        lappend values $value
    }
    list [llength $values] [near [lindex $values 0] -0.6 0.002] [near [lindex $values 1] 0.35 0.002]
} -result {2 1 1}

test offset-counts {each conversion's counts and fractional code} -body {
    lassign [measure::conversions [case offset.txt]] first second
    list [dict get $first reference count] [dict get $first signal count] [near [dict get $first fraction] 7.4 0.002] \
        [dict get $second reference count] [dict get $second signal count] [near [dict get $second fraction] 8.35 0.002]
} -result {26 34 1 52 60 1}

# Bowed staircase

test bow-inl {a bow of 0.3 step shows as +0.3 at level 100} -body {
    set signal [lindex [measure::staircases [case bow.txt]] end]
    set inl [measure::inl [dict get $signal levels]]
    list [llength $inl] [near [measure::worst $inl] 0.3 0.002] [lsearch -exact $inl [measure::worst $inl]]
} -result {201 1 100}

test bow-sign {a staircase that sags reads a negative INL} -body {
    set levels {}
    for {set n 0} {$n <= 200} {incr n} {
        lappend levels [expr {0.2 + 1e-3 * ($n - 0.3 * 4.0 * $n * (200 - $n) / 40000.0)}]
    }
    near [measure::worst [measure::inl $levels]] -0.3 0.002
} -result 1

test bow-offset {the comparator offset cancels in the code} -body {
    set conversion [lindex [measure::conversions [case bow.txt]] 0]
    list [dict get $conversion valid] [expr {[dict get $conversion code] > 185 && [dict get $conversion code] < 191}]
} -result {1 1}

# Both ranges, both orders

test ranges-fine-first {0.25 V range, then 0.5 V range} -body {
    lassign [measure::conversions [case ranges_fine_first.txt]] first second
    list [dict get $first range] [near [dict get $first fraction] 40.0 0.005] \
        [dict get $second range] [near [dict get $second fraction] 19.900 0.005]
} -result {0 1 1 1}

test ranges-coarse-first {0.5 V range, then 0.25 V range} -body {
    lassign [measure::conversions [case ranges_coarse_first.txt]] first second
    list [dict get $first range] [near [dict get $first fraction] 19.900 0.005] \
        [dict get $second range] [near [dict get $second fraction] 40.0 0.005]
} -result {1 1 0 1}

test ranges-steps {each range's step and the ratio, in either order} -body {
    set result {}
    foreach name {ranges_fine_first.txt ranges_coarse_first.txt} {
        set steps [measure::range_steps [case $name]]
        lappend result [near [dict get $steps step_025] 0.9765625e-3 1e-9] \
            [near [dict get $steps step_050] [expr {2.01 * 0.9765625e-3}] 1e-9] \
            [near [dict get $steps ratio] 2.01 1e-5]
    }
    set result
} -result {1 1 1 1 1 1}

test ranges-counts {each range's reference and signal counts} -body {
    lassign [measure::conversions [case ranges_coarse_first.txt]] coarse fine
    list [dict get $coarse reference count] [dict get $coarse signal count] \
        [dict get $fine reference count] [dict get $fine signal count]
} -result {16 36 31 71}

test ranges-worst-inl {the ramp figure keeps the worst staircase INL in either order} -body {
    set result {}
    foreach name {bows_fine_first.txt bows_coarse_first.txt} {
        regexp {staircase_inl_steps = (\S+)} [join [figures::ramp [case $name]] \n] -> value
        lappend result [near $value -0.505 0.002]
    }
    set result
} -result {1 1}

test ranges-lsb {an LSB is 0.25 V or 0.5 V over 256} -body {
    list [measure::lsb 0] [measure::lsb 1]
} -result {0.0009765625 0.001953125}

# Gain

test gain-case {a step 1 % long reads -0.990 % of full scale} -body {
    set lines [figures::transfer [case gain.txt]]
    regexp {gain_error_pct = (\S+)} [join $lines \n] -> value
    near $value [expr {100.0 * (1.0 / 1.01 - 1.0)}] 0.005
} -result 1

test gain-sign {a long span is a positive error, a short one negative} -body {
    list [near [measure::gain_error 32 225.92] 1.0 1e-9] [near [measure::gain_error 32 222.08] -1.0 1e-9]
} -result {1 1}

test gain-order {swapped inputs give a nonsense error, not the right one} -body {
    expr {[measure::gain_error 224 32] < -100}
} -result 1

# Worst and failures

test worst-order {the worst value is found in either order} -body {
    list [measure::worst {0.3 -0.5 0.1}] [measure::worst {0.1 -0.5 0.3}] [measure::worst {-0.2 0.4}] [measure::worst {0.4 -0.2}]
} -result {-0.5 -0.5 0.4 0.4}

test failed-band {a code fails outside 3 + 0.015 times the input} -body {
    set base [dict create valid 1 error 0 range 0 vrefs 0.25 vin [expr {0.25 + 100 * 0.25 / 256}]]
    set result {}
    foreach code {100 104 105 96 95} {
        lappend result [measure::failed [dict replace $base code $code]]
    }
    set result
} -result {0 0 1 0 1}

test failed-error {a conversion with error high fails, and the same one without it passes} -body {
    set base [dict create valid 1 error 0 range 0 vrefs 0.25 vin [expr {0.25 + 100 * 0.25 / 256}] code 100]
    list [measure::failed [dict replace $base error 1]] [measure::failed $base]
} -result {1 0}

test failed-valid {a conversion with valid low fails} -body {
    measure::failed [dict create valid 0 error 0 range 0 vrefs 0.25 vin 0.3 code 51]
} -result 1

test convert-failures {an error and a code off its input are counted, a good code is not} -body {
    figures::convert [case convert_failed.txt] 3
} -result {{code = 5} {fraction_code = 5.2500} {input_lsb = 5.2500} {code = 5} {code = 6} {fraction_code = 6.2500} {input_lsb = 12.2500} {failures = 2}}

test convert-failures-missing {a missing conversion adds to the failed ones} -body {
    lindex [figures::convert [case convert_failed.txt] 4] end
} -result {failures = 3}

# Operating point

test operating-point {default stepping reads 1, the transient fallback 0, no operating point is an error} -body {
    list [figures::operating_point "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\n"] \
        [figures::operating_point "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nInitial Transient Solution\n"] \
        [catch {figures::operating_point "Circuit: pesra\n"}]
} -result {1 0 1}

# Trim code

test trim-sign {a short step (span too wide, positive error) asks for less CF, so a lower code} -body {
    list [trim::code 0.0] [trim::code 1.0] [trim::code -1.0] [trim::code 0.19] [trim::code 0.2]
} -result {8 5 11 8 7}

test trim-limits {the code stays within 0 to 15} -body {
    list [trim::code 5.0] [trim::code -5.0]
} -result {0 15}

test trim-run-mean {the code cancels the mean of the two ranges' errors, and each error keeps its range, in either order} -body {
    list [trim_run {025 {1.36 0} 050 {0.20 0}}] [trim_run {025 {0.20 0} 050 {1.36 0}}]
} -result {{{gain_error_untrimmed_025_pct = 1.3600} {gain_error_untrimmed_050_pct = 0.2000} {trim_code = 6} done} {{gain_error_untrimmed_025_pct = 0.2000} {gain_error_untrimmed_050_pct = 1.3600} {trim_code = 6} done}}

test trim-run-negative {errors of unequal size below zero ask for a higher code} -body {
    trim_run {025 {-0.30 0} 050 {-1.10 0}}
} -result {{gain_error_untrimmed_025_pct = -0.3000} {gain_error_untrimmed_050_pct = -1.1000} {trim_code = 10} done}

test trim-run-failed {a failed conversion in one range stops the trim with no code} -body {
    trim_run {025 {1.36 0} 050 {0.20 1}}
} -result {{range 050: 1 failed conversions} {exit 1}}

# Broken inputs

test truncated-fails {a truncated waveform is an error} -body {
    measure::conversions [case truncated.txt]
} -returnCodes error -match glob -result {*truncated*}

test truncated-ramp-fails {the staircases of a truncated waveform are an error} -body {
    measure::staircases [case truncated.txt]
} -returnCodes error -match glob -result {*truncated*}

test missing-file {a missing file is an error} -body {
    measure::read_waves /nonexistent/waves.txt {time}
} -returnCodes error -match glob -result {*missing*}

test garbled-value {a value that is no number is an error} -body {
    measure::read_waves [scratch "time clk\n0 0\n1e-9 x1.2\n"] {time}
} -returnCodes error -match glob -result {*x1.2*}

test garbled-row {a short row is an error} -body {
    measure::read_waves [scratch "time clk comp\n0 0 0\n1e-9 1.2\n"] {time}
} -returnCodes error -match glob -result {*row 2*}

test missing-column {a missing column is an error} -body {
    measure::conversions [measure::read_waves [scratch "time clk\n0 0\n1e-9 1.2\n"] {time}]
} -returnCodes error -match glob -result {*no column*}

test empty-file {a file with a header alone is an error} -body {
    measure::read_waves [scratch "time clk\n"] {time}
} -returnCodes error -match glob -result {*no waveform*}

test one-row {a file with one time point is an error} -body {
    measure::read_waves [case_path one_row.txt] {time}
} -returnCodes error -match glob -result {*no waveform*}

test time-backwards {time that steps back after moving forward is an error} -body {
    measure::read_waves [case_path time_backwards.txt] {time}
} -returnCodes error -match glob -result {*time runs backwards at 1.5e-9}

test wrong-transfer {a transfer needs two conversions} -body {
    figures::transfer [case ideal.txt]
} -returnCodes error -match glob -result {*two conversions*}

cleanupTests
