# Figures from the detailed router's log and from the corner timing reports

namespace eval reports {}

# The last count before the router reports completion is what it left
proc reports::route_violations {text} {
    set done [string first {[INFO DRT-0198] Complete detail routing.} $text]
    if {$done < 0} {
        error "detailed routing did not complete"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} \
        [string range $text 0 $done]]
    if {![llength $counts]} {
        error "no violation count before detailed routing completed"
    }
    return [scan [lindex $counts end] %d]
}

proc reports::slacks {text} {
    if {![regexp -line {^check_setup: clean$} $text]} {
        error "check_setup is not clean"
    }
    set slacks {}
    foreach {check side} {setup max hold min} {
        set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "expected one worst $side slack, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        # OpenSTA prints INF where no path is timed
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "worst $side slack '$value' is not a number"
        }
        dict set slacks $check $value
    }
    return $slacks
}
