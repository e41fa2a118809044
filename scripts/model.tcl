# INL of the real-number model on block simulations at the corner (command bench model)
#
# Runs the ota, ramp and comparator decks on the models and netlist that
# signoff hands over, writes the model's parameters into the run folder,
# and bisects the model's 256 transition levels in the range of
# SIGNOFF_FULLSCALE in Icarus.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here decks.tcl]
source [file join $here runs.tcl]

namespace eval model {
    variable vref 0.5
    variable vbase 0.2
    variable vrefs 0.25
    variable sources {model/pesra_model.sv model/transfer_tb.sv rtl/pesra_ctrl.sv}
    # outputs of the ota deck's sweep, in the order it prints them
    variable gain_outputs {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.18 0.85}
}

# Committed trim code from the bits in spice/trim.spice
proc model::trim_code {root} {
    set text [runs::read_text [file join $root spice trim.spice]]
    set code 0
    foreach bit {0 1 2 3} {
        if {![regexp "trim_b$bit=(\[01\])" $text -> value]} {
            error "spice/trim.spice sets no trim_b$bit"
        }
        incr code [expr {$value << $bit}]
    }
    return $code
}

proc model::one {figures name} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1} {
        error "the block run printed [expr {[dict exists $figures $name] ? [llength [dict get $figures $name]] : 0}] values of $name, not one"
    }
    return [lindex [dict get $figures $name] 0]
}

# Parameters from the logs of the three block runs, as name-value lines
proc model::parameters {root ota ramp comparator} {
    variable vref
    variable vbase
    variable gain_outputs

    set text [runs::read_text $ota]
    if {[regexp -line {^.*servo missed.*$} $text line]} {
        error "ota: $line"
    }
    set gains {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(dc|edge)_gain_db\s*=\s*(\S+)} $line -> kind value]} {
            lappend gains $value
        }
    }
    if {[llength $gains] != [llength $gain_outputs]} {
        error "ota: [llength $gains] gains printed, not [llength $gain_outputs]"
    }
    set table {}
    foreach vout $gain_outputs gain $gains {
        lappend table [list $vout $gain]
    }

    set steps [runs::log_figures $ramp]
    set comparator_figures [runs::log_figures $comparator]

    set lines [list "vref $vref" "vbase $vbase" "trim_code [trim_code $root]"]
    lappend lines [format "step_025 %.9e" [expr {1e-3 * [one $steps step_025_mv]}]]
    lappend lines [format "step_050 %.9e" [expr {1e-3 * [one $steps step_050_mv]}]]
    # The threshold on the sample-and-hold and integrator, not the offset on ideal plates,
    # because the strobe kick moves it by a few millivolts in the converter
    lappend lines [format "comparator_offset %.6e" [expr {1e-3 * [one $comparator_figures threshold_mv]}]]
    foreach point [lsort -real -index 0 $table] {
        lappend lines [format "ota_gain %.3f %.4f" {*}$point]
    }
    foreach point [strobe_errors $ramp] {
        lappend lines [format "strobe_error %d %.6e %.6e" {*}$point]
    }
    return [join $lines \n]
}

# The ramp deck's error of ramp - vbase at each judged strobe, as {range level error},
# by range and rising level
proc model::strobe_errors {ramp} {
    set points {}
    foreach line [split [runs::read_text $ramp] \n] {
        if {![string match strobe_error* $line]} {
            continue
        }
        if {![regexp {^strobe_error\s+([01])\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*$} $line -> band level error]
                || ![string is double -strict $level] || ![string is double -strict $error]} {
            error "ramp: unreadable line '$line'"
        }
        lappend points [list $band $level $error]
    }
    set sorted [lsort -integer -index 0 [lsort -real -index 1 $points]]
    foreach band {0 1} {
        set levels {}
        foreach point $sorted {
            if {[lindex $point 0] == $band} {
                lappend levels [lindex $point 1]
            }
        }
        if {[llength $levels] < 2} {
            error "ramp: [llength $levels] strobe errors in range $band, not two or more"
        }
        if {[llength [lsort -unique -real $levels]] != [llength $levels]} {
            error "ramp: two strobe errors in range $band at one level"
        }
    }
    return $sorted
}

# Block runs at the corner, and the parameter file that the model reads
proc model::blocks {root header netlist folder} {
    set runs {}
    foreach {name bench params} {ota ota.sp {} ramp ramp.sp {swing 1} comparator comparator.sp {}} {
        lappend runs $name [decks::deck $root $header $netlist $bench "model block run: $bench" $params]
    }
    set shared [decks::shared $root $header $netlist $runs]
    foreach name {ota ramp comparator} {
        file mkdir [file join $folder $name]
        file copy -force [file join $shared $name run.log] [file join $folder $name run.log]
    }
    set text [parameters $root [file join $folder ota run.log] [file join $folder ramp run.log] \
        [file join $folder comparator run.log]]
    set path [file join $folder model.params]
    set stream [open $path w]
    puts $stream $text
    close $stream
    return $path
}

proc model::compile {root folder} {
    variable sources
    set program [file join $folder transfer.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -o $program {*}[lmap name $sources {file join $root $name}] 2>@1
    return $program
}

# The model's first line against its parameter file, so that a file it
# failed to read can't pass for the nominal design
proc model::check_read {text params range} {
    if {![regexp -line {^read (\d+) (\S+) (\d+)$} $text -> points step strobes]} {
        error "the model did not say what it read"
    }
    set lines [split [runs::read_text $params] \n]
    set expected [llength [lsearch -all $lines {ota_gain *}]]
    set expected_strobes [llength [lsearch -all $lines "strobe_error $range *"]]
    set name [lindex {step_025 step_050} $range]
    set wanted [lindex [lsearch -inline $lines "$name *"] 1]
    if {$points != $expected || $strobes != $expected_strobes || abs($step - $wanted) > 1e-6 * abs($wanted)} {
        error "the model read $points gain points, $strobes strobe errors and a step of $step V,\
            not $expected, $expected_strobes and $wanted V"
    }
}

# Transition levels 1 to 255 of the model in one range
proc model::transitions {program params range} {
    variable vrefs
    set text [exec vvp -n $program +model_params=$params +range=$range +vrefs=$vrefs]
    check_read $text $params $range
    set levels {}
    foreach line [split $text \n] {
        if {[regexp {^transition (\d+) (\S+)$} $line -> code level]} {
            if {$code != [llength $levels] + 1} {
                error "the model skipped from transition [llength $levels] to $code"
            }
            lappend levels $level
        }
    }
    if {[llength $levels] != 255} {
        error "the model gave [llength $levels] transition levels, not 255"
    }
    return $levels
}

# One conversion of the model: its code and resolved code
proc model::conversion {program params range vin} {
    variable vrefs
    set text [exec vvp -n $program +model_params=$params +range=$range +vrefs=$vrefs +vin=$vin]
    check_read $text $params $range
    if {![regexp -line {^code (\d+) fraction (\S+)$} $text -> code fraction]} {
        error "the model printed no code for $vin V"
    }
    return [list $code $fraction]
}

proc model::range_of {fullscale} {
    if {$fullscale == 0.25} {
        return 0
    } elseif {$fullscale == 0.5} {
        return 1
    }
    error "fullscale $fullscale is neither 0.25 nor 0.5"
}

proc model::environment {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$name is not set; run this through signoff"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        model::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_FULLSCALE}
        set root [pwd]
        set folder $env(SIGNOFF_DIR)
        set params [model::blocks $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $folder]
        set program [model::compile $root $folder]
        set levels [model::transitions $program $params [model::range_of $env(SIGNOFF_FULLSCALE)]]
        set inl [measure::inl $levels]
        set stream [open [file join $folder transitions.txt] w]
        foreach level $levels value $inl {
            puts $stream "$level $value"
        }
        close $stream
        puts "model: INL of the real-number model over 256 codes, endpoint line through transitions 1 and 255"
        puts [format "inl_lsb = %.4f" [expr {abs([measure::worst $inl])}]]
        puts [format "inl_signed_lsb = %.4f" [measure::worst $inl]]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
