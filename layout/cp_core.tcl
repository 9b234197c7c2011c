# DEVICE SIZES
# name model w l nf drain gate source, w the total over all fingers, nf as drawn
set devices {
    xmref      nfet 16    2    2   nrefs  ibias  vss
    xmrefc     nfet 3.2   0.5  1   ibias  vcn    nrefs
    xmcpsink   nfet 8     2    1   vcp    ibias  vss
    xmcpdiode  pfet 2     2    1   vcp    vcp    vdd
    xmcnsource pfet 2     2    1   vcn    vcp    vdd
    xmcndiode  nfet 1     3    1   vcn    vcn    vss
    xmprsink   nfet 16    2    2   prs    ibias  vss
    xmprsinkc  nfet 3.2   0.5  1   vbp    vcn    prs
    xmpr       pfet 40    2    40  prd    vbp    vdd
    xmprc      pfet 8     0.5  1   vbp    vcp    prd
    xmup       pfet 184   2    184 nus    vbp    vdd
    xmupc      pfet 40    0.5  4   nup    vcp    nus
    xmbit0     pfet 1     2    1   nb0    vbp    vdd
    xmbit1     pfet 2     2    2   nb1    vbp    vdd
    xmbit2     pfet 4     2    4   nb2    vbp    vdd
    xmbit3     pfet 8     2    8   nb3    vbp    vdd
    xmbit4     pfet 16    2    16  nb4    vbp    vdd
    xmsw0      pfet 0.42  0.15 1   nus    t0b    nb0
    xmsw1      pfet 0.42  0.15 1   nus    t1b    nb1
    xmsw2      pfet 0.42  0.15 1   nus    t2b    nb2
    xmsw3      pfet 0.42  0.15 1   nus    t3b    nb3
    xmsw4      pfet 0.84  0.15 1   nus    t4b    nb4
    xmdn       nfet 80    2    10  nds    ibias  vss
    xmdnc      nfet 16    0.5  2   ndn    vcn    nds
    xmhalf     nfet 0.5   5    1   nhalf  ibias  vss
    xmhalfcap  nfet 0.42  0.15 1   vcap   half   nhalf
    xmhalfdum  nfet 0.42  0.15 1   dum    halfb  nhalf
    xmuout     plvt 3     0.35 1   vctrl  gu_out nup
    xmudum     plvt 3     0.35 1   dum    gu_dum nup
    xmucap     plvt 3     0.35 1   vcap   gu_cap nup
    xmdout     nfet 1     0.15 1   vctrl  gd_out ndn
    xmddum     nfet 1     0.15 1   dum    gd_dum ndn
    xmdcap     nfet 1     0.15 1   vcap   gd_cap ndn
    xmhcbp1    pfet 0.84  0.15 1   hcbm   hold   vdd
    xmhcbp2    pfet 0.84  0.15 1   hcb    cal    hcbm
    xmhcbn1    nfet 0.42  0.15 1   hcb    hold   vss
    xmhcbn2    nfet 0.42  0.15 1   hcb    cal    vss
    xmhcp      pfet 0.84  0.15 1   hc     hcb    vdd
    xmhcn      nfet 0.42  0.15 1   hc     hcb    vss
    xmcalbp    pfet 0.84  0.15 1   calb   cal    vdd
    xmcalbn    nfet 0.42  0.15 1   calb   cal    vss
    xmhalfbp   pfet 0.84  0.15 1   halfb  half   vdd
    xmhalfbn   nfet 0.42  0.15 1   halfb  half   vss
    xmprebp    pfet 0.84  0.15 1   preb   pre    vdd
    xmprebn    nfet 0.42  0.15 1   preb   pre    vss
    xmt0p      pfet 0.84  0.15 1   t0b    t0     vdd
    xmt0n      nfet 0.42  0.15 1   t0b    t0     vss
    xmt1p      pfet 0.84  0.15 1   t1b    t1     vdd
    xmt1n      nfet 0.42  0.15 1   t1b    t1     vss
    xmt2p      pfet 0.84  0.15 1   t2b    t2     vdd
    xmt2n      nfet 0.42  0.15 1   t2b    t2     vss
    xmt3p      pfet 0.84  0.15 1   t3b    t3     vdd
    xmt3n      nfet 0.42  0.15 1   t3b    t3     vss
    xmt4p      pfet 0.84  0.15 1   t4b    t4     vdd
    xmt4n      nfet 0.42  0.15 1   t4b    t4     vss
    xmgoup1    pfet 0.48  0.15 1   gu_out up     vdd
    xmgoup2    pfet 0.48  0.15 1   gu_out hcb    vdd
    xmgoun1    nfet 4     0.15 1   gu_out up     gon
    xmgoun2    nfet 2     0.15 1   gon    hcb    vss
    xmaup1     pfet 1.68  0.15 1   au     up     vdd
    xmaup2     pfet 1.68  0.15 1   au     hcb    vdd
    xmaun1     nfet 1.68  0.15 1   au     up     aun
    xmaun2     nfet 1.68  0.15 1   aun    hcb    vss
    xmgdup1    pfet 1     0.15 1   gu_dum au     vdd
    xmgdup2    pfet 1     0.15 1   gu_dum calb   vdd
    xmgdun1    nfet 2     0.15 1   gu_dum au     gdn
    xmgdun2    nfet 2     0.15 1   gdn    calb   vss
    xmgcup     pfet 0.42  0.15 1   gu_cap cal    vdd
    xmgcun     nfet 1     0.15 1   gu_cap cal    vss
    xmdnbp     pfet 1.68  0.15 1   dnb    dn     vdd
    xmdnbn     nfet 0.84  0.15 1   dnb    dn     vss
    xmhdo1     pfet 4     0.15 1   gdo1   dnb    vdd
    xmhdo2     pfet 4     0.15 1   gd_out hc     gdo1
    xmhdon1    nfet 1     0.15 1   gd_out dnb    vss
    xmhdon2    nfet 1     0.15 1   gd_out hc     vss
    xmhddp1    pfet 4     0.15 1   gdd1   dn     vdd
    xmhddp2    pfet 4     0.15 1   gdd1   hcb    vdd
    xmhddp3    pfet 4     0.15 1   gd_dum cal    gdd1
    xmhddn1    nfet 0.42  0.15 1   gd_dum dn     gdd2
    xmhddn2    nfet 0.42  0.15 1   gdd2   hcb    vss
    xmhddn3    nfet 0.42  0.15 1   gd_dum cal    vss
    xmhdcp     pfet 2     0.15 1   gd_cap calb   vdd
    xmhdcn     nfet 0.42  0.15 1   gd_cap calb   vss
    xmpren     nlvt 4     0.15 1   dum    pre    vcap
    xmprep     plvt 8     0.35 1   dum    preb   vcap
    xmbtail    nfet 32    2    4   nbt    ibias  vss
    xmbinp     nlvt 20    0.5  2   nbm    vctrl  nbt
    xmbinn     nlvt 20    0.5  2   dum    fb     nbt
    xmbload    plvt 10    1    2   nbm    nbm    vdd
    xmbout     plvt 10    1    2   dum    nbm    vdd
}

# name top bottom w l, top plate first
set capacitors {
    xcdum_a dum  vss 22.36 22.36
    xccal   vcap vss 22.36 22.36
    xcdum_b dum  vss 22.36 22.36
}

set ports {vdd vss ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum fb}

# ROWS, BOTTOM TO TOP
# An entry name:k places k fingers of that device as one cell. The legs and their
# drivers sit together in the middle rows, and their gate nets get short columns of
# their own, because the drivers' weak turning-off edges slow down with every
# femtofarad of gate wiring.
set pmos_array {xmpr xmup xmbit4 xmbit3 xmbit2 xmbit1 xmbit0}
set pmos_array_rows 9
set nmos_array {xmdn xmbtail xmref xmprsink xmcpsink}
set rows {
    n {xmcndiode xmrefc xmprsinkc xmhalf xmbinn:1 xmbinp:2 xmbinn:1
       xmhalfdum xmpren xmhalfcap}
    n {xmhcbn1 xmhcbn2 xmhcn xmcalbn xmhalfbn xmprebn xmt0n xmt1n xmt2n xmt3n xmt4n}
    nmos_array {}
    n {xmdnbn xmaun1 xmaun2 xmgcun xmgdun1 xmgdun2 xmgoun1 xmgoun2
       xmhdcn xmhddn3 xmhddn1 xmhddn2 xmhdon1 xmhdon2 xmdnc xmddum xmdout xmdcap}
    p {xmdnbp xmhdcp xmhddp1 xmhddp2 xmhddp3 xmhdo1 xmhdo2
       xmaup1 xmaup2 xmgcup xmgdup1 xmgdup2 xmgoup1 xmgoup2}
    p {xmcpdiode xmcnsource xmprc xmsw4 xmsw3 xmsw2 xmsw1 xmsw0 xmbload:1 xmbout:2 xmbload:1
       xmprep xmupc xmudum xmuout xmucap}
    p {xmhcbp1 xmhcbp2 xmhcp xmcalbp xmhalfbp xmprebp xmt0p xmt1p xmt2p xmt3p xmt4p}
    pmos_array {}
}
set local_nets {gu_out gu_dum gu_cap gd_out gd_dum gd_cap au dnb}

# PITCHES
set track_pitch 120   ;# metal2 tracks 0.26 um wide
set column_pitch 160  ;# metal3 columns 0.38 um wide
set device_gap 80
set channel_margin 100

array set model_name {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    plvt sky130_fd_pr__pfet_01v8_lvt
}

# START CLEAN
# Old views go first, because load would read a stale cp_core.mag
file mkdir build/mag build/gds
foreach old [glob -nocomplain build/mag/*.mag] { file delete $old }
cd build/mag
# Every coordinate below is in Magic internal units of 5 nm
units internal
load cp_core
set device_cells {}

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

# Tap strip along x or y for a row of kind n (ptap) or p (ntap), after sky130::subconn_draw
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

# Terminal contacts from the generated cell's own paint
proc read_cell {cell} {
    set layers {}
    set channel [open $cell.mag]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $channel
    set bx0 1e9; set by0 1e9; set bx1 -1e9; set by1 -1e9
    dict for {layer boxes} $layers {
        if {$layer eq "checkpaint"} continue
        foreach b $boxes {
            lassign $b x0 y0 x1 y1
            set bx0 [expr {min($bx0, $x0)}]; set by0 [expr {min($by0, $y0)}]
            set bx1 [expr {max($bx1, $x1)}]; set by1 [expr {max($by1, $y1)}]
        }
    }
    foreach layer {ndiffc pdiffc viali} { if {![dict exists $layers $layer]} { dict set layers $layer {} } }
    set diffc [concat [dict get $layers ndiffc] [dict get $layers pdiffc]]
    set sd {}
    set gates {}
    foreach b [dict get $layers viali] {
        lassign $b x0 y0 x1 y1
        set term [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        if {[lsearch -exact $diffc $b] >= 0} { lappend sd $term } else { lappend gates $term }
    }
    return [list [list $bx0 $by0 $bx1 $by1] [lsort -integer -index 0 $sd] [lsort -integer -index 0 $gates]]
}

# Each generator cell is made once, away from the layout, and then placed by getcell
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

proc device_cell {model w l nf} {
    global model_name
    return [generate "$model $w $l $nf" $model_name($model) w $w l $l nf $nf guard 0 topc 0 botc 1]
}

foreach {name model w l nf d g s} $devices {
    set device($name) [list $model $w $l $nf $d $g $s]
}

# One finger record per array slot, common centroid by point symmetry
proc array_rows {names nrows dummy} {
    global device
    lassign $device([lindex $names 0]) model w l nf
    set unit [list $model [expr {$w / double($nf)}] $l 1]
    set total 0
    foreach name $names {
        lassign $device($name) model w l nf
        if {[list $model [expr {$w / double($nf)}] $l 1] ne $unit} {
            error "$name has another finger than [lindex $names 0]"
        }
        set fingers($name) $nf
        incr total $nf
    }
    set ncols [expr {($total + $nrows - 1) / $nrows}]
    if {$ncols % 2 == 0} { incr ncols }
    set center [expr {($nrows * $ncols - 1) / 2}]
    set slots {}
    for {set i 0} {$i < $center} {incr i} {
        set r [expr {$i / $ncols}]; set c [expr {$i % $ncols}]
        # A row is about three finger pitches tall
        set dr [expr {($r - ($nrows - 1) / 2.0) * 3.0}]
        set dc [expr {$c - ($ncols - 1) / 2.0}]
        lappend slots [list $i [expr {hypot($dr, $dc)}]]
    }
    set slots [lsort -real -index 1 $slots]
    set spare [expr {$nrows * $ncols - $total}]
    set odd {}
    foreach name $names { if {$fingers($name) % 2} { lappend odd $name } }
    if {[llength $odd] > 1 || ($spare % 2 && [llength $odd])} {
        error "array [join $names]: no symmetric place for more than one odd finger count"
    }
    set assign($center) [expr {[llength $odd] ? [lindex $odd 0] : "dummy"}]
    foreach name $names { set left($name) [expr {$fingers($name) / 2}] }
    set pairs [expr {$center - $spare / 2}]
    foreach slot [lrange $slots 0 [expr {$pairs - 1}]] {
        set best ""; set best_share -1
        foreach name $names {
            set share [expr {$left($name) / double(max(1, $fingers($name)))}]
            if {$share > $best_share} { set best $name; set best_share $share }
        }
        incr left($best) -1
        set i [lindex $slot 0]
        set assign($i) $best
        set assign([expr {$nrows * $ncols - 1 - $i}]) $best
    }
    foreach slot [lrange $slots $pairs end] {
        set i [lindex $slot 0]
        set assign($i) dummy
        set assign([expr {$nrows * $ncols - 1 - $i}]) dummy
    }
    set dummy_unit [list {*}$unit $dummy $dummy $dummy]
    set result {}
    if {$nrows > 1} { lappend result [lrepeat [expr {$ncols + 2}] $dummy_unit] }
    for {set r 0} {$r < $nrows} {incr r} {
        set row [list $dummy_unit]
        for {set c 0} {$c < $ncols} {incr c} {
            set name $assign([expr {$r * $ncols + $c}])
            if {$name eq "dummy"} {
                lappend row $dummy_unit
            } else {
                lassign $device($name) model w l nf d g s
                lappend row [list {*}$unit $d $g $s]
            }
        }
        lappend row $dummy_unit
        lappend result $row
    }
    if {$nrows > 1} { lappend result [lrepeat [expr {$ncols + 2}] $dummy_unit] }
    return $result
}

proc records {entries} {
    global device
    set result {}
    foreach entry $entries {
        lassign [split $entry :] name count
        lassign $device($name) model w l nf d g s
        if {$count eq ""} { set count $nf }
        lappend result [list $model [expr {$w * $count / double($nf)}] $l $count $d $g $s]
    }
    return $result
}

# ROW PLACEMENT
# Each row holds a tap strip, its gate tracks, the devices with their gate contacts
# below, then the source and drain tracks. Metal1 runs vertically, metal2 horizontally.
set tracks {}
set taps {}
set y 0

proc arrange {records x tap_every} {
    global device_gap
    set row_x0 $x
    set gap_x ""
    set array_done [expr {[lsearch -index 0 $records gap] < 0}]
    set placed {}
    set body_taps {}
    set last_tap -1e9
    set gate_nets {}
    set sd_nets {}
    set low 1e9; set high -1e9
    foreach record $records {
        lassign $record model w l nf d g s
        if {$model eq "gap"} {
            set gap_x [expr {$x - $device_gap + $w / 2}]
            set x [expr {$x + $w}]
            set last_tap -1e9
            set array_done 1
            continue
        }
        # Body ties inside the row keep every diffusion within the 15 um latch-up distance
        if {$tap_every && $array_done && $x - $last_tap > $tap_every} {
            lappend body_taps $x
            set last_tap $x
            set x [expr {$x + 82 + $device_gap}]
        }
        lassign [device_cell $model [format %g [expr {$w / $nf}]] $l $nf] cell bbox sd gates
        lassign $bbox bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        set x [expr {$ox + $bx1 + $device_gap}]
        set low [expr {min($low, $by0)}]; set high [expr {max($high, $by1)}]
        lappend placed [list $cell $ox $sd $gates $d $g $s]
        if {[lsearch $gate_nets $g] < 0} { lappend gate_nets $g }
        foreach net [list $s $d] { if {[lsearch $sd_nets $net] < 0} { lappend sd_nets $net } }
    }
    set row_x1 [expr {$x - $device_gap}]
    return [list $row_x0 $row_x1 $placed $body_taps $gate_nets $sd_nets $low $high $gap_x]
}

proc row_width {records {tap_every 0}} {
    lassign [arrange $records 0 $tap_every] row_x0 row_x1
    return $row_x1
}

# Rows end at the right-hand edge given, next to the metal3 columns
proc place_row {kind records right {tap_every 0}} {
    global y tracks taps track_pitch channel_margin gap_x
    lassign [arrange $records 0 $tap_every] row_x0 row_x1 placed body_taps gate_nets sd_nets low high gap
    set shift [expr {$right - $row_x1}]
    set row_x0 [expr {$row_x0 + $shift}]
    set row_x1 [expr {$row_x1 + $shift}]
    if {$gap ne ""} { set gap_x [expr {$gap + $shift}] }
    set moved {}
    foreach item $placed { lset item 1 [expr {[lindex $item 1] + $shift}]; lappend moved $item }
    set placed $moved
    set body_taps [lmap tx $body_taps { expr {$tx + $shift} }]
    set tap_y [expr {$y + 60}]
    set gate_y0 [expr {$tap_y + 40 + $channel_margin}]
    set oy [expr {$gate_y0 + ([llength $gate_nets] - 1) * $track_pitch + $channel_margin - $low}]
    set sd_y0 [expr {$oy + $high + $channel_margin}]
    set y [expr {$sd_y0 + ([llength $sd_nets] - 1) * $track_pitch + $channel_margin}]
    foreach item $placed {
        lassign $item cell ox sd gates d g s
        getcell $cell child 0 0 parent $ox $oy
        set ty [expr {$gate_y0 + [lsearch $gate_nets $g] * $track_pitch}]
        foreach term $gates {
            lassign $term tx tyc
            set tx [expr {$ox + $tx}]
            rect m1 [expr {$tx - 26}] [expr {$ty - 32}] [expr {$tx + 26}] [expr {$oy + $tyc}]
            via1 $tx $ty
            dict lappend tracks "$g $ty" $tx
        }
        set k 0
        foreach term $sd {
            lassign $term tx tyc
            set tx [expr {$ox + $tx}]
            set net [expr {$k % 2 ? $d : $s}]
            set ty [expr {$sd_y0 + [lsearch $sd_nets $net] * $track_pitch}]
            rect m1 [expr {$tx - 26}] [expr {$oy + $tyc}] [expr {$tx + 26}] [expr {$ty + 32}]
            via1 $tx $ty
            dict lappend tracks "$net $ty" $tx
            incr k
        }
    }
    foreach tx $body_taps {
        tap $kind $tx [expr {$oy + $low}] [expr {$tx + 82}] [expr {$oy + $high}]
        rect m1 [expr {$tx + 18}] $tap_y [expr {$tx + 64}] [expr {$oy + $high - 12}]
    }
    set x0 [expr {$row_x0 - 200}]
    set x1 [expr {$row_x1 + 40}]
    tap $kind $x0 [expr {$tap_y - 41}] $x1 [expr {$tap_y + 41}]
    lappend taps [list $kind $tap_y $x1]
    return [list $x0 $x1]
}

# PLACE
set pmos_units [array_rows $pmos_array $pmos_array_rows vdd]
set right [expr {400 + [row_width [lindex $pmos_units 0]]}]
foreach {kind entries} $rows {
    if {$kind in {n p}} { set right [expr {max($right, 400 + [row_width [records $entries] 2000])}] }
}

set extents {}
set previous n
foreach {kind entries} $rows {
    set type [string index $kind 0]
    if {$type ne $previous} { set y [expr {$y + 400}] }
    set previous $type
    switch $kind {
        nmos_array {
            set start $y
            set y [expr {$y + 200}]
            set units [lindex [array_rows $nmos_array 1 vss] 0]
            lappend units {gap 400 0 0 0 0 0}
            lassign [place_row n [concat $units [records $entries]] $right 2000] x0 x1
            set y [expr {$y + 100}]
            ring n $x0 $start [expr {$gap_x + 41}] $y
            lappend extents [list n $x0 $start $x1 $y]
        }
        pmos_array {
            set start $y
            set y [expr {$y + 200}]
            foreach units $pmos_units {
                lassign [place_row p $units $right] x0 x1
                set y [expr {$y + 60}]
            }
            set y [expr {$y + 100}]
            ring p $x0 $start [expr {$x1 + 200}] $y
            lappend extents [list p $x0 $start [expr {$x1 + 200}] $y]
        }
        default {
            set start $y
            lassign [place_row $kind [records $entries] $right 2000] x0 x1
            lappend extents [list $kind $x0 $start $x1 $y]
        }
    }
    set y [expr {$y + 200}]
}

# NWELL
# One well over every PMOS row, so no two wells come closer than the 1.27 um spacing
set well_y0 1e9; set well_y1 -1e9; set well_x1 0
foreach extent $extents {
    lassign $extent kind x0 y0 x1 y1
    set right [expr {max($right, $x1)}]
    if {$kind ne "p"} continue
    set well_y0 [expr {min($well_y0, $y0)}]
    set well_y1 [expr {max($well_y1, $y1)}]
    set well_x1 [expr {max($well_x1, $x1)}]
}
rect nwell 0 [expr {$well_y0 - 100}] [expr {$well_x1 + 100}] [expr {$well_y1 + 40}]

# COLUMNS
# Every net that leaves its channel, and every port, gets a metal3 column.
set channels {}
dict for {key xs} $tracks {
    lassign $key net ty
    dict incr channels $net
}
# vcap and dum each sit between quiet columns, and vctrl stays apart from both
set column_nets {vdd vcap vss dum vcn ibias up dn hold pre cal half t4 t3 t2 t1 t0 fb vctrl}
dict for {net count} $channels {
    if {$count > 1 && [lsearch $column_nets $net] < 0 && [lsearch $local_nets $net] < 0} {
        lappend column_nets $net
    }
}
set column_x0 [expr {$right + 600}]
set index 0
foreach net $column_nets {
    set column($net) [expr {$column_x0 + $index * $column_pitch}]
    set points($net) {}
    incr index
}

# Local columns stand at the middle of their contacts, at least 1.6 um apart
set placed_local {}
foreach net $local_nets {
    set xs {}; set ys {}
    dict for {key track_xs} $tracks {
        lassign $key track_net ty
        if {$track_net ne $net} continue
        lappend ys $ty
        lappend xs {*}$track_xs
    }
    set xs [lsort -integer $xs]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 400}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 400}]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8} {
        set x [expr {$want + $step * 160}]
        set free 1
        foreach other $placed_local {
            lassign $other ox oy0 oy1
            if {abs($ox - $x) < 320 && $oy0 < $y1 && $oy1 > $y0} { set free 0 }
        }
        if {$free} break
    }
    set column($net) $x
    set points($net) {}
    lappend placed_local [list $x $y0 $y1]
    lappend column_nets $net
}

dict for {key xs} $tracks {
    lassign $key net ty
    if {[info exists column($net)]} {
        lappend xs $column($net)
        via2 $column($net) $ty
        lappend points($net) $ty
    }
    set xs [lsort -integer $xs]
    rect m2 [expr {[lindex $xs 0] - 46}] [expr {$ty - 26}] [expr {[lindex $xs end] + 46}] [expr {$ty + 26}]
}

foreach item $taps {
    lassign $item kind ty x1
    set net [expr {$kind eq "n" ? "vss" : "vdd"}]
    set vx [expr {$column($net) - 100}]
    rect m1 [expr {$x1 - 40}] [expr {$ty - 23}] [expr {$vx + 40}] [expr {$ty + 23}]
    rect m1 [expr {$vx - 40}] [expr {$ty - 26}] [expr {$vx + 40}] [expr {$ty + 26}]
    via1 $vx $ty
    rect m2 [expr {$vx - 40}] [expr {$ty - 26}] [expr {$column($net) + 40}] [expr {$ty + 26}]
    via2 $column($net) $ty
    lappend points($net) $ty
}

# CAPACITORS
# Stacked with Ccal between the two halves of the dum capacitor. Both plates leave
# on metal4: the top plate to the left, the bottom plate by a bus on the right.
set cap_x [expr {$column_x0 + $index * $column_pitch + 800}]
set cap_y 400
set bus_y0 1e9
foreach {name top bottom w l} $capacitors {
    lassign [generate "cap $w $l" sky130_fd_pr__cap_mim_m3_1 w $w l $l] cell bbox
    lassign $bbox bx0 by0 bx1 by1
    set ox [expr {$cap_x - $bx0}]
    set oy [expr {$cap_y - $by0}]
    getcell $cell child 0 0 parent $ox $oy
    set plate_x0 [expr {$ox + $bx0 + 160}]
    set bus_x [expr {$ox + $bx1 - 52}]
    rect m4 [expr {$column($top) - 60}] [expr {$oy - 200}] [expr {$plate_x0 + 600}] [expr {$oy + 200}]
    via3 $column($top) $oy
    lappend points($top) $oy
    set bus_y0 [expr {min($bus_y0, $oy)}]
    set cap_y [expr {$oy + $by1 + 600}]
}
set bus_y1 [expr {$cap_y + 200}]
rect m4 [expr {$bus_x - 48}] $bus_y0 [expr {$bus_x + 48}] [expr {$bus_y1 + 200}]
rect m4 [expr {$column(vss) - 60}] $bus_y1 [expr {$bus_x + 48}] [expr {$bus_y1 + 200}]
via3 $column(vss) [expr {$bus_y1 + 100}]
lappend points(vss) [expr {$bus_y1 + 100}]

foreach net $column_nets {
    set ys [lsort -integer $points($net)]
    set y0 [expr {[lindex $ys 0] - 60}]
    set y1 [expr {max([lindex $ys end] + 300, $y0 + 400)}]
    rect m3 [expr {$column($net) - 38}] $y0 [expr {$column($net) + 38}] $y1
    set label_y($net) [expr {$y1 - 100}]
}

# PORTS
set index 1
foreach net $ports {
    box values $column($net) $label_y($net) $column($net) $label_y($net)
    label $net c metal3
    port make $index
    incr index
}

# SAVE
select clear
writeall force cp_core {*}$device_cells
gds write ../gds/cp_core.gds
quit -noprompt
