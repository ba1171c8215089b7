# Drawn output buffer (cells/dcc_outbuf.spice)

set cells [file normalize cells]
source [file normalize layout/draw.tcl]
set out build/layout/outbuf
file delete -force $out
file mkdir $out
cd $out
load dcc_outbuf
units microns
drc off
snap internal

# device sizes from the cell file
set sizes [read_sizes [list $cells/dcc_outbuf.spice]]

# Drawing

# Each placed cell keeps its terminals in um: strips s0 s1 {x y1 y2}, gate
# contact g0 {x y}.
set placed [dict create]
set drawn [dict create]

# One finger of DEVICE with the lower left corner of its box at (x, y)
proc place {name x y device args} {
    global placed drawn
    set model [size $device model]
    set params [dict merge [dict create w [finger $device] l [size $device l] nf 1 guard 0 topc 1 botc 0] [dict create {*}$args]]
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
    set extent {Inf Inf -Inf -Inf}
    dict for {layer list} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            lassign $r a b c d
            lassign $extent e f g h
            set extent [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
        }
    }
    set ox [expr {$bx1 + $dx - [lindex $extent 0]}]
    set oy [expr {$by1 + $dy - [lindex $extent 1]}]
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
    lassign [lindex [dict get $shapes polycont] 0] a b c d
    dict set terminals g0 [list [expr {($a + $c) / 2 + $ox}] [expr {($b + $d) / 2 + $oy}]]
    dict set placed $name $terminals
    dict lappend drawn $device [dict get $params w]
}

# A metal2 wire at height y joining terminals: a via on each strip that the
# wire crosses, a metal1 riser from a gate contact; `reach` lists further x
# that the wire runs to.
proc wire {y terminals {reach {}}} {
    set xs $reach
    foreach spec $terminals {
        set t [term $spec]
        set x [lindex $t 0]
        if {[llength $t] == 3} {
            lassign $t x y1 y2
            if {$y < $y1 + 0.1 || $y > $y2 - 0.1} {
                error "wire at $y misses the strip $spec"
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

# Ring side: diffusion with a row of contacts, li over it, a second row of
# contacts up to a metal1 strap. kind p: p+ tap on vss, n+ tap on vdd.
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2}]
        rect $contact [expr {$x1 + 0.6}] [expr {$ym - 0.285}] [expr {$x2 - 0.6}] [expr {$ym - 0.115}]
        rect viali [expr {$x1 + 0.6}] [expr {$ym + 0.115}] [expr {$x2 - 0.6}] [expr {$ym + 0.285}]
    } else {
        set xm [expr {($x1 + $x2) / 2}]
        rect $contact [expr {$xm - 0.285}] [expr {$y1 + 0.6}] [expr {$xm - 0.115}] [expr {$y2 - 0.6}]
        rect viali [expr {$xm + 0.115}] [expr {$y1 + 0.6}] [expr {$xm + 0.285}] [expr {$y2 - 0.6}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------
# Floor plan: the p chain on the left, the n chain mirrored on the right about
# the axis, the latch either side of it. NMOS in the p ring at the bottom with
# gate contacts on top, PMOS in the n ring above with gate contacts below.

set right 12.6
set axis [expr {$right / 2}]
set top 17.28

# column centres on the left, from the edge: stage 2 (two PMOS fingers, the
# NMOS under the outer one), stage 1, latch
set column_a 2.045
set column_b 3.145
set column_1 4.245
set column_latch 5.345
proc mirror {x} {
    expr {2 * $::axis - $x}
}

# NMOS tops level, PMOS bottoms level
set nmos_top 5.47
set pmos_bottom 11.0

foreach side {p n} {
    set sign [expr {$side eq "p" ? 1 : -1}]
    set X [string toupper $side]
    proc at {x} "expr {$sign > 0 ? \$x : \[mirror \$x\]}"
    foreach {name device column} [list \
        n2 XMN2$X $column_a \
        n1 XMN1$X $column_1 \
        nl XMNL$X $column_latch] {
        # cell height: the finger and its gate contact
        set height [expr {[finger $device] + 0.57}]
        place ${name}_$side [expr {[at $column] - 0.365}] [expr {$nmos_top - $height}] $device
    }
    foreach {name device column} [list \
        p2a XMP2$X $column_a \
        p2b XMP2$X $column_b \
        p1 XMP1$X $column_1 \
        pl XMPL$X $column_latch] {
        place ${name}_$side [expr {[at $column] - 0.545}] $pmos_bottom $device topc 0 botc 1
    }
}

# ---------------------------------------------------------------------------
# Rings: p+ on vss round the NMOS, n+ on vdd round the PMOS

ring p 0 0 $right 7.9
ring n 0.18 8.65 [expr {$right - 0.18}] 17.1
rect nwell 0 8.47 $right $top

# ---------------------------------------------------------------------------
# Wiring, one chain at a time: on the p side (left) the outer strip of each
# cell is s0, on the n side s1. The first-stage output of each chain crosses
# the axis to the other chain's latch gates, ipb on the tracks nearer the devices.

set input_track [dict create p 6.05 n 6.6]
set pmos_input_track [dict create p 10.55 n 10.0]
foreach side {p n} other {n p} {
    set sign [expr {$side eq "p" ? 1 : -1}]
    set outer [expr {$side eq "p" ? "s0" : "s1"}]
    set inner [expr {$side eq "p" ? "s1" : "s0"}]
    proc at {x} "expr {$sign > 0 ? \$x : \[mirror \$x\]}"

    # sources to the rings
    foreach spec [list n2_$side.$outer n1_$side.$outer nl_$side.$inner] {
        drop $spec 0.45
    }
    foreach spec [list p2a_$side.$outer p2b_$side.$inner p1_$side.$outer pl_$side.$inner] {
        drop $spec 16.65
    }

    # input: gates of stage 1, pin at the bottom edge
    set x [at [expr {$column_1 - 0.55}]]
    wire 5.5 n1_$side.g0 $x
    wire 11.18 p1_$side.g0 $x
    riser $x 5.5 11.18
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 5.5

    # first-stage output: drains of stage 1 and the latch, gates of stage 2
    # and of the other chain's latch
    set x [at [expr {$column_1 + 0.55}]]
    wire 4.8 [list n1_$side.$inner nl_$side.$outer] $x
    wire 11.7 [list p1_$side.$inner pl_$side.$outer] $x
    wire [dict get $input_track $side] [list n2_$side.g0 nl_$other.g0] $x
    wire [dict get $pmos_input_track $side] [list p2a_$side.g0 p2b_$side.g0 pl_$other.g0] $x
    riser $x 4.8 [dict get $input_track $side] [dict get $pmos_input_track $side] 11.7

    # output, pin at the side edge
    set x [at [expr {$column_a + 0.55}]]
    wire 4.8 n2_$side.$inner $x
    wire 11.7 [list p2a_$side.$inner p2b_$side.$outer] [expr {$sign > 0 ? 0 : $right}]
    riser $x 4.8 11.7
}

# ---------------------------------------------------------------------------
# Pins at the edge, and names for the inner nets

foreach {text x y layer} [list \
    vdd $axis 16.65 metal1  vss $axis 0.45 metal1 \
    ip [expr {$column_1 - 0.55}] 0.3 metal3  in [mirror [expr {$column_1 - 0.55}]] 0.3 metal3 \
    outp 0.2 11.7 metal2  outn [expr {$right - 0.2}] 11.7 metal2 \
    ipb 3.6 6.05 metal2  inb [mirror 3.6] 6.6 metal2] {
    label_at $text $x $y $layer
}

# ---------------------------------------------------------------------------
# Every schematic device drawn in full: finger widths add up

drawn_in_full

select top cell
lassign [box values] x1 y1 x2 y2
puts "dcc_outbuf: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
gds write ../dcc_outbuf.gds
quit -noprompt
