# Figures of the crossing runs and the design runs, and their tables in doc/

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval runs {
    # levels are read this long before the edge that ends a state
    variable before 5e-9

    # longest conversion in clocks
    variable longest 557

    variable begin ".. begin results"
    variable end ".. end results"
}

# Waveform edges and levels

proc runs::first_after {times t what} {
    foreach time $times {
        if {$time > $t} {
            return $time
        }
    }
    error "no $what after [format %.4g $t] s"
}

proc runs::clock_period {waves} {
    set rises [measure::edges $waves clk rise]
    if {[llength $rises] < 3} {
        error "clk has fewer than three rising edges"
    }
    return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

# Each conversion's hold edge (sh_top_b rising) and release edge (int_rst
# falling), the first of each after its busy rise, with the levels just before.
proc runs::conversion_states {waves} {
    variable before
    foreach name {time clk busy sh_top_b int_rst inp inn vcm ramp sum range_q} {
        if {![dict exists $waves $name]} {
            error "the waveforms have no column $name"
        }
    }
    set holds [measure::edges $waves sh_top_b rise]
    set releases [measure::edges $waves int_rst fall]
    set states {}
    foreach start [measure::edges $waves busy rise] {
        set hold [first_after $holds $start "hold edge"]
        set release [first_after $releases $start "release edge"]
        set state [dict create start $start hold $hold release $release \
            range [measure::bit $waves range_q $release]]
        foreach name {inp inn vcm ramp sum} {
            dict set state hold_$name [measure::at $waves $name [expr {$hold - $before}]]
            dict set state release_$name [measure::at $waves $name [expr {$release - $before}]]
        }
        lappend states $state
    }
    return $states
}

# Settling after a full-scale conversion: the second conversion's levels at
# its hold and release edges, less the first one's, which started from the
# operating point.
proc runs::settle {waves} {
    set states [conversion_states $waves]
    if {[llength $states] < 2} {
        error "a settling run holds two conversion starts, not [llength $states]"
    }
    lassign $states idle next
    set ends [measure::edges $waves busy fall]
    if {[llength $ends] == 0} {
        error "the full-scale conversion never ends"
    }
    set done [lindex $ends 0]
    set period [clock_period $waves]
    set lsb [measure::lsb [dict get $idle range]]
    set result [expr {min($done + 0.2 * $period, [lindex [dict get $waves time] end])}]

    set lines {}
    lappend lines "full_scale_code = [measure::code_at $waves $result]"
    lappend lines "full_scale_valid = [measure::bit $waves valid $result]"
    lappend lines [format "idle_clocks = %.2f" [expr {([dict get $next start] - $done) / $period}]]
    set differential [expr {([dict get $next hold_inp] - [dict get $next hold_inn]) \
        - ([dict get $idle hold_inp] - [dict get $idle hold_inn])}]
    lappend lines [format "top_plate_uv = %.3f" [expr {1e6 * $differential}]]
    lappend lines [format "top_plate_lsb = %.5f" [expr {$differential / $lsb}]]
    set lowest Inf
    foreach t [dict get $waves time] vcm [dict get $waves vcm] {
        if {$t >= $done && $t <= [dict get $next hold]} {
            set lowest [expr {min($lowest, $vcm)}]
        }
    }
    lappend lines [format "vcm_dip_mv = %.3f" [expr {1e3 * ($lowest - [dict get $idle hold_vcm])}]]
    foreach name {inp inn vcm ramp sum} {
        lappend lines [format "hold_%s_uv = %.3f" $name \
            [expr {1e6 * ([dict get $next hold_$name] - [dict get $idle hold_$name])}]]
    }
    foreach name {ramp sum} {
        set residue [expr {[dict get $next release_$name] - [dict get $idle release_$name]}]
        lappend lines [format "release_%s_uv = %.3f" $name [expr {1e6 * $residue}]]
        lappend lines [format "release_%s_lsb = %.5f" $name [expr {$residue / $lsb}]]
    }
    return $lines
}

# A reference above the window: the first conversion must end with error
# within the longest conversion, and the next one must convert its input.
proc runs::overrange {waves} {
    variable longest
    set conversions [measure::conversions $waves]
    set period [clock_period $waves]
    set failures 0
    set lines [list "conversions = [llength $conversions]"]
    if {[llength $conversions] != 2} {
        incr failures
    }

    set first [lindex $conversions 0]
    set clocks [expr {([dict get $first stop] - [dict get $first start]) / $period}]
    lappend lines "first_error = [dict get $first error]" "first_valid = [dict get $first valid]"
    lappend lines [format "first_clocks = %.2f" $clocks]
    if {[dict exists $first reference]} {
        lappend lines "first_reference_strobes = [dict get $first reference count]"
        lappend lines "first_reference_tripped = [dict get $first reference tripped]"
    }
    if {![dict get $first error] || [dict get $first valid] || $clocks > $longest} {
        incr failures
    }

    if {[llength $conversions] >= 2} {
        set second [lindex $conversions 1]
        lappend lines [format "gap_clocks = %.2f" [expr {([dict get $second start] - [dict get $first stop]) / $period}]]
        lappend lines "second_error = [dict get $second error]" "second_valid = [dict get $second valid]"
        lappend lines "second_code = [dict get $second code]"
        if {[dict exists $second vin]} {
            lappend lines [format "second_input_lsb = %.4f" [measure::ideal $second]]
        }
        if {[dict exists $second fraction]} {
            lappend lines [format "second_fraction_code = %.4f" [dict get $second fraction]]
        }
        incr failures [measure::failed $second]
    }
    lappend lines "failures = $failures"
    return $lines
}

# Logs and figures

proc runs::read_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Every "name = number" line of a log, as a dict of lists in log order
proc runs::log_figures {path} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set text [runs::read_text $path]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# The first line of a log that shows why a simulation stopped, or ""
proc runs::log_failure {path} {
    if {![file readable $path]} {
        return "no log"
    }
    set text [runs::read_text $path]
    if {[regexp -line {^.*(Timestep too small|[Ee]rror|aborted|singular matrix|trouble with node).*$} $text line]} {
        return [string trim $line]
    }
    return ""
}

# Gain error in % of full scale of a ramp whose mean step is step_mv
proc runs::gain_error {step_mv fullscale} {
    if {$step_mv <= 0} {
        error "a ramp step of $step_mv mV does not rise"
    }
    return [expr {(1e3 * $fullscale / 256.0 / $step_mv - 1.0) * 100.0}]
}

proc runs::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc runs::sigma {values} {
    if {[llength $values] < 2} {
        error "a spread needs two values or more"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Untrimmed gain of each range from the ramp runs of the mismatch samples,
# given as a dict of sample name to run.log
proc runs::untrimmed {logs} {
    set lines {}
    set errors [dict create 025 {} 050 {}]
    dict for {sample path} $logs {
        set figures [log_figures $path]
        foreach {name fullscale} {025 0.25 050 0.5} {
            if {![dict exists $figures step_${name}_mv]} {
                error "the ramp run $sample printed no step_${name}_mv"
            }
            set value [gain_error [lindex [dict get $figures step_${name}_mv] end] $fullscale]
            dict lappend errors $name $value
            lappend lines [format "%s gain_error_%s_pct = %.4f" $sample $name $value]
        }
    }
    foreach name {025 050} {
        set values [dict get $errors $name]
        lappend lines [format "gain_error_%s_mean_pct = %.4f" $name [mean $values]]
        lappend lines [format "gain_error_%s_sigma_pct = %.4f" $name [sigma $values]]
        lappend lines [format "gain_error_%s_min_pct = %.4f" $name [tcl::mathfunc::min {*}$values]]
        lappend lines [format "gain_error_%s_max_pct = %.4f" $name [tcl::mathfunc::max {*}$values]]
    }
    return $lines
}

# Documents

proc runs::cell {text} {
    return [string map [list \n " "] $text]
}

# An RST list-table of rows, the first of which is the header
proc runs::table {widths rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row $rows {
        set mark "   * -"
        foreach value $row {
            lappend lines "$mark [cell $value]"
            set mark "     -"
        }
    }
    return [join $lines \n]
}

# Replaces what lies between the begin and end comments of a document
proc runs::splice {path text} {
    variable begin
    variable end
    set stream [open $path r]
    set document [read $stream]
    close $stream
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} {
        error "$path has no '$begin' and '$end' comments"
    }
    set head [string range $document 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $document $last end]
    set stream [open $path w]
    puts -nonewline $stream "$head\n\n$text\n\n$tail"
    close $stream
}

# Run folders

# A run of the make fragment: its command, its exit status and its bench folders
proc runs::run {name} {
    set base [file join build signoff runs_$name]
    foreach suffix {cmd rc} {
        if {![file readable $base.$suffix]} {
            error "run $name has no $base.$suffix; run it first"
        }
    }
    set stream [open $base.cmd r]
    set command [string trim [read $stream]]
    close $stream
    set stream [open $base.rc r]
    set status [string trim [read $stream]]
    close $stream
    return [dict create name $name command $command status $status folder $base]
}

# The bench folders of a run, one for each corner and point
proc runs::points {run bench} {
    return [lsort -dictionary [glob -nocomplain -type d [file join [dict get $run folder] spec $bench *]]]
}

# Corner of a run folder from its deck: process, supply, temperature, passives
proc runs::corner {folder} {
    set stream [open [file join $folder run.sp] r]
    set text [read $stream]
    close $stream
    if {![regexp -line {^\.lib \S+cornerMOSlv\.lib mos_(\w+)} $text -> process]
            || ![regexp -line {^\.lib \S+cornerRES\.lib res_(\w+)} $text -> passives]} {
        error "$folder/run.sp names no corner"
    }
    set vdd {}
    set temp {}
    foreach {-> value} [regexp -all -inline -line {^\.param vdd=(\S+)} $text] {
        set vdd $value
    }
    foreach {-> value} [regexp -all -inline -line {^\.temp (\S+)} $text] {
        set temp $value
    }
    regsub {_mismatch$} $process {} process
    regsub {_mismatch$} $passives {} passives
    return [format "%s, %g V, %g C, %s passives" $process $vdd $temp $passives]
}

# One figure of a bench folder: the least, greatest, largest magnitude or last value
proc runs::pick {figures name how} {
    if {![dict exists $figures $name]} {
        return {}
    }
    set values [dict get $figures $name]
    switch -- $how {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        magnitude {
            set worst [lindex $values 0]
            foreach value $values {
                if {abs($value) > abs($worst)} {
                    set worst $value
                }
            }
            return $worst
        }
        last {return [lindex $values end]}
    }
    error "no way to pick '$how'"
}

# met, missed or reported, against a dict with min and/or max
proc runs::judge {value bounds} {
    if {$value eq ""} {
        return "no figure"
    }
    if {[dict size $bounds] == 0} {
        return reported
    }
    if {[dict exists $bounds min] && $value < [dict get $bounds min]} {
        return missed
    }
    if {[dict exists $bounds max] && $value > [dict get $bounds max]} {
        return missed
    }
    return met
}

proc runs::result {value format bounds {failure ""}} {
    if {$value eq ""} {
        if {$failure ne ""} {
            return "no figure: $failure"
        }
        return "no figure"
    }
    if {[dict size $bounds] == 0} {
        return [format $format $value]
    }
    return "[format $format $value], [judge $value $bounds]"
}

# Figures of the crossing runs: bench, name, how to pick it, what it is held to, bounds, format
variable runs::crossing_figures {
    ota dc_gain_db min "OTA DC gain, output 0.2 to 0.8 V" "at least 50 dB (specification)" {min 50} "%.1f dB"
    ota edge_gain_db min "OTA DC gain at 0.18 and 0.85 V" "at least 50 dB to 0.85 V (architecture)" {min 50} "%.1f dB"
    ota offset_mv last "OTA offset" "reported" {} "%.2f mV"
    loop phase_margin_deg min "Loop phase margin, ramp and reset" "at least 60 deg (specification)" {min 60} "%.1f deg"
    loop unity_gain_mhz min "Loop unity-gain frequency" "at least 2.5 MHz (architecture)" {min 2.5} "%.2f MHz"
    ramp step_ratio last "Step ratio of the ranges" "1.98 to 2.02 (specification)" {min 1.98 max 2.02} "%.4f"
    ramp settle_ns last "Step settling to 1 %" "at most 500 ns (architecture)" {max 500} "%.0f ns"
    ramp gain_025 last "Gain error from the mean step, committed trim code, 0.25 V range" "-1.5 to 1.5 % FS (specification)" {min -1.5 max 1.5} "%+.3f %%"
    ramp gain_050 last "Gain error from the mean step, committed trim code, 0.5 V range" "-1.5 to 1.5 % FS (specification)" {min -1.5 max 1.5} "%+.3f %%"
    clockgen strobe_delay_ns last "Strobe after the rising clock edge" "150 to 440 ns (architecture)" {min 150 max 440} "%.0f ns"
    clockgen gap12_ps last "Gap from phi1 low to phi2e rising, at 0.1 of the supply" "positive (architecture)" {min 0} "%.0f ps"
    clockgen gap21_ps last "Gap from phi2 low to phi1e rising, at 0.1 of the supply" "positive (architecture)" {min 0} "%.0f ps"
    clockgen lead1_fall_ps last "phi1e falling ahead of phi1" "positive (architecture)" {min 0} "%.0f ps"
    clockgen lead2_fall_ps last "phi2e falling ahead of phi2" "positive (architecture)" {min 0} "%.0f ps"
    clockgen past_rail_mv last "Largest excursion of a clockgen node past a rail" "reported" {} "%.1f mV"
    comparator offset_mv last "Comparator offset" "within 10 mV (architecture, 3 sigma)" {min -10 max 10} "%.2f mV"
    comparator decision_ns last "Comparator decision at 1 mV overdrive" "reported" {} "%.1f ns"
    comparator noise_uv last "Comparator noise, estimate from .noise" "at most 60 uV rms (architecture, two-step mode)" {max 60} "%.0f uV"
    comparator power_uw last "Comparator power" "at most 0.6 uW (architecture, two-step mode)" {max 0.6} "%.3f uW"
    comparator residue_uv last "Comparator strobe residue on the held plates, a decision" "at most 1 uV (architecture, two-step mode)" {max 1} "%.2f uV"
    comparator threshold_mv last "Comparator threshold in the converter" "reported" {} "%.2f mV"
    hold vcm_v last "vcm" "0.65 to 0.85 V (architecture)" {min 0.65 max 0.85} "%.3f V"
    hold vcm_sag_uv last "vcm at the hold after a full-scale kick, from idle" "reported" {} "%.1f uV"
    hold top_settle_uv last "Top plates inp - inn at the hold after a full-scale kick" "within 98 uV, 0.1 LSB of the 0.25 V range (architecture)" {min -97.7 max 97.7} "%.1f uV"
    hold bottom_settle_uv last "Bottom plate from vrefs at the hold" "within 98 uV, 0.1 LSB of the 0.25 V range (architecture)" {min -97.7 max 97.7} "%.1f uV"
    hold pedestal_uv last "inp - inn over the first five strobes" "reported" {} "%.1f uV"
    convert failures last "Failed conversions, 5 then 250 LSB in the 0.5 V range" "0 (specification)" {max 0} "%.0f"
    convert points_per_clock last "Accepted time points a clock of the whole converter" "at most 450 at tt (architecture)" {} "%.0f"
    convert cpu_per_clock last "CPU a clock of the whole converter" "at most 1.2 s (architecture)" {} "%.2f s"
}

# Figures of one bench folder, with each range's gain error from its mean step
proc runs::bench_figures {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        return [dict create]
    }
    set figures [log_figures $log]
    foreach {name fullscale} {025 0.25 050 0.5} {
        if {[dict exists $figures step_${name}_mv]} {
            dict set figures gain_$name [gain_error [lindex [dict get $figures step_${name}_mv] end] $fullscale]
        }
    }
    return $figures
}

# Rows of the crossing table for the given runs
proc runs::crossing_rows {names} {
    variable crossing_figures
    set rows [list {Figure {Limit or budget} Corner Result Command}]
    foreach name $names {
        set run [run $name]
        foreach {bench figure how label limit bounds format} $crossing_figures {
            foreach folder [points $run $bench] {
                set value [pick [folder_figures $folder] $figure $how]
                set failure [log_failure [file join $folder run.log]]
                lappend rows [list $label $limit [corner $folder] [result $value $format $bounds $failure] "``[dict get $run command]``"]
            }
        }
    }
    return $rows
}

# Figures of the design runs: run, bench, name, what it is, what it is held to, bounds, format
variable runs::design_figures {
    settle settle top_plate_uv "Top plates inp - inn at the next hold, from idle" "within 0.1 LSB, 195 uV in the 0.5 V range (architecture)" {min -195.3 max 195.3} "%+.1f uV"
    settle settle hold_inp_uv "inp at the next hold, from idle" "reported" {} "%+.1f uV"
    settle settle hold_vcm_uv "vcm at the next hold, from idle" "reported" {} "%+.1f uV"
    settle settle vcm_dip_mv "Lowest vcm between the conversions, from idle" "reported" {} "%+.1f mV"
    settle settle release_ramp_uv "ramp at the next release, from idle" "within 1 % of a step, 19.5 uV (architecture)" {min -19.53 max 19.53} "%+.1f uV"
    settle settle release_sum_uv "sum at the next release, from idle" "within 1 % of a step, 19.5 uV (architecture)" {min -19.53 max 19.53} "%+.1f uV"
    settle settle idle_clocks "Clocks from the end of the full-scale conversion to the next start" "reported" {} "%.0f"
    settle settle full_scale_code "Code of the full-scale conversion" "255" {min 255 max 255} "%.0f"
    droop hold inp_v "inp at the first held strobe" "0.1 or 0.65 V" {} "%.3f V"
    droop hold droop_uv "Differential droop of inp - inn over the hold" "within 0.6 mV (architecture)" {min -600 max 600} "%+.1f uV"
    droop hold pedestal_uv "inp - inn over the first five strobes" "reported" {} "%+.1f uV"
    droop hold common_droop_uv "Common-mode droop of inp and inn over the hold" "reported" {} "%+.1f uV"
    droop hold hold_us "Hold time" "longest signal hold, about 400 us" {} "%.0f us"
    overrange overrange first_error "Error raised by the first conversion" "1" {min 1 max 1} "%.0f"
    overrange overrange first_clocks "Clocks of the first conversion" "at most 557 (architecture)" {max 557} "%.0f"
    overrange overrange first_reference_strobes "Reference strobes before the error" "reported (window of 144 counts)" {} "%.0f"
    overrange overrange gap_clocks "Clocks from the error to the next start" "reported" {} "%.0f"
    overrange overrange second_code "Code of the next conversion, input 128.5 LSB" "reported" {} "%.0f"
    overrange overrange second_fraction_code "Fractional code of the next conversion" "reported" {} "%.3f"
    overrange overrange failures "Failed conversions" "0" {max 0} "%.0f"
}

# Every figure of a folder, from the deck's log and its post script's
proc runs::folder_figures {folder} {
    set figures [bench_figures $folder]
    set post [file join $folder post.log]
    if {[file readable $post]} {
        set figures [dict merge $figures [log_figures $post]]
    }
    return $figures
}

proc runs::where {folder} {
    set point [file tail $folder]
    set place [corner $folder]
    if {[regexp {sample_(\d+)} $point -> sample]} {
        append place ", sample $sample"
    }
    if {[regexp {target_([0-9.]+)} $point -> target]} {
        append place ", target $target V"
    }
    return $place
}

# Untrimmed gain error of each range over the mismatch run, with its spread
proc runs::untrimmed_rows {name} {
    set run [run $name]
    set command "``[dict get $run command]``"
    set rows {}
    set samples [dict create]
    foreach folder [points $run ramp] {
        if {[regexp {sample_} [file tail $folder]]} {
            dict set samples [file tail $folder] [file join $folder run.log]
        } else {
            set figures [bench_figures $folder]
            foreach range {025 050} label {0.25 0.5} {
                set value [pick $figures gain_$range last]
                lappend rows [list "Gain error before trim, code 8, $label V range, from the mean step" \
                    "at most 2.5 % (architecture)" [where $folder] \
                    [result $value "%+.3f %%" {min -2.5 max 2.5} [log_failure [file join $folder run.log]]] $command]
            }
        }
    }
    if {[dict size $samples] == 0} {
        lappend rows [list "Gain error before trim, mismatch run" "at most 2.5 % (architecture)" "tt" "no figure: no sample ran" $command]
        return $rows
    }
    if {[catch {untrimmed $samples} lines]} {
        lappend rows [list "Gain error before trim, mismatch run" "at most 2.5 % (architecture)" "tt" "no figure: $lines" $command]
        return $rows
    }
    set corner "[corner [lindex [points $run ramp] end]], [dict size $samples] samples"
    foreach range {025 050} label {0.25 0.5} {
        foreach {statistic text bounds} {
            mean "mean" {min -2.5 max 2.5}
            sigma "standard deviation" {}
            min "least" {min -2.5 max 2.5}
            max "greatest" {min -2.5 max 2.5}
        } {
            set value {}
            foreach line $lines {
                regexp "^gain_error_${range}_${statistic}_pct = (\\S+)$" $line -> value
            }
            set limit [expr {[dict size $bounds] ? "at most 2.5 % (architecture); trim reaches -2.9 to +3.0 %" : "reported"}]
            lappend rows [list "Gain error before trim, code 8, $label V range, $text over the mismatch run" \
                $limit $corner [result $value "%+.3f %%" $bounds] $command]
        }
    }
    return $rows
}

proc runs::design_rows {} {
    variable design_figures
    set rows [list {Figure {Limit or budget} Corner Result Command}]
    foreach {name bench figure label limit bounds format} $design_figures {
        if {[catch {run $name} run]} {
            lappend rows [list $label $limit "" "not run: $run" ""]
            continue
        }
        set folders [points $run $bench]
        if {[llength $folders] == 0} {
            lappend rows [list $label $limit "" "no figure: the run left no folder (exit status [dict get $run status])" "``[dict get $run command]``"]
        }
        foreach folder $folders {
            set value [pick [folder_figures $folder] $figure last]
            set failure [log_failure [file join $folder run.log]]
            lappend rows [list $label $limit [where $folder] [result $value $format $bounds $failure] "``[dict get $run command]``"]
        }
    }
    if {[catch {untrimmed_rows untrimmed} extra]} {
        lappend rows [list "Gain error before trim over the mismatch run" "at most 2.5 % (architecture)" "" "not run: $extra" ""]
    } else {
        lappend rows {*}$extra
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            settle - overrange {
                if {![info exists env(SIGNOFF_DIR)]} {
                    error "SIGNOFF_DIR is not set; run this as the bench's post script"
                }
                set waves [measure::read_waves [file join $env(SIGNOFF_DIR) waves.txt] {time}]
                puts [join [runs::$command $waves] \n]
            }
            crossings {
                runs::splice [lindex $argv 1] [runs::table {20 18 16 18 28} [runs::crossing_rows [lrange $argv 2 end]]]
            }
            design {
                runs::splice [lindex $argv 1] [runs::table {20 18 16 18 28} [runs::design_rows]]
            }
            default {
                error "usage: tclsh scripts/runs.tcl settle|overrange, or crossings DOC RUN..., or design DOC"
            }
        }
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
