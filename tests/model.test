# Tests of the model's parameters and of the agreement figure

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts agreement.tcl]

proc cases {name} {
    global root
    return [file join $root tests cases $name]
}

proc parameters {ota} {
    global root
    return [split [model::parameters $root [cases $ota] [cases model_ramp.txt] [cases model_comparator.txt]] \n]
}

# agreement.tcl, with model.tcl, in an interpreter of its own, so that a test
# can replace the simulations with stubs; what it prints is kept in printed
proc sandbox {stubs} {
    global root
    set child [interp create]
    $child eval [list source [file join $root scripts agreement.tcl]]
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
    }
    $child eval $stubs
    return $child
}

# A project folder whose spice/trim.spice is one of the trim code cases
proc trim_folder {code} {
    set folder [makeDirectory trim_root]
    file mkdir [file join $folder spice]
    file copy -force [cases trim_code_$code.spice] [file join $folder spice trim.spice]
    return $folder
}

proc numbers {first last} {
    set result {}
    for {set number $first} {$number <= $last} {incr number} {
        lappend result $number
    }
    return $result
}

# What the model prints for a bisection of the 0.25 V range: the parameters
# it read, then one line a transition, numbered as given
proc model_output {numbers} {
    set lines [list "read 2 9.700000000e-04 0"]
    foreach code $numbers {
        lappend lines [format "transition %d %.9f" $code [expr {0.25 + ($code - 0.5) * 0.25 / 256}]]
    }
    return [join $lines \n]
}

proc transitions {numbers} {
    set child [sandbox {
        proc exec {args} {
            return $::output
        }
    }]
    $child eval [list set output [model_output $numbers]]
    set code [catch {$child eval [list model::transitions program [cases model_read.params] 0]} result]
    interp delete $child
    return -code $code $result
}

# agreement::run with the block runs, the transistor conversion and the model
# replaced by typed-in codes and fractional codes. Returns the printed lines
# and the range and input the model was given.
proc agreement_run {fullscale transistors model} {
    set folder [makeDirectory agreement]
    set child [sandbox {
        proc decks::deck {args} {
            return deck
        }
        proc decks::start {place} {
            return pipe
        }
        proc decks::wait {pipes} {
            return {}
        }
        proc model::blocks {args} {
            return params
        }
        proc model::compile {args} {
            return program
        }
        proc measure::read_waves {path required} {
            return waves
        }
        proc figures::convert {waves expected} {
            lassign $::transistors code fraction
            return [list "code = $code" [format "fraction_code = %.4f" $fraction] "input_lsb = 128.5000" "failures = 0"]
        }
        proc model::conversion {program params range vin} {
            set ::given [list $range $vin]
            return $::model
        }
    }]
    $child eval [list set transistors $transistors]
    $child eval [list set model $model]
    $child eval [list agreement::run root header netlist $folder $fullscale]
    set result [$child eval {list $printed $given}]
    interp delete $child
    removeDirectory agreement
    return $result
}

test model-steps {steps and the comparator's threshold in the converter are taken in volts} -body {
    lrange [parameters model_ota.txt] 3 5
} -result {{step_025 9.728828125e-04} {step_050 1.946595313e-03} {comparator_offset 3.212500e-03}}

test model-threshold-missing {a comparator log with the offset on ideal plates alone stops the bench} -body {
    set path [makeFile "offset_mv = -0.105\n" comparator_offset_only.log]
    model::parameters $root [cases model_ota.txt] [cases model_ramp.txt] $path
} -returnCodes error -result {the block run printed 0 values of threshold_mv, not one}

test model-strobe-errors {strobe errors are kept by range and rising level, whatever order the deck printed them in} -body {
    lsearch -all -inline [parameters model_ota.txt] {strobe_error *}
} -result {{strobe_error 0 1.000000e-03 -7.000000e-06} {strobe_error 0 2.000000e-03 3.000000e-06} {strobe_error 1 2.000000e-03 5.000000e-06} {strobe_error 1 4.000000e-03 -2.000000e-06}}

test model-strobe-missing {a ramp log with one range's strobe errors missing stops the bench} -body {
    set log [makeFile "step_025_mv = 0.97\nstep_050_mv = 1.95\nstrobe_error 0 1e-3 1e-6 1e-6 0\nstrobe_error 0 2e-3 1e-6 1e-6 0" ramp_one_range.txt]
    model::strobe_errors $log
} -returnCodes error -result {ramp: 0 strobe errors in range 1, not two or more}

test model-strobe-garbled {a strobe error line that does not read stops the bench} -body {
    set log [makeFile "strobe_error 0 1e-3 nan-ish 1e-6 0" ramp_garbled.txt]
    model::strobe_errors $log
} -returnCodes error -result {ramp: unreadable line 'strobe_error 0 1e-3 nan-ish 1e-6 0'}

test model-gain-order {the gain table rises in output, with both edge points in place} -body {
    set table [lsearch -all -inline [parameters model_ota.txt] {ota_gain *}]
    list [llength $table] [lindex $table 0] [lindex $table 7] [lindex $table end]
} -result {9 {ota_gain 0.180 77.1760} {ota_gain 0.800 62.2420} {ota_gain 0.850 58.0960}}

test model-trim {the trim code is read from the committed bits} -body {
    regexp {trim_code (\d+)} [join [parameters model_ota.txt] \n] -> code
    expr {$code == [model::trim_code $root]}
} -result 1

test model-trim-bits {trim_b0 weighs 1 and trim_b3 weighs 8, so codes 3 and 12 read back as written} -body {
    set codes {}
    foreach code {3 12} {
        lappend codes [model::trim_code [trim_folder $code]]
        removeDirectory trim_root
    }
    set codes
} -result {3 12}

test model-servo {a missed servo point stops the bench} -body {
    set path [makeFile "dc_gain_db = 80\nservo missed ramp = 0.3\n" ota_missed.log]
    model::parameters $root $path [cases model_ramp.txt] [cases model_comparator.txt]
} -returnCodes error -match glob -result {ota: servo missed ramp = 0.3}

test model-short-sweep {a sweep with a point missing stops the bench} -body {
    set path [makeFile "dc_gain_db = 80\ndc_gain_db = 81\n" ota_short.log]
    model::parameters $root $path [cases model_ramp.txt] [cases model_comparator.txt]
} -returnCodes error -result {ota: 2 gains printed, not 9}

test model-missing-figure {a block log without its figure stops the bench} -body {
    set path [makeFile "step_025_mv = 0.97\n" ramp_short.log]
    model::parameters $root [cases model_ota.txt] $path [cases model_comparator.txt]
} -returnCodes error -result {the block run printed 0 values of step_050_mv, not one}

test model-figure-twice {a block log with a figure printed twice stops the bench} -body {
    model::parameters $root [cases model_ota.txt] [cases model_ramp_twice.txt] [cases model_comparator.txt]
} -returnCodes error -result {the block run printed 2 values of step_025_mv, not one}

test model-range {only the two full scales have a range} -body {
    list [model::range_of 0.25] [model::range_of 0.5] [catch {model::range_of 0.3}]
} -result {0 1 1}

test model-read-check {a model that read no gain points is caught} -body {
    set params [makeFile "step_025 9.7e-04\nstep_050 1.9e-03\nota_gain 0.2 80\nota_gain 0.8 85" read.params]
    list [catch {model::check_read "read 2 9.700000000e-04 0" $params 0}] \
        [catch {model::check_read "read 0 9.700000000e-04 0" $params 0}] \
        [catch {model::check_read "read 2 1.953125000e-03 0" $params 1}] \
        [catch {model::check_read "read 2 9.700000000e-04 3" $params 0}] \
        [catch {model::check_read "transition 1 0.25" $params 0}]
} -result {0 1 1 1 1}

test model-transitions {transitions 1 to 255 are kept in order, each with its own level} -body {
    set levels [transitions [numbers 1 255]]
    list [llength $levels] [lindex $levels 0] [lindex $levels 1] [lindex $levels end]
} -result {255 0.250488281 0.251464844 0.498535156}

test model-transitions-from-zero {transitions numbered from 0 are an error} -body {
    transitions [numbers 0 254]
} -returnCodes error -result {the model skipped from transition 0 to 0}

test model-transitions-gap {a transition left out is an error} -body {
    transitions [lreplace [numbers 1 256] 99 99]
} -returnCodes error -result {the model skipped from transition 99 to 101}

test model-transitions-short {a bisection that stops at transition 254 is an error} -body {
    transitions [numbers 1 254]
} -returnCodes error -result {the model gave 254 transition levels, not 255}

test agreement-model-above {a model two codes above the transistors reads +2} -body {
    agreement::difference 130 128
} -result 2

test agreement-model-below {a model two codes below the transistors reads +2 as well} -body {
    agreement::difference 126 128
} -result 2

test agreement-run-above {a model above the transistors reads a positive fractional difference} -body {
    agreement_run 0.25 {128 128.41} {129 128.90}
} -result {{{input_lsb = 128.5000} {transistor_code = 128} {model_code = 129} {transistor_fraction_code = 128.4100} {model_fraction_code = 128.9000} {code_diff_lsb = 1} {fraction_diff_lsb = 0.4900}} {0 0.37548828125}}

test agreement-run-below {a model below the transistors reads a negative fractional difference} -body {
    agreement_run 0.5 {128 128.41} {127 127.80}
} -result {{{input_lsb = 128.5000} {transistor_code = 128} {model_code = 127} {transistor_fraction_code = 128.4100} {model_fraction_code = 127.8000} {code_diff_lsb = 1} {fraction_diff_lsb = -0.6100}} {1 0.5009765625}}

cleanupTests
