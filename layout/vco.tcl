# DEVICES AS WIRED
# name drain gate source. Model, w, l and nf come from the schematic, so LVS checks this
# wiring against it and no size is kept twice.
set wiring {
    xmi        ni     vctrl  nsrc
    xmen_deg   ndeg   en     vss
    xmpd       ni     ni     vdd
    xmen_bleed nbleed en     vss
    xmoff_ni   ni     en     vdd
    xmoff_nb   nb     nbleed vss
    xmoff_r5   r5     en     vdd
    xmpn       nb     ni     vdd
    xmnd       nb     nb     vss
    xph1 p1 ni vdd   xpi1 r1 r5 p1   xni1 r1 r5 s1   xnf1 s1 nb vss
    xph2 p2 ni vdd   xpi2 r2 r1 p2   xni2 r2 r1 s2   xnf2 s2 nb vss
    xph3 p3 ni vdd   xpi3 r3 r2 p3   xni3 r3 r2 s3   xnf3 s3 nb vss
    xph4 p4 ni vdd   xpi4 r4 r3 p4   xni4 r4 r3 s4   xnf4 s4 nb vss
    xph5 p5 ni vdd   xpi5 r5 r4 p5   xni5 r5 r4 s5   xnf5 s5 nb vss
    xpd1 d1 r1 vdd   xnd1 d1 r1 vss
    xpd2 d2 r2 vdd   xnd2 d2 r2 vss
    xpd3 d3 r3 vdd   xnd3 d3 r3 vss
    xpd4 d4 r4 vdd   xnd4 d4 r4 vss
    xpb1 o1 r5 vdd   xnb1 o1 r5 vss
    xpb2 o2 o1 vdd   xnb2 o2 o1 vss
    xpb3 clk o2 vdd  xnb3 clk o2 vss
}

# schematic name, first end, second end
set resistors {
    xrdeg   nsrc ndeg
    xrbleed ni   nbleed
}
# The bleed resistor is drawn as this many equal segments in series
set bleed_segments 3

set ports {vdd vss en vctrl clk}

# RING
# Stages 1 2 3 run left to right above one NMOS row, stages 5 and 4 run right to left
# below it, half a pitch over. r3 turns down at stage 3's output on metal3 through the
# NMOS row. Stage 1 takes its input below the NMOS row, so r5 needs no turn.
set stage_pitch 1100
set load_offset 300     ;# dummy load (or the buffer's first stage) beside its stage's output
set input_offset 44     ;# gate column of each stage, on its input-side finger
set output_offset 50    ;# drain column of each stage, on the other side

# PITCHES
set track_pitch 120
set column_pitch 160
set device_gap 80

# START CLEAN
source [file join [file dirname [info script]] common.tcl]
# Every coordinate below is in Magic internal units of 5 nm
open_block vco

# The metal pads give the 0.085 um enclosure on both sides in x and on the upper side
proc padded_via1 {x y} {
    rect m1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 32}]
    rect m2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 32}]
    via1 $x $y
}

# metal1 to metal4 at one point, padded to the metal3 and metal4 minimum areas
proc stack {x y} {
    padded_via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 42}] [expr {$y - 60}] [expr {$x + 42}] [expr {$y + 60}]
    rect m4 [expr {$x - 40}] [expr {$y - 60}] [expr {$x + 40}] [expr {$y + 60}]
}

proc vline {layer x y0 y1 {half 26}} {
    if {$y0 > $y1} { lassign [list $y0 $y1] y1 y0 }
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hline {layer y x0 x1 {half 26}} {
    if {$x0 > $x1} { lassign [list $x0 $x1] x1 x0 }
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Contacts from the generated cell's own paint: each diffusion strip's metal1 and each
# gate pad as {x y0 y1}, left to right, the diffusion's y extent, and a resistor's end
# contacts and guard-ring contacts
proc read_cell {cell} {
    set layers [read_layers $cell]
    set strips {}
    set gate_y0 1e9; set gate_y1 -1e9
    dict for {layer boxes} $layers {
        if {$layer in {ndiffc pdiffc}} {
            foreach b $boxes { dict set strips [expr {([lindex $b 0] + [lindex $b 2]) / 2}] {} }
        }
        if {[string match *mos* $layer]} {
            foreach b $boxes {
                set gate_y0 [expr {min($gate_y0, [lindex $b 1])}]
                set gate_y1 [expr {max($gate_y1, [lindex $b 3])}]
            }
        }
    }
    set sd {}
    set pads {}
    if {[dict exists $layers viali]} {
        foreach b [dict get $layers viali] {
            lassign $b x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2}]
            if {[dict exists $strips $x]} {
                dict lappend sd $x [list $y0 $y1]
            } else {
                lappend pads [list $x $y0 $y1]
            }
        }
    }
    set sd_list {}
    dict for {x spans} $sd {
        set y0 [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]]
        set y1 [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 1}]]
        lappend sd_list [list $x $y0 $y1]
    }
    set contacts [expr {[dict exists $layers xpolycontact] ? [dict get $layers xpolycontact] : {}}]
    set ring [expr {[dict exists $layers psubdiffcont] ? [dict get $layers psubdiffcont] : {}}]
    return [list [lsort -integer -index 0 $sd_list] [lsort -integer -index 0 $pads] [list $gate_y0 $gate_y1] $contacts $ring]
}

# SIZES FROM THE SCHEMATIC
foreach line [netlist_lines $schematic] {
    if {[regexp -nocase {^\s*(xr\S+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po(.*)$} $line -> name rest]} {
        set size [fields $rest]
        set resistor_size($name) [list [dict get $size w] [dict get $size l]]
        continue
    }
    if {![regexp -nocase {^\s*(xm\S+|xp\S+|xn\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)(.*)$} $line -> name model rest]} continue
    set schematic_size($name) [fet_size $name $model $rest]
}
wire_devices $wiring
foreach {name a b} $resistors {
    if {![info exists resistor_size($name)]} { error "$name is drawn here but not in $schematic" }
}
foreach name [array names resistor_size] {
    if {[lsearch $resistors $name] < 0} { error "$name is in $schematic but not drawn here" }
}

# DEVICE PLACEMENT
# place puts a device with the diffusion edge on its pad side (top or bottom) at edge,
# centred on x. Its terminals land in term(NAME,d|g|s) as lists of {x y0 y1} contacts
# in the top cell.
proc place {name x edge pads {drain right} {dummy ""} {contacts {}}} {
    global device model_name term diffusion
    if {$dummy ne ""} {
        lassign $dummy model w l nf
    } else {
        lassign $device($name) model w l nf
    }
    set finger [format %g [expr {$w / double($nf)}]]
    set options [dict merge [expr {$pads eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}] $contacts]
    lassign [generate "$model $finger $l $nf $options" $model_name($model) w $finger l $l nf $nf guard 0 {*}$options] cell sd gates span
    lassign $span y0 y1
    set oy [expr {$pads eq "top" ? $edge - $y1 : $edge - $y0}]
    getcell $cell child 0 0 parent $x $oy
    set moved [lmap c $sd { list [expr {$x + [lindex $c 0]}] [expr {$oy + [lindex $c 1]}] [expr {$oy + [lindex $c 2]}] }]
    set pad_list [lmap c $gates { list [expr {$x + [lindex $c 0]}] [expr {$oy + [lindex $c 1]}] [expr {$oy + [lindex $c 2]}] }]
    set pad_list [lsort -integer -index 1 $pad_list]
    set term($name,g) [expr {$pads eq "top" ? [lrange $pad_list end end] : [lrange $pad_list 0 0]}]
    if {$nf == 1} {
        if {$drain eq "right"} { set term($name,s) [lrange $moved 0 0]; set term($name,d) [lrange $moved 1 1] } else { set term($name,d) [lrange $moved 0 0]; set term($name,s) [lrange $moved 1 1] }
    } else {
        set term($name,d) {}; set term($name,s) {}
        set index 0
        foreach c $moved {
            if {$index % 2} { lappend term($name,d) $c } else { lappend term($name,s) $c }
            incr index
        }
    }
    set diffusion($name) [list [expr {[lindex $moved 0 0] - 35}] [expr {$oy + $y0}] [expr {[lindex $moved end 0] + 35}] [expr {$oy + $y1}]]
}

# A ring device has no generator pads. A poly bar joins its two fingers on the channel
# side; the NMOS bar carries the stage's one gate contact at x, as the generator draws a
# pad, and a poly line up the input-side finger joins the PMOS bar to it.
proc bridge {name pads} {
    global diffusion
    lassign $diffusion($name) x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2}]
    if {$pads eq "bottom"} {
        rect poly [expr {$xm - 59}] [expr {$y0 - 56}] [expr {$xm + 59}] [expr {$y0 - 24}]
        return [expr {$y0 - 40}]
    }
    rect poly [expr {$xm - 59}] [expr {$y1 + 24}] [expr {$xm + 59}] [expr {$y1 + 56}]
    return [expr {$y1 + 40}]
}

proc gate_contact {x yc} {
    rect poly [expr {$x - 27}] [expr {$yc - 33}] [expr {$x + 27}] [expr {$yc + 33}]
    rect li [expr {$x - 33}] [expr {$yc - 17}] [expr {$x + 33}] [expr {$yc + 17}]
    rect polycont [expr {$x - 17}] [expr {$yc - 17}] [expr {$x + 17}] [expr {$yc + 17}]
    rect viali [expr {$x - 17}] [expr {$yc - 17}] [expr {$x + 17}] [expr {$yc + 17}]
    rect m1 [expr {$x - 29}] [expr {$yc - 23}] [expr {$x + 29}] [expr {$yc + 23}]
}

# CHANNELS
# A channel is a band of metal2 tracks, one per net, bottom up in the order given.
# Pins reach a track from a contact by metal1 (m1) or metal2 (m2), or from a metal3
# or metal4 column that ends on it (m3, m4); a pin already on the track is at.
proc channel {name y nets} {
    global channels track_pitch
    set tracks {}
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$y + 100 + $index * $track_pitch}]
        incr index
    }
    dict set channels $name [dict create tracks $tracks pins {}]
    return [expr {$y + 200 + ($index - 1) * $track_pitch}]
}

proc track_y {name net} {
    global channels
    return [dict get $channels $name tracks $net]
}

proc pin {name net kind x {y ""}} {
    global channels
    if {![dict exists $channels $name tracks $net]} { error "channel $name has no track for $net" }
    set pins [dict get $channels $name pins]
    lappend pins [list $net $kind $x $y]
    dict set channels $name pins $pins
}

# Pins of every contact of a device that the channel carries
proc pins_of {name channel side} {
    global term device
    foreach t {d g s} {
        if {$t eq "g" && $side ne "gate"} continue
        if {$t ne "g" && $side ne "sd"} continue
        set net [net_of $name $t]
        foreach c $term($name,$t) {
            lassign $c x y0 y1
            pin $channel $net m1 $x [list $y0 $y1]
        }
    }
}

proc net_of {name t} {
    global device dummy_net
    if {[info exists dummy_net($name)]} { return $dummy_net($name) }
    lassign $device($name) model w l nf d g s
    return [dict get [dict create d $d g $g s $s] $t]
}

# ROW
# A row of devices left to right from x, pads toward its gate channel. Dummies are
# named dummy_... and tied whole to the row's supply.
proc row {entries x edge pads} {
    global device device_gap dummy_net term
    set placed {}
    foreach entry $entries {
        lassign $entry name size
        if {[string match dummy* $name]} {
            set dummy_net($name) [expr {[string index [lindex $size 0] 0] eq "n" ? "vss" : "vdd"}]
            set spec $size
        } else {
            set spec [lrange $device($name) 0 3]
        }
        lassign $spec model w l nf
        set width [expr {round(($nf * ($l + 0.48) + 0.29) * 200)}]
        set cx [expr {$x + $width / 2}]
        place $name $cx $edge $pads right [expr {[string match dummy* $name] ? $spec : ""}]
        lappend placed $name
        set x [expr {$x + $width + $device_gap}]
    }
    return [list $placed $x]
}

# RING GEOMETRY
set p $stage_pitch
array set sx [list 1 0 2 $p 3 [expr {2 * $p}] 4 [expr {3 * $p / 2}] 5 [expr {$p / 2}]]
set n_top 400          ;# the NMOS row spans 0 to n_top
set p_row_a 640        ;# bottom of the upper PMOS row
set p_row_b -240       ;# top of the lower PMOS row
set track_a [expr {$n_top + 64}]     ;# on the row of gate contacts
set track_b -64
set r3_turn [expr {$sx(3) + $output_offset}]

# Each ring strip has its contact over the middle fifth and metal1 only over the wired
# end, the drain's at the channel and the sources' at the far side, so drain and source
# metal never face each other. Full strips put about 1 fF of drain-to-source coupling on
# every ring node. The metal1 reaches over the contact, as the generator needs. Lists are
# for the left and the right cell of a device.
proc ring_contacts {pads finger} {
    lassign [expr {$finger > 3 ? {20 43} : {20 45}}] contact metal
    # the sign anchors the metal1 at the bottom (-) or the top (+) of the strip
    if {$pads eq "bottom"} { set near "-$metal"; set far "+$metal" } else { set near "+$metal"; set far "-$metal" }
    return [list [list diffcov $contact viasrc $far viadrn $near] [list diffcov $contact viasrc $near viadrn $far]]
}

# A two-finger ring device from two single-finger cells without gate pads, abutted on
# their shared drain strip at x. The generator puts a pad on each finger of a two-finger
# device at minimum length, and the unused one would load the ring node.
proc place_pair {name x edge pads} {
    global device model_name term diffusion
    lassign $device($name) model w l nf
    set finger [format %g [expr {$w / double($nf)}]]
    lassign [ring_contacts $pads $finger] left right
    set strips {}
    foreach side {-1 1} coverage [list $left $right] {
        lassign [generate "$model $finger $l 1 none $coverage" $model_name($model) w $finger l $l nf 1 guard 0 topc 0 botc 0 {*}$coverage] cell sd gates span
        set half [lindex $sd 1 0]
        lassign $span y0 y1
        set oy [expr {$pads eq "top" ? $edge - $y1 : $edge - $y0}]
        set cx [expr {$x + $side * $half}]
        getcell $cell child 0 0 parent $cx $oy
        foreach c $sd { lappend strips [list [expr {$cx + [lindex $c 0]}] [expr {$oy + [lindex $c 1]}] [expr {$oy + [lindex $c 2]}]] }
    }
    set strips [lsort -integer -index 0 -unique $strips]
    set term($name,s) [list [lindex $strips 0] [lindex $strips end]]
    set term($name,d) [lrange $strips 1 end-1]
    set diffusion($name) [list [expr {[lindex $strips 0 0] - 29}] [expr {$oy + $y0}] [expr {[lindex $strips end 0] + 29}] [expr {$oy + $y1}]]
}

proc stage {k} {
    global sx input_offset output_offset p_row_a n_top p_row_b track_a track_b
    set x $sx($k)
    if {$k <= 3} {
        set dir 1; set p_edge $p_row_a; set n_edge $n_top; set ppads bottom; set npads top; set track $track_a
    } else {
        set dir -1; set p_edge $p_row_b; set n_edge 0; set ppads top; set npads bottom; set track $track_b
    }
    place_pair xpi$k $x $p_edge $ppads
    place_pair xni$k $x $n_edge $npads

    # Input: the contact on the NMOS bar, where the track ends, and poly up the
    # input-side finger to the PMOS bar
    set zx [expr {$x - $dir * $input_offset}]
    set py [bridge xpi$k $ppads]
    if {$k == 1} {
        # Stage 1's NMOS bar and contact sit below the row, on r5's track, and its input
        # finger runs on up to the PMOS bar. A contact above would take r5 through the
        # NMOS row on metal3 and cost it about 0.3 fF.
        bridge xni$k bottom
        gate_contact $zx $track_b
        vline poly $zx $py $n_edge 15
        padded_via1 $zx $track_b
    } else {
        set ny [bridge xni$k $npads]
        gate_contact $zx $track
        vline poly $zx $py $ny 15
        padded_via1 $zx $track
    }

    # Output: metal1 from drain to drain through the channel, beside the input
    set ox [expr {$x + $dir * $output_offset}]
    set py [expr {$dir > 0 ? $p_edge + 40 : $p_edge - 40}]
    set ny [expr {$dir > 0 ? $n_edge - 40 : $n_edge + 40}]
    foreach y [list $py $ny] {
        rect m1 [expr {min($x, $ox) - 23}] [expr {$y - 26}] [expr {max($x, $ox) + 23}] [expr {$y + 26}]
    }
    vline m1 $ox $py $ny 14
    padded_via1 $ox $track
}

# A load beside its stage; returns its NMOS source contact
proc load {k name_p name_n row side} {
    global sx load_offset p_row_a n_top p_row_b track_a track_b term diffusion
    set x [expr {$row eq "upper" ? $sx($k) + $load_offset : $sx($k) - $load_offset}]
    if {$row eq "upper"} {
        set dir 1; set p_edge $p_row_a; set n_edge $n_top; set ppads bottom; set npads top; set track $track_a
    } else {
        set dir -1; set p_edge $p_row_b; set n_edge 0; set ppads top; set npads bottom; set track $track_b
    }
    place $name_p $x $p_edge $ppads $side "" {topc 0 botc 0}
    place $name_n $x $n_edge $npads $side "" {topc 0 botc 0}

    # Gate: poly straight across the channel, with one contact where the track ends
    set py [expr {$dir > 0 ? $p_edge - 20 : $p_edge + 20}]
    set ny [expr {$dir > 0 ? $n_edge + 20 : $n_edge - 20}]
    vline poly $x $py $ny 15
    gate_contact $x $track
    padded_via1 $x $track

    # Output: both drains onto a metal3 column through the channel
    lassign [lindex $term($name_p,d) 0] dx dy0 dy1
    set py [expr {$dir > 0 ? $dy0 + 40 : $dy1 - 40}]
    lassign [lindex $term($name_n,d) 0] dx ny0 ny1
    set ny [expr {($ny0 + $ny1) / 2}]
    padded_via1 $dx $py
    via2 $dx $py
    padded_via1 $dx $ny
    via2 $dx $ny
    vline m3 $dx $py $ny 30

    lassign [lindex $term($name_n,s) 0] tx sy0 sy1
    return [list $tx [expr {($sy0 + $sy1) / 2}]]
}

# Body tie in the NMOS row between an upper and a lower load (or under one), with the
# loads' sources on it and a metal4 column from it down to vss
proc load_tie {sources} {
    set xs [lmap s $sources {lindex $s 0}]
    set x [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0)}]
    tap n [expr {$x - 41}] 144 [expr {$x + 41}] 256
    foreach s $sources {
        lassign $s sx sy
        vline m1 $sx 200 $sy
    }
    hline m1 200 [expr {[tcl::mathfunc::min {*}$xs] - 26}] [expr {[tcl::mathfunc::max {*}$xs] + 26}] 56
    stack $x 200
    pin chf vss m4 $x 200
}

# Channel that ends at y_top, for rows built downward
proc channel_down {name y_top nets} {
    global track_pitch
    set base [expr {$y_top - 200 - ([llength $nets] - 1) * $track_pitch}]
    channel $name $base $nets
    return $base
}

# BELOW THE RING: source channel of the footers, which also carries the lower PMOS
# row's vdd and xmoff_r5's gate
set f_base [channel_down chf [expr {$p_row_b - 800 - 40}] {nb vss s1 s5 s2 s4 s3 en o1 vdd}]

# RING
foreach k {1 2 3 4 5} { stage $k }
# Loads in the same stretch of the NMOS row put their drains apart and their sources
# toward one shared body tie
set tie1 [load 1 xpd1 xnd1 upper left]
set tie2 [load 2 xpd2 xnd2 upper left]
set tie3 [load 3 xpd3 xnd3 lower left]
set tie4 [load 4 xpd4 xnd4 lower right]
set tie5 [load 5 xpb1 xnb1 lower right]
load_tie [list $tie1 $tie5]
load_tie [list $tie2 $tie4]
load_tie [list $tie3]

# Ring nodes, metal2 at minimum width from each drain column to the next gate column.
# Stage 3's load sits below, on r3's lower track.
hline m2 $track_a [expr {$sx(1) + $output_offset}] [expr {$sx(2) - $input_offset}] 14
hline m2 $track_a [expr {$sx(2) + $output_offset}] [expr {$sx(3) - $input_offset}] 14
hline m2 $track_b [expr {$sx(4) + $input_offset}] $r3_turn 14
hline m2 $track_b [expr {$sx(5) + $input_offset}] [expr {$sx(4) - $output_offset}] 14
hline m2 $track_b [expr {$sx(1) - $input_offset}] [expr {$sx(5) - $output_offset}] 14
# r3 leaves its drain column at the NMOS drain, clear of stage 3's gate via
set r3_top [expr {$n_top - 40}]
padded_via1 $r3_turn $r3_top
via2 $r3_turn $r3_top
via2 $r3_turn $track_b
vline m3 $r3_turn $r3_top $track_b 30

# xmoff_r5 parks r5 at vdd from the lower PMOS row. Its drain lies under stage 1's gate
# contact, so its metal1 runs straight into that contact. Placed apart with a via of its
# own, it added 0.26 fF to r5.
set off_x [expr {$sx(1) - $input_offset - 44}]
place xmoff_r5 $off_x [expr {$p_row_b - 84}] bottom right
lassign [lindex $term(xmoff_r5,d) 0] dx dy0 dy1
vline m1 $dx $track_b $dy0
padded_via1 $dx $track_b
lassign [lindex $term(xmoff_r5,s) 0] x y0 y1
padded_via1 $x [expr {($y0 + $y1) / 2}]
pin chf vdd m2 $x [expr {($y0 + $y1) / 2}]
lassign [lindex $term(xmoff_r5,g) 0] x y0 y1
pin chf en m1 $x [list $y0 $y1]

# o1 leaves the buffer's first stage on metal3, and a track of the footers' channel takes
# it left of the rows to the buffer's second stage
set o1_x [lindex $term(xpb1,d) 0 0]
vline m3 $o1_x [track_y chf o1] [expr {$p_row_b - 50}] 30
pin chf o1 m3 $o1_x

# Sources of the NMOS row: a metal1 bar over the fingers' far end, where the drain has no
# metal, then metal4 down to the footers. Stage 3's stack sits left, clear of r3's turn.
foreach k {1 2 3 4 5} {
    set y [expr {$k <= 3 ? 40 : $n_top - 40}]
    set xs [lmap c $term(xni$k,s) {lindex $c 0}]
    set stack_x [expr {$k == 3 ? $sx(3) - 100 : ($k <= 3 ? [lindex $xs end] + 12 : [lindex $xs 0])}]
    hline m1 $y [expr {min([lindex $xs 0], $stack_x) - 23}] [expr {max([lindex $xs end], $stack_x) + 23}] 23
    set stack_y [expr {$k <= 3 ? 150 : $n_top - 150}]
    vline m1 $stack_x $y $stack_y 26
    stack $stack_x $stack_y
    pin chf s$k m4 $stack_x $stack_y
}

# Sources of the PMOS rows: a metal2 bar, then metal3 (upper row) or metal4 (lower row)
# up to the headers' channel
set header_pins {}
foreach k {1 2 3 4 5} {
    set y [expr {$k <= 3 ? $p_row_a + 750 : $p_row_b - 750}]
    set xs [lmap c $term(xpi$k,s) {lindex $c 0}]
    foreach x $xs { padded_via1 $x $y }
    hline m2 $y [lindex $xs 0] [lindex $xs end] 32
    if {$k <= 3} {
        via2 [lindex $xs end] $y
        lappend header_pins [list p$k m3 [lindex $xs end] $y]
    } else {
        set stack_x [expr {$sx($k) + 160}]
        hline m2 $y [lindex $xs end] $stack_x 32
        hline m1 $y [lindex $xs end] $stack_x 32
        stack $stack_x $y
        lappend header_pins [list p$k m4 $stack_x $y]
    }
}

# Loads' PMOS sources and body ties of the PMOS rows, to the vdd tracks above and below
foreach name {xpd1 xpd2} {
    lassign [lindex $term($name,s) 0] x y0 y1
    lappend header_pins [list vdd m1 $x [list $y0 $y1]]
}
foreach name {xpd3 xpd4 xpb1} {
    lassign [lindex $term($name,s) 0] x y0 y1
    pin chf vdd m1 $x [list $y0 $y1]
}
set b_bottom [expr {$p_row_b - 800}]
foreach x [list -400 [expr {$p / 2 + 125}] [expr {3 * $p / 2 + 125}] [expr {2 * $p + 350}]] {
    tap p [expr {$x - 41}] $p_row_a [expr {$x + 41}] [expr {$p_row_a + 800}]
    lappend header_pins [list vdd m1 $x [list [expr {$p_row_a + 400}] [expr {$p_row_a + 800}]]]
}
foreach x [list -400 [expr {$p - 125}] [expr {2 * $p + 125}]] {
    tap p [expr {$x - 41}] $b_bottom [expr {$x + 41}] $p_row_b
    pin chf vdd m1 $x [list $b_bottom [expr {$b_bottom + 400}]]
}

# FOOTERS
# Footers and their diode in one row with a dummy at each end; xmoff_nb clamps nb
set footer_size {nfet 2 0.5 1}
set f_top [expr {$f_base - 40}]
set f_bottom [expr {$f_top - 400}]
lassign [row [list [list dummy_f1 $footer_size] xnf1 xnf5 xnf2 xmnd xnf4 xnf3 [list dummy_f2 $footer_size] xmoff_nb] 150 $f_bottom bottom] footers f_right
foreach name $footers { pins_of $name chf sd }
set fg_base [channel_down chfg [expr {$f_bottom - 60}] {vss nbleed nb}]
foreach name $footers { pins_of $name chfg gate }
set taps {}
set tap_y [expr {$fg_base - 60}]
tap n -50 [expr {$tap_y - 41}] [expr {$f_right + 40}] [expr {$tap_y + 41}]
lappend taps [list vss $tap_y [expr {$f_right + 40}]]

# V-TO-I, ITS SWITCHES AND THE BUFFER'S NMOS
set m_top [expr {$tap_y - 141}]
set m_base [channel_down chm $m_top {vss o2 clk ndeg nbleed nsrc ni}]
set m_bottom [expr {$m_base - 40 - 800}]
lassign [row {xnb2 xnb3 xmi xmen_deg xmen_bleed} 300 $m_bottom bottom] misc_n m_right
foreach name $misc_n { pins_of $name chm sd }
set mg_base [channel_down chmg [expr {$m_bottom - 60}] {o1 o2 vctrl en}]
foreach name $misc_n { pins_of $name chmg gate }
set tap_y [expr {$mg_base - 60}]
tap n 100 [expr {$tap_y - 41}] [expr {$m_right + 40}] [expr {$tap_y + 41}]
lappend taps [list vss $tap_y [expr {$m_right + 40}]]

# BUFFER'S PMOS
set mp_top [expr {$tap_y - 141}]
set mp_base [channel_down chp $mp_top {vdd clk o2}]
set mp_bottom [expr {$mp_base - 40 - 800}]
lassign [row {xpb2 xpb3} 300 $mp_bottom bottom] misc_p mp_right
foreach name $misc_p { pins_of $name chp sd }
set pg_base [channel_down chpg [expr {$mp_bottom - 60}] {o1 o2}]
foreach name $misc_p { pins_of $name chpg gate }
set tap_y [expr {$pg_base - 60}]
tap p 100 [expr {$tap_y - 41}] [expr {$mp_right + 40}] [expr {$tap_y + 41}]
lappend taps [list vdd $tap_y [expr {$mp_right + 40}]]
set p_well_bottom [expr {$tap_y - 120}]

# HEADERS
# The five headers with the V-to-I's diode and xmpn in one row, dummies at both ends;
# xmoff_ni pulls ni to vdd beside them
set header_size {plvt 4 0.5 1}
set h_base [expr {$p_row_a + 800 + 100}]
set h_top [channel chh $h_base {vdd p1 p2 p3 p4 p5 nb ni}]
foreach item $header_pins {
    lassign $item net kind x y
    pin chh $net $kind $x $y
}
set h_edge [expr {$h_top + 40 + 800}]
lassign [row [list [list dummy_h1 $header_size] xph1 xph5 xph2 xmpd xph4 xph3 xmpn [list dummy_h2 $header_size] xmoff_ni] -200 $h_edge top] headers h_right
foreach name $headers { pins_of $name chh sd }
set hg_top [channel chhg [expr {$h_edge + 60}] {ni en vdd}]
foreach name $headers { pins_of $name chhg gate }
set tap_y [expr {$hg_top + 60}]
tap p -400 [expr {$tap_y - 41}] [expr {$h_right + 40}] [expr {$tap_y + 41}]
lappend taps [list vdd $tap_y [expr {$h_right + 40}]]
set n_well_top [expr {$tap_y + 120}]

# Metal4 and metal3 columns from the header channel down to the PMOS source bars
foreach k {1 2 3 4 5} {
    foreach item $header_pins {
        lassign $item net kind x y
        if {$net ne "p$k"} continue
        if {$kind eq "m3"} {
            vline m3 $x $y [track_y chh $net] 30
        } else {
            vline m4 $x $y [track_y chh $net] 30
        }
    }
}
# and metal4 from the NMOS row's source bars down to the footers' channel
foreach item [dict get $channels chf pins] {
    lassign $item net kind x y
    if {$kind eq "m4"} { vline m4 $x $y [track_y chf $net] 30 }
}

# RESISTORS
# Each resistor sits between dummy segments of the same generator, inside the
# generator's guard ring. The bleed resistor's segments run in series by metal1
# jumpers at alternate ends.
proc resistor {name w l segments x top} {
    global device_cells
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    lassign [generate "res $w $l $segments" $generator w $w l $l nx [expr {$segments + 2}] snake 0 guard 1] cell sd pads span contacts ring
    set y [expr {$top - [tcl::mathfunc::max {*}[lmap r $ring {lindex $r 3}]] - 40}]
    getcell $cell child 0 0 parent $x $y

    # Metal1 over the guard ring's two long sides, which carries vss
    set sides {}
    foreach r $ring {
        lassign $r x0 y0 x1 y1
        if {$y1 - $y0 < $x1 - $x0} continue
        rect mcon [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
        rect m1 [expr {$x + $x0 - 6}] [expr {$y + $y0 - 12}] [expr {$x + $x1 + 6}] [expr {$y + $y1 + 12}]
        lappend sides [expr {$x + ($x0 + $x1) / 2}]
    }
    set ends {}
    foreach c $contacts {
        lassign $c x0 y0 x1 y1
        lappend ends [list [expr {$x + ($x0 + $x1) / 2}] [expr {$y + ($y0 + $y1) / 2}] [expr {$y + $y0}] [expr {$y + $y1}]]
    }
    set ends [lsort -integer -index 0 [lsort -integer -index 1 $ends]]
    set result {}
    for {set i 0} {$i < [llength $ends]} {incr i 2} {
        lappend result [list [lindex $ends $i] [lindex $ends [expr {$i + 1}]]]
    }

    # Both ends of each dummy segment to the guard ring beside it
    set sides [lsort -integer $sides]
    foreach dummy [list [lindex $result 0] [lindex $result end]] side [list [lindex $sides 0] [lindex $sides end]] {
        foreach end $dummy {
            lassign $end ex ey
            hline m1 $ey $side $ex 30
        }
    }
    return [list $cell $result [lindex $sides 0] $y]
}

# TRACKS
# Every pin reaches its track, and every track runs from its leftmost to its rightmost pin
set column_nets {vss vdd nb ni en vctrl clk nbleed ndeg nsrc}
set local_column(o1) -100
set local_column(o2) 150
set right 0
foreach name [array names diffusion] {
    set right [expr {max($right, [lindex $diffusion($name) 2])}]
}
set right [expr {max($right, 2 * $p + 650)}]
set column_x0 [expr {$right + 600}]
set index 0
foreach net $column_nets {
    set column($net) [expr {$column_x0 + $index * $column_pitch}]
    set points($net) {}
    incr index
}
foreach net {o1 o2} { set points($net) {} }

dict for {name info} $channels {
    set spans {}
    set contacts {}
    foreach item [dict get $info pins] {
        lassign $item net kind x y
        set ty [dict get $info tracks $net]
        switch $kind {
            m1 {
                lassign $y y0 y1
                set yc [expr {($y0 + $y1) / 2}]
                vline m1 $x $yc $ty
                padded_via1 $x $ty
            }
            m2 { vline m2 $x $y $ty }
            m3 { via2 $x $ty }
            m4 {
                via2 $x $ty
                via3 $x $ty
                rect m3 [expr {$x - 42}] [expr {$ty - 60}] [expr {$x + 42}] [expr {$ty + 60}]
                rect m4 [expr {$x - 40}] [expr {$ty - 60}] [expr {$x + 40}] [expr {$ty + 60}]
            }
        }
        dict lappend spans $net $x
        if {$kind eq "m1"} { dict lappend contacts $net $x }
    }
    # Contacts closer than a via pitch share one metal1 pad, so no gap under 0.14 um is left
    dict for {net xs} $contacts {
        set ty [dict get $info tracks $net]
        set xs [lsort -integer $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 150} { rect m1 $a [expr {$ty - 32}] $b [expr {$ty + 32}] }
        }
    }
    dict for {net xs} $spans {
        set ty [dict get $info tracks $net]
        if {[info exists column($net)]} {
            lappend xs $column($net)
            via2 $column($net) $ty
            lappend points($net) $ty
        } elseif {[info exists local_column($net)]} {
            lappend xs $local_column($net)
            via2 $local_column($net) $ty
            lappend points($net) $ty
        }
        set xs [lsort -integer $xs]
        rect m2 [expr {[lindex $xs 0] - 46}] [expr {$ty - 38}] [expr {[lindex $xs end] + 46}] [expr {$ty + 38}]
    }
}

foreach item $taps {
    lassign $item net ty x1
    set vx [expr {$column($net) - 100}]
    rect m1 [expr {$x1 - 40}] [expr {$ty - 23}] [expr {$vx + 40}] [expr {$ty + 23}]
    rect m1 [expr {$vx - 40}] [expr {$ty - 26}] [expr {$vx + 40}] [expr {$ty + 26}]
    padded_via1 $vx $ty
    rect m2 [expr {$vx - 40}] [expr {$ty - 26}] [expr {$column($net) + 40}] [expr {$ty + 26}]
    via2 $column($net) $ty
    lappend points($net) $ty
}

# RESISTORS PLACED
set res_x [expr {$column_x0 + [llength $column_nets] * $column_pitch + 800}]
lassign $resistor_size(xrdeg) w l
lassign [resistor xrdeg $w $l 1 $res_x $n_well_top] deg_cell deg_segments deg_ring deg_y
lassign $resistor_size(xrbleed) w l
set bleed_x [expr {$res_x + 1200}]
lassign [resistor xrbleed $w [format %.3f [expr {$l / double($bleed_segments)}]] $bleed_segments $bleed_x $n_well_top] bleed_cell bleed_segments_drawn bleed_ring bleed_y

proc to_column {net x y} {
    global column points
    stack $x $y
    hline m4 $y $x $column($net) 30
    via3 $column($net) $y
    lappend points($net) $y
}

lassign [lindex $deg_segments 1] bottom top
to_column nsrc [lindex $top 0] [expr {[lindex $top 1] + 120}]
to_column ndeg [lindex $bottom 0] [lindex $bottom 1]

set chain [lrange $bleed_segments_drawn 1 end-1]
for {set i 0} {$i < [llength $chain] - 1} {incr i} {
    set end [expr {$i % 2 ? 1 : 0}]
    set a [lindex $chain $i $end]
    set b [lindex $chain [expr {$i + 1}] $end]
    rect m1 [expr {[lindex $a 0] - 30}] [expr {[lindex $a 1] - 30}] [expr {[lindex $b 0] + 30}] [expr {[lindex $a 1] + 30}]
}
set first [lindex $chain 0 1]
set last [lindex $chain end [expr {[llength $chain] % 2 ? 0 : 1}]]
to_column ni [lindex $first 0] [expr {[lindex $first 1] - 120}]
to_column nbleed [lindex $last 0] [lindex $last 1]

# Guard rings to vss
to_column vss $deg_ring [expr {$deg_y + 400}]
to_column vss $bleed_ring [expr {$bleed_y + 400}]

# COLUMNS
foreach net [concat $column_nets o1 o2] {
    set x [expr {[info exists column($net)] ? $column($net) : $local_column($net)}]
    set ys [lsort -integer $points($net)]
    set y0 [expr {[lindex $ys 0] - 60}]
    set y1 [expr {max([lindex $ys end] + 60, $y0 + 400)}]
    if {[info exists column($net)]} { set y1 [expr {$y1 + 240}] }
    rect m3 [expr {$x - 38}] $y0 [expr {$x + 38}] $y1
    set label_y($net) [expr {$y1 - 100}]
}

# WELLS
set well_left -600
set well_right [expr {$right + 200}]
rect nwell $well_left [expr {$p_row_a - 100}] $well_right $n_well_top
rect nwell $well_left [expr {$b_bottom - 100}] $well_right [expr {$p_row_b + 100}]
rect nwell 0 $p_well_bottom [expr {$mp_right + 200}] [expr {$mp_base + 60}]

# PORTS
label_columns $ports

# SAVE
save_block vco
