# Tests of the flow script's report parsing and of its failures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc case {name} {
    global root
    set channel [open [file join $root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Runs flow/run.tcl against a stand-in for the flow scripts and returns its exit code and output
proc run_with {makefile} {
    global root
    set flow_home [makeDirectory flow_home]
    set work [makeDirectory flow_work]
    if {$makefile ne ""} {
        makeFile $makefile Makefile $flow_home
    }
    set code [catch {exec env FLOW_HOME=$flow_home SIGNOFF_DIR=$work \
        tclsh [file join $root flow run.tcl] 2>@1} output]
    removeDirectory flow_work
    removeDirectory flow_home
    return [list $code $output]
}

# route violations

test route-clean {the count before completion is the one left} -body {
    reports::route_violations [case flow_route_clean.txt]
} -result 0

test route-left {violations left at the last pass are reported} -body {
    reports::route_violations [case flow_route_left.txt]
} -result 2

test route-after-completion {a count printed after completion is not one the router left} -body {
    reports::route_violations [case flow_route_after.txt]
} -result 0

test route-stopped {a log that stops before completion is an error} -body {
    reports::route_violations [case flow_route_stopped.txt]
} -returnCodes error -result {detailed routing did not complete}

test route-empty {a log without counts is an error} -body {
    reports::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {no violation count before detailed routing completed}

# corner slacks

test slacks-met {both worst slacks are read} -body {
    reports::slacks [case flow_sta_met.txt]
} -result {setup 199.6868 hold 0.0610}

test slacks-violated {a negative slack is passed on as it is} -body {
    dict get [reports::slacks [case flow_sta_violated.txt]] hold
} -result -0.0123

test slacks-untimed {INF where no path is timed is an error} -body {
    reports::slacks [case flow_sta_untimed.txt]
} -returnCodes error -result {worst max slack 'INF' is not a number}

test slacks-unclean {a failed check_setup is an error} -body {
    reports::slacks [case flow_sta_unclean.txt]
} -returnCodes error -result {check_setup is not clean}

test slacks-cut {a report without the hold slack is an error} -body {
    reports::slacks [case flow_sta_cut.txt]
} -returnCodes error -result {expected one worst min slack, found 0}

test slacks-twice {two worst slacks of one kind are an error} -body {
    reports::slacks "[case flow_sta_met.txt]worst slack min 0.0700\n"
} -returnCodes error -result {expected one worst min slack, found 2}

# script failures

test run-no-flow {without the flow scripts the script fails and prints no figure} -body {
    lassign [run_with ""] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*FLOW_HOME*" $output]
} -result {1 0 1}

test run-flow-fails {a failing flow gives a non-zero exit and no figure} -body {
    lassign [run_with "finish:\n\t@echo placement failed\n\t@exit 2\n"] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*the flow failed*" $output]
} -result {1 0 1}

test run-no-route-log {a flow that leaves no routing log fails} -body {
    lassign [run_with "finish:\n\t@true\n"] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*missing*5_2_route.log*" $output]
} -result {1 0 1}

cleanupTests
