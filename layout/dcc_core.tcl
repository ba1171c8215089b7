# Drawn core: the duty-adjust buffer and the converter (cells/dcc_core.spice)

set cells [file normalize cells]
source [file normalize layout/draw.tcl]
set out build/layout
file delete -force $out
file mkdir $out
cd $out
load dcc_core
units microns
drc off
snap internal

# device sizes from the cell files
set sizes [read_sizes [list $cells/dcc_buf.spice $cells/dcc_conv.spice]]

# segment length of a resistor drawn in `parts` equal segments
proc segment {device parts} {
    return [expr {[size $device l] / double($parts)}]
}

# Leg length of a 0.69 um resistor folded once, and the length Magic extracts for
# it: the fold adds 0.99 um (read from extractions). Legs off the 0.01 um grid come
# out at other lengths, so the leg is rounded to it.
set fold 0.99
proc leg {device} {
    return [expr {round(([size $device l] - $::fold) * 50) / 100.0}]
}
proc folded {leg} {
    return [expr {2 * $leg + $::fold}]
}

# Drawing

# Each placed cell keeps its terminals in um: strips s0.. {x y1 y2}, gate
# contacts g0.. {x y}, resistor heads h0.. and feet f0.. {x y}.
set placed [dict create]
set drawn [dict create]

# Place a generated cell with the lower left corner of its box at (x, y).
# owners: the schematic device of each finger or resistor segment, ~DEVICE for a
# dummy drawn like DEVICE.
proc place {name x y owners args} {
    global placed drawn
    set device [string trimleft [lindex $owners 0] ~]
    set model [size $device model]
    set params [dict create {*}$args]
    set count [llength $owners]
    if {[string match *res_* $model]} {
        set params [dict merge [dict create nx $count guard 0] $params]
    } else {
        set params [dict merge [dict create l [size $device l] nf $count guard 0 topc 1 botc 0] $params]
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name {*}$params
    select clear
    select cell $name
    lassign [box values] bx1 by1
    set dx [expr {round(($x - $bx1) / 0.005) * 0.005}]
    set dy [expr {round(($y - $by1) / 0.005) * 0.005}]
    move e ${dx}um
    move n ${dy}um
    select clear
    set shapes [shapes_of [instance list celldef $name]]
    set ox [expr {$bx1 + $dx}]
    set oy [expr {$by1 + $dy}]
    set extent {Inf Inf -Inf -Inf}
    dict for {layer list} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            lassign $r a b c d
            lassign $extent e f g h
            set extent [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
        }
    }
    set ox [expr {$ox - [lindex $extent 0]}]
    set oy [expr {$oy - [lindex $extent 1]}]
    set terminals [dict create]
    set index 0
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $shapes $layer]} continue
        foreach r [lsort -real -index 0 [dict get $shapes $layer]] {
            lassign $r a b c d
            dict set terminals s$index [list [expr {($a + $c) / 2 + $ox}] [expr {$b + $oy}] [expr {$d + $oy}]]
            incr index
        }
    }
    set index 0
    if {[dict exists $shapes polycont]} {
        foreach r [lsort -real -index 0 [dict get $shapes polycont]] {
            lassign $r a b c d
            dict set terminals g$index [list [expr {($a + $c) / 2 + $ox}] [expr {($b + $d) / 2 + $oy}]]
            incr index
        }
    }
    set heads 0
    set feet 0
    if {[dict exists $shapes xpolycontact]} {
        foreach r [lsort -real -index 0 [dict get $shapes xpolycontact]] {
            lassign $r a b c d
            set point [list [expr {($a + $c) / 2 + $ox}] [expr {($b + $d) / 2 + $oy}]]
            if {$b > 0} {
                dict set terminals h$heads $point
                incr heads
            } else {
                dict set terminals f$feet $point
                incr feet
            }
        }
    }
    dict set placed $name $terminals

    # a folded resistor comes without metal on its contacts
    if {[dict exists $params snake] && ![dict exists $shapes metal1]} {
        foreach r [dict get $shapes xpolycontact] {
            lassign $r a b c d
            set x [expr {($a + $c) / 2 + $ox}]
            set y [expr {($b + $d) / 2 + $oy}]
            rect viali [expr {$x - 0.2}] [expr {$y - 0.85}] [expr {$x + 0.2}] [expr {$y + 0.85}]
            rect metal1 [expr {$x - 0.29}] [expr {$y - 0.95}] [expr {$x + 0.29}] [expr {$y + 0.95}]
        }
    }
    foreach owner $owners {
        if {[string match ~* $owner]} continue
        if {[string match *res_* $model]} {
            set length [dict get $params l]
            if {[dict exists $params snake]} {
                set length [expr {[folded $length] / 2}]
            }
            dict lappend drawn $owner $length
        } else {
            dict lappend drawn $owner [dict get $params w]
        }
    }
}

# A metal2 wire at height y joining terminals: a via on each strip that the
# wire crosses, a metal1 riser from any other terminal; `reach` lists further
# x (vias to metal3) that the wire runs to.
proc wire {y terminals {reach {}}} {
    set xs $reach
    foreach spec $terminals {
        set t [term $spec]
        set x [lindex $t 0]
        if {[llength $t] == 3} {
            lassign $t x y1 y2
            if {$y < $y1 + 0.1 || $y > $y2 - 0.1} {
                set end [expr {$y < $y1 ? $y1 + 0.1 : $y2 - 0.1}]
                rect metal1 [expr {$x - 0.115}] [expr {min($y, $end)}] [expr {$x + 0.115}] [expr {max($y, $end)}]
            }
        } else {
            set from [lindex $t 1]
            rect metal1 [expr {$x - 0.13}] [expr {min($y, $from)}] [expr {$x + 0.13}] [expr {max($y, $from)}]
        }
        via1 $x $y
        lappend xs $x
    }
    set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.25)}]
    set x2 [expr {min($::right, [tcl::mathfunc::max {*}$xs] + 0.25)}]
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# metal3 up to metal4 at (x, y)
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal3 from a riser straight down to a pin at the bottom edge
proc pin_down {x y} {
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
}

# metal1 along a row of gate contacts
proc bar {terminals {reach {}}} {
    set xs $reach
    foreach spec $terminals {
        lassign [term $spec] x y
        lappend xs $x
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.115}]
}

# local interconnect from a strip's end to a tap line at y
proc li_drop {spec y} {
    lassign [term $spec] x y1 y2
    set end [expr {$y < $y1 ? $y1 + 0.1 : $y2 - 0.1}]
    rect li [expr {$x - 0.085}] [expr {min($y, $end)}] [expr {$x + 0.085}] [expr {max($y, $end)}]
}

# metal1 from the top of a strip to the bottom of the strip above it
proc join_strips {lower upper} {
    lassign [term $lower] x - top
    lassign [term $upper] - bottom
    rect metal1 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$bottom + 0.1}]
}

# a dummy's gate contact and both strips on one piece of metal1
proc tie_dummy {name} {
    lassign [term $name.s0] x0 y1 y2
    lassign [term $name.s1] x1
    lassign [term $name.g0] xg yg
    if {$yg > $y2} {
        rect metal1 [expr {$x0 - 0.115}] [expr {$y2 - 0.3}] [expr {$x1 + 0.115}] [expr {$yg + 0.115}]
    } else {
        rect metal1 [expr {$x0 - 0.115}] [expr {$yg - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.3}]
    }
}

# Tap line or ring side: diffusion with a row of contacts, li over it, and on a
# ring a second row of contacts up to a metal1 strap. kind p: p+ tap on vss,
# n+ tap on vdd (drawn in the n-well).
proc tap {kind x1 y1 x2 y2 {strap 1}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2}]
        set cy [expr {$strap ? $ym - 0.2 : $ym}]
        rect $contact [expr {$x1 + 0.6}] [expr {$cy - 0.085}] [expr {$x2 - 0.6}] [expr {$cy + 0.085}]
        if {$strap} {
            rect viali [expr {$x1 + 0.6}] [expr {$ym + 0.115}] [expr {$x2 - 0.6}] [expr {$ym + 0.285}]
        }
    } else {
        set xm [expr {($x1 + $x2) / 2}]
        set cx [expr {$strap ? $xm - 0.2 : $xm}]
        rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.6}] [expr {$cx + 0.085}] [expr {$y2 - 0.6}]
        if {$strap} {
            rect viali [expr {$xm + 0.115}] [expr {$y1 + 0.6}] [expr {$xm + 0.285}] [expr {$y2 - 0.6}]
        }
    }
    if {$strap} {
        rect metal1 $x1 $y1 $x2 $y2
    }
}

# ---------------------------------------------------------------------------
# Devices

# Tails on ns1 with their gate contacts below: stage 2 in the bottom row, stage 1
# with its replica under its pair, the two small replicas beside it.
place tails2 5.5 2.0 [lrepeat [size XM16 nf] XM16] w [finger XM16] topc 0 botc 1
place tails1 5.5 8.4 {XM3 XM3 XM4 XM4 XM7 XM7 XM4 XM4 XM3 XM3} w [finger XM3] topc 0 botc 1
place tails_replica 2.0 8.4 {XM18 XM20} w [finger XM18] topc 0 botc 1

# replica inputs on cm
place input_bfix 2.0 15.6 XM28 w [finger XM28]
place input_mid 3.1 15.6 XM29 w [finger XM29]
place input_swing 4.2 15.6 XM27 w [finger XM27]

# stage-1 pair ABBA between dummies over its tails; stage 2 beside it, each of
# its devices split in two fingers for the ABBA
foreach name {dummy_left a1 b1 b2 a2 dummy_right} device {~XM1 XM1 XM2 XM2 XM1 ~XM1} x {8.9 10.0 11.1 12.2 13.3 14.4} {
    place pair1_$name $x 15.6 $device w [finger XM1]
}
foreach name {dummy_left a1 b1 b2 a2 dummy_right} device {~XM14 XM14 XM15 XM15 XM14 ~XM14} x {15.5 16.6 17.7 18.8 19.9 21.0} {
    place pair2_$name $x 15.6 $device w [finger XM14 2]
}

# Loads over each pair, degeneration beside them, stage 2's level shift. A resistor
# is drawn as one instance, folded in two where it is long: the kit's model adds its
# contact resistance once an instance, so segments in series would read high.
place degeneration 6.5 21.6 {XRS XRS} l [leg XRS] snake 1
place load_a 10.3 22.0 {XRL1 XRL1} l [leg XRL1] snake 1
place load_b 12.56 22.0 {XRL2 XRL2} l [leg XRL2] snake 1
place loads2 16.0 22.0 {XRL3 XRL4} l [size XRL3 l]
place level_shift 18.7 21.7 XRT l [size XRT l]

# phase loads between dummies, ABBA by finger pairs; replica loads beside them; the
# standard-threshold devices in a row above, strip over strip
place phase_loads 7.8 34.3 {~XM5 XM5 XM5 XM6 XM6 XM6 XM6 XM5 XM5 ~XM5} w [finger XM5] topc 0 botc 1
place replica_loads 3.8 34.3 {XM17 XM19 XM19} w [finger XM17] topc 0 botc 1
place phase_loads_std 7.8 36.5 {~XM30 XM30 XM30 XM31 XM31 XM31 XM31 XM30 XM30 ~XM30} w [finger XM30] topc 1 botc 0
place replica_loads_std 3.8 36.5 {XM32 XM33 XM33} w [finger XM32] topc 1 botc 0

# OTA mirrors, common-centroid
place swing_mirror 17.5 34.3 {XM10 XM11 XM11 XM10} w [finger XM10 2] topc 0 botc 1
place centre_mirror 17.5 37.3 {XM23 XM24 XM24 XM23} w [finger XM23] topc 0 botc 1

# ---------------------------------------------------------------------------
# Converter: the x half left of its axis, the y half right, PMOS above NMOS.
# Finger widths come from the cell file, one cell a finger of 0.15 um.

set axis 35.5
# Tail in two halves with the x-y clamp standing between them on the axis, under
# the pair; the clamp reaches down into a gap of the loop capacitor below.
set half [expr {[size XMtail nf] / 2}]
if {2 * $half != [size XMtail nf]} {
    error "the converter tail is drawn in two equal halves"
}
set half_width [expr {$half * 0.79 + 0.3}]
place conv_tail_a [expr {$axis - 1.6 - $half_width}] 7.9 [lrepeat $half XMtail] w [finger XMtail] topc 0 botc 1
place conv_tail_b [expr {$axis + 1.6}] 7.9 [lrepeat $half XMtail] w [finger XMtail] topc 0 botc 1
place conv_clamp [expr {$axis - 0.5}] 5.6 XRclamp l [size XRclamp l]
foreach name {dummy_left a1 b1 b2 a2 dummy_right} device {~XMinp XMinp XMinn XMinn XMinp ~XMinp} offset {-2.75 -1.65 -0.55 0.55 1.65 2.75} {
    place conv_pair_$name [expr {$axis + $offset - 0.4}] 15.6 $device w [finger XMinp]
}
foreach side {x y} sign {-1 1} {
    set bar [expr {$side eq "x" ? "" : "bar"}]
    set out [expr {$side eq "x" ? "op" : "on"}]
    # pull-downs: one diode between the two output fingers
    foreach {name device offset} [list \
        kill XMkill_$side 3.85 \
        down_1 XMdown_p$bar 4.95 \
        ndiode XMndiode_$side 6.05 \
        down_2 XMdown_p$bar 7.15 \
        inverter_n_1 XM${out}_n 8.25 \
        inverter_n_2 XM${out}_n 9.35] {
        place conv_${name}_$side [expr {$axis + $sign * $offset - 0.4}] 15.6 $device w [finger $device]
    }
    # pull-ups, cross device, diodes round the feeds, inverter
    foreach {name device offset} [list \
        up_1 XMup_p$bar 0.55 \
        up_2 XMup_p$bar 1.65 \
        up_3 XMup_p$bar 2.75 \
        up_4 XMup_p$bar 3.85 \
        cross XMcross_$side 4.95 \
        diode_1 XMdiode_$side 6.05 \
        feed_1 XMfeed_$side 7.15 \
        feed_2 XMfeed_$side 8.25 \
        diode_2 XMdiode_$side 9.35 \
        inverter_p_1 XM${out}_p 10.45 \
        inverter_p_2 XM${out}_p 11.55] {
        # the pull-up in four fingers, so that it fits under the ring
        set parts [expr {[string match up_* $name] ? 4 : {}}]
        place conv_${name}_$side [expr {$axis + $sign * $offset - 0.5}] 23.8 $device w [finger $device $parts] topc 0 botc 1
    }
}

# ---------------------------------------------------------------------------
# Bias side: loop capacitors, OTAs, replica and divider resistors

place swing_cap_a [expr {$axis - 1.5 - 10.9}] 2.0 {XM13 XM13} w [finger XM13 4] topc 0 botc 1
place swing_cap_b [expr {$axis + 1.5}] 2.0 {XM13 XM13} w [finger XM13 4] topc 0 botc 1
place swing_link 2.6 2.0 XRN l [size XRN l]

place centre_cap 25.5 31.5 {XM26 XM26} w [finger XM26]
place centre_pair 37.5 31.5 {XM21 XM22 XM22 XM21} w [finger XM21 2]
place swing_pair 37.5 37.0 {XM8 XM9 XM9 XM8} w [finger XM8 2]
place ota_tails 41.5 37.0 {XM12 XM25} w [finger XM12]
place centre_link 44.0 31.5 XRF l [size XRF l]

place input_cm_1 2.0 45.8 {XRC1 XRC1 XRC1 XRC1} l [segment XRC1 6]
place input_cm_2 5.3 45.8 {XRC1 XRC1 XRC2 XRC2} l [segment XRC1 6]
place input_cm_3 8.6 45.8 {XRC2 XRC2 XRC2 XRC2} l [segment XRC2 6]
set x 12.0
foreach device {XRR1 XRR2 XRB1 XRB2 XRB3 XRB4 XRM1 XRM2 XRM3 XRM4} {
    place [string tolower [string range $device 1 end]] $x 45.8 [list $device $device] l [leg $device] snake 1
    set x [expr {$x + 2.3}]
}
place divider_top 36.0 45.8 [lrepeat 4 XRD1] l [segment XRD1 4]
place divider_middle 39.3 45.8 [lrepeat 4 XRD2] l [segment XRD2 4]
place divider_bottom 42.6 45.8 [lrepeat 4 XRD3] l [segment XRD3 4]

# ---------------------------------------------------------------------------
# Rings and tap lines

set right 51.3
set top 60.0
ring p 0 0 $right $top

# p+ tap lines: under the pair row, and under the capacitor above the converter
tap p 0.45 14.55 $right 15.05 0
tap p 25.2 30.5 $right 30.98 0

# n+ rings: converter PMOS, and the phase loads with the OTA mirrors
ring n 21.45 21.1 49.55 29.85
rect nwell 21.27 20.92 49.73 30.03
ring n 1.65 31.55 24.65 45.05
rect nwell 1.47 31.37 24.83 45.23
rect nwell 21.27 29.9 24.83 31.5
# the two rings share vdd across the well bridge
rect metal1 21.6 29.5 24.4 31.9

# ---------------------------------------------------------------------------
# Tails

# ns1: gate contacts of both tail rows, the loop capacitor and its link
bar {tails2.g0 swing_cap_b.g1} 1.5
bar [list tails_replica.g0 {*}[lmap i {0 1 2 3 4 5 6 7 8 9} {string cat tails1.g $i}]] 1.5
rect metal1 1.5 2.05 1.7 8.68

# sources on vss, over the bodies out to the ring
set stage2_sources {}
set stage2_drains {}
for {set i 0} {$i <= [size XM16 nf]} {incr i} {
    lappend [expr {$i % 2 ? "stage2_drains" : "stage2_sources"}] tails2.s$i
}
wire 3.0 [concat $stage2_sources swing_cap_a.s0 swing_cap_a.s1 swing_cap_a.s2 swing_cap_b.s0 swing_cap_b.s1 swing_cap_b.s2] 0.45
via1 0.45 3.0
set tail_sources {}
set tail_drains {}
for {set i 0} {$i <= $half} {incr i} {
    lappend [expr {$i % 2 ? "tail_drains" : "tail_sources"}] conv_tail_a.s$i
    lappend [expr {($half - $i) % 2 ? "tail_drains" : "tail_sources"}] conv_tail_b.s$i
}
wire 9.4 [list tails_replica.s1 tails1.s0 tails1.s2 tails1.s4 tails1.s6 tails1.s8 tails1.s10 {*}$tail_sources] {0.45 50.85}
via1 0.45 9.4
via1 50.85 9.4

# stage-2 tail up to its pair
wire 4.0 $stage2_drains 21.0
wire 15.3 {pair2_a1.s1 pair2_b1.s0 pair2_b2.s1 pair2_a2.s0} 21.0
riser 21.0 4.0 15.3

# stage-1 tails and the replica tails, up into the channel under the pairs
wire 14.3 {tails1.s1 tails1.s9 pair1_a1.s1 pair1_a2.s0} 6.3
wire 14.8 {tails1.s5 input_swing.s0}
wire 15.3 {tails1.s3 tails1.s7 pair1_b1.s0 pair1_b2.s1} 8.6
rect metal1 2.045 13.7 2.245 15.85
wire 14.3 {tails_replica.s2 input_mid.s0}

# degeneration between the stage-1 tails
wire 22.6 degeneration.f0 6.3
riser 6.3 14.3 22.6
wire 22.6 degeneration.f1 8.6
riser 8.6 15.3 22.6

# Bypass capacitor under the two tail risers: bottom plate (metal3) on t1a, top plate
# (metal4) up to a via on the t1b riser
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 bypass w [size XCS w] l [size XCS l]
select clear
select cell bypass
lassign [box values] bx1 by1
move e [expr {6.6 - $bx1}]um
move n [expr {10.5 - $by1}]um
select clear
dict lappend drawn XCS [size XCS w]
rect metal3 6.1 12.9 6.8 14.3
rect metal4 8.4 12.6 8.8 15.7
via3 8.6 15.5

# ---------------------------------------------------------------------------
# Stage 1

foreach name {pair1_dummy_left pair1_dummy_right pair2_dummy_left pair2_dummy_right} {
    tie_dummy $name
}
li_drop pair1_dummy_left.s0 14.8
li_drop pair1_dummy_right.s1 14.8
li_drop pair2_dummy_left.s1 14.8
li_drop pair2_dummy_right.s1 14.8

# inputs, out to the left edge
wire 20.45 {pair1_b1.g0 pair1_b2.g0} 0
wire 20.95 {pair1_a1.g0 pair1_a2.g0} {0 1.3}

# Outputs: over the pair, up the two risers to the load resistors and the phase
# loads; s1p on the riser left of the pair's centre, s1n on the one right of it.
wire 19.4 {pair1_b1.s1 pair1_b2.s0 pair2_a1.g0 pair2_a2.g0} 11.0
wire 18.4 {pair1_a1.s0 pair1_a2.s1} 13.3
wire 20.45 {pair2_b1.g0 pair2_b2.g0} 13.3
wire 22.6 load_a.f0 11.0
wire 22.6 load_b.f0 13.3
wire 35.3 {phase_loads.s2 phase_loads.s8} 11.0
wire 35.9 {phase_loads.s4 phase_loads.s6} 13.3
riser 11.0 19.4 22.6 35.3
riser 13.3 18.4 20.45 22.6 35.9

# phase loads: vctl and vfix gates, dummies on vdd
wire 33.9 {phase_loads.g1 phase_loads.g2 phase_loads.g7 phase_loads.g8} 0
wire 34.48 {replica_loads.g0 phase_loads.g3 phase_loads.g4 phase_loads.g5 phase_loads.g6} 7.2
rect metal1 8.01 34.365 8.65 35.1
rect metal1 15.5 34.365 16.14 35.1

# Standard-threshold row: every strip joins the lvt strip under it. Its gate contacts
# on top leave no room for a supply strip up to the ring, so both rows take vdd on
# metal2 from the ring's left side.
for {set i 0} {$i <= 10} {incr i} {
    join_strips phase_loads.s$i phase_loads_std.s$i
}
wire 39.5 {phase_loads_std.s0 phase_loads_std.s1 phase_loads_std.s3 phase_loads_std.s5 phase_loads_std.s7 \
    phase_loads_std.s9 phase_loads_std.s10 replica_loads_std.s1 replica_loads_std.s3} 2.1
via1 2.1 39.5
wire 43.0 {phase_loads_std.g1 phase_loads_std.g2 phase_loads_std.g7 phase_loads_std.g8} 9.0
riser 9.0 33.9 43.0
wire 42.4 {replica_loads_std.g0 phase_loads_std.g3 phase_loads_std.g4 phase_loads_std.g5 phase_loads_std.g6}
rect metal1 8.01 41.95 8.65 42.745
rect metal1 15.5 41.95 16.14 42.745

# ---------------------------------------------------------------------------
# Stage 2

wire 16.2 {pair2_a1.s0 pair2_a2.s1} 18.6
wire 16.8 {pair2_b1.s1 pair2_b2.s0} 20.0
riser 18.6 16.2 23.9
riser 20.0 16.8 20.3 22.6
wire 23.9 loads2.f1 18.6
wire 22.6 loads2.f0 20.0
wire 29.6 {loads2.h0 loads2.h1 level_shift.h0}
wire 23.3 {load_a.f1 load_b.f1 level_shift.f0} 21.9
via1 21.9 23.3
wire 20.3 {conv_pair_a1.g0 conv_pair_a2.g0} 20.0

# bn crosses on metal4, away from bp
via3 18.6 21.3
rect metal4 18.4 21.1 36.8 21.5
wire 20.8 {conv_pair_b1.g0 conv_pair_b2.g0} 36.6
riser 36.6 20.8
via3 36.6 21.3
rect metal3 36.4 20.6 36.8 21.5

# ---------------------------------------------------------------------------
# Converter, drawn as mirror images about the axis: on the x side (left) the
# outer strip of each cell is s0, on the y side s1.

foreach name {conv_pair_dummy_left conv_pair_dummy_right} {
    tie_dummy $name
}
li_drop conv_pair_dummy_left.s1 14.8
li_drop conv_pair_dummy_right.s0 14.8

# pair drains: x on the outer fingers, y on the inner ones
wire 16.2 {conv_pair_a1.s0 conv_pair_a2.s1} 35.9
wire 16.8 {conv_pair_b1.s1 conv_pair_b2.s0} 35.1

# tail: nb gates on one bar
bar {conv_tail_a.g0 conv_tail_b.g0} 46.5
wire 14.3 [concat $tail_drains conv_pair_a1.s1 conv_pair_b1.s0 conv_pair_b2.s1 conv_pair_a2.s0]

set vss_strips {}
foreach side {x y} sign {-1 1} {
    set outer [expr {$side eq "x" ? "s0" : "s1"}]
    set inner [expr {$side eq "x" ? "s1" : "s0"}]
    set other [expr {$side eq "x" ? "y" : "x"}]
    proc at {offset} "expr {$axis + $sign * \$offset}"

    # NMOS sources down to the vss rail under the row; cells turned as in the
    # PMOS row below
    foreach {cell strip} [list kill $outer down_1 $inner ndiode $inner down_2 $inner inverter_n_1 $inner inverter_n_2 $outer] {
        lappend vss_strips conv_${cell}_$side.$strip
    }

    # p (p_bar): pull-downs and pull-ups, the inverter's gates
    wire 16.2 [list conv_down_1_$side.$outer conv_down_2_$side.$outer] [at 3.3]
    wire 24.8 [list conv_up_1_$side.$inner conv_up_2_$side.$outer conv_up_3_$side.$inner conv_up_4_$side.$outer] [at 3.3]
    wire 23.0 [list conv_inverter_p_1_$side.g0 conv_inverter_p_2_$side.g0] [list [at 3.3] [at 8.8]]
    riser [at 3.3] 16.2 23.0 24.8
    wire 19.3 [list conv_inverter_n_1_$side.g0 conv_inverter_n_2_$side.g0] [at 8.8]
    riser [at 8.8] 19.3 23.0

    # mirror: diode, pull-down gates, the feeds, the kill device's drain
    wire 17.3 [list conv_ndiode_$side.$outer] [at 6.6]
    wire 15.3 [list conv_kill_$side.$inner] [at 6.6]
    wire 26.0 [list conv_feed_1_$side.$outer conv_feed_2_$side.$inner] [at 6.6]
    riser [at 6.6] 15.3 17.3 19.3 {*}[expr {$side eq "x" ? 19.8 : {}}] 26.0

    # x (y): diode drains and gates, the cross device's drain, the feed gates
    wire 24.8 [list conv_cross_$side.$outer conv_diode_1_$side.$inner conv_diode_2_$side.$outer]
    wire 23.98 [list conv_diode_1_$side.g0 conv_feed_1_$side.g0 conv_feed_2_$side.g0 conv_diode_2_$side.g0] [at 5.5]

    # gates driven from the other node: up devices and cross device
    wire 23.5 [list conv_up_1_$side.g0 conv_up_2_$side.g0 conv_up_3_$side.g0 conv_up_4_$side.g0 conv_cross_$side.g0] [at 0.4]

    # output inverter, its output down to the pin at the bottom edge
    wire 16.2 [list conv_inverter_n_1_$side.$outer conv_inverter_n_2_$side.$inner] [at 9.9]
    wire 25.4 [list conv_inverter_p_1_$side.$outer conv_inverter_p_2_$side.$inner] [at 9.9]
    riser [at 9.9] 16.2 25.4
    pin_down [at 9.9] 16.2

    # PMOS sources up to the ring; neighbouring cells face each other with
    # strips of one net, so a signal strip has the supply on one side only
    foreach {cell strip} [list up_1 $outer up_2 $inner up_3 $outer up_4 $inner cross $inner diode_1 $outer feed_1 $inner \
        feed_2 $outer diode_2 $inner inverter_p_1 $inner inverter_p_2 $outer] {
        drop conv_${cell}_$side.$strip 29.1
    }
}

# mirror gates of the kill devices, across the axis: my on the lower track
wire 19.3 {conv_kill_x.g0 conv_ndiode_y.g0 conv_down_1_y.g0 conv_down_2_y.g0}
wire 19.3 {conv_ndiode_x.g0 conv_down_1_x.g0 conv_down_2_x.g0}
wire 19.8 conv_kill_y.g0 28.9

# the pair's drains down to the clamp and up to their diodes: x crossing over
# the PMOS at Q2, y at Q4
set clamp_top [lindex [term conv_clamp.h0] 1]
wire $clamp_top conv_clamp.h0 35.9
riser 35.9 $clamp_top 16.2 23.5 25.4
wire 25.4 {} {35.9 30.0}
riser 30.0 23.98 24.8 25.4
wire 7.2 conv_clamp.f0 35.1
riser 35.1 7.2 16.8 23.5 26.6
wire 26.6 {} {35.1 41.0}
riser 41.0 23.98 24.8 26.6

wire 14.8 [concat $vss_strips] {22.0 50.85}
via1 50.85 14.8

# ---------------------------------------------------------------------------
# Replica inputs and their lanes up to the bias resistors

wire 21.45 {input_bfix.g0 input_mid.g0 input_swing.g0} 2.7
wire 16.3 input_bfix.s1 3.4
wire 16.8 input_mid.s1 4.1
wire 17.3 input_swing.s1 5.3
wire 38.0 replica_loads_std.s0 3.4
wire 38.0 replica_loads_std.s2 6.2
riser 1.3 20.95 46.4
riser 2.7 21.45 45.9
riser 3.4 16.3 38.0 47.4
riser 4.1 16.8 47.9
riser 5.3 17.3 46.9
riser 6.2 38.0 48.4
riser 0.6 20.45 48.9

# replica loads: vdd with the phase loads, the always-on pair's gates on vss
wire 33.4 {replica_loads.g1 replica_loads.g2} 0.45
via1 0.45 33.4
for {set i 0} {$i <= 3} {incr i} {
    join_strips replica_loads.s$i replica_loads_std.s$i
}
wire 43.0 {replica_loads_std.g1 replica_loads_std.g2} 0.45
via1 0.45 43.0

# vfix: phase-B loads, replica load, capacitor, link; pin at the left edge
riser 7.2 34.48 42.4
wire 42.4 {centre_cap.g0 centre_cap.g1} {0 45.3}
wire 36.5 centre_link.h0 45.3
riser 45.3 36.5 42.4

# ---------------------------------------------------------------------------
# OTAs

# swing mirror: ob diode, ns1_ota out, vdd to the ring's side
bar {swing_mirror.g0 swing_mirror.g1 swing_mirror.g2 swing_mirror.g3} 17.825
rect metal1 17.71 34.365 17.94 35.1
wire 36.45 {swing_mirror.s0 swing_mirror.s4} 36.3
wire 37.0 {swing_mirror.s1 swing_mirror.s3} 24.2
via1 24.2 37.0
wire 35.95 {swing_mirror.s2 swing_pair.s2} 47.6

# centring mirror: oc diode, vfix_ota out, vdd up to the ring
bar {centre_mirror.g0 centre_mirror.g1 centre_mirror.g2 centre_mirror.g3} 17.825
rect metal1 17.71 37.365 17.94 38.1
drop centre_mirror.s1 44.3
drop centre_mirror.s3 44.3
wire 38.5 {centre_mirror.s0 centre_mirror.s4} 23.4
wire 39.1 centre_mirror.s2 22.7

# centring pair
foreach i {0 1 2} {
    li_drop centre_cap.s$i 30.74
}
wire 32.2 {centre_pair.s0 centre_pair.s4} 23.4
wire 32.8 {centre_pair.s1 centre_pair.s3} 43.5
wire 33.4 {centre_pair.s2 centre_link.f0} 22.7
riser 23.4 32.2 38.5
riser 22.7 33.4 39.1
wire 34.95 {centre_pair.g1 centre_pair.g2} 39.0
wire 35.45 {centre_pair.g0 centre_pair.g3} 37.0

# swing pair and the two tails
wire 37.63 {swing_pair.s0 swing_pair.s4} 36.3
riser 36.3 36.45 37.63
wire 36.45 {swing_pair.s1 swing_pair.s3 ota_tails.s0}
wire 39.0 {swing_pair.g1 swing_pair.g2} 40.15
wire 39.5 {swing_pair.g0 swing_pair.g3} 38.0
wire 37.7 ota_tails.s2 43.5
riser 43.5 32.8 37.7
wire 38.4 ota_tails.s1 50.85
via1 50.85 38.4

# ns1_ota down and along the bottom row to its link left of the stage-2 tail
wire 6.49 swing_link.h0 47.6
riser 47.6 6.49 35.95

# nb: converter tail and OTA tails, pin at the bottom edge
wire 8.065 {} {46.0 46.5}
via1 46.0 8.065
wire 40.0 {ota_tails.g0 ota_tails.g1} 46.5
riser 46.5 8.065 40.0
pin_down 46.5 8.065

# OTA inputs from the bias resistors
riser 38.0 39.5 46.9
riser 37.0 35.45 47.4
riser 39.0 34.95 47.9
riser 40.15 39.0 45.9

# ---------------------------------------------------------------------------
# Bias resistors, all ends at the bottom. The input common-mode and divider
# resistors are long enough to need segments; their ends are joined in pairs.

foreach name {input_cm_1 input_cm_2 input_cm_3 divider_top divider_middle divider_bottom} {
    bar [list $name.h0 $name.h1]
    bar [list $name.h2 $name.h3]
}
foreach name {input_cm_1 input_cm_3 divider_top divider_middle divider_bottom} {
    bar [list $name.f1 $name.f2]
}
bar {input_cm_2.f1 input_cm_2.f2}
bar {input_cm_1.f3 input_cm_2.f0}
bar {input_cm_2.f3 input_cm_3.f0}
bar {divider_top.f3 divider_middle.f0}
bar {divider_middle.f3 divider_bottom.f0}

# replica chains, one folded resistor after the other
foreach {from to} {rr1 rr2 rb1 rb2 rb2 rb3 rb3 rb4 rm1 rm2 rm2 rm3 rm3 rm4} {
    bar [list $from.f1 $to.f0]
}

# vdd ends down to the ring, or along its top edge
foreach spec {rr1.f0 rb1.f0} {
    lassign [term $spec] x y
    rect metal1 [expr {$x - 0.1}] 44.5 [expr {$x + 0.1}] $y
}
wire 44.6 {rm1.f0 divider_top.f0} 24.2
via1 24.2 44.6

wire 46.4 input_cm_1.f0 1.3
wire 45.9 input_cm_2.f1 2.7
wire 48.9 input_cm_3.f3 0.6
wire 46.9 rr2.f1 {5.3 38.0}
wire 47.4 rb4.f1 {3.4 37.0}
wire 47.9 rm4.f1 {4.1 39.0}
wire 48.4 rm2.f1 6.2
wire 45.9 divider_top.f3 40.15
wire 46.4 divider_bottom.f3 50.85
via1 50.85 46.4

# ---------------------------------------------------------------------------
# Pins at the edge, and names for the inner nets

wire 44.6 {} {0 2.1}
via1 2.1 44.6
foreach {text x y layer} {
    vdd 0.2 44.6 metal2  vss 0.45 25.0 metal1  inp 0.2 20.95 metal2  inn 0.2 20.45 metal2
    vctl 0.2 33.9 metal2  vfix 0.2 42.4 metal2  nb 46.5 0.3 metal3  op 25.6 0.3 metal3  on 45.4 0.3 metal3
    bp 25.0 20.3 metal2  bn 25.0 21.3 metal4
    xbuf_s1p 16.0 19.4 metal2  xbuf_s1n 12.0 18.4 metal2  xbuf_t1a 12.0 14.3 metal2  xbuf_t1b 10.5 15.3 metal2
    xbuf_t2 10.0 4.0 metal2  xbuf_rt 8.0 14.8 metal2  xbuf_ns1 10.0 2.165 metal1  xbuf_ns1_ota 30.0 35.95 metal2
    xbuf_vfix_ota 30.0 33.4 metal2  xbuf_oc 30.0 32.2 metal2  xbuf_ob 30.0 36.45 metal2  xbuf_ot 39.5 36.45 metal2
    xbuf_tc 40.0 32.8 metal2  xbuf_cm 4.0 45.9 metal2  xbuf_rep 20.0 46.9 metal2  xbuf_bfix 20.0 47.4 metal2
    xbuf_mid 20.0 47.9 metal2  xbuf_mtop 20.0 48.4 metal2  xbuf_set 39.0 45.9 metal2
    xconv_tail 33.6 14.3 metal2  xconv_x 35.5 16.2 metal2  xconv_y 35.5 16.8 metal2
    xconv_mirror_x 33.0 19.8 metal2  xconv_mirror_y 37.5 19.3 metal2  xconv_p 34.4 24.8 metal2  xconv_p_bar 36.6 24.8 metal2
} {
    label_at $text $x $y $layer
}

# ---------------------------------------------------------------------------
# Every schematic device drawn in full: finger widths (resistor lengths) add up

drawn_in_full

select top cell
lassign [box values] x1 y1 x2 y2
puts "dcc_core: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
gds write dcc_core.gds
quit -noprompt
