# Tests of the crossing and design-run figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]

# The behavioural converter of the measurement cases, without the lines that write them
set stream [open [file join $root tests cases make_cases.tcl] r]
set generator [read $stream]
close $stream
uplevel #0 [string range $generator 0 [string first "\nset lsb " $generator]]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

# Waves of a settling run, one row each 0.1 us over 20 clocks of 1 us. The
# full-scale conversion runs from 1 to 8 us (hold at 4, release at 6) and the
# next one starts at 10 us (hold at 13, release at 15). After 9 us inp, inn,
# vcm, ramp and sum sit off their idle levels by the given volts, and vcm
# dips 30 mV from 8.5 to 9 us. The rows end at last (us).
proc settle_waves {offsets {starts 2} {last 20.0}} {
    set columns {time clk busy valid sh_top_b int_rst range_q inp inn vcm ramp sum
        code0 code1 code2 code3 code4 code5 code6 code7}
    set rows [list [join $columns " "]]
    for {set index 0} {$index <= round(10 * $last)} {incr index} {
        set t [expr {$index * 0.1}]
        set clk [expr {fmod($t, 1.0) < 0.5 ? 1.2 : 0.0}]
        set busy [expr {($t >= 1.0 && $t < 8.0) || ($starts > 1 && $t >= 10.0) ? 1.2 : 0.0}]
        set valid [expr {$t >= 8.0 ? 1.2 : 0.0}]
        set top [expr {($t >= 4.0 && $t < 8.0) || $t >= 13.0 ? 1.2 : 0.0}]
        set reset [expr {($t >= 6.0 && $t < 8.0) || $t >= 15.0 ? 0.0 : 1.2}]
        set late [expr {$t >= 9.0}]
        set ramp [expr {$t >= 6.0 && $t < 8.0 ? 0.2 + 0.1 * ($t - 6.0) : 0.2}]
        set row [list [format %.6e [expr {$t * 1e-6}]] $clk $busy $valid $top $reset 1.2]
        set dip [expr {$t >= 8.5 && $t < 9.0 ? -0.03 : 0.0}]
        foreach name {inp inn vcm ramp sum} idle [list 0.70 0.70 [expr {0.75 + $dip}] $ramp 0.2] {
            lappend row [format %.9f [expr {$idle + ($late ? [dict get $offsets $name] : 0.0)}]]
        }
        foreach bit {0 1 2 3 4 5 6 7} {
            lappend row [expr {$t >= 8.0 ? 1.2 : 0.0}]
        }
        lappend rows [join $row " "]
    }
    set path [makeFile [join $rows \n] settle.txt]
    return [measure::read_waves $path {time}]
}

set offsets [dict create inp 150e-6 inn 20e-6 vcm 100e-6 ramp 50e-6 sum -10e-6]

test settle-top {the top plates' residue is inp less inn, next less idle} -body {
    set lines [runs::settle [settle_waves $offsets]]
    list [near [figure $lines top_plate_uv] 130.0 0.01] \
        [near [figure $lines top_plate_lsb] [expr {130e-6 / (0.5 / 256)}] 1e-4] \
        [near [figure $lines hold_inp_uv] 150.0 0.01] [near [figure $lines hold_inn_uv] 20.0 0.01]
} -result {1 1 1 1}

test settle-swapped {unequal plates in the other order give the opposite sign} -body {
    set lines [runs::settle [settle_waves [dict merge $offsets {inp 20e-6 inn 150e-6}]]]
    near [figure $lines top_plate_uv] -130.0 0.01
} -result 1

test settle-release {ramp and sum are read before the release edge} -body {
    set lines [runs::settle [settle_waves $offsets]]
    list [near [figure $lines release_ramp_uv] 50.0 0.01] [near [figure $lines release_sum_uv] -10.0 0.01] \
        [near [figure $lines release_ramp_lsb] [expr {50e-6 / (0.5 / 256)}] 1e-4] [near [figure $lines hold_vcm_uv] 100.0 0.01]
} -result {1 1 1 1}

test settle-dip {the lowest vcm between the conversions is read against idle} -body {
    near [figure [runs::settle [settle_waves $offsets]] vcm_dip_mv] -30.0 0.001
} -result 1

test settle-conversion {the full-scale code, and the clocks between its end and the next start} -body {
    set lines [runs::settle [settle_waves $offsets]]
    list [figure $lines full_scale_code] [figure $lines full_scale_valid] [near [figure $lines idle_clocks] 2.0 0.01]
} -result {255 1 1}

test settle-one-start {a run with one conversion start must fail} -body {
    runs::settle [settle_waves $offsets 1]
} -returnCodes error -match glob -result {*two conversion starts*}

test settle-truncated {a run cut off before the next release must fail} -body {
    runs::settle [settle_waves $offsets 2 14.0]
} -returnCodes error -match glob -result {*no release edge*}

test settle-missing {a waveform without sum must fail} -body {
    set waves [settle_waves $offsets]
    runs::settle [dict remove $waves sum]
} -returnCodes error -match glob -result {*no column sum*}

# Conversions of the behavioural converter: a reference of 160 steps, above
# the 144 of the 0.25 V range, then a good one
set lsb [expr {0.25 / 256}]
set high [dict create vrefs [expr {0.2 + 160.5 * $lsb}] vin 0.45 range 0 step $lsb bow 0 offset 0.0]
set good [dict create vrefs [expr {0.2 + 20.5 * $lsb}] vin [expr {0.2 + 60.75 * $lsb}] range 0 step $lsb bow 0 offset 0.0]

proc overrange_waves {conversions {cut {}}} {
    set path [makeFile [join [convert $conversions $cut] \n] overrange.txt]
    return [measure::read_waves $path {time}]
}

test overrange-pass {an error, then a right code, counts no failure} -body {
    set lines [runs::overrange [overrange_waves [list $high $good]]]
    list [figure $lines failures] [figure $lines first_error] [figure $lines first_valid] \
        [figure $lines first_reference_tripped] [figure $lines second_code] [figure $lines second_valid]
} -result {0 1 0 0 40 1}

test overrange-clocks {the error ends the first conversion within 557 clocks} -body {
    set lines [runs::overrange [overrange_waves [list $high $good]]]
    set clocks [figure $lines first_clocks]
    list [expr {$clocks > 144 && $clocks < 557}] [figure $lines first_reference_strobes]
} -result {1 145}

test overrange-no-error {a first conversion that ends valid is a failure} -body {
    set lines [runs::overrange [overrange_waves [list $good $good]]]
    figure $lines failures
} -result 1

test overrange-wrong-order {a good conversion first and the error second fails twice} -body {
    set lines [runs::overrange [overrange_waves [list $good $high]]]
    figure $lines failures
} -result 2

test overrange-truncated {a run cut off during the second conversion must fail} -body {
    runs::overrange [overrange_waves [list $high $good] 200e-6]
} -returnCodes error -match glob -result {*truncated*}

# Logs and figures

test log-figures {name = number lines are read in order, other lines skipped} -body {
    set path [makeFile "step_025_mv = 9.7e-01\nramp_025_start      =  1.99e-01 at=  5e-06\nnote = text\nstep_025_mv = 1.0" log.txt]
    set figures [runs::log_figures $path]
    list [dict get $figures step_025_mv] [dict get $figures ramp_025_start] [dict exists $figures note]
} -result {{9.7e-01 1.0} 1.99e-01 0}

test log-missing {a missing log must fail} -body {
    runs::log_figures [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {*missing*}

test log-failure {the stop line of a failed run is found} -body {
    set path [makeFile "Note: x\ndoAnalyses: TRAN:  Timestep too small; time = 8e-06\nrun simulation(s) aborted" failed.txt]
    runs::log_failure $path
} -result {doAnalyses: TRAN:  Timestep too small; time = 8e-06}

test gain-error-sign {a short step reads as a positive gain error, a long one as negative} -body {
    list [near [runs::gain_error [expr {0.25 / 256 * 1e3 / 1.01}] 0.25] 1.0 1e-9] \
        [near [runs::gain_error [expr {0.5 / 256 * 1e3 * 1.02}] 0.5] [expr {(1 / 1.02 - 1) * 100}] 1e-9]
} -result {1 1}

test gain-error-range {the 0.5 V range step is twice the 0.25 V one} -body {
    near [runs::gain_error [expr {0.5 / 256 * 1e3}] 0.5] 0.0 1e-9
} -result 1

test untrimmed {mean, spread and extremes of both ranges, with unequal samples in both orders} -body {
    set one [makeFile "step_025_mv = [expr {0.9765625 / 1.004}]\nstep_050_mv = [expr {1.953125 / 0.998}]" one.log]
    set two [makeFile "step_025_mv = [expr {0.9765625 / 1.008}]\nstep_050_mv = [expr {1.953125 / 1.002}]" two.log]
    set forward [runs::untrimmed [dict create a $one b $two]]
    set backward [runs::untrimmed [dict create b $two a $one]]
    list [near [figure $forward gain_error_025_mean_pct] 0.6 1e-4] \
        [near [figure $forward gain_error_050_mean_pct] 0.0 1e-4] \
        [near [figure $forward gain_error_025_sigma_pct] [expr {0.4 / sqrt(2)}] 1e-4] \
        [figure $forward gain_error_025_max_pct] [figure $backward gain_error_025_max_pct] \
        [figure $backward gain_error_050_min_pct]
} -result {1 1 1 0.8000 0.8000 -0.2000}

test untrimmed-last {a step printed twice is taken from its last line} -body {
    set twice [makeFile "step_025_mv = 0.5\nstep_050_mv = 1.0\nstep_025_mv = [expr {0.9765625 / 1.004}]\nstep_050_mv = [expr {1.953125 / 0.998}]" twice.log]
    set other [makeFile "step_025_mv = [expr {0.9765625 / 1.002}]\nstep_050_mv = [expr {1.953125 / 1.0}]" other.log]
    set result [runs::untrimmed [dict create a $twice b $other]]
    list [near [figure $result gain_error_025_max_pct] 0.4 1e-4] \
        [near [figure $result gain_error_050_min_pct] -0.2 1e-4]
} -result {1 1}

test bench-figures-last {the gain of a bench run comes from the last step printed} -body {
    set folder [makeDirectory bench]
    makeFile "step_025_mv = 0.5\nstep_025_mv = [expr {0.9765625 / 1.004}]" run.log $folder
    near [dict get [runs::bench_figures $folder] gain_025] 0.4 1e-4
} -result 1

test untrimmed-missing {a sample without a step must fail} -body {
    set bad [makeFile "step_025_mv = 0.97" bad.log]
    runs::untrimmed [dict create a $bad]
} -returnCodes error -match glob -result {*step_050_mv*}

test splice {the results between the comments are replaced, the text around them kept} -body {
    set path [makeFile "Head\n\n.. begin results\n\nold\n\n.. end results\n\nTail" doc.rst]
    runs::splice $path "new"
    set stream [open $path r]
    set text [read $stream]
    close $stream
    list [string match "Head*new*Tail*" $text] [string match *old* $text]
} -result {1 0}

test splice-unmarked {a document without the comments must fail} -body {
    set path [makeFile "Head\nTail" plain.rst]
    runs::splice $path "new"
} -returnCodes error -match glob -result {*begin results*}

cleanupTests
