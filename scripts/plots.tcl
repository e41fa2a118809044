# Datasheet plots from the model bench's run folders (make plots)
#
# usage: tclsh scripts/plots.tcl RUNS DOC
# RUNS holds the model bench's runs as CORNER_fullscale_FULLSCALE folders,
# as `signoff sim ... model` leaves them. The PNG files go into DOC.

source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval plots {
    variable corners {tt slow_cold fast_hot}
    variable fullscales {0.25 0.5}
    variable colours {tt #1f4e9a slow_cold #2a8a3a fast_hot #c0392b}
    variable size "640,400"
}

proc plots::read_lines {path} {
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    return $lines
}

proc plots::folder {runs corner fullscale} {
    set path [file join $runs "${corner}_fullscale_$fullscale"]
    if {![file exists [file join $path transitions.txt]]} {
        error "no model run at $corner, $fullscale V in $runs"
    }
    return $path
}

proc plots::gnuplot {work name script} {
    set path [file join $work $name.gp]
    set stream [open $path w]
    puts $stream $script
    close $stream
    exec gnuplot $path 2>@1
}

proc plots::header {png title xlabel ylabel} {
    variable size
    return [join [list "set terminal pngcairo size $size font 'Sans,10' noenhanced" "set output '$png'" \
        "set title \"$title\"" "set xlabel '$xlabel'" "set ylabel '$ylabel'" "set grid" \
        "set key top left"] \n]
}

# Code against input and INL against code from the transition levels
proc plots::model {runs work doc} {
    variable corners
    variable fullscales
    variable colours

    set transfer {}
    set inl {}
    foreach fullscale $fullscales {
        foreach corner $corners {
            set data [file join $work "transitions_${corner}_$fullscale.txt"]
            set stream [open $data w]
            set code 1
            foreach line [read_lines [file join [folder $runs $corner $fullscale] transitions.txt]] {
                lassign $line level value
                puts $stream "$code [expr {($level - 0.25) * 1e3}] $value"
                incr code
            }
            close $stream
            set colour [dict get $colours $corner]
            set dash [expr {$fullscale == 0.25 ? 1 : 2}]
            lappend inl "'$data' using 1:3 with lines lw 1.5 dt $dash lc rgb '$colour' title '$corner, $fullscale V'"
            if {$corner eq "tt"} {
                lappend transfer "'$data' using 2:1 with steps lw 1.5 title '$fullscale V range'"
            }
        }
    }
    gnuplot $work transfer [join [list \
        [header [file join $doc model_transfer.png] "Transfer of the model at tt, trim code as committed" \
            "vin - vrefs (mV)" "code"] \
        "set key top left" "plot [join $transfer {, }]"] \n]
    gnuplot $work inl [join [list \
        [header [file join $doc model_inl.png] "INL of the model, endpoint line, both ranges" "code" "INL (LSB)"] \
        "set key outside right" "plot [join $inl {, }]"] \n]
}

# OTA gain table of each corner, as the model reads it
proc plots::gain {runs work doc} {
    variable corners
    variable colours
    set curves {}
    foreach corner $corners {
        set data [file join $work "gain_$corner.txt"]
        set stream [open $data w]
        foreach line [read_lines [file join [folder $runs $corner 0.25] model.params]] {
            if {[lindex $line 0] eq "ota_gain"} {
                puts $stream [lrange $line 1 2]
            }
        }
        close $stream
        lappend curves "'$data' using 1:2 with linespoints lw 1.5 pt 7 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    gnuplot $work gain [join [list \
        [header [file join $doc ota_gain.png] "OTA DC gain against output, extracted integrator core" \
            "ramp (V)" "gain (dB)"] \
        "set yrange \[40:*\]" "set arrow from 0.2,50 to 0.8,50 nohead lc rgb 'black' dt 2" \
        "set key bottom right" "plot [join $curves {, }]"] \n]
}

# The last steps of the 0.5 V range at tt, rerun from the model bench's ramp deck with its waves
proc plots::step {runs work doc} {
    set deck [read_lines [file join [folder $runs tt 0.5] ramp deck.sp]]
    set place [file join $work ramp]
    set index [lsearch -exact $deck .endc]
    if {$index < 0} {
        error "the ramp deck has no .endc"
    }
    set deck [linsert $deck $index "set wr_singlescale" "wrdata step.txt v(ramp) v(phi2) v(vbase)"]
    # ngspice finds the kit's compiled models through the start-up file that signoff left
    set init [file normalize [file join $runs .. .. spice]]
    if {![file exists [file join $init .spiceinit]]} {
        error "no .spiceinit of the sign-off run in $init"
    }
    set ::env(SPICE_USERINIT_DIR) $init
    set failed [decks::run [list $place [join $deck \n]]]
    if {[llength $failed]} {
        error "ramp rerun failed: [join $failed {: }]"
    }
    set data [file join $work step.txt]
    set stream [open $data w]
    foreach line [read_lines [file join $place step.txt]] {
        lassign $line time ramp phi2 vbase
        if {[string is double -strict $time] && $time >= 137.4e-6 && $time <= 139.2e-6} {
            puts $stream "[expr {($time - 137e-6) * 1e9}] [expr {$ramp * 1e3}] $phi2"
        }
    }
    close $stream
    gnuplot $work step [join [list \
        [header [file join $doc ramp_step.png] "Ramp steps 62 and 63 of the 0.5 V range at tt, extracted integrator core" \
            "time after 137 us (ns)" "ramp (mV)"] \
        "set y2label 'phi2 (V)'" "set y2tics" "set ytics nomirror" "set key top left" \
        "plot '$data' using 1:2 with lines lw 1.5 title 'ramp', '$data' using 1:3 axes x1y2 with lines dt 2 title 'phi2'"] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv runs doc
    if {$runs eq "" || $doc eq ""} {
        puts stderr "usage: tclsh scripts/plots.tcl RUNS DOC"
        exit 2
    }
    if {[catch {
        set work [file join [file dirname $runs] plots]
        file mkdir $work
        plots::model $runs $work $doc
        plots::gain $runs $work $doc
        plots::step $runs $work $doc
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
