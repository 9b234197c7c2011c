# KIT MODELS
array set model_name {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    plvt sky130_fd_pr__pfet_01v8_lvt
}
array set model_kind {
    sky130_fd_pr__nfet_01v8     nfet
    sky130_fd_pr__pfet_01v8     pfet
    sky130_fd_pr__nfet_01v8_lvt nlvt
    sky130_fd_pr__pfet_01v8_lvt plvt
}

# START AND SAVE
# Old views go first, because load would read a stale BLOCK.mag. The paths are taken
# from the project root, so this runs before anything else changes folder. It must also
# run before vco.tcl defines its own load, which hides Magic's.
proc open_block {block} {
    global schematic device_cells
    set schematic [file normalize ip/$block.sp]
    file mkdir build/mag/$block build/gds
    foreach old [glob -nocomplain build/mag/$block/*.mag] { file delete $old }
    cd build/mag/$block
    units internal
    load $block
    set device_cells {}
}

proc save_block {block} {
    global device_cells
    select clear
    writeall force $block {*}$device_cells
    gds write ../../gds/$block.gds
    quit -noprompt
}

# DRAWING
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect m4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
}

# Tap strip along x or y for kind n (ptap) or p (ntap), after sky130::subconn_draw
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "n"} { set contact psc; set diffusion psd } else { set contact nsc; set diffusion nsd }
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2}]
        rect $diffusion $x0 [expr {$ym - 41}] $x1 [expr {$ym + 41}]
        rect li [expr {$x0 + 8}] [expr {$ym - 17}] [expr {$x1 - 8}] [expr {$ym + 17}]
        rect $contact [expr {$x0 + 24}] [expr {$ym - 17}] [expr {$x1 - 24}] [expr {$ym + 17}]
        rect mcon [expr {$x0 + 24}] [expr {$ym - 17}] [expr {$x1 - 24}] [expr {$ym + 17}]
        rect m1 [expr {$x0 + 12}] [expr {$ym - 23}] [expr {$x1 - 12}] [expr {$ym + 23}]
    } else {
        set xm [expr {($x0 + $x1) / 2}]
        rect $diffusion [expr {$xm - 41}] $y0 [expr {$xm + 41}] $y1
        rect li [expr {$xm - 17}] [expr {$y0 + 8}] [expr {$xm + 17}] [expr {$y1 - 8}]
        rect $contact [expr {$xm - 17}] [expr {$y0 + 24}] [expr {$xm + 17}] [expr {$y1 - 24}]
        rect mcon [expr {$xm - 17}] [expr {$y0 + 24}] [expr {$xm + 17}] [expr {$y1 - 24}]
        rect m1 [expr {$xm - 23}] [expr {$y0 + 12}] [expr {$xm + 23}] [expr {$y1 - 12}]
    }
}

proc ring {kind x0 y0 x1 y1} {
    tap $kind $x0 $y0 $x1 [expr {$y0 + 82}]
    tap $kind $x0 [expr {$y1 - 82}] $x1 $y1
    tap $kind $x0 $y0 [expr {$x0 + 82}] $y1
    tap $kind [expr {$x1 - 82}] $y0 $x1 $y1
}

# GENERATED CELLS
# Each generator cell is made once, away from the layout, and then placed by getcell.
# Every block reads other terminals from its cells, so read_cell is the block's own.
proc generate {key generator args} {
    global device_cells cell_info
    if {![info exists cell_info($key)]} {
        box values -400000 -400000 -400000 -400000
        magic::gencell sky130::$generator scratch {*}$args
        set cell [instance list celldef scratch]
        select cell scratch
        delete
        writeall force $cell
        lappend device_cells $cell
        set cell_info($key) [list $cell {*}[read_cell $cell]]
    }
    return $cell_info($key)
}

# Rectangles of a cell's .mag file, by layer
proc read_layers {cell} {
    set layers {}
    set channel [open $cell.mag]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $channel
    return $layers
}

proc paint_bbox {layers} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer boxes} $layers {
        if {$layer eq "checkpaint"} continue
        foreach b $boxes {
            lassign $b bx0 by0 bx1 by1
            set x0 [expr {min($x0, $bx0)}]; set y0 [expr {min($y0, $by0)}]
            set x1 [expr {max($x1, $bx1)}]; set y1 [expr {max($y1, $by1)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Centres of the li contacts, source and drain apart from gate, each left to right
proc terminal_contacts {layers} {
    set diffc {}
    foreach layer {ndiffc pdiffc} { if {[dict exists $layers $layer]} { lappend diffc {*}[dict get $layers $layer] } }
    set sd {}
    set gates {}
    if {[dict exists $layers viali]} {
        foreach b [dict get $layers viali] {
            lassign $b x0 y0 x1 y1
            set term [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
            if {$b in $diffc} { lappend sd $term } else { lappend gates $term }
        }
    }
    return [list [lsort -integer -index 0 $sd] [lsort -integer -index 0 $gates]]
}

# SCHEMATIC
# Lines of a SPICE netlist with continuations joined and $ comments cut
proc netlist_lines {path} {
    set channel [open $path]
    set lines [split [string map {"\n+" " "} [read $channel]] \n]
    close $channel
    return [lmap line $lines { lindex [split $line \$] 0 }]
}

# key=value parameters as a dict with lower-case keys
proc fields {text {defaults {}}} {
    set size $defaults
    foreach field $text {
        lassign [split $field =] key value
        dict set size [string tolower $key] $value
    }
    return $size
}

# Drawn kind, w, l and nf of a transistor line
proc fet_size {name model parameters} {
    global model_kind
    if {![info exists model_kind($model)]} { error "$name: no drawn kind for $model" }
    set size [fields $parameters {nf 1}]
    return [list $model_kind($model) [dict get $size w] [dict get $size l] [dict get $size nf]]
}

# device(NAME) is the schematic's size followed by the wiring's drain, gate and source.
# Both lists must name exactly the same devices.
proc wire_devices {wiring} {
    global schematic schematic_size device
    foreach {name d g s} $wiring {
        if {![info exists schematic_size($name)]} { error "$name is wired here but not in $schematic" }
        set device($name) [list {*}$schematic_size($name) $d $g $s]
    }
    foreach name [array names schematic_size] {
        if {![info exists device($name)]} { error "$name is in $schematic but not wired here" }
    }
}

# PORTS
# A label and port on each net's metal3 column, numbered in the order given
proc label_columns {ports} {
    global column label_y
    set index 1
    foreach net $ports {
        box values $column($net) $label_y($net) $column($net) $label_y($net)
        label $net c metal3
        port make $index
        incr index
    }
}
