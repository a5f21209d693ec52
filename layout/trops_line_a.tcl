# ------------------------------------------------------------------------------
# trops_line_a.tcl  line A with its reference, and line B, drawn in Magic
# ------------------------------------------------------------------------------
# Run by make layout in an empty folder, which receives trops_line_a.gds and
# trops_line_b.gds.

# ------------------------------------------------------------------------------
# Cell drawing helpers
# ------------------------------------------------------------------------------

# Rectangle in um
proc cell_rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Generated device with its diffusion's lower left at (x, y), type nfet, pfet
# or nfet_lvt
# The generator centres its own bounding box, which also holds poly and well,
# so the diffusion is found inside the new cell and the instance is moved by it.
proc cell_fet {name type x y w l nf args} {
    global cell_fets
    box 0um 0um 0um 0um
    set model sky130_fd_pr__[string range $type 0 3]_01v8[string range $type 4 end]
    magic::gencell sky130::$model $name \
        w $w l $l nf $nf guard 0 viagate 0 {*}$args
    pushstack [instance list celldef $name]
    select top cell
    set outline [box values]
    select area [string index $type 0]diff
    set diff [select bbox]
    popstack
    select cell $name
    move [format %.3fum [expr {$x - [lindex $diff 0] + [lindex $outline 0]}]] \
         [format %.3fum [expr {$y - [lindex $diff 1] + [lindex $outline 1]}]]
    select clear
    set width  [expr {[lindex $diff 2] - [lindex $diff 0]}]
    set height [expr {[lindex $diff 3] - [lindex $diff 1]}]
    set cell_fets($name) [list $x $y [expr {$x + $width}] [expr {$y + $height}] \
        [expr {($width - 0.29) / $nf}] [expr {max($l / 2.0, 0.165)}]]
}

# Diffusion edge: left, bottom, right or top
proc cell_edge {name side} {
    global cell_fets
    return [lindex $cell_fets($name) [lsearch {left bottom right top} $side]]
}

# Centre of source/drain column i
proc cell_col {name i} {
    global cell_fets
    return [expr {[cell_edge $name left] + 0.145 + $i * [lindex $cell_fets($name) 4]}]
}

# li along the gate contacts of fingers first to last, from x onwards
proc cell_pads {name first last y0 y1 {x {}}} {
    global cell_fets
    set half [lindex $cell_fets($name) 5]
    set left  [expr {[cell_col $name [expr {$first + 0.5}]] - $half}]
    set right [expr {[cell_col $name [expr {$last + 0.5}]] + $half}]
    if {$x ne {}} { set left $x }
    cell_rect li $left $y0 $right $y1
}

# Metal1 along a source/drain column
proc cell_stripe {name i y0 y1} {
    set x [cell_col $name $i]
    cell_rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc cell_mcon {x y} {
    cell_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    cell_rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc cell_via1 {x y} {
    foreach {layer half} {metal1 0.16 metal2 0.16 via1 0.13} {
        cell_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Via1 on each listed column
proc cell_vias {name columns y} {
    foreach i $columns {
        cell_via1 [cell_col $name $i] $y
    }
}

proc cell_port {name layer index x0 y0 x1 y1} {
    cell_rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Delay cell
# ------------------------------------------------------------------------------
# The pfets sit on one row and the nfets on the row below, with their gate
# contacts facing a gap that carries the gate li and the drain buses in metal1.
# Sources run up or down to the rails in metal1, and the Schmitt's inner nets
# np and nn run in metal2 across their devices.

proc draw_cell {} {
    set units [units]
    units microns

    # The devices take about 16 um, but the pitch stays at 26.4 um because the
    # row must reach past the end of the decoupling strips below it. The
    # output stage stays next to its pad and the dd bus takes the spare width.
    set pitch  26.4
    set height 24.5
    set ntop   10.2
    set pbot   11.335
    set bus    10.77
    set band   {1.2 1.6}

    load trops_cell

    # rails and taps
    # Tap diffusion stops 0.2 um short of the sides because the nwell cannot
    # enclose an ntap at the row ends (diff/tap.10). Cuts stop 0.3 um short so
    # that those of the next copy keep their spacing.
    set top [expr {$height - 1.0}]
    cell_rect metal1 0 0 $pitch 1.0
    cell_rect li     0 0.23 $pitch 0.56
    cell_rect psd    0.2 0.19 [expr {$pitch - 0.2}] 0.60
    cell_rect psc    0.3 0.31 [expr {$pitch - 0.3}] 0.48
    cell_rect mcon   0.3 0.31 [expr {$pitch - 0.3}] 0.48
    cell_rect nwell  0 [expr {$pbot - 0.5}] $pitch $height
    cell_rect metal1 0 $top $pitch $height
    cell_rect li     0 [expr {$height - 0.61}] $pitch [expr {$height - 0.28}]
    cell_rect nsd    0.2 [expr {$height - 0.65}] [expr {$pitch - 0.2}] [expr {$height - 0.24}]
    cell_rect nsc    0.3 [expr {$height - 0.53}] [expr {$pitch - 0.3}] [expr {$height - 0.36}]
    cell_rect mcon   0.3 [expr {$height - 0.53}] [expr {$pitch - 0.3}] [expr {$height - 0.36}]

    # devices
    # The models are binned on the width of one finger, so every finger is
    # drawn in the bin of its schematic device. MPF and MNF are each two
    # single-finger 9 um devices side by side, because the generator
    # alternates the gate contacts of multi-finger devices at L 0.15.
    set pgate {topc 0 botc 1}
    set ngate {topc 1 botc 0}
    cell_fet MP1 pfet     0.9 $pbot                 12   0.15 1 {*}$pgate
    cell_fet MP2 pfet     2.2 $pbot                 12   0.15 1 {*}$pgate
    cell_fet MN1 nfet     0.9 [expr {$ntop - 4.2}]  4.2  0.3  1 {*}$ngate
    cell_fet MN2 nfet_lvt 2.2 [expr {$ntop - 6}]    6    0.15 1 {*}$ngate
    foreach k {0 1} {
        set x [expr {3.3 + $k}]
        cell_fet MPF$k pfet $x $pbot                9 0.15 1 {*}$pgate
        cell_fet MNF$k nfet $x [expr {$ntop - 9}]   9 0.15 1 {*}$ngate
    }
    cell_fet MPT pfet 5.3   $pbot                 0.84 0.15 1 {*}$pgate
    cell_fet MNT nfet 5.3   [expr {$ntop - 0.42}] 0.42 0.15 1 {*}$ngate
    set stages {A B C D}
    foreach stage $stages {
        set x [expr {6.3 + 2.14 * [lsearch $stages $stage]}]
        cell_fet MP$stage pfet $x $pbot                10  0.5 2 {*}$pgate
        cell_fet MN$stage nfet $x [expr {$ntop - 6.7}] 6.7 0.5 1 {*}$ngate
    }
    cell_fet MPO pfet 25.46 $pbot                 4.3  0.15 1 {*}$pgate
    cell_fet MNO nfet 25.46 [expr {$ntop - 2.1}]  2.1  0.15 1 {*}$ngate

    # gate rows
    set y0  [expr {$ntop + 0.19}]
    set y1  [expr {$pbot - 0.235}]
    set xin 0.55
    set xsx [expr {[cell_edge MPF0 left] - 0.195}]
    set xdd [expr {[cell_edge MPO left] - 0.3}]
    cell_pads MP2  0 0 $y0 $y1 [expr {$xin - 0.085}]
    cell_pads MPA  0 1 $y0 $y1 [expr {$xsx - 0.085}]
    foreach stage {B C D} {
        cell_pads MP$stage 0 1 $y0 $y1 [expr {[cell_edge MP$stage left] - 0.1}]
    }
    cell_pads MPO  0 0 $y0 $y1 [expr {$xdd - 0.085}]

    # drain buses in the gap
    set ybus0 [expr {$bus - 0.115}]
    set ybus1 [expr {$bus + 0.115}]
    foreach {from to} {MP2 MN2 MPA MNA MPB MNB MPC MNC MPD MND} {
        cell_stripe $from 1 $ybus0 $pbot
        cell_stripe $to   1 $ntop $ybus1
    }
    cell_rect metal1 [expr {[cell_col MP2 1] - 0.115}] $ybus0 [expr {$xsx + 0.145}] $ybus1
    cell_mcon $xsx $bus
    foreach {stage x} [list A [cell_edge MPB left] B [cell_edge MPC left] C [cell_edge MPD left] D $xdd] {
        cell_rect metal1 [expr {[cell_col MP$stage 1] - 0.115}] $ybus0 $x $ybus1
        cell_mcon $x $bus
    }

    # sources to the rails
    set rail_p [expr {$height - 0.5}]
    foreach {name columns} {MP1 0 MPT 0 MPA {0 2} MPB {0 2} MPC {0 2} MPD {0 2} MPO 1} {
        foreach i $columns {
            cell_stripe $name $i [cell_edge $name top] $rail_p
        }
    }
    foreach {name columns} {MN1 0 MNT 0 MNA 0 MNB 0 MNC 0 MND 0 MNO 1} {
        foreach i $columns {
            cell_stripe $name $i 0.5 [cell_edge $name bottom]
        }
    }

    # np, nn and the references
    set ynp   [expr {$pbot + 4.5}]
    set ynn   [expr {$ntop - 2.5}]
    set yrefh 2.15
    set yrefl [expr {$pbot + 6.5}]
    foreach {name column} {MP1 1 MP2 0 MPF0 0 MPF1 1} {
        cell_vias $name $column $ynp
    }
    foreach {name column} {MN1 1 MN2 0 MNF0 0 MNF1 1} {
        cell_vias $name $column $ynn
    }
    cell_vias MPF0 1 $yrefl
    cell_vias MPF1 0 $yrefl
    cell_vias MNF0 1 $yrefh
    cell_vias MNF1 0 $yrefh
    cell_rect metal2 [expr {[cell_col MP1 1] - 0.16}] [expr {$ynp - 0.16}] \
        [expr {[cell_col MPF1 1] + 0.16}] [expr {$ynp + 0.16}]
    cell_rect metal2 [expr {[cell_col MN1 1] - 0.16}] [expr {$ynn - 0.16}] \
        [expr {[cell_col MNF1 1] + 0.16}] [expr {$ynn + 0.16}]

    # in, out and tap
    # The input rises from its pad to the gap in metal1, because a li column
    # of that length would add a few hundred ohms ahead of the input gates.
    cell_via1 $xin 1.4
    cell_rect metal1 [expr {$xin - 0.115}] 1.4 [expr {$xin + 0.115}] $bus
    cell_mcon $xin $bus
    set xout [cell_col MPO 0]
    cell_rect metal1 [expr {$xout - 0.115}] 1.24 [expr {$xout + 0.115}] $pbot
    cell_via1 $xout 1.4
    set xtap [cell_col MPT 1]
    set ytap [expr {$height - 1.55}]
    cell_rect metal1 [expr {$xtap - 0.115}] $ntop [expr {$xtap + 0.115}] [expr {$ytap + 0.16}]
    cell_via1 $xtap $ytap

    # ports
    cell_port in    metal2 1 0.3 [lindex $band 0] 0.8 [lindex $band 1]
    cell_port out   metal2 2 [expr {$xout - 0.16}] [lindex $band 0] [expr {$pitch - 0.3}] [lindex $band 1]
    cell_port tap   metal2 3 [expr {$xtap - 0.16}] [expr {$ytap - 0.16}] [expr {$xtap + 0.16}] $height
    cell_port vrefh metal2 4 0 1.9 $pitch 2.4
    cell_port vrefl metal2 5 0 [expr {$yrefl - 0.25}] $pitch [expr {$yrefl + 0.25}]
    cell_port vdda  metal1 6 0 $top $pitch $height
    cell_port vss   metal1 7 0 0 $pitch 1.0

    units {*}$units
}

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

namespace eval bias {
    variable grid    0.005
    variable slot    0.6     ;# m2 track pitch over the fingers and between rows
    variable column  0.6     ;# m1 bus line pitch on the east side
    variable device
    variable run
    variable line
    variable reach
}

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

proc bias::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc bias::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc bias::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bias::every {first last {step 1}} {
    set values {}
    for {set k $first} {$k <= $last} {incr k $step} {lappend values $k}
    return $values
}

# Via1 with 0.03 um end surrounds
proc bias::via1 {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc bias::mcon {x y} {
    square li     $x $y 0.17
    square mcon   $x $y 0.085
    square metal1 $x $y 0.17
}

# Stack from m1 to m3 or m4
proc bias::stack {x y top} {
    via1 $x $y
    square metal2 $x $y 0.4
    square via2   $x $y 0.14
    square metal3 $x $y 0.4
    if {$top eq "metal4"} {
        square via3   $x $y 0.16
        square metal4 $x $y 0.4
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Instance centred at (x, y)
proc bias::centre {name x y} {
    variable device
    set scale [cif scale output]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$x - ($x1 + $x2) / 2.0 * $scale}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0 * $scale}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select cell $name
    set device($name,box) [lmap value [box values] {expr {$value * $scale}}]
    select clear
}

proc bias::place {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    centre $name $x $y
}

# Guard-ring width of a MOS
proc bias::ring {l nf} {
    return [expr {$nf * ($l + 0.29) + 1.14}]
}

proc bias::mos {name model w l nf x y} {
    variable device
    place $name $model $x $y w $w l $l nf $nf guard 1
    set pitch [expr {$l + 0.29}]
    set core  [expr {$nf * $pitch + 0.29}]
    set strips {}
    foreach k [every 0 $nf] {
        lappend strips [snap [expr {$x - $core / 2.0 + 0.145 + $k * $pitch}]]
    }
    if {[string match *pfet* $model]} {set pad 0.32} else {set pad 0.275}
    set device($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        strips $strips pad [expr {$w / 2.0 + $pad}] ring [ring $l $nf] \
        height [expr {$w + 2 * $pad + 1.02}]]
}

proc bias::get {name key} {
    variable device
    return [dict get $device($name) $key]
}

# Devices of equal width share their ring sides. Magic refuses taps that
# partly overlap, so a device of another width is set 0.4 um apart and its
# ring joined in li (and nwell).
proc bias::row {x y devices} {
    set last {}
    foreach item $devices {
        lassign $item name model w l nf
        if {$last ne {} && $w != $last} {
            set x [expr {$x + 0.57}]
            rect li [expr {$x - 0.655}] [expr {$y - 0.25}] [expr {$x + 0.085}] [expr {$y + 0.25}]
            if {[string match *pfet* $model]} {
                set half [expr {min($w, $last) / 2.0 + 1.1}]
                rect nwell [expr {$x - 0.7}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
            }
        }
        set half [expr {[ring $l $nf] / 2.0}]
        mos $name $model $w $l $nf [snap [expr {$x + $half}]] $y
        set x [expr {$x + 2 * $half}]
        set last $w
    }
    return $x
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Each net has one m2 track per height. A track runs east from its first
# connection to the net's m1 bus line, so two nets never share a height.

proc bias::point {net y x} {
    variable run
    lappend run($net,[snap $y]) $x
}

# Track height at a slot level
proc bias::at {name level} {
    variable slot
    return [expr {[get $name y] + $level * $slot}]
}

proc bias::strap {name level net strips} {
    set y [at $name $level]
    foreach k $strips {
        set x [lindex [get $name strips] $k]
        via1 $x $y
        point $net $y $x
    }
}

# Outer strip tied to its ring
proc bias::tie {name k} {
    set x     [lindex [get $name strips] $k]
    set y     [get $name y]
    set side  [expr {$k == 0 ? -1 : 1}]
    set ringx [expr {[get $name x] + $side * [get $name ring] / 2.0}]
    set half  [expr {max(0.17, min(2.0, [get $name w] - 0.2)) / 2.0}]
    rect li [expr {$x - $side * 0.085}] [expr {$y - $half}] [expr {$ringx + $side * 0.085}] [expr {$y + $half}]
}

# Dummy tied off in li
proc bias::dummy {name} {
    tie $name 0
    tie $name 1
    set x   [expr {[lindex [get $name strips] 0] + [get $name pitch] / 2.0}]
    set y   [get $name y]
    set top [expr {$y + [get $name height] / 2.0}]
    rect li [expr {$x - 0.085}] [expr {$y + [get $name pad]}] [expr {$x + 0.085}] $top
}

# Ring tap to a track
proc bias::ringtap {name level net} {
    set x [expr {[get $name x] - [get $name ring] / 2.0}]
    set y [at $name $level]
    mcon $x $y
    via1 $x $y
    point $net $y $x
}

# Top gate pads are joined in m1 per run of adjacent fingers, and each run
# goes to the track at y by one m1 stub. A stub that runs down over its own
# finger needs L 1 or more to clear the strips, so L 0.5 gates go up.
proc bias::gate {name fingers y net} {
    set l      [get $name l]
    set pitch  [get $name pitch]
    set strips [get $name strips]
    set pady   [expr {[get $name y] + [get $name pad]}]
    set half   [expr {($l - 0.04) / 2.0}]
    set groups {}
    set group  {}
    foreach finger $fingers {
        if {$group ne {} && $finger != [lindex $group end] + 1} {
            lappend groups $group
            set group {}
        }
        lappend group $finger
    }
    lappend groups $group
    foreach group $groups {
        set xa [expr {[lindex $strips [lindex $group 0]] + $pitch / 2.0}]
        set xb [expr {[lindex $strips [lindex $group end]] + $pitch / 2.0}]
        rect metal1 [expr {$xa - $half}] [expr {$pady - 0.115}] [expr {$xb + $half}] [expr {$pady + 0.115}]
        rect metal1 [expr {$xa - 0.16}] $pady [expr {$xa + 0.16}] $y
        via1 $xa $y
        point $net $y $xa
    }
}

# m2 tracks and bus-line vias, checked for overlaps
proc bias::tracks {} {
    variable run
    variable line
    variable reach
    set spans {}
    foreach key [lsort [array names run]] {
        lassign [split $key ,] net y
        set x  [dict get $line $net]
        set xs [lsort -real $run($key)]
        set xa [expr {[lindex $xs 0] - 0.2}]
        set xb [expr {$x + 0.2}]
        foreach span $spans {
            lassign $span other oy oa ob
            if {abs($oy - $y) < 0.45 && $oa < $xb && $xa < $ob} {
                error "bias: track $net at $y meets $other at $oy"
            }
        }
        lappend spans [list $net $y $xa $xb]
        rect metal2 $xa [expr {$y - 0.16}] $xb [expr {$y + 0.16}]
        via1 $x $y
        lappend reach($net) $y
    }
}

# m1 bus lines
proc bias::lines {} {
    variable line
    variable reach
    foreach net [array names reach] {
        set ys [lsort -real $reach($net)]
        set x  [dict get $line $net]
        rect metal1 [expr {$x - 0.16}] [expr {[lindex $ys 0] - 0.3}] \
                    [expr {$x + 0.16}] [expr {[lindex $ys end] + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# MIMs
# ------------------------------------------------------------------------------

# Mirrored, so that the generator's bottom-plate contact lies on the west
# and the east edge stays free for the top-plate strap.
proc bias::capacitor {name size x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select cell $name
    sideways
    centre $name $x $y
}

# Plate straps to the bus lines
proc bias::hookup {name top bottom yt yb} {
    variable device
    variable line
    variable reach
    lassign $device($name,box) west south east north
    if {max($yt, $yb) > $north - 0.7 || min($yt, $yb) < $south + 0.7} {
        error "bias: $name straps at $yt and $yb miss its plates"
    }
    set xt [dict get $line $top]
    set xb [dict get $line $bottom]
    rect metal4 [expr {$east - 2.5}] [expr {$yt - 0.5}] [expr {$xt + 0.4}] [expr {$yt + 0.5}]
    stack $xt $yt metal4
    rect metal3 [expr {$east - 0.1}] [expr {$yb - 0.5}] [expr {$xb + 0.4}] [expr {$yb + 0.5}]
    stack $xb $yb metal3
    lappend reach($top) $yt
    lappend reach($bottom) $yb
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
# draw_bias draws into the cell trops_bias and leaves it loaded.

proc draw_bias {} {
    array unset ::bias::device
    array unset ::bias::run
    array unset ::bias::reach
    set ::bias::line [dict create]
    load trops_bias -silent
    select top cell
    set grid [snap]
    snap internal

    # Floorplan
    set y1    6.6      ;# N1 row centre
    set y2   18.95     ;# N2
    set y3   31.3      ;# N3
    set y4   44.4      ;# P1
    set yr   15.6      ;# resistor array
    set x0    0.265    ;# N3, P1 and the resistors, rings touching x = 0
    set xrow 12.315    ;# N1 and N2, east of the resistors
    set c3   [expr {$y3 + 6.55}]    ;# track above N3
    set c4   [expr {$y4 + 6.6}]     ;# track above P1

    # N1 has MT1 amid MT2's eight fingers with dummies at the ends, and MA
    # halved outside them so that its centre is MT1's. MS1 and MS5 reach
    # only the middle tracks and sit at the east end, where few tracks pass.
    set n1 {
        {MA_W sky130_fd_pr__nfet_01v8 8.5 1   1}
        {DUML sky130_fd_pr__nfet_01v8 10  1   1}
        {MT2A sky130_fd_pr__nfet_01v8 10  1   4}
        {MT1  sky130_fd_pr__nfet_01v8 10  1   1}
        {MT2B sky130_fd_pr__nfet_01v8 10  1   4}
        {DUMR sky130_fd_pr__nfet_01v8 10  1   1}
        {MA_E sky130_fd_pr__nfet_01v8 8.5 1   1}
        {MS2  sky130_fd_pr__nfet_01v8 10  1   1}
        {ML   sky130_fd_pr__nfet_01v8 9   1   1}
        {MF   sky130_fd_pr__nfet_01v8 10  1   7}
        {MS1  sky130_fd_pr__nfet_01v8 1   0.5 1}
        {MS5  sky130_fd_pr__nfet_01v8 2   4   1}
    }
    # N2 vrefl tail and MBH in W 10 fingers
    set n2 {
        {MAL5 sky130_fd_pr__nfet_01v8 10  1   8}
        {MBH  sky130_fd_pr__nfet_01v8 10  1   20}
    }
    # N3 has the vrefh mirror MAH3 and MAH4 and the vrefl pair MAL1 and MAL2
    # in ABBA, four W 5 fingers each (MAH3 and MAL1 outer)
    set n3 {
        {MO1  sky130_fd_pr__nfet_01v8     10 4   5}
        {MAH  sky130_fd_pr__nfet_01v8     5  1   4}
        {MPH  sky130_fd_pr__nfet_01v8_lvt 10 0.5 20}
        {MAL  sky130_fd_pr__nfet_01v8     5  1   4}
        {MO2  sky130_fd_pr__nfet_01v8_lvt 10 1   13}
    }
    # P1 has MP1 and MP2, the vrefh pair MAH1 and MAH2, MAL3 and MAL4 in
    # ABBA, and the vrefh tail MAH5. MS3 and MS4
    # are one diffusion with their common node su in the middle.
    set p1 {
        {MP   sky130_fd_pr__pfet_01v8     10   1   4}
        {MBL  sky130_fd_pr__pfet_01v8     10   1   6}
        {MAHP sky130_fd_pr__pfet_01v8     10   1   4}
        {MAH5 sky130_fd_pr__pfet_01v8     10   1   8}
        {MALL sky130_fd_pr__pfet_01v8_lvt 10   1   4}
        {MPL  sky130_fd_pr__pfet_01v8_lvt 10   0.5 10}
        {MS   sky130_fd_pr__pfet_01v8     0.42 8   2}
    }
    set east [expr {max([bias::row $xrow $y1 $n1], [bias::row $xrow $y2 $n2], \
                        [bias::row $x0 $y3 $n3], [bias::row $x0 $y4 $p1])}]

    # Bus lines, ports last
    set x [expr {$east + 1.0}]
    foreach net {ng pg sb th tl st ah al ah1 al1 vg oh ol vdda vss vrefl vrefh} {
        dict set ::bias::line $net [bias::snap $x]
        set x [expr {$x + $::bias::column}]
    }
    set edge [bias::snap [expr {$x - $::bias::column + 1.0}]]

    # N1 wiring
    bias::dummy DUML
    bias::dummy DUMR
    foreach name {MT2A MT2B} {
        bias::strap $name  0 pg  {0 2 4}
        bias::strap $name  2 sb  {1 3}
        bias::gate  $name {0 1 2 3} [bias::at $name 3] ng
    }
    bias::strap MT1   3 ng   {0}
    bias::strap MT1  -6 vss  {1}
    bias::tie   MT1   1
    bias::gate  MT1  {0} [bias::at MT1 3] ng
    foreach name {MA_W MA_E} {
        bias::strap $name -6 vss {0}
        bias::strap $name  1 vg  {1}
        bias::gate  $name {0} [bias::at $name 3] ng
    }
    bias::strap MS2   4 st   {0}
    bias::strap MS2  -6 vss  {1}
    bias::gate  MS2  {0} [bias::at MS2 3] ng
    bias::strap ML   -6 vss  {0}
    bias::strap ML    5 tl   {1}
    bias::gate  ML   {0} [bias::at ML 3] ng
    bias::strap MF   -6 vss  {0 2 4 6}
    bias::strap MF   -2 th   {1 3 5 7}
    bias::gate  MF   [bias::every 0 6] [bias::at MF 3] ng
    bias::strap MS1   0 pg   {0}
    bias::tie   MS1   1
    bias::gate  MS1  {0} [bias::at MS1 4] st
    bias::strap MS5   1 vg   {0}
    bias::strap MS5  -1 vdda {1}
    bias::gate  MS5  {0} [bias::at MS5 6] vdda

    # N2 wiring
    bias::strap MAL5 -6 vss   [bias::every 0 8 2]
    bias::strap MAL5 -1 al    [bias::every 1 7 2]
    bias::gate  MAL5 [bias::every 0 7] [bias::at MAL5 0] ng
    bias::strap MBH  -6 vss   [bias::every 0 20 2]
    bias::strap MBH   1 vrefh [bias::every 1 19 2]
    bias::gate  MBH  [bias::every 0 19] [bias::at MBH 0] ng

    # N3 wiring, W 5 fingers on the middle tracks
    bias::ringtap MO1 -7 vss
    bias::strap MO1   4 th    {0 2 4}
    bias::strap MO1  -6 vdda  {1 3 5}
    bias::gate  MO1  [bias::every 0 4] [bias::at MO1 8] vg
    bias::strap MAH  -3 ah1   {0 4}
    bias::strap MAH  -2 vss   {1 3}
    bias::strap MAH  -1 oh    {2}
    bias::gate  MAH  {0 1 2 3} [bias::at MAH -3] ah1
    bias::strap MPH   6 vrefh [bias::every 0 20 2]
    bias::strap MPH  -4 vrefh [bias::every 0 20 2]
    bias::strap MPH  -5 vrefh [bias::every 0 20 2]
    bias::strap MPH  -6 vdda  [bias::every 1 19 2]
    bias::gate  MPH  [bias::every 0 19] $c3 oh
    bias::strap MAL   1 al1   {0 4}
    bias::strap MAL   2 al    {1 3}
    bias::strap MAL   3 ol    {2}
    bias::gate  MAL  {0 3} [bias::at MAL 5] tl
    bias::gate  MAL  {1 2} [bias::at MAL 7] vrefl
    bias::strap MO2  -6 vdda  [bias::every 0 12 2]
    bias::strap MO2   5 tl    [bias::every 1 13 2]
    bias::gate  MO2  [bias::every 0 12] [bias::at MO2 -6] vdda

    # P1 wiring
    bias::strap MP   -4 pg    {0 4}
    bias::strap MP   -6 vdda  {1 3}
    bias::strap MP   -3 ng    {2}
    bias::gate  MP   {0 1 2 3} [bias::at MP -4] pg
    bias::tie   MBL   0
    bias::strap MBL  -6 vdda  {0 2 4 6}
    bias::strap MBL  -2 vrefl {1 3 5}
    bias::gate  MBL  [bias::every 0 5] [bias::at MBL -4] pg
    bias::strap MAHP  1 ah1   {0 4}
    bias::strap MAHP -1 ah    {1 3}
    bias::strap MAHP  2 oh    {2}
    bias::gate  MAHP {0 3} [bias::at MAHP 6] th
    bias::gate  MAHP {1 2} [bias::at MAHP 7] vrefh
    bias::tie   MAH5  0
    bias::strap MAH5 -6 vdda  [bias::every 0 8 2]
    bias::strap MAH5 -1 ah    [bias::every 1 7 2]
    bias::gate  MAH5 [bias::every 0 7] [bias::at MAH5 -4] pg
    bias::strap MALL  3 al1   {0 4}
    bias::strap MALL -6 vdda  {1 3}
    bias::strap MALL  4 ol    {2}
    bias::gate  MALL {0 1 2 3} [bias::at MALL 3] al1
    bias::strap MPL   5 vss   [bias::every 0 10 2]
    bias::strap MPL  -2 vrefl [bias::every 1 9 2]
    bias::strap MPL  -5 vrefl [bias::every 1 9 2]
    bias::gate  MPL  [bias::every 0 9] $c4 ol
    bias::strap MS    0 st    {0}
    bias::tie   MS    2
    bias::gate  MS   {0 1} [bias::at MS 5] vss

    # RA in eight 12.5 um segments and RP in two of 12.35 um, alternated as
    # D A A P A A A A P A A D. Both lengths have their heads between 6.7 and
    # 8.1 um from the centre. The array is set 0.4 um in, so that its poly
    # implants stay east of x = 0.
    set xs {}
    foreach i [bias::every 0 11] kind {D A A P A A A A P A A D} {
        set x [bias::snap [expr {$x0 + 0.4 + 0.9 * $i}]]
        lappend xs $x
        set l [expr {$kind eq "P" ? 12.35 : 12.5}]
        bias::place R$i sky130_fd_pr__res_high_po_0p35 $x $yr l $l guard 0
    }
    set head [expr {$yr + 7.35}]
    set high [expr {$yr + 7.7}]
    set low  [expr {$yr - 7.7}]

    # RA from vg at 1 to vdda at 10, links over an RP segment on metal2
    foreach {a b} {1 2 4 5 6 7 9 10} {
        bias::rect metal1 [lindex $xs $a] [expr {$yr - 8.0}] [lindex $xs $b] [expr {$yr - 6.3}]
    }
    foreach {a b} {2 4 5 6 7 9} {
        bias::via1 [lindex $xs $a] $high
        bias::via1 [lindex $xs $b] $high
        bias::rect metal2 [lindex $xs $a] [expr {$high - 0.13}] [lindex $xs $b] [expr {$high + 0.13}]
    }

    # RP from vss at 3 to sb at 8
    bias::via1 [lindex $xs 3] $low
    bias::via1 [lindex $xs 8] $low
    bias::rect metal2 [lindex $xs 3] [expr {$low - 0.13}] [lindex $xs 8] [expr {$low + 0.13}]

    # Dummies shorted end to end
    foreach i {0 11} {
        set x [lindex $xs $i]
        bias::rect metal1 [expr {$x - 0.16}] [expr {$yr - 8.0}] [expr {$x + 0.16}] [expr {$yr + 8.0}]
    }

    # Resistor ends to free N2 tracks
    foreach {i net level} {1 vg 2  10 vdda 4  8 sb 3  0 vss -6  3 vss -6  11 vss -6} {
        set x [lindex $xs $i]
        set y [expr {$y2 + $level * $::bias::slot}]
        bias::rect metal1 [expr {$x - 0.16}] $head [expr {$x + 0.16}] [expr {$y - 0.16}]
        bias::via1 $x $y
        bias::point $net $y $x
    }

    bias::tracks

    # Port pads on the east edge. The vrefh and vrefl pads continue the
    # tracks of MPH and MPL, which carry the current of the cells.
    set ports [list \
        vrefh [expr {$y3 + 3.6}]  0.5 \
        vrefl [expr {$y4 - 1.2}]  0.5 \
        vdda  1.8                 1.0 \
        vss   0.5                 1.0]
    foreach {net y height} $ports {
        set x [dict get $::bias::line $net]
        bias::rect metal2 [expr {$x - 0.3}] [expr {$y - $height / 2}] $edge [expr {$y + $height / 2}]
        bias::via1 $x $y
        lappend ::bias::reach($net) $y
    }

    # MIMs over the rows
    bias::capacitor XCG  30 49.715 36.0
    bias::capacitor XCOH 4  59.915 15.2
    bias::capacitor XCOL 4  59.915 8.2
    # Strap heights clear of the m2 tracks that cross the bus lines
    bias::hookup XCG  vg vdda 40.0 23.0
    bias::hookup XCOH oh vdda 16.2 13.8
    bias::hookup XCOL ol vss  9.2  6.8

    bias::lines

    # Ports
    set index 1
    foreach {net y height} $ports {
        set ya [bias::snap [expr {$y - $height / 2}]]
        set yb [bias::snap [expr {$y + $height / 2}]]
        box [bias::snap [expr {$edge - 0.5}]]um ${ya}um ${edge}um ${yb}um
        label $net FreeSans 0.2 0 0 0 c metal2
        port make $index
        incr index
    }

    select clear
    box 0 0 0 0
    snap $grid
}

# ------------------------------------------------------------------------------
# Line A
# ------------------------------------------------------------------------------

# Both blocks are drawn in Magic's default units, and the assembly works in
# microns from here on.
draw_cell
draw_bias
units microns
snap user
load trops_line_a -force

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Port in the schematic's order, so that the extracted subcircuit keeps it
set pin_order {in out d1 d2 d3 d4 d5 d6 d7 d8 vrefh vrefl vdda vss}
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.2 0 0 0 c $layer
    port make [expr {[lsearch $::pin_order $name] + 1}]
}

# Port rectangle {x0 y0 x1 y1} of a block, read from its label
proc port_box {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    set found [box values]
    load trops_line_a
    return $found
}

proc block_box {cell} {
    load $cell
    select top cell
    set found [box values]
    load trops_line_a
    return $found
}

# Via stack at a point, each cut inside a 1 um landing on both metals
proc stack {x y from to} {
    set cuts {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        foreach metal [list metal$level metal[expr {$level + 1}]] {
            rect $metal [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

proc band {box} {
    lassign $box - y0 - y1
    return [list $y0 $y1]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The reference sits at the input end. Four metal3 tracks between it and the
# first dummy join its pads to the row's rails. Both decoupling strips lie
# under the reference and the row, and join the rails at the output end, so
# that the reference and the MIMs feed the rails from opposite ends.

foreach name {in out tap vss vdda vrefh vrefl} {
    set cell_port($name) [port_box trops_cell $name]
}
set pitch       [lindex $cell_port(vss) 2]
set height      [lindex $cell_port(tap) 3]
set bias_width  [lindex [block_box trops_bias] 2]

set track_width 1.0
set track_pitch 1.6
set near_x      [expr {$bias_width + 1.0}]
set row_x       [expr {$near_x + 4 * $track_pitch + 1.0}]
set row_end     [expr {$row_x + 10 * $pitch}]
set far_x       [expr {$row_end + 4.6}]
set tap_length  4.0
set top_edge    [expr {$height + $tap_length}]
set strip_gap   2.0
set strip_width 31.86

proc cell_x {index} {
    return [expr {$::row_x + $index * $::pitch}]
}

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

getcell trops_bias child 0 0 parent 0um 0um
identify xbias

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------
# One row of ten cells from x = row_x in the cell being drawn: a dummy, the
# line's eight cells, numbered from first, and a dummy. Line A's jumpers are
# a1 to a7 and line B's b9 to b15, as in their schematics.
#
# Cell k's out drives cell k+1's in on one straight metal2 jumper, labelled
# with the schematic's net name so that benches can probe it. Both
# dummies have their input strapped down to a via1 on the vss rail, and their
# output and tap left open. Every tap runs straight up by the same length to
# the top edge, so the eight tap wires load their cells equally. The input
# and output rise on metal4 from a via2 on the pad and a via3 beside it,
# whose narrow metal3 landing clears the vrefh strap above it.
#
# The cells' rails are 0.5 um of metal2 for vrefh and vrefl and 1 um of
# metal1 for vdda, about 66 and 33 ohm along the row. Metal3 straps over the
# row, tied down in the middle of every cell, carry them in parallel.

proc row {first prefix} {
    global cell_port height top_edge pitch row_x row_end

    for {set index 0} {$index < 10} {incr index} {
        getcell trops_cell child 0 0 parent [cell_x $index]um 0um
        switch $index {
            0       {identify xdummy_in}
            9       {identify xdummy_out}
            default {identify xc[expr {$index + $first - 1}]}
        }
    }

    for {set index 1} {$index < 8} {incr index} {
        lassign $cell_port(out) x0 y0
        lassign $cell_port(in) - - x1 y1
        rect metal2 [expr {[cell_x $index] + $x0}] $y0 [expr {[cell_x [expr {$index + 1}]] + $x1}] $y1
        label $prefix[expr {$index + $first - 1}] FreeSans 0.2 0 0 0 c metal2
    }

    foreach index {0 9} {
        set x [cell_x $index]
        lassign $cell_port(in) x0 - x1 y1
        rect metal2 [expr {$x + $x0}] 0.3 [expr {$x + $x1}] $y1
        rect via1 [expr {$x + 0.42}] 0.47 [expr {$x + 0.68}] 0.73
    }

    for {set index 1} {$index <= 8} {incr index} {
        lassign $cell_port(tap) x0 - x1
        pin d[expr {$index + $first - 1}] metal2 [expr {[cell_x $index] + $x0}] $height [expr {[cell_x $index] + $x1}] $top_edge
    }

    foreach {name index side} {in 1 1 out 8 -1} {
        lassign $cell_port($name) x0 y0 x1 y1
        set xc [expr {[cell_x $index] + ($x0 + $x1) / 2.0}]
        set xv [expr {$xc + $side * 0.7}]
        set yc [expr {($y0 + $y1) / 2.0}]
        rect metal3 [expr {min($xc, $xv) - 0.3}] [expr {$yc - 0.2}] [expr {max($xc, $xv) + 0.3}] [expr {$yc + 0.2}]
        rect via2   [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
        rect via3   [expr {$xv - 0.2}] [expr {$yc - 0.2}] [expr {$xv + 0.2}] [expr {$yc + 0.2}]
        rect metal4 [expr {$xv - 0.3}] [expr {$yc - 0.3}] [expr {$xv + 0.3}] $top_edge
        pin $name metal4 [expr {$xv - 0.3}] [expr {$top_edge - 1.0}] [expr {$xv + 0.3}] $top_edge
    }

    lassign [band $cell_port(vrefh)] h0 h1
    lassign [band $cell_port(vrefl)] l0 l1
    lassign [band $cell_port(vdda)] d0 d1
    rect metal3 $row_x $h0 $row_end $h1
    rect metal3 $row_x $l0 $row_end $l1
    rect metal3 $row_x $d0 $row_end $d1
    for {set index 0} {$index < 10} {incr index} {
        set xc [expr {[cell_x $index] + $pitch / 2.0}]
        foreach {y0 y1} [list $h0 $h1 $l0 $l1] {
            rect via2 [expr {$xc - 0.3}] [expr {$y0 + 0.11}] [expr {$xc + 0.3}] [expr {$y1 - 0.11}]
        }
        stack $xc [expr {($d0 + $d1) / 2.0}] 1 3
    }
}

row 1 a

# ------------------------------------------------------------------------------
# Reference to row
# ------------------------------------------------------------------------------
# The row's rails run left to their track and the reference's metal2 pads
# right to theirs. Each track is a metal3 riser between the two.

set rail_layer {vss metal1 vdda metal1 vrefh metal2 vrefl metal2}
set rail_level {vss 1 vdda 1 vrefh 2 vrefl 2}
foreach net {vss vdda vrefl vrefh} index {0 1 2 3} {
    set x0 [expr {$near_x + $index * $track_pitch}]
    set xc [expr {$x0 + $track_width / 2.0}]
    lassign [band $cell_port($net)] y0 y1
    rect [dict get $rail_layer $net] $x0 $y0 $row_x $y1
    set rail_y [expr {($y0 + $y1) / 2.0}]
    stack $xc $rail_y [dict get $rail_level $net] 3

    lassign [port_box trops_bias $net] p0 y0 - y1
    rect metal2 $p0 $y0 [expr {$x0 + $track_width}] $y1
    set pad_y [expr {($y0 + $y1) / 2.0}]
    stack $xc $pad_y 2 3

    rect metal3 $x0 [expr {min($rail_y, $pad_y) - 0.5}] [expr {$x0 + $track_width}] [expr {max($rail_y, $pad_y) + 0.5}]
}

# ------------------------------------------------------------------------------
# Decoupling strips
# ------------------------------------------------------------------------------
# Eleven 30 um MIM squares for vrefh and eleven for vrefl, each one column
# from the generator turned to lie along the row. The generator joins the top
# plates through their middle and the bottom-plate contacts along the lower
# edge, both on metal4 and both out to the strip's ends. At the output end
# they drop to three metal3 tracks, which the row's rails reach.

set top_link   {16.40 16.92}
set bottom_bar {0.0 0.52}
foreach {net index} {vrefh 0 vrefl 1 vdda 2} {
    set far($net) [expr {$far_x + $index * $track_pitch}]
    lassign [band $cell_port($net)] y0 y1
    rect [dict get $rail_layer $net] $row_end $y0 [expr {$far($net) + $track_width}] $y1
    set top($net) [expr {($y0 + $y1) / 2.0 + 0.5}]
    stack [expr {$far($net) + $track_width / 2.0}] [expr {($y0 + $y1) / 2.0}] [dict get $rail_level $net] 3
}

foreach net {vrefh vrefl vdda} {
    set drops($net) {}
}
foreach {name net index} {xch vrefh 1 xcl vrefl 2} {
    set y [expr {-$index * ($strip_width + $strip_gap)}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 30 l 30 nx 1 ny 11
    select cell $name
    rotate 90
    move to 0um ${y}um
    select clear
    select cell $name
    set strip_end [expr {[lindex [box values] 2] - 0.5}]
    select clear

    foreach {plate target} [list $top_link $net $bottom_bar vdda] {
        lassign $plate y0 y1
        set yc [expr {$y + ($y0 + $y1) / 2.0}]
        rect metal4 $strip_end [expr {$y + $y0}] [expr {$far($target) + $track_width}] [expr {$y + $y1}]
        stack [expr {$far($target) + $track_width / 2.0}] $yc 3 4
        lappend drops($target) $yc
    }
}
foreach net {vrefh vrefl vdda} {
    set low [expr {[tcl::mathfunc::min {*}$drops($net)] - 0.5}]
    rect metal3 $far($net) $low [expr {$far($net) + $track_width}] $top($net)
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {vss vdda vrefh vrefl} {
    lassign [band $cell_port($net)] y0 y1
    pin $net [dict get $rail_layer $net] [expr {$row_end - 1.0}] $y0 $row_end $y1
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
save trops_line_a
gds write trops_line_a.gds
puts "line A written"

# ------------------------------------------------------------------------------
# Line B
# ------------------------------------------------------------------------------
# Line B is the same row of ten cells at the same pitch, jumpers b9 to b15
# and taps d9 to d16, without a reference or decoupling of its own: its
# rails enter as ports at its input end, where line A's output end meets it,
# and carry line A's vrefh and vrefl. The row starts at x = 0.

load trops_line_b -force
set pin_order {in out d9 d10 d11 d12 d13 d14 d15 d16 vrefh vrefl vdda vss}
set row_x   0.0
set row_end [expr {10 * $pitch}]

row 9 b

foreach net {vss vdda vrefh vrefl} {
    lassign [band $cell_port($net)] y0 y1
    pin $net [dict get $rail_layer $net] $row_x $y0 [expr {$row_x + 1.0}] $y1
}

select top cell
save trops_line_b
gds write trops_line_b.gds
puts "line B written"
quit -noprompt
