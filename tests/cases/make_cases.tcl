# Writes the synthetic waveform cases of the measurement tests: tclsh tests/cases/make_cases.tcl
#
# Each case is a run of conversions as the bench writes it (wrdata with one
# time column and named vectors), made by a plain behavioural model of the
# converter: a staircase that may bow, a comparator with an offset, and the
# conversion sequence of the control logic.

set here [file dirname [file normalize [info script]]]

set period 1e-6
set edge 2e-9
set vdd 1.2
set vbase 0.2
set vcm 0.75
set attenuation 0.95

# Ramp level after n steps: n steps of size step, plus a bow that peaks at
# bow steps halfway along a run of span steps (zero at 0 and span).
proc level {n step bow span} {
    global vbase
    set shape [expr {$span > 0 ? 4.0 * $n * ($span - $n) / ($span * $span) : 0.0}]
    return [expr {$vbase + $n * $step + $bow * $step * $shape}]
}

# One clock's rows as offsets from its rising edge, with clk, the delayed
# clock that clkc follows, and how far the step of the low half has moved.
# The strobe comes 30 ns after the rising edge and the decision 10 ns later,
# as in the circuit, and clkc falls 30 ns into the low half, while the ramp
# is still stepping.
proc clock_rows {} {
    global period edge
    set half [expr {0.5 * $period}]
    return [list \
        0 0 0 0.0 \
        $edge 1 0 0.0 \
        30e-9 1 0 0.0 \
        [expr {30e-9 + $edge}] 1 1 0.0 \
        40e-9 1 1 0.0 \
        [expr {40e-9 + $edge}] 1 1 0.0 \
        [expr {$half - $edge}] 1 1 0.0 \
        $half 1 1 0.0 \
        [expr {$half + $edge}] 0 1 0.5 \
        [expr {$half + 30e-9}] 0 1 0.75 \
        [expr {$half + 30e-9 + $edge}] 0 0 0.77 \
        [expr {$half + 100e-9}] 0 0 1.0 \
        [expr {$period - $edge}] 0 0 1.0]
}

# Simulates conversions and returns the table. Each conversion is a dict of
# vrefs, vin, range, step (volts a step), bow (steps), offset (volts at the
# comparator) and pedestal (volts added to the signal ramp alone, which the
# subtraction keeps). range_q takes a conversion's range on its start edge,
# as the logic registers it. A cut time ends the table early.
proc convert {conversions {cut {}}} {
    global period vdd vcm attenuation

    # Clock-by-clock states
    set clocks {}
    set code 0
    set valid 0
    set error 0
    set registered 0
    foreach conversion $conversions {
        set pedestal 0.0
        dict with conversion {}
        set common [dict create range $range vin $vin vrefs $vrefs step $step bow $bow]
        foreach index {0 1} {
            lappend clocks [dict merge $common [dict create code $code valid $valid error $error range_q $registered]]
        }
        set registered $range
        set error 0
        foreach phase {reference signal} {
            set held [expr {$phase eq "reference" ? $vrefs : $vin}]
            set shift [expr {$phase eq "reference" ? 0.0 : $pedestal}]
            dict set common shift $shift
            foreach name {sample sample sample hold connect} {
                lappend clocks [dict merge $common [dict create busy 1 held $held]]
            }
            set stop [expr {$phase eq "reference" ? ($range ? 72 : 144) : $reference + 255}]
            set steps 0
            while 1 {
                set residue [expr {-$attenuation * ($held - $shift - [level $steps $step $bow 200])}]
                set decision [expr {$residue > $offset}]
                set enable [expr {!$decision && $steps < $stop}]
                lappend clocks [dict merge $common [dict create busy 1 int_rst 0 held $held steps $steps \
                    comp_en 1 ramp_en $enable decision $decision]]
                if {!$enable} {
                    break
                }
                incr steps
            }
            if {$phase eq "reference"} {
                set reference $steps
                if {$reference < 8 || !$decision} {
                    set error 1
                    break
                }
            } else {
                set code [expr {min(max($steps - $reference, 0), 255)}]
            }
        }
        set valid [expr {!$error}]
        lappend clocks [dict merge $common [dict create busy 1]]
        foreach index {0 1} {
            lappend clocks [dict merge $common [dict create code $code valid $valid error $error]]
        }
    }

    # Rows: every clock gives its edges, and signals hold between them
    set table [list "time clk clkc comp_en comp inp inn busy valid error range range_q int_rst ramp_en ramp vin vrefs code0 code1 code2 code3 code4 code5 code6 code7"]
    set comp 0
    set start 0.0
    set held [dict get [lindex $clocks 0] vrefs]
    foreach clock $clocks {
        set state [dict merge [dict create busy 0 comp_en 0 ramp_en 0 int_rst 1 steps 0 code 0 valid 0 error 0 \
            shift 0.0 range_q [dict get $clock range]] $clock]
        dict with state {}
        set ramp [expr {[level $steps $step $bow 200] + ($int_rst ? 0.0 : $shift)}]
        set after [expr {[level [expr {$steps + $ramp_en}] $step $bow 200] + ($int_rst ? 0.0 : $shift)}]
        foreach {offset clk delayed moved} [clock_rows] {
            set t [expr {$start + $offset}]
            if {$offset == 40e-9 + $::edge} {
                set comp [expr {$comp_en && [dict exists $state decision] ? $decision : ($comp_en ? $comp : 0)}]
            }
            set now [expr {$ramp + $moved * ($after - $ramp)}]
            set row [list [format %.9e $t] [expr {$clk * $vdd}] [expr {$comp_en * $delayed * $vdd}] [expr {$comp_en * $vdd}] \
                [expr {$comp * $vdd}] [format %.9f [expr {$vcm - $attenuation * ($held - $now)}]] $vcm \
                [expr {$busy * $vdd}] [expr {$valid * $vdd}] [expr {$error * $vdd}] [expr {$range * $vdd}] \
                [expr {$range_q * $vdd}] [expr {$int_rst * $vdd}] [expr {$ramp_en * $vdd}] [format %.9f $now] $vin $vrefs]
            for {set bit 0} {$bit < 8} {incr bit} {
                lappend row [expr {(($code >> $bit) & 1) * $vdd}]
            }
            if {$cut ne "" && $t > $cut} {
                return $table
            }
            lappend table [join $row " "]
        }
        set start [expr {$start + $period}]
    }
    return $table
}

proc write_case {name comment table} {
    global here
    set stream [open [file join $here $name] w]
    puts $stream "# Generated by make_cases.tcl: $comment"
    puts $stream [join $table \n]
    close $stream
}

set lsb [expr {0.25 / 256}]

# Ideal staircase: vrefs 10.5 steps above the base, vin 20.25 LSB above vrefs
write_case ideal.txt "ideal staircase, 0.25 V range, code 20, fractional code 20.25" \
    [convert [list [dict create vrefs [expr {0.2 + 10.5 * $lsb}] vin [expr {0.2 + 30.75 * $lsb}] range 0 step $lsb bow 0 offset 0.0]]]

# Bowed staircase: the ramp bows by 0.3 step at its middle, and the signal
# trips at exactly 200 steps (the comparator's 1 mV offset included), so its
# staircase has an INL of +0.3 step at level 100 against its end points
write_case bow.txt "staircase bowed by +0.3 step at level 100 of 200, 0.25 V range, comparator offset 1 mV" \
    [convert [list [dict create vrefs [expr {0.2 + 10.25 * $lsb}] vin [expr {0.2 + 198.4 * $lsb}] range 0 step $lsb bow 0.3 offset 1e-3]]]

# Both ranges, both orders: the 0.5 V range's step is 0.5 % long
set fine [dict create vrefs [expr {0.2 + 30.5 * $lsb}] vin [expr {0.2 + 70.5 * $lsb}] range 0 step $lsb bow 0 offset 0.0]
set coarse [dict create vrefs [expr {0.2 + 30.5 * $lsb}] vin [expr {0.2 + 70.5 * $lsb}] range 1 step [expr {2.01 * $lsb}] bow 0 offset 0.0]
write_case ranges_fine_first.txt "0.25 V range (step 0.9765625 mV, fractional code 40), then 0.5 V range (step 2.01 times that, fractional code 19.900)" \
    [convert [list $fine $coarse]]
write_case ranges_coarse_first.txt "0.5 V range (step 2.01 times 0.9765625 mV, fractional code 19.900), then 0.25 V range (fractional code 40)" \
    [convert [list $coarse $fine]]

# Gain: 1/8 and 7/8 of the 0.5 V range with a step 1 % long, so the gain
# error is 100 * (1 / 1.01 - 1) = -0.990 % of full scale
set long [expr {2.0 * 1.01 * $lsb}]
write_case gain.txt "1/8 then 7/8 of the 0.5 V range, vrefs 0.25 V, step 1 % long: gain error -0.990 %" \
    [convert [list [dict create vrefs 0.25 vin [expr {0.25 + 32 * 2 * $lsb}] range 1 step $long bow 0 offset 0.0] \
                   [dict create vrefs 0.25 vin [expr {0.25 + 224 * 2 * $lsb}] range 1 step $long bow 0 offset 0.0]]]

# Truncated: the ideal case cut off during its signal ramp
write_case truncated.txt "the ideal case cut off at 30 us, during its signal ramp" \
    [convert [list [dict create vrefs [expr {0.2 + 10.5 * $lsb}] vin [expr {0.2 + 30.75 * $lsb}] range 0 step $lsb bow 0 offset 0.0]] 30e-6]

# Offset: the 0.5 V range at vrefs 0.25 V and then 0.30 V, vin 8 LSB above,
# with a signal pedestal of +0.6 LSB in the first conversion and -0.35 LSB in
# the second, so the offsets read -0.6 and +0.35 LSB
set coarse_lsb [expr {2 * $lsb}]
write_case offset.txt "0.5 V range, vin 8 LSB above vrefs 0.25 V and 0.30 V, signal pedestals +0.6 and -0.35 LSB: offsets -0.600 and +0.350 LSB" \
    [convert [list [dict create vrefs 0.25 vin [expr {0.25 + 8 * $coarse_lsb}] range 1 step $coarse_lsb bow 0 offset 0.0 pedestal [expr {0.6 * $coarse_lsb}]] \
                   [dict create vrefs 0.30 vin [expr {0.30 + 8 * $coarse_lsb}] range 1 step $coarse_lsb bow 0 offset 0.0 pedestal [expr {-0.35 * $coarse_lsb}]]]]

# Bows of unequal size and sign in the two ranges, in both orders: +0.3 step
# in the 0.25 V range and -0.5 step in the 0.5 V range, each signal ramp 200
# steps long, so the worst staircase INL is -0.5 in either order
set fine_bow [dict create vrefs [expr {0.2 + 20.5 * $lsb}] vin [expr {0.2 + 200.0 * $lsb}] range 0 step $lsb bow 0.3 offset 0.0]
set coarse_bow [dict create vrefs [expr {0.2 + 20.5 * $coarse_lsb}] vin [expr {0.2 + 200.0 * $coarse_lsb}] range 1 step $coarse_lsb bow -0.5 offset 0.0]
write_case bows_fine_first.txt "0.25 V range bowed +0.3 step, then 0.5 V range bowed -0.5 step" \
    [convert [list $fine_bow $coarse_bow]]
write_case bows_coarse_first.txt "0.5 V range bowed -0.5 step, then 0.25 V range bowed +0.3 step" \
    [convert [list $coarse_bow $fine_bow]]

# Two failed conversions after a good one, 0.25 V range: code 5, then a
# reference that trips after 4 steps, below the window of 8, so the
# conversion ends in error, then a signal pedestal of +6 LSB that reads
# code 6 for an input of 12.25 LSB, off by more than 3 + 0.015 times it
set good [dict create vrefs [expr {0.2 + 8.5 * $lsb}] vin [expr {0.2 + 13.75 * $lsb}] range 0 step $lsb bow 0 offset 0.0]
set early [dict create vrefs [expr {0.2 + 3.5 * $lsb}] vin [expr {0.2 + 13.75 * $lsb}] range 0 step $lsb bow 0 offset 0.0]
set shifted [dict create vrefs [expr {0.2 + 8.5 * $lsb}] vin [expr {0.2 + 20.75 * $lsb}] range 0 step $lsb bow 0 offset 0.0 pedestal [expr {6 * $lsb}]]
write_case convert_failed.txt "code 5, then a reference below the window (error), then code 6 for an input of 12.25 LSB: 2 failed conversions" \
    [convert [list $good $early $shifted]]
