# Generates doc/integrator_layout.png from build/layout/integrator.gds (make layout-png)

set width 900
set margin 10

# Drawing order, colour and opacity. Contacts and vias are too small to show.
set styles {
    NWELL {200 200 120 0.25}
    DIFF  {0 170 0 0.55}
    POLY  {220 0 0 0.55}
    MET1  {60 90 220 0.35}
    MET2  {150 60 200 0.35}
    MET3  {0 160 160 0.35}
    MET4  {200 120 0 0.35}
    MET5  {110 110 110 0.35}
    MIM   {230 200 0 0.45}
    MET6  {0 90 160 0.3}
    MET7  {170 0 80 0.3}
}

# Boxes of each layer in a CIF file, as a dict of layer and {x1 y1 x2 y2 ...}
proc cif_boxes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set boxes [dict create]
    set layer ""
    foreach statement [split $text ";"] {
        set words [string trim $statement]
        if {[regexp {^L\s+(\S+)$} $words -> layer]} continue
        if {[regexp {^B\s+(\d+)\s+(\d+)\s+(-?\d+)\s+(-?\d+)$} $words -> length height x y]} {
            dict lappend boxes $layer [expr {$x - $length / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $length / 2.0}] [expr {$y + $height / 2.0}]
        }
    }
    return $boxes
}

proc png_chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc write_png {path width height rows} {
    set data [binary format H* 89504e470d0a1a0a]
    append data [png_chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    append data [png_chunk IDAT [zlib compress $rows 9]]
    append data [png_chunk IEND ""]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc draw {cif png width margin styles} {
    set boxes [cif_boxes $cif]
    set left 1e99
    set bottom 1e99
    set right -1e99
    set top -1e99
    dict for {layer list} $boxes {
        if {![dict exists $styles $layer]} continue
        foreach {x1 y1 x2 y2} $list {
            set left [expr {min($left, $x1)}]
            set bottom [expr {min($bottom, $y1)}]
            set right [expr {max($right, $x2)}]
            set top [expr {max($top, $y2)}]
        }
    }
    set scale [expr {($width - 2 * $margin) / ($right - $left)}]
    set height [expr {int(ceil(($top - $bottom) * $scale)) + 2 * $margin}]
    set pixels [lrepeat [expr {$width * $height}] {255 255 255}]

    # Each layer is blended once over the pixels that its boxes cover. Image rows run downwards.
    dict for {layer style} $styles {
        if {![dict exists $boxes $layer]} continue
        lassign $style red green blue opacity
        set covered [dict create]
        foreach {x1 y1 x2 y2} [dict get $boxes $layer] {
            set column1 [expr {$margin + int(round(($x1 - $left) * $scale))}]
            set column2 [expr {max($column1 + 1, $margin + int(round(($x2 - $left) * $scale)))}]
            set row1 [expr {$height - $margin - int(round(($y2 - $bottom) * $scale))}]
            set row2 [expr {max($row1 + 1, $height - $margin - int(round(($y1 - $bottom) * $scale)))}]
            for {set row $row1} {$row < $row2} {incr row} {
                for {set column $column1} {$column < $column2} {incr column} {
                    dict set covered [expr {$row * $width + $column}] 1
                }
            }
        }
        foreach index [dict keys $covered] {
            lassign [lindex $pixels $index] r g b
            lset pixels $index [list [expr {int($r + ($red - $r) * $opacity)}] \
                [expr {int($g + ($green - $g) * $opacity)}] [expr {int($b + ($blue - $b) * $opacity)}]]
        }
    }

    set rows ""
    for {set row 0} {$row < $height} {incr row} {
        append rows [binary format c 0] \
            [binary format c* [concat {*}[lrange $pixels [expr {$row * $width}] [expr {($row + 1) * $width - 1}]]]]
    }
    write_png $png $width $height $rows
}

# Magic flattens the core and writes it as CIF. Only boxes are drawn, since this layout has no polygons.
if {[catch {
    set here [file dirname [file normalize [info script]]]
    drc off
    gds read integrator.gds
    if {[cellname list exists integrator] eq 0} { error "no cell integrator in integrator.gds" }
    load integrator
    select top cell
    expand
    flatten integrator_picture
    load integrator_picture
    cif write integrator_picture
    draw integrator_picture.cif [file join $here .. doc integrator_layout.png] $width $margin $styles
} problem]} {
    puts stderr "Error: $problem"
} else {
    puts "picture.tcl finished"
}
quit -noprompt
