# DEVICES AS WIRED
# name drain gate source, checked against the schematic, which gives model, w and l
set wiring {
    xtail      tail     clk      vss
    xin_p      drain_p  inp      tail
    xin_n      drain_n  inn      tail
    xcancel_p  clk      inp      clk
    xcancel_n  clk      inn      clk
    xlatch_np  latch_p  latch_n  drain_p
    xlatch_nn  latch_n  latch_p  drain_n
    xlatch_pp  latch_p  latch_n  vdd
    xlatch_pn  latch_n  latch_p  vdd
    xpre_lp    latch_p  clk      vdd
    xpre_ln    latch_n  clk      vdd
    xpre_dp    drain_p  clk      vdd
    xpre_dn    drain_n  clk      vdd
}

# Every device left of the axis has its partner right of it, and every net its mirror net
array set partner {
    xin_p xin_n  xcancel_p xcancel_n  xlatch_np xlatch_nn  xlatch_pp xlatch_pn
    xpre_lp xpre_ln  xpre_dp xpre_dn  xtail xtail  dummy dummy
    inp inn  drain_p drain_n  latch_p latch_n
}
foreach {a b} [array get partner] { set partner($b) $a }

# parts drawn of each device, and fingers in each part
array set drawn {
    xin_p {2 2}  xin_n {2 2}  xtail {2 1}  xcancel_p {1 1}  xcancel_n {1 1}
    xlatch_np {1 2}  xlatch_nn {1 2}  xlatch_pp {1 2}  xlatch_pn {1 2}
    xpre_lp {1 1}  xpre_ln {1 1}  xpre_dp {1 1}  xpre_dn {1 1}
}

# ROWS, BOTTOM UP
# kind, left half from the outside in (mirrored to the right), gate track levels and
# source/drain track levels, nearest the devices first.
# net< and net> are the parts of a net left and right of the axis, each taken to its own
# side's column or ring. The input quad is A B over B A, and each crossing pair of nets
# takes its two levels in the opposite order in the other row, so both wires come out equal.
set rows {
    n {xcancel_p xtail}
      {{inp inn} {clk}}
      {{tail} {vss< vss>} {clk< clk>}}
    n {dummy xin_n}
      {{inp vss< vss>} {inn}}
      {{tail vss< vss>} {drain_p} {drain_n}}
    n {dummy xin_p}
      {{inn vss< vss>} {inp}}
      {{tail vss< vss>} {drain_n} {drain_p}}
    n {xlatch_np}
      {{latch_p} {latch_n}}
      {{latch_p latch_n} {drain_p drain_n}}
    p {xpre_dp xpre_lp xlatch_pp}
      {{latch_n clk< clk>} {latch_p}}
      {{vdd< vdd>} {latch_p latch_n} {drain_p drain_n}}
}

# metal3 columns; the latch columns sit under the SR latch's inverter inputs
array set column {
    tail {0}  latch_p {-143}  latch_n {143}  drain_p {-303}  drain_n {303}
    inp {-463}  inn {463}  clk {-623 623}
}

set pitch 120       ;# metal2 tracks 0.26 um wide
set margin 100
set gap 80

# START CLEAN
source [file join [file dirname [info script]] common.tcl]
# Every coordinate below is in Magic internal units of 5 nm
open_block comparator

# metal1 pad with a via1 on it
proc pad1 {x y} {
    rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    via1 $x $y
}

# metal2 pad around a via1, long enough for its end enclosure
proc pad2 {x y} {
    rect m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
}

# local interconnect pin of a standard cell brought up to metal1
proc pin {x y} {
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
}

# Bounding box, source/drain contacts and gate contacts of a generated cell, from its own paint
proc read_cell {cell} {
    set layers [read_layers $cell]
    lassign [terminal_contacts $layers] sd gates
    foreach term $gates { if {[lindex $term 1] > 0} { error "$cell has a gate contact above its channel" } }
    return [list {*}[paint_bbox $layers] $sd $gates]
}

proc device_cell {model w l nf} {
    return [generate "$model $w $l $nf" $model w $w l $l nf $nf guard 0 topc 0 botc 1]
}

# SIZES FROM THE SCHEMATIC
foreach line [netlist_lines $schematic] {
    if {![regexp -nocase {^\s*(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet\S*)(.*)$} $line -> name model rest]} continue
    set size [fields $rest]
    set schematic_size($name) [list $model [dict get $size w] [dict get $size l]]
}
wire_devices $wiring
foreach name [array names device] { set parts_placed($name) 0 }

# Each quad dummy is one finger of the input devices
lassign $schematic_size(xin_p) model w l
lassign $drawn(xin_p) parts nf
set dummy [list $model [format %g [expr {$w / double($parts * $nf)}]] $l 1]

# Cell, wiring and mirror flag of one placed part
proc part {name mirrored} {
    global device drawn dummy parts_placed
    if {$name eq "dummy"} {
        lassign $dummy model w l nf
        return [list {*}[device_cell $model $w $l $nf] vss vss vss 0]
    }
    lassign $device($name) model w l d g s
    lassign $drawn($name) parts nf
    incr parts_placed($name)
    set finger [format %g [expr {$w / double($parts * $nf)}]]
    return [list {*}[device_cell $model $finger $l $nf] $d $g $s $mirrored]
}

# PLACE AND WIRE THE ROWS
set y 0
set segments {}    ;# net y x0 x1, for the columns
set placed_rows {}
set half_width 0
foreach {kind left_half gate_levels sd_levels} $rows {
    set parts {}
    set edge [expr {$gap / 2}]
    foreach name [lreverse $left_half] {
        set left_item [part $name 0]
        set right_item [part $partner($name) 1]
        lassign $left_item cell cx0 low cx1 high
        set x [expr {$edge - $cx0}]
        lappend parts [list [expr {-$x}] {*}$left_item] [list $x {*}$right_item]
        set edge [expr {$x + $cx1 + $gap}]
    }
    set half_width [expr {max($half_width, $edge)}]
    lappend placed_rows [list $kind $parts $gate_levels $sd_levels]
}

# Rings clear the widest row by room for the supply tracks' vias
set ring_x [expr {$half_width + 300}]

proc draw_levels {levels contacts y0 direction} {
    global pitch column ring_x segments
    set level_y {}
    set index 0
    foreach level $levels {
        set ty [expr {$y0 + $direction * $index * $pitch}]
        set used {}
        foreach spec $level {
            set net [string trimright $spec <>]
            set side [string range $spec [string length $net] end]
            set xs {}
            foreach contact $contacts {
                lassign $contact cnet cx
                if {$cnet ne $net} continue
                if {($side eq "<" && $cx > 0) || ($side eq ">" && $cx < 0)} continue
                lappend xs $cx
            }
            if {![llength $xs]} { error "no contact of $spec on this level" }
            set ends {}
            if {$net in {vdd vss}} {
                set ends [expr {$side eq "<" ? -$ring_x : $ring_x}]
            } elseif {[info exists column($net)]} {
                foreach cx $column($net) {
                    if {($side eq "<" && $cx > 0) || ($side eq ">" && $cx < 0)} continue
                    lappend ends $cx
                }
            }
            set all [lsort -integer [concat $xs $ends]]
            set x0 [expr {[lindex $all 0] - 46}]
            set x1 [expr {[lindex $all end] + 46}]
            foreach other $used {
                lassign $other ox0 ox1 onet
                if {$x0 < $ox1 + 28 && $x1 > $ox0 - 28} { error "$spec runs into $onet at y $ty" }
            }
            lappend used [list $x0 $x1 $net]
            rect m2 $x0 [expr {$ty - 26}] $x1 [expr {$ty + 26}]
            if {$net in {vdd vss}} {
                pad1 $ends $ty
            } else {
                lappend segments [list $net $ty $x0 $x1]
            }
            foreach cx $xs { dict set level_y "$net $cx" $ty }
        }
        incr index
    }
    return $level_y
}

set band_extents {}
set previous ""
foreach row $placed_rows {
    lassign $row kind parts gate_levels sd_levels
    if {$kind ne $previous} {
        if {$previous ne ""} {
            lappend band_extents [list $previous $band_y0 [expr {$y + 100}]]
            set y [expr {$y + 400}]
        }
        set band_y0 $y
        set y [expr {$y + 82 + $margin}]
        set previous $kind
    }
    set low 0; set high 0
    foreach item $parts {
        lassign $item x cell cx0 clow cx1 chigh
        set low [expr {min($low, $clow)}]; set high [expr {max($high, $chigh)}]
    }
    set gate_y0 [expr {$y + $margin + ([llength $gate_levels] - 1) * $pitch}]
    set oy [expr {$gate_y0 + $margin - $low}]
    set sd_y0 [expr {$oy + $high + $margin}]
    set y [expr {$sd_y0 + ([llength $sd_levels] - 1) * $pitch + $margin}]

    # contacts: net and x of every gate and every source or drain
    set gate_contacts {}; set sd_contacts {}
    foreach item $parts {
        lassign $item x cell cx0 clow cx1 chigh sd gates d g s mirrored
        getcell $cell child 0 0 parent $x $oy
        foreach term $gates { lappend gate_contacts [list $g [expr {$x + [lindex $term 0]}] [expr {$oy + [lindex $term 1]}]] }
        set count [llength $sd]
        set k 0
        foreach term $sd {
            set index [expr {$mirrored ? $count - 1 - $k : $k}]
            set net [expr {$index % 2 ? $d : $s}]
            lappend sd_contacts [list $net [expr {$x + [lindex $term 0]}] [expr {$oy + [lindex $term 1]}]]
            incr k
        }
    }
    set gate_y [draw_levels $gate_levels $gate_contacts $gate_y0 -1]
    set sd_y [draw_levels $sd_levels $sd_contacts $sd_y0 1]
    foreach contact $gate_contacts {
        lassign $contact net cx cy
        set ty [dict get $gate_y "$net $cx"]
        rect m1 [expr {$cx - 26}] [expr {$ty - 32}] [expr {$cx + 26}] $cy
        via1 $cx $ty
    }
    foreach contact $sd_contacts {
        lassign $contact net cx cy
        set ty [dict get $sd_y "$net $cx"]
        rect m1 [expr {$cx - 26}] $cy [expr {$cx + 26}] [expr {$ty + 32}]
        via1 $cx $ty
    }
}
lappend band_extents [list $previous $band_y0 [expr {$y + 100}]]

foreach name [array names drawn] {
    lassign $drawn($name) parts
    if {$parts_placed($name) != $parts} { error "$name: $parts_placed($name) parts placed, $parts drawn" }
}

# GUARD RINGS AND WELL
foreach band $band_extents {
    lassign $band kind y0 y1
    ring $kind [expr {-$ring_x - 41}] $y0 [expr {$ring_x + 41}] $y1
    if {$kind eq "p"} {
        rect nwell [expr {-$ring_x - 100}] [expr {$y0 - 60}] [expr {$ring_x + 100}] [expr {$y1 + 60}]
        set p_top $y1
    } else {
        set n_bottom $y0
    }
}

# SR LATCH
# Kit cells in one row above the PMOS band, the two inverters mirrored about the axis
# so the latch nodes see the same load. Pin places are the cells' own li shapes.
set cell_y [expr {$p_top + 60 + 160}]
set sc sky130_fd_sc_hd
set spread 46   ;# half the tap cell between the inverters
getcell ${sc}__tapvpwrvgnd_1 child 0 0 parent -690 $cell_y
getcell ${sc}__nor2_1 child 0 0 parent -598 $cell_y
getcell ${sc}__inv_1 h child 0 0 parent -46 $cell_y
getcell ${sc}__tapvpwrvgnd_1 child 0 0 parent -46 $cell_y
getcell ${sc}__inv_1 child 0 0 parent 46 $cell_y
getcell ${sc}__nor2_1 h child 0 0 parent 598 $cell_y
getcell ${sc}__buf_1 child 0 0 parent 598 $cell_y
getcell ${sc}__tapvpwrvgnd_1 child 0 0 parent 874 $cell_y

# Places below are taken as if the inverters abutted at the axis
proc at {x y} {
    global cell_y spread
    if {$x > 0} { incr x $spread } elseif {$x < 0} { incr x -$spread }
    return [list $x [expr {$cell_y + $y}]]
}
# set and reset on metal1 from the inverters to the NOR inputs
foreach sign {-1 1} {
    pin {*}[at [expr {$sign * 187}] 239]
    pin {*}[at [expr {$sign * 328}] 240]
    rect m1 {*}[at [expr {min($sign * 187, $sign * 328) - 26}] 214] {*}[at [expr {max($sign * 187, $sign * 328) + 26}] 266]
}

# latch nodes: inverter input, metal2 down over the ground rail to the metal3 column
set latch_via_y [expr {$cell_y - 110}]
foreach net {latch_p latch_n} {
    set x $column($net)
    pin $x [expr {$cell_y + 239}]
    via1 $x [expr {$cell_y + 239}]
    rect m2 [expr {$x - 28}] [expr {$latch_via_y - 38}] [expr {$x + 28}] [expr {$cell_y + 285}]
    via2 $x $latch_via_y
    lappend segments [list $net $latch_via_y $x $x]
}

# hold_b: left NOR output to right NOR's B input, on metal2
pin {*}[at -500 400]; via1 {*}[at -500 400]; pad2 {*}[at -500 400]
pin {*}[at 500 240]; via1 {*}[at 500 240]; pad2 {*}[at 500 240]
rect m2 {*}[at -526 374] {*}[at 436 426]
rect m2 {*}[at 384 214] {*}[at 436 426]
rect m2 {*}[at 384 214] {*}[at 526 266]

# hold: right NOR output to the buffer and, over metal3, to the left NOR's B input
pin {*}[at 500 400]; via1 {*}[at 500 400]; pad2 {*}[at 500 400]
pin {*}[at 607 234]; via1 {*}[at 607 234]; pad2 {*}[at 607 234]
pin {*}[at -500 240]; via1 {*}[at -500 240]; pad2 {*}[at -500 240]
rect m2 {*}[at 474 374] {*}[at 633 426]
rect m2 {*}[at 579 198] {*}[at 635 518]
rect m2 {*}[at -628 214] {*}[at -474 266]
rect m2 {*}[at -628 214] {*}[at -572 518]
via2 {*}[at -600 480]
via2 {*}[at 607 480]
rect m3 {*}[at -638 447] {*}[at 645 513]

# out at the buffer's output
pin {*}[at 784 420]
set out_at [at 784 420]

# COLUMNS
foreach segment $segments {
    lassign $segment net ty x0 x1
    foreach cx $column($net) {
        if {$cx < $x0 || $cx > $x1} continue
        via2 $cx $ty
        dict lappend column_points "$net $cx" $ty
    }
}
# Ports inp, inn and clk leave at the bottom edge. Mirror columns share one extent.
set bottom [expr {$n_bottom - 200}]
foreach {net cx} {inp -463 inn 463 clk -623} { dict lappend column_points "$net $cx" $bottom }
dict for {key ys} $column_points {
    lassign $key net cx
    set extent($key) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
foreach key [array names extent] {
    lassign $key net cx
    set mirror_net [expr {[info exists partner($net)] ? $partner($net) : $net}]
    lassign $extent($key) y0 y1
    set mirror "$mirror_net [expr {-$cx}]"
    if {[info exists extent($mirror)]} {
        lassign $extent($mirror) my0 my1
        set y0 [expr {min($y0, $my0)}]; set y1 [expr {max($y1, $my1)}]
    }
    rect m3 [expr {$cx - 38}] [expr {$y0 - 33}] [expr {$cx + 38}] [expr {$y1 + 33}]
}

# SUPPLY STRAPS
# vss runs up the left side to the cells' ground rail, vdd up the right to their power rail
set strap [expr {$ring_x + 160}]
rect m1 [expr {-$strap - 26}] $n_bottom [expr {-$strap + 26}] [expr {$cell_y + 48}]
rect m1 [expr {-$strap - 26}] $n_bottom [expr {-$ring_x}] [expr {$n_bottom + 82}]
rect m1 [expr {-$strap - 26}] [expr {$cell_y - 48}] -690 [expr {$cell_y + 48}]
rect m1 [expr {$strap - 26}] [expr {$p_top - 82}] [expr {$strap + 26}] [expr {$cell_y + 592}]
rect m1 $ring_x [expr {$p_top - 82}] [expr {$strap + 26}] $p_top
rect m1 966 [expr {$cell_y + 496}] [expr {$strap + 26}] [expr {$cell_y + 592}]

# PORTS
set index 1
foreach {net x y layer} [list \
        vdd $strap [expr {$cell_y + 300}] metal1 \
        vss -$strap [expr {$cell_y - 300}] metal1 \
        clk -623 [expr {$bottom - 20}] metal3 \
        inp -463 [expr {$bottom - 20}] metal3 \
        inn 463 [expr {$bottom - 20}] metal3 \
        out {*}$out_at metal1] {
    box values $x $y $x $y
    label $net c $layer
    port make $index
    incr index
}

# SAVE
save_block comparator
