# pesra_ctrl through the stock OpenROAD flow, with its route violations and corner slacks

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not point at the OpenROAD flow scripts"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize [file join $flow_dir .. build flow]]
}
file mkdir $work

# The flow only remakes what is older than its inputs, and it does not track config.mk, so
# every run starts from an empty work folder.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}

# A make that starts us passes its job server and flags down, and the flow's make must not
# take them.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $flow_dir config.mk] \
    WORK_HOME=$work]
cd $work

# flow
if {[catch {exec {*}$make finish > flow.log 2>@1}]} {
    puts stderr [exec tail -n 30 flow.log]
    fail "the flow failed, see [file join $work flow.log]"
}

set base [file join ihp-sg13g2 pesra_ctrl base]
set results [file join $work results $base]
if {[catch {reports::route_violations [read_text [file join $work logs $base 5_2_route.log]]} \
        violations]} {
    fail $violations
}

# corner timing
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} listing]} {
    fail "can't list the corner libraries: $listing"
}
set env(PESRA_RESULTS) $results
set env(PESRA_SDC_FILE) [file join $flow_dir constraint.sdc]
set slacks {}
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (.*\\S)" $listing -> libraries]} {
        fail "no $key in the flow's settings"
    }
    set env(PESRA_LIBRARIES) $libraries
    set report [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit [file join $flow_dir corner.tcl] > $report 2>@1}]} {
        fail "timing at the $corner corner failed, see $report"
    }
    if {[catch {reports::slacks [read_text $report]} found]} {
        fail "$corner corner: $found"
    }
    dict set slacks $corner $found
}

puts "route_violations = $violations"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $slacks $corner setup]"
    puts "hold_slack_${corner}_ns = [dict get $slacks $corner hold]"
}
