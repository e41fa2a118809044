# Model against transistors on one mid-scale conversion (command bench agreement)
#
# Runs the model's block decks and benches/agreement.sp side by side on the
# models and netlist that signoff hands over, then the same input through
# the model at this corner, and prints the magnitude of the code difference.

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here figures.tcl]

namespace eval agreement {
    variable codes 128.5
}

# Magnitude of the difference of two codes, in LSB
proc agreement::difference {model transistors} {
    return [expr {abs($model - $transistors)}]
}

proc agreement::run {root header netlist folder fullscale} {
    variable codes
    set vin [expr {$model::vrefs + $codes * $fullscale / 256.0}]
    set place [file join $folder transistors]
    set deck [decks::deck $root $header $netlist agreement.sp "agreement, $fullscale V range" [list fullscale $fullscale]]
    file mkdir $place
    set stream [open [file join $place deck.sp] w]
    puts $stream $deck
    close $stream
    set pipe [decks::start $place]

    set failure ""
    if {[catch {set params [model::blocks $root $header $netlist $folder]} message]} {
        set failure $message
    }
    set failed [decks::wait [list $place $pipe]]
    if {[llength $failed]} {
        error "transistor conversion failed: [join $failed {: }]"
    }
    if {$failure ne ""} {
        error $failure
    }

    set lines [figures::convert [measure::read_waves [file join $place waves.txt] {time}] 1]
    regexp {failures = (\S+)} [join $lines \n] -> failures
    if {$failures != 0} {
        error "the transistor conversion failed: [join $lines {, }]"
    }
    regexp {code = (\S+)} [join $lines \n] -> transistor_code
    regexp {fraction_code = (\S+)} [join $lines \n] -> transistor_fraction

    set program [model::compile $root $folder]
    lassign [model::conversion $program $params [model::range_of $fullscale] $vin] model_code model_fraction
    puts [format "input_lsb = %.4f" $codes]
    puts "transistor_code = $transistor_code"
    puts "model_code = $model_code"
    puts "transistor_fraction_code = $transistor_fraction"
    puts [format "model_fraction_code = %.4f" $model_fraction]
    puts [format "code_diff_lsb = %d" [difference $model_code $transistor_code]]
    puts [format "fraction_diff_lsb = %.4f" [expr {$model_fraction - $transistor_fraction}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        model::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_FULLSCALE}
        agreement::run [pwd] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR) $env(SIGNOFF_FULLSCALE)
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
