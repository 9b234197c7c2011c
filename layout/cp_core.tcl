# DEVICES AS WIRED
# name drain gate source. Model, w, l and nf come from the schematic, so LVS checks this
# wiring against it and no size is kept twice.
set wiring {
    xmref          input_drain              ibias                    vss
    xmrefc         ibias                    vcn                      input_drain
    xmcpsink       vcp                      ibias                    vss
    xmcpdiode      vcp                      vcp                      vdd
    xmcnsource     vcn                      vcp                      vdd
    xmcndiode      vcn                      vcn                      vss
    xmprsink       reference_sink           ibias                    vss
    xmprsinkc      vbp                      vcn                      reference_sink
    xmpr           reference_drain          vbp                      vdd
    xmprc          vbp                      vcp                      reference_drain
    xmup           up_mirror                vbp                      vdd
    xmupc          up_legs                  vcp                      up_mirror
    xmbit0         bit0                     vbp                      vdd
    xmbit1         bit1                     vbp                      vdd
    xmbit2         bit2                     vbp                      vdd
    xmbit3         bit3                     vbp                      vdd
    xmbit4         bit4                     vbp                      vdd
    xmsw0          up_mirror                t0_n                     bit0
    xmsw1          up_mirror                t1_n                     bit1
    xmsw2          up_mirror                t2_n                     bit2
    xmsw3          up_mirror                t3_n                     bit3
    xmsw4          up_mirror                t4_n                     bit4
    xmdn           down_mirror              ibias                    vss
    xmdnc          down_legs                vcn                      down_mirror
    xmhalf         half_source              ibias                    vss
    xmhalfcap      vcap                     half                     half_source
    xmhalfdum      dum                      half_n                   half_source
    xmuout         vctrl                    gate_up_out              up_legs
    xmudum         dum                      gate_up_dum              up_legs
    xmucap         vcap                     gate_up_cap              up_legs
    xmdout         vctrl                    gate_down_out            down_legs
    xmddum         dum                      gate_down_dum            down_legs
    xmdcap         vcap                     gate_down_cap            down_legs
    xmpumpp1       pump_on_pullup           hold                     vdd
    xmpumpp2       pump_on                  cal                      pump_on_pullup
    xmpumpn1       pump_on                  hold                     vss
    xmpumpn2       pump_on                  cal                      vss
    xmpumpoffp     pump_off                 pump_on                  vdd
    xmpumpoffn     pump_off                 pump_on                  vss
    xmcalbp        cal_n                    cal                      vdd
    xmcalbn        cal_n                    cal                      vss
    xmhalfbp       half_n                   half                     vdd
    xmhalfbn       half_n                   half                     vss
    xmprebp        pre_n                    pre                      vdd
    xmprebn        pre_n                    pre                      vss
    xmt0p          t0_n                     t0                       vdd
    xmt0n          t0_n                     t0                       vss
    xmt1p          t1_n                     t1                       vdd
    xmt1n          t1_n                     t1                       vss
    xmt2p          t2_n                     t2                       vdd
    xmt2n          t2_n                     t2                       vss
    xmt3p          t3_n                     t3                       vdd
    xmt3n          t3_n                     t3                       vss
    xmt4p          t4_n                     t4                       vdd
    xmt4n          t4_n                     t4                       vss
    xmgoup1        gate_up_out_pullup       up                       vdd
    xmgoup3        gate_up_out              gate_up_dum              gate_up_out_pullup
    xmgoup2        gate_up_out              pump_on                  vdd
    xmgoun1        gate_up_out              up                       gate_up_out_pulldown
    xmgoun2        gate_up_out_pulldown     pump_on                  vss
    xmaup1         up_pumping_n             up                       vdd
    xmaup2         up_pumping_n             pump_on                  vdd
    xmaun1         up_pumping_n             up                       up_pumping_pulldown
    xmaun2         up_pumping_pulldown      pump_on                  vss
    xmgdup1        gate_up_dum_pullup       up_pumping_n             vdd
    xmgdup3        gate_up_dum              gate_up_out              gate_up_dum_pullup
    xmgdup2        gate_up_dum              cal_n                    vdd
    xmgdun1        gate_up_dum              up_pumping_n             gate_up_dum_pulldown
    xmgdun2        gate_up_dum_pulldown     cal_n                    vss
    xmgcup         gate_up_cap              cal                      vdd
    xmgcun         gate_up_cap              cal                      vss
    xmdnbp         dn_n                     dn                       vdd
    xmdnbn         dn_n                     dn                       vss
    xmdlate1p      dn_early_n               dn                       vdd
    xmdlate1n      dn_early_n               dn                       vss
    xmdlate2p      dn_late                  dn_early_n               vdd
    xmdlate2n      dn_late                  dn_early_n               vss
    xmhdo1         gate_down_out_pullup     dn_n                     vdd
    xmhdo2         gate_down_out            pump_off                 gate_down_out_pullup
    xmhdon1        gate_down_out            dn_n                     gate_down_out_pulldown
    xmhdon3        gate_down_out_pulldown   gate_down_dum            vss
    xmhdon2        gate_down_out            pump_off                 vss
    xmhddp1        gate_down_dum_pullup     dn_late                  vdd
    xmhddp2        gate_down_dum_pullup     pump_on                  vdd
    xmhddp3        gate_down_dum            cal                      gate_down_dum_pullup
    xmhddn1        gate_down_dum            dn_late                  gate_down_dum_pulldown
    xmhddn2        gate_down_dum_pulldown   pump_on                  gate_down_dum_interlock
    xmhddn4        gate_down_dum_interlock  gate_down_out            vss
    xmhddn3        gate_down_dum            cal                      vss
    xmhdcp         gate_down_cap            cal_n                    vdd
    xmhdcn         gate_down_cap            cal_n                    vss
    xmpren         dum                      pre                      vcap
    xmprep         dum                      pre_n                    vcap
    xmbtail        buffer_tail              ibias                    vss
    xmbinp         buffer_mirror            vctrl                    buffer_tail
    xmbinn         dum                      fb                       buffer_tail
    xmbload        buffer_mirror            buffer_mirror            vdd
    xmbout         dum                      buffer_mirror            vdd
}

# schematic name, top plate, bottom plate, stacked bottom up
set capacitors {
    xcdum dum  vss
    xccal vcap vss
    xcdum dum  vss
}

set ports {vdd vss ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum fb}

# ROWS, BOTTOM TO TOP
# An entry name:k places k fingers of that device as one cell. The legs and their
# drivers sit together in the middle rows, and the leg gates and the drivers' inner
# nets get short columns of their own, because every femtofarad there delays a leg.
set pmos_array {xmpr xmup xmbit4 xmbit3 xmbit2 xmbit1 xmbit0}
set pmos_array_rows 9
set nmos_array {xmdn xmbtail xmref xmprsink xmcpsink}
set rows {
    n {xmcndiode xmrefc xmprsinkc xmhalf xmbinn:1 xmbinp:2 xmbinn:1
       xmhalfdum xmpren xmhalfcap}
    n {xmpumpn1 xmpumpn2 xmpumpoffn xmcalbn xmhalfbn xmprebn xmt0n xmt1n xmt2n xmt3n xmt4n}
    nmos_array {}
    n {xmdlate1n xmdlate2n xmdnbn xmaun1 xmaun2 xmgcun xmgdun1 xmgdun2 xmgoun1 xmgoun2
       xmhdcn xmhddn3 xmhddn1 xmhddn2 xmhddn4 xmhdon3 xmhdon1 xmhdon2 xmdnc xmddum xmdout xmdcap}
    p {xmdlate1p xmdlate2p xmdnbp xmhdcp xmhddp1 xmhddp2 xmhddp3 xmhdo1 xmhdo2
       xmaup1 xmaup2 xmgcup xmgdup1 xmgdup3 xmgdup2 xmgoup1 xmgoup3 xmgoup2}
    p {xmcpdiode xmcnsource xmprc xmsw4 xmsw3 xmsw2 xmsw1 xmsw0
       xmbload:1 xmbout:2 xmbload:1 xmprep xmupc xmudum xmuout xmucap}
    p {xmpumpp1 xmpumpp2 xmpumpoffp xmcalbp xmhalfbp xmprebp xmt0p xmt1p xmt2p xmt3p xmt4p}
    pmos_array {}
}
set local_nets {gate_up_out gate_up_dum gate_up_cap gate_down_out gate_down_dum gate_down_cap
                up_pumping_n dn_n dn_early_n dn_late}

# PITCHES
set track_pitch 120   ;# metal2 tracks 0.26 um wide
set column_pitch 160  ;# metal3 columns 0.38 um wide
set device_gap 80
set channel_margin 100

# START CLEAN
source [file join [file dirname [info script]] common.tcl]
# Every coordinate below is in Magic internal units of 5 nm
open_block cp_core

# Terminal contacts from the generated cell's own paint
proc read_cell {cell} {
    set layers [read_layers $cell]
    return [list [paint_bbox $layers] {*}[terminal_contacts $layers]]
}

proc device_cell {model w l nf} {
    global model_name
    return [generate "$model $w $l $nf" $model_name($model) w $w l $l nf $nf guard 0 topc 0 botc 1]
}

# SIZES FROM THE SCHEMATIC
foreach line [netlist_lines $schematic] {
    if {[regexp -nocase {^\s*(xc\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1(.*)$} $line -> name rest]} {
        set size [fields $rest {m 1}]
        set capacitor_size($name) [list [dict get $size w] [dict get $size l] [dict get $size m]]
        continue
    }
    if {![regexp -nocase {^\s*(xm\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)(.*)$} $line -> name model rest]} continue
    set schematic_size($name) [fet_size $name $model $rest]
}
wire_devices $wiring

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
foreach {name top bottom} $capacitors { dict incr drawn_units $name }
dict for {name units} $drawn_units {
    if {[lindex $capacitor_size($name) 2] != $units} { error "$name: $units units drawn, the schematic has m = [lindex $capacitor_size($name) 2]" }
}
foreach {name top bottom} $capacitors {
    lassign $capacitor_size($name) w l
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
label_columns $ports

# SAVE
save_block cp_core
