# Layout of dcc_core (duty-adjust buffer and converter) from the kit's device generators

# start from an empty folder: load would read an earlier dcc_core.mag
set out build/layout
file delete -force $out
file mkdir $out
cd $out
load dcc_core
units microns
drc off
snap internal

# sizes in um
set track_pitch 0.48
set track_width 0.32
set channel_margin 0.6
set riser_pitch 1.0
set row_gap 0.45
set resistor_gap 1.0
set ring_margin 1.2

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# shapes of a generated cell, in um, read back from its .mag file
proc shapes_of {def} {
    global shapes_cache
    if {[info exists shapes_cache($def)]} {
        return $shapes_cache($def)
    }
    writeall force $def
    set channel [open $def.mag r]
    set layer {}
    set shapes [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]
        }
    }
    close $channel
    set shapes_cache($def) $shapes
    return $shapes
}

proc extent {shapes} {
    set box {Inf Inf -Inf -Inf}
    dict for {layer list} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            lassign $box a b c d
            lassign $r x1 y1 x2 y2
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $box
}

proc centres_x {list} {
    lsort -real -index 0 [lmap r $list {list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] {*}$r}]
}

# Place one generated device with its lower left corner at (x, 0) and return
# its terminals relative to that corner: {net x y side}, where side "up" goes
# to the channel above the row and "down" to the one below.
proc generate {name device params x} {
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::$device $name {*}$params
    set shapes [shapes_of [instance list celldef $name]]
    lassign [extent $shapes] cx1 cy1 cx2 cy2
    select clear
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    return [list [expr {$bx1 - $cx1}] [expr {$by1 - $cy1}] [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $shapes]
}

# MOS: one gate net a finger, one net a source or drain strip, left to right
proc mos {name device w l gates strips} {
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        error "$name: $nf fingers need [expr {$nf + 1}] strip nets"
    }
    return [list kind mos name $name device $device gates $gates strips $strips \
        params [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
}

# poly resistors of one length side by side: head nets (top) and foot nets (bottom)
proc resistors {name device l heads feet} {
    return [list kind res name $name device $device heads $heads feet $feet \
        params [list l $l nx [llength $heads] guard 0]]
}

proc terminals_of {item dx dy shapes} {
    set result {}
    if {[dict get $item kind] eq "mos"} {
        set contacts {}
        foreach layer {ndiffc pdiffc} {
            if {[dict exists $shapes $layer]} {
                set contacts [centres_x [dict get $shapes $layer]]
            }
        }
        set gates [centres_x [dict get $shapes polycont]]
        foreach strip $contacts net [dict get $item strips] {
            lassign $strip x x1 y1 x2 y2
            lappend result [list $net [expr {$x + $dx}] [expr {$y1 + $dy}] down]
        }
        # a short gate may get its contact at the bottom whatever topc and botc say
        foreach gate $gates net [dict get $item gates] {
            lassign $gate x x1 y1 x2 y2
            lappend result [list $net [expr {$x + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}] [expr {$y1 > 0 ? "up" : "down"}]]
        }
        if {[llength $contacts] != [llength [dict get $item strips]] || [llength $gates] != [llength [dict get $item gates]]} {
            error "[dict get $item name]: generated cell has [llength $contacts] strips and [llength $gates] gate contacts"
        }
    } else {
        set heads {}
        set feet {}
        foreach contact [centres_x [dict get $shapes xpolycontact]] {
            lassign $contact x x1 y1 x2 y2
            if {$y1 > 0} {
                lappend heads [list [expr {$x + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
            } else {
                lappend feet [list [expr {$x + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
            }
        }
        foreach head $heads net [dict get $item heads] {
            lappend result [list $net {*}$head up]
        }
        foreach foot $feet net [dict get $item feet] {
            lappend result [list $net {*}$foot down]
        }
    }
    return $result
}

# repeat a list n times
proc times {n list} {
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result {*}$list
    }
    return $result
}

# ---------------------------------------------------------------------------
# Devices. Sizes follow cells/dcc_buf.spice and cells/dcc_conv.spice; a size or
# a count changes here only.

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set rpo sky130_fd_pr__res_high_po_0p69
set rpo_narrow sky130_fd_pr__res_high_po_0p35
set rpo_wide sky130_fd_pr__res_high_po_1p41

# Tail mirrors on ns1, 5 um fingers: each drain strip in the middle serves two
# fingers, and the one-finger replica tails sit at the ends in place of dummies.
set tail_w 5
set tail_drains {t2 t1a t1b t2 rt t2 t1b t1a t2}
set tail_ends {bt mt}
proc tail_strips {drains ends} {
    lassign $ends left right
    set strips [list $left vss]
    foreach drain $drains {
        lappend strips $drain vss
    }
    lappend strips $right
    return $strips
}
proc tail_gates {drains} {
    return [times [expr {2 * [llength $drains] + 2}] ns1]
}

# stage-1 pair, stage-2 pair and converter pair: one finger a unit, ABBA between dummies
set pair1_w 4
set pair2_w 3
set conv_pair_w 2.5

# phase loads A (vctl) and B (vfix): two-finger units ABBA between dummies
set load_w 8.5
set load_l 0.5

# resistors of 9.5 um as two 4.75 um segments in series
set segment 4.75

# input common mode for the replicas: 50 um as twelve segments a side
set cm_segment [expr {50.0 / 12}]

# series chain of resistor segments from one net to another, as head and foot lists
proc chain {from to count prefix} {
    set heads {}
    set feet {}
    set node $from
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$i == $count - 1 ? $to : "${prefix}_$i"}]
        if {$i % 2 == 0} {
            lappend heads $node
            lappend feet $next
        } else {
            lappend feet $node
            lappend heads $next
        }
        set node $next
    }
    return [list $heads $feet]
}

proc chains {args} {
    set heads {}
    set feet {}
    foreach spec $args {
        lassign [chain {*}$spec] h f
        lappend heads {*}$h
        lappend feet {*}$f
    }
    return [list $heads $feet]
}

# ---------------------------------------------------------------------------
# Buffer block: tails, resistors and the buffer's devices in five rows, right
# aligned, so that stage 2 ends at the side that faces the converter

set buffer_rows {}

# row 0: tail mirrors, stage-2 tail units under the stage-2 pair
lappend buffer_rows [list \
    [mos ota_tail $nfet 2 0.5 nb {vss ot}] \
    [mos centre_tail $nfet 2 0.5 nb {vss tc}] \
    [mos tail_mirror $nfet $tail_w 1 [tail_gates $tail_drains] [tail_strips $tail_drains $tail_ends]]]

# row 1: divider, loop capacitor of the swing replica, replica input common mode
lassign [chains {vdd set 4 top} {set dm 4 middle} {dm vss 4 bottom}] divider_heads divider_feet
lassign [chains {inp cm 12 cm_p} {inn cm 12 cm_n}] cm_heads cm_feet
lappend buffer_rows [list \
    [resistors divider_top $rpo_narrow 7 [lrange $divider_heads 0 3] [lrange $divider_feet 0 3]] \
    [resistors divider_middle $rpo_narrow 8 [lrange $divider_heads 4 7] [lrange $divider_feet 4 7]] \
    [resistors divider_bottom $rpo_narrow 8.25 [lrange $divider_heads 8 11] [lrange $divider_feet 8 11]] \
    [mos loop_cap $nfet 10 5 {ns1 ns1} {vss vss vss}] \
    [resistors input_cm $rpo_narrow $cm_segment $cm_heads $cm_feet]]

# row 2: loop capacitor of the centring loop, links, degeneration, stage-1 loads
# between the replicas, stage-2 loads
# The two stage-1 loads take four places (ABBA) right of the middle, under the
# stage-1 pair; the replicas lie outside them.
lassign [chains {vdd rm1 2 rm1a} {rm1 mtop 2 rm2a} {mtop rm3 2 rm3a} {rm3 mid 2 rm4a}] far_heads far_feet
lassign [chains {vdd rb1 2 rb1a} {rb1 rb2 2 rb2a} {vdd rm 2 rr1} {vdd s1p 2 load_p}] left_heads left_feet
lassign [chains {vdd s1n 2 load_n}] middle_heads middle_feet
lassign [chains {rm rep 2 rr2} {rb2 rb3 2 rb3a} {rb3 bfix 2 rb4a}] right_heads right_feet
set stage1_heads [list {*}$far_heads {*}[lrange $left_heads 0 5] [lindex $left_heads 6] \
    {*}$middle_heads [lindex $left_heads 7] {*}$right_heads]
set stage1_feet [list {*}$far_feet {*}[lrange $left_feet 0 5] [lindex $left_feet 6] \
    {*}$middle_feet [lindex $left_feet 7] {*}$right_feet]
lappend buffer_rows [list \
    [mos centre_cap $nlvt 10 5 {vfix vfix} {vss vss vss}] \
    [resistors links $rpo_wide 1.41 {ns1 vfix} {ns1_ota vfix_ota}] \
    [resistors degeneration $rpo 5 {t1a t1b} {degeneration degeneration}] \
    [resistors stage1_loads $rpo $segment $stage1_heads $stage1_feet] \
    [resistors stage2_loads $rpo 4.2 {bp bn} {vdd vdd}]]

# row 3: replica OTA pair, replica inputs, centring pair, stage-1 pair, stage-2 pair
# Fingers of 0.15 um with different gates are separate cells: the generator joins
# the gate heads of a multi-finger device when they are too close for two.
lappend buffer_rows [list \
    [mos ota_pair $nlvt 2 0.5 {rep set} {ob ot ns1_ota}] \
    [mos swing_input $nlvt 4 0.15 cm {rt rep}] \
    [mos bfix_input $nlvt 2 0.15 cm {bt bfix}] \
    [mos mid_input $nlvt 2 0.15 cm {mid mt}] \
    [mos centre_pair $nfet 5 1 {bfix mid} {oc tc vfix_ota}] \
    [mos pair1_dummy_l $nlvt $pair1_w 0.15 vss {vss vss}] \
    [mos pair1_a1 $nlvt $pair1_w 0.15 inp {t1a s1n}] \
    [mos pair1_b1 $nlvt $pair1_w 0.15 inn {t1b s1p}] \
    [mos pair1_b2 $nlvt $pair1_w 0.15 inn {s1p t1b}] \
    [mos pair1_a2 $nlvt $pair1_w 0.15 inp {s1n t1a}] \
    [mos pair1_dummy_r $nlvt $pair1_w 0.15 vss {vss vss}] \
    [mos pair2_dummy_l $nlvt $pair2_w 0.15 vss {vss vss}] \
    [mos pair2_a1 $nlvt $pair2_w 0.15 s1p {t2 bn}] \
    [mos pair2_b1 $nlvt $pair2_w 0.15 s1n {t2 bp}] \
    [mos pair2_b2 $nlvt $pair2_w 0.15 s1n {bp t2}] \
    [mos pair2_a2 $nlvt $pair2_w 0.15 s1p {bn t2}] \
    [mos pair2_dummy_r $nlvt $pair2_w 0.15 vss {vss vss}]]

# row 4: OTA mirrors, replica loads, phase loads over the two pairs
lappend buffer_rows [list \
    [mos ota_mirror $plvt 2 1 {ob ob} {ob vdd ns1_ota}] \
    [mos centre_mirror $plvt 4 1 {oc oc oc oc} {vdd oc vdd vfix_ota vdd}] \
    [mos replica_loads $plvt $load_w $load_l {vdd vss vss vfix} {vdd vdd mtop vdd bfix}] \
    [mos phase_loads $plvt $load_w $load_l \
        [list vdd vctl vctl vfix vfix vfix vfix vctl vctl vdd] \
        {vdd vdd s1p vdd s1n vdd s1n vdd s1p vdd vdd}]]

# ---------------------------------------------------------------------------
# Converter block: its own short rows beside the buffer, so that x, y, p and
# p_bar stay inside a few microns

set converter_rows {}

# row 0: tail
lappend converter_rows [list \
    [mos conv_tail $nfet 5 0.5 [times 10 nb] [list vss {*}[times 5 {tail vss}]]]]

# row 1: input pair next to the buffer, then the NMOS of both branches
lappend converter_rows [list \
    [mos conv_dummy_l $nlvt $conv_pair_w 0.15 vss {vss vss}] \
    [mos conv_a1 $nlvt $conv_pair_w 0.15 bp {tail x}] \
    [mos conv_b1 $nlvt $conv_pair_w 0.15 bn {tail y}] \
    [mos conv_b2 $nlvt $conv_pair_w 0.15 bn {y tail}] \
    [mos conv_a2 $nlvt $conv_pair_w 0.15 bp {x tail}] \
    [mos conv_dummy_r $nlvt $conv_pair_w 0.15 vss {vss vss}] \
    [mos ndiode_x_1 $nfet 2 0.15 mirror_x {mirror_x vss}] \
    [mos ndiode_x_2 $nfet 2 0.15 mirror_x {vss mirror_x}] \
    [mos ndiode_y_1 $nfet 2 0.15 mirror_y {mirror_y vss}] \
    [mos ndiode_y_2 $nfet 2 0.15 mirror_y {vss mirror_y}] \
    [mos down_p_1 $nfet 2.8 0.15 mirror_x {p vss}] \
    [mos down_p_2 $nfet 2.8 0.15 mirror_x {vss p}] \
    [mos down_pbar_1 $nfet 2.8 0.15 mirror_y {p_bar vss}] \
    [mos down_pbar_2 $nfet 2.8 0.15 mirror_y {vss p_bar}] \
    [mos latch_pn $nfet 1 0.15 p_bar {p vss}] \
    [mos latch_bn $nfet 1 0.15 p {vss p_bar}] \
    [mos op_n $nfet 1.8 0.15 p {op vss}] \
    [mos on_n $nfet 1.8 0.15 p_bar {vss on}]]

# row 2: PMOS, one finger a cell
lappend converter_rows [list \
    [mos diode_x_1 $pfet 2.85 0.15 x {vdd x}] \
    [mos diode_x_2 $pfet 2.85 0.15 x {x vdd}] \
    [mos diode_y_1 $pfet 2.85 0.15 y {vdd y}] \
    [mos diode_y_2 $pfet 2.85 0.15 y {y vdd}] \
    [mos cross_x $pfet 1 0.15 y {x vdd}] \
    [mos cross_y $pfet 1 0.15 x {vdd y}] \
    [mos feed_x_1 $pfet 3.9 0.15 x {vdd mirror_x}] \
    [mos feed_x_2 $pfet 3.9 0.15 x {mirror_x vdd}] \
    [mos feed_x_3 $pfet 3.9 0.15 x {vdd mirror_x}] \
    [mos feed_y_1 $pfet 3.9 0.15 y {mirror_y vdd}] \
    [mos feed_y_2 $pfet 3.9 0.15 y {vdd mirror_y}] \
    [mos feed_y_3 $pfet 3.9 0.15 y {mirror_y vdd}] \
    [mos up_p_1 $pfet 4.1 0.15 y {vdd p}] \
    [mos up_p_2 $pfet 4.1 0.15 y {p vdd}] \
    [mos up_p_3 $pfet 4.1 0.15 y {vdd p}] \
    [mos up_pbar_1 $pfet 4.1 0.15 x {p_bar vdd}] \
    [mos up_pbar_2 $pfet 4.1 0.15 x {vdd p_bar}] \
    [mos up_pbar_3 $pfet 4.1 0.15 x {p_bar vdd}] \
    [mos latch_pp $pfet 1.6 0.15 p_bar {p vdd}] \
    [mos latch_bp $pfet 1.6 0.15 p {vdd p_bar}] \
    [mos op_p $pfet 3.3 0.15 p {op vdd}] \
    [mos on_p $pfet 3.3 0.15 p_bar {vdd on}]]

# Each block: its rows, the row whose channel below holds the ring edge, the
# channels with a tap line, the alignment of its rows, a shift of each row
# away from that side, and the channel where each shared net meets the gap.
set blocks [list \
    buffer [dict create rows $buffer_rows ring_row 4 tap_channels {1 2 3} align right \
        pads {0 0 0 0 2.7} gap {bp {3 up} bn {3 up} nb {1 up} vdd {5 up} vss {0 down}}] \
    converter [dict create rows $converter_rows ring_row 2 tap_channels {1} align left \
        pads {0 0 0} gap {bp {2 up} bn {2 up} nb {1 up} vdd {3 up} vss {0 down}}]]

# nets that cross the gap between the blocks, one metal3 lane a side each
set shared {bp nb bn vss vdd}
set lane_pitch 0.8

set ports {vdd vss inp inn vctl vfix nb op on}
set probes {
    t1a xbuf_t1a t2 xbuf_t2 ot xbuf_ot s1p xbuf_s1p s1n xbuf_s1n ns1 xbuf_ns1
    ns1_ota xbuf_ns1_ota vfix_ota xbuf_vfix_ota tc xbuf_tc bfix xbuf_bfix mid xbuf_mid cm xbuf_cm
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Complementary nets never take neighbouring tracks where their spans overlap:
# their coupling counts twice, and side by side it made up about a third of the
# wiring of x and of p.
set partners {x y y x p p_bar p_bar p mirror_x mirror_y mirror_y mirror_x op on on op
    s1p s1n s1n s1p bp bn bn bp}

proc beside_partner {net x1 x2 index packed} {
    global partners
    if {![dict exists $partners $net]} {
        return 0
    }
    set partner [dict get $partners $net]
    foreach track $packed {
        lassign $track other a b other_index
        if {$other eq $partner && abs($other_index - $index) <= 1 && $a < $x2 && $b > $x1} {
            return 1
        }
    }
    return 0
}

proc track_count {channel side} {
    global tracks
    if {[dict exists $tracks [list $channel $side]]} {
        return [lindex [dict get $tracks [list $channel $side]] 0]
    }
    return 0
}

proc track_y {channel side index} {
    global channel_y track_pitch
    lassign [lindex $channel_y $channel] up_base down_base
    if {$side eq "up"} {
        return [expr {$up_base + $index * $track_pitch}]
    }
    set down [track_count $channel down]
    return [expr {$down_base + ($down - 1 - $index) * $track_pitch}]
}

proc land {key net x} {
    global landing
    set nets {}
    if {[dict exists $landing $key]} {
        set nets [dict get $landing $key]
    }
    dict lappend nets $net $x
    dict set landing $key $nets
}

# li only: an mcon line stacked on the tap contacts breaks the licon rules
proc ring {left bottom right top contact diffusion} {
    box ${left}um ${bottom}um ${right}um ${top}um
    # the kit's procedure reads box sizes as internal units
    units internal
    sky130::guard_ring_draw $contact $diffusion
    units microns
}

# a tap line across the p+ ring, for latch-up distance
proc tap_line {left right y} {
    box ${left}um [expr {$y - 0.085}]um ${right}um [expr {$y + 0.085}]um
    paint li
    box [expr {$left + 0.3}]um [expr {$y - 0.085}]um [expr {$right - 0.3}]um [expr {$y + 0.085}]um
    paint psc
    box ${left}um [expr {$y - 0.085}]um ${right}um [expr {$y + 0.085}]um
    paint psd
}

# li tab from a ring side out to a via stack on the supply track
proc ring_tap {x outside y} {
    set x_out [expr {$x + $outside}]
    rect li [expr {min($x, $x_out) - 0.085}] [expr {$y - 0.17}] [expr {max($x, $x_out) + 0.175}] [expr {$y + 0.17}]
    rect viali [expr {$x_out - 0.085}] [expr {$y - 0.085}] [expr {$x_out + 0.085}] [expr {$y + 0.085}]
    via1_at $x_out $y
}

set lane_ends [dict create]
set extent_left Inf
set extent_right -Inf
set extent_bottom Inf
set extent_top -Inf
set x0 0.0

foreach {block setup} $blocks {
    set rows [dict get $setup rows]
    set ring_row [dict get $setup ring_row]
    set row_count [llength $rows]

    # -----------------------------------------------------------------------
    # Placement along x, all rows at y = 0 for now

    set placed {}
    for {set r 0} {$r < $row_count} {incr r} {
        set x 0.0
        set height 0.0
        set terminals {}
        set previous {}
        foreach item [lindex $rows $r] {
            # poly resistors keep 0.48 um from diffusion
            if {$previous ne {} && "res" in [list $previous [dict get $item kind]] && $previous ne [dict get $item kind]} {
                set x [expr {$x + $resistor_gap - $row_gap}]
            }
            set previous [dict get $item kind]
            lassign [generate [dict get $item name] [dict get $item device] [dict get $item params] $x] dx dy width item_height shapes
            lappend terminals {*}[terminals_of $item $dx $dy $shapes]
            set height [expr {max($height, $item_height)}]
            set x [expr {$x + $width + $row_gap}]
        }
        set width [expr {$x - $row_gap}]
        lappend placed [dict create items [lindex $rows $r] width $width height $height terminals $terminals]
    }

    # align the rows on each other, from the block's left edge x0
    set pads [dict get $setup pads]
    set widest 0.0
    for {set r 0} {$r < $row_count} {incr r} {
        set widest [expr {max($widest, [dict get [lindex $placed $r] width] + [lindex $pads $r])}]
    }
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $placed $r]
        switch [dict get $setup align] {
            left {set offset [lindex $pads $r]}
            right {set offset [expr {$widest - [dict get $row width] - [lindex $pads $r]}]}
            default {set offset [expr {($widest - [dict get $row width]) / 2.0}]}
        }
        set shift [expr {round(($x0 + $offset) / 0.005) * 0.005}]
        foreach item [dict get $row items] {
            select clear
            select cell [dict get $item name]
            move e ${shift}um
        }
        set moved {}
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x y side
            lappend moved [list $net [expr {$x + $shift}] $y $side]
        }
        dict set row terminals $moved
        lset placed $r $row
    }
    set ring_left [expr {$x0 - $ring_margin}]
    set ring_right [expr {$x0 + $widest + $ring_margin}]

    # -----------------------------------------------------------------------
    # Channels: channel c lies under row c; side "up" of row r lands in channel r + 1
    #
    # Every gate contact and resistor head is wired straight up, and every source,
    # drain and resistor foot straight down, on metal1 to a metal2 track of its net.
    # In a channel the tracks that serve the row below lie under those that serve the
    # row above, so the metal1 stubs from the two sides never meet. The tracks of one
    # net in different channels are joined by a metal3 riser.

    # {channel side} -> {net -> list of x}
    set landing [dict create]
    for {set r 0} {$r < $row_count} {incr r} {
        foreach terminal [dict get [lindex $placed $r] terminals] {
            lassign $terminal net x y side
            set channel [expr {$side eq "up" ? $r + 1 : $r}]
            land [list $channel $side] $net $x
        }
    }

    # each ring ties to its supply where the supply's track crosses the ring's sides
    foreach side_x [list [expr {$ring_left - 0.7}] [expr {$ring_right + 0.7}]] {
        land [list 0 down] vss $side_x
        land [list $row_count up] vdd $side_x
    }

    # The shared nets run out into the gap: the buffer's to lanes right of its
    # ring, the converter's to lanes left of its ring.
    set lanes [dict create]
    set i 0
    foreach net $shared {
        if {$block eq "buffer"} {
            set lane_x [expr {$ring_right + 1.5 + $i * $lane_pitch}]
        } else {
            set lane_x [expr {$ring_left - 1.5 - ([llength $shared] - 1 - $i) * $lane_pitch}]
        }
        set lane_x [expr {round($lane_x / 0.005) * 0.005}]
        set key [dict get $setup gap $net]
        if {![dict exists $landing $key] || ![dict exists [dict get $landing $key] $net]} {
            error "$block: $net has no track in channel $key"
        }
        land $key $net $lane_x
        dict set lanes $net [list $lane_x $key]
        incr i
    }
    if {$block eq "buffer"} {
        set gap_right [expr {$ring_right + 1.5 + (2 * [llength $shared] - 1) * $lane_pitch + 1.0}]
    }

    # risers: a net with tracks in more than one channel or side
    set net_places [dict create]
    dict for {key nets} $landing {
        dict for {net xs} $nets {
            dict lappend net_places $net [list [lindex $key 0] {*}$xs]
        }
    }
    set slots {}
    for {set x [expr {$ring_left + 1.0}]} {$x < $ring_right - 0.9} {set x [expr {$x + $riser_pitch}]} {
        lappend slots [expr {round($x / 0.005) * 0.005}]
    }
    set risers [dict create]
    set taken [dict create]
    foreach net [lsort [dict keys $net_places]] {
        set places [dict get $net_places $net]
        if {[llength $places] < 2} continue
        set low Inf
        set high -Inf
        set sum 0.0
        set count 0
        foreach place $places {
            set low [expr {min($low, [lindex $place 0])}]
            set high [expr {max($high, [lindex $place 0])}]
            foreach x [lrange $place 1 end] {
                # lane ends do not pull the riser out to the gap
                if {$x < $ring_left || $x > $ring_right} continue
                set sum [expr {$sum + $x}]
                incr count
            }
        }
        set mean [expr {$sum / $count}]
        set best {}
        set by_distance [lsort -real -index 1 [lmap slot $slots {list $slot [expr {abs($slot - $mean)}]}]]
        foreach entry $by_distance {
            set slot [lindex $entry 0]
            set free 1
            set spans {}
            if {[dict exists $taken $slot]} {
                set spans [dict get $taken $slot]
            }
            foreach span $spans {
                lassign $span a b
                if {$low <= $b && $high >= $a} {
                    set free 0
                    break
                }
            }
            # and two slots from its partner's riser
            if {[dict exists $partners $net] && [dict exists $risers [dict get $partners $net]]} {
                lassign [dict get $risers [dict get $partners $net]] other a b
                if {abs($other - $slot) < 1.5 * $riser_pitch && $low <= $b && $high >= $a} {
                    set free 0
                }
            }
            if {$free} {
                set best $slot
                break
            }
        }
        if {$best eq {}} {
            error "no riser slot for $net"
        }
        dict lappend taken $best [list $low $high]
        dict set risers $net [list $best $low $high]
    }

    # tracks: spans, then left-edge packing of each channel side
    # {channel side} -> list of {net x1 x2 index}
    set tracks [dict create]
    dict for {key nets} $landing {
        set spans {}
        dict for {net xs} $nets {
            if {[dict exists $risers $net]} {
                lappend xs [lindex [dict get $risers $net] 0]
            }
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]]
        }
        set ends {}
        set packed {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x1 x2
            set index 0
            while {$index < [llength $ends] && ([lindex $ends $index] + 0.4 > $x1 || [beside_partner $net $x1 $x2 $index $packed])} {
                incr index
            }
            # an empty track keeps a partner's last track apart
            if {$index == [llength $ends] && [beside_partner $net $x1 $x2 $index $packed]} {
                lappend ends -Inf
                incr index
            }
            if {$index == [llength $ends]} {
                lappend ends $x2
            } else {
                lset ends $index $x2
            }
            lappend packed [list $net $x1 $x2 $index]
        }
        dict set tracks $key [list [llength $ends] $packed]
    }

    # -----------------------------------------------------------------------
    # Heights: channels and rows from the bottom up

    set ring_gap 2.6
    set y 0.0
    set row_y {}
    set channel_y {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set bottom $y
        set up [track_count $c up]
        set down [track_count $c down]
        # first up track just above the row below, down tracks above them
        set up_base [expr {$bottom + $channel_margin}]
        set down_base [expr {$up_base + $up * $track_pitch}]
        if {$c == $ring_row} {
            set ring_y [expr {$down_base + 0.35}]
            set down_base [expr {$down_base + $ring_gap}]
        }
        set top [expr {$down_base + max(0, $down - 1) * $track_pitch + $channel_margin}]
        if {$down == 0} {
            set top [expr {$down_base + $channel_margin - $track_pitch}]
        }
        if {$c == 0} {
            # room under the lowest tracks for the p+ ring
            set up_base [expr {$up_base + 1.2}]
            set down_base [expr {$down_base + 1.2}]
            set top [expr {$top + 1.2}]
        }
        if {$c == $row_count} {
            set top [expr {$top + 1.2}]
        }
        lappend channel_y [list $up_base $down_base]
        set y [expr {round($top / 0.005) * 0.005}]
        if {$c < $row_count} {
            lappend row_y $y
            set y [expr {$y + [dict get [lindex $placed $c] height]}]
        }
    }

    # The converter's input row stands level with the buffer's pair row.
    set lift 0.0
    if {$block eq "converter"} {
        set lift [expr {round(($buffer_pair_y - [lindex $row_y 1]) / 0.005) * 0.005}]
        set row_y [lmap value $row_y {expr {$value + $lift}}]
        set channel_y [lmap pair $channel_y {lmap value $pair {expr {$value + $lift}}}]
        set ring_y [expr {$ring_y + $lift}]
    } else {
        set buffer_pair_y [lindex $row_y 3]
    }
    set block_bottom $lift
    set block_top [expr {$y + $lift}]

    # lift the rows into place
    for {set r 0} {$r < $row_count} {incr r} {
        foreach item [dict get [lindex $placed $r] items] {
            select clear
            select cell [dict get $item name]
            move n [lindex $row_y $r]um
        }
    }
    select clear

    # -----------------------------------------------------------------------
    # Wiring

    # track index of each net on each channel side
    set index_of [dict create]
    dict for {key entry} $tracks {
        foreach track [lindex $entry 1] {
            lassign $track net x1 x2 index
            dict set index_of [list {*}$key $net] $index
            set ty [track_y {*}$key $index]
            rect metal2 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
            dict lappend track_places $net [list $x1 $x2 $ty]
        }
    }

    # stubs
    for {set r 0} {$r < $row_count} {incr r} {
        set base [lindex $row_y $r]
        foreach terminal [dict get [lindex $placed $r] terminals] {
            lassign $terminal net x y side
            set y [expr {$y + $base}]
            set channel [expr {$side eq "up" ? $r + 1 : $r}]
            set ty [track_y $channel $side [dict get $index_of [list $channel $side $net]]]
            if {$side eq "up"} {
                rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
            } else {
                rect metal1 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] [expr {$y + 0.05}]
            }
            via1_at $x $ty
        }
    }

    # risers
    dict for {net riser} $risers {
        lassign $riser x low high
        set ys {}
        foreach key [dict keys $tracks] {
            if {[dict exists $index_of [list {*}$key $net]]} {
                lappend ys [track_y {*}$key [dict get $index_of [list {*}$key $net]]]
            }
        }
        rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach ty $ys {
            via2_at $x $ty
        }
    }

    # where each shared net's track ends in the gap
    dict for {net lane} $lanes {
        lassign $lane lane_x key
        dict lappend lane_ends $net [list $lane_x [track_y {*}$key [dict get $index_of [list {*}$key $net]]]]
    }

    # -----------------------------------------------------------------------
    # Guard rings: p+ on vss round the NMOS and the resistors, n+ on vdd in the
    # n-well round the PMOS

    set p_bottom [expr {[lindex $channel_y 0 1] - 1.0}]
    set n_bottom [expr {$ring_y + 1.5}]
    set n_top [expr {$block_top - 0.6}]
    ring $ring_left $p_bottom $ring_right $ring_y psc psd
    ring $ring_left $n_bottom $ring_right $n_top nsc nsd
    rect nwell [expr {$ring_left - 0.6}] [expr {$n_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$n_top + 0.6}]

    # the supplies' tracks end on the rings' tabs
    foreach x [list $ring_left $ring_right] outside {-0.7 0.7} {
        ring_tap $x $outside [track_y 0 down [dict get $index_of [list 0 down vss]]]
        ring_tap $x $outside [track_y $row_count up [dict get $index_of [list $row_count up vdd]]]
    }

    # tap lines between the NMOS rows
    foreach channel [dict get $setup tap_channels] {
        lassign [lindex $channel_y $channel] up_base down_base
        tap_line $ring_left $ring_right [expr {$down_base - $track_pitch / 2.0}]
    }

    set extent_left [expr {min($extent_left, $ring_left - 0.6)}]
    set extent_right [expr {max($extent_right, $ring_right + 0.6)}]
    set extent_bottom [expr {min($extent_bottom, $block_bottom)}]
    set extent_top [expr {max($extent_top, $block_top)}]

    # the converter starts right of the lanes
    if {$block eq "buffer"} {
        set x0 [expr {round(($gap_right + 1.5 + $ring_margin) / 0.005) * 0.005}]
    }
}

# ---------------------------------------------------------------------------
# Gap: each shared net climbs its buffer lane on metal3, crosses on metal4 and
# comes down the converter lane to its track there

set lane_y [expr {($extent_bottom + $extent_top) / 2.0 - [llength $shared] / 2.0}]
foreach net $shared {
    lassign [dict get $lane_ends $net] buffer_end converter_end
    set lane_y [expr {round($lane_y / 0.005) * 0.005}]
    foreach end [list $buffer_end $converter_end] {
        lassign $end x y
        rect metal3 [expr {$x - 0.2}] [expr {min($y, $lane_y) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $lane_y) + 0.2}]
        via2_at $x $y
        via3_at $x $lane_y
    }
    rect metal4 [expr {[lindex $buffer_end 0] - 0.2}] [expr {$lane_y - 0.2}] [expr {[lindex $converter_end 0] + 0.2}] [expr {$lane_y + 0.2}]
    set lane_y [expr {$lane_y + 1.0}]
}

# ---------------------------------------------------------------------------
# Labels on metal2: the ports, and the inner nets that the benches probe

proc label_net {net text} {
    global track_places
    if {![dict exists $track_places $net]} {
        error "no track for $net"
    }
    lassign [lindex [dict get $track_places $net] 0] x1 x2 ty
    set x [expr {($x1 + $x2) / 2.0}]
    box ${x}um ${ty}um ${x}um ${ty}um
    label $text c metal2
}

foreach port $ports {
    label_net $port $port
}
foreach {net text} $probes {
    label_net $net $text
}

select top cell
puts "dcc_core: [format %.2f [expr {$extent_right - $extent_left}]] x [format %.2f [expr {$extent_top - $extent_bottom}]] um"

gds write dcc_core.gds
quit -noprompt
