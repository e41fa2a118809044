# Decks of the command benches, written from the project's benches and run side by side

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval decks {}

# A project file with $ROOT filled in and the project's own includes read
# in, as signoff does for a deck; the kit's model files stay as includes.
proc decks::flat {root path} {
    set stream [open $path r]
    set text [string map [list {$ROOT} $root] [read $stream]]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name] && ![string match */libs.tech/* $name]} {
            # a relative name is the including file's neighbour, or else the project's
            if {[file pathtype $name] ne "absolute"} {
                set beside [file join [file dirname $path] $name]
                set name [expr {[file exists $beside] ? $beside : [file join $root $name]}]
            }
            lappend lines {*}[split [flat $root $name] \n]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# A bench deck on the corner's models and netlist, with .param lines set
# last, so that they win
proc decks::deck {root header netlist bench title {params {}}} {
    set body [lrange [split [flat $root [file join $root benches $bench]] \n] 1 end]
    set lines [list "* $title" ".include \"$header\"" ".include \"$netlist\"" {*}$body]
    foreach {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines .end
    return [join $lines \n]
}

# Runs each {folder text} deck in its folder, all at once, one ngspice each.
# Returns the folders whose run failed, with the reason.
proc decks::run {decks} {
    set pipes {}
    foreach {place text} $decks {
        file mkdir $place
        set stream [open [file join $place deck.sp] w]
        puts $stream $text
        close $stream
        lappend pipes $place [start $place]
    }
    return [wait $pipes]
}

proc decks::start {place} {
    return [open "|sh -c {cd '$place' && exec ngspice -b deck.sp > run.log 2>&1}" r]
}

# Waits for each {folder pipe} run, and returns the failed ones with the reason
proc decks::wait {pipes} {
    set failed {}
    foreach {place pipe} $pipes {
        if {[catch {close $pipe} message]} {
            lappend failed $place "ngspice stopped: $message"
            continue
        }
        set stream [open [file join $place run.log] r]
        set log [read $stream]
        close $stream
        if {[regexp -line {^\s*((Error|ERROR)\b.*|.*Timestep too small.*)$} $log -> line]} {
            lappend failed $place [string trim $line]
        }
    }
    return $failed
}

# The block runs that several benches need at one corner (the model and the agreement bench,
# each in both ranges) are made once, in a folder under build/blocks named by a hash of their
# decks with the header's and netlist's text in place of their paths. The first bench to come
# runs them; the others wait for it, one poll every two seconds, and fail after max_polls.
proc decks::shared {root header netlist decks {max_polls 3600}} {
    set material {}
    foreach {name text} $decks {
        lappend material $name [string map [list $header HEADER $netlist NETLIST] $text]
    }
    lappend material [without_run_lines [runs::read_text $header]] [without_run_lines [runs::read_text $netlist]]
    set key [lindex [exec sha256sum << [join $material \n]] 0]
    set folder [file join $root build blocks $key]
    file mkdir $folder

    if {![catch {open [file join $folder owner] {WRONLY CREAT EXCL}} stream]} {
        puts $stream [pid]
        close $stream
        set runs {}
        foreach {name text} $decks {
            lappend runs [file join $folder $name] [string map [list $header [file join $folder header.spice] \
                $netlist [file join $folder cells.spice]] $text]
        }
        file copy -force $header [file join $folder header.spice]
        file copy -force $netlist [file join $folder cells.spice]
        set failed [run $runs]
        set stream [open [file join $folder [expr {[llength $failed] ? "failed" : "done"}]] w]
        puts $stream [join $failed \n]
        close $stream
    }

    for {set poll 0} {$poll < $max_polls} {incr poll} {
        if {[file exists [file join $folder done]]} {
            return $folder
        }
        if {[file exists [file join $folder failed]]} {
            error "block run failed: [string trim [runs::read_text [file join $folder failed]]]"
        }
        after 2000
    }
    error "block runs in $folder did not finish within $max_polls polls"
}

# A header or netlist without its comments and the lines that name the bench's own run, which the
# block decks do not read
proc decks::without_run_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {\**} $line] || [regexp -nocase {^\s*\.param\s+(fullscale|signoff_spare)} $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}
