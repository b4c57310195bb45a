# ----------------------------------------------------------------------------
# if_buffer.tcl    IF buffer layout from the kit's generators
# ----------------------------------------------------------------------------

# Coordinates are in um with the pair's axis of symmetry at x = 0. Each
# generated device is placed by its centre, and neighbours in a row sit one
# boundary width apart so that their guard rings coincide. The level loop
# sits in a row above the tails, wired on Metal4 columns up to Metal3 tracks,
# one track a net.

drc off
load if_buffer -silent
box 0 0 0 0

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name x y generator args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# contact with pads on both metals, centred on x y
proc via {contact lower upper x y {size 0.3}} {
    set half [expr {$size/2.0}]
    set pad  [expr {$half + 0.1}]
    rect $lower [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    rect $upper [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    rect $contact [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# metal1 to metal4 stack
proc stack {x y} {
    via via1 metal1 metal2 $x $y
    via via2 metal2 metal3 $x $y
    via via3 metal3 metal4 $x $y
}

# via2 down to every second source or drain stripe of a device
proc stripes {x0 pitch first last y1 y2} {
    for {set k $first} {$k <= $last} {incr k 2} {
        set x [expr {$x0 + $k*$pitch}]
        rect via2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2
    }
}

# width between the centres of two abutting devices, for nf fingers of length l
proc span {nf l} {
    return [expr {$nf*($l + 0.38) + 1.02}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# XMP and XMN are each split into two 30-finger halves, placed XMP XMN XMN
# XMP with a dummy at each end. Even stripes are sources (TAIL), odd stripes
# drains.
set pair_pitch 0.51
set pair_width [expr {30*$pair_pitch + 1.02}]
set dummy_width [expr {2*$pair_pitch + 1.02}]
set pair {sg13g2::sg13_lv_pmos w 5 l 0.13 nf 30 guard 1 conn_gates 1}
set a_x [expr {1.5*$pair_width}]
set b_x [expr {0.5*$pair_width}]
set d_x [expr {2*$pair_width + 0.5*$dummy_width}]

place mp1 -$a_x 0 {*}$pair
place mn1 -$b_x 0 {*}$pair
place mn2  $b_x 0 {*}$pair
place mp2  $a_x 0 {*}$pair
place md1 -$d_x 0 sg13g2::sg13_lv_pmos w 5 l 0.13 nf 2 guard 1 conn_gates 1
place md2  $d_x 0 sg13g2::sg13_lv_pmos w 5 l 0.13 nf 2 guard 1 conn_gates 1

# dummies shorted to their guard rings (VDD)
foreach x [list -$d_x $d_x] {
    rect metal1 [expr {$x - $dummy_width/2}] -3.09 [expr {$x + $dummy_width/2}] 3.09
}

# straps: TAILP at the ends, TAILN in the middle of the top, OUTP in the
# middle, OUTN at the bottom
set row_half [expr {2*$pair_width}]
rect metal3 -$row_half  1.05 -16.55  2.25
rect metal3 -16.10      1.05  16.10  2.25
rect metal3  16.55      1.05 $row_half 2.25
rect metal3 -$row_half -0.60 $row_half  0.60
rect metal3 -$row_half -2.25 $row_half -1.05
foreach x [list -$a_x -$b_x $b_x $a_x] {
    stripes [expr {$x - 15*$pair_pitch}] $pair_pitch 0 30 1.15 2.15
}
foreach x [list -$a_x $a_x] {
    stripes [expr {$x - 15*$pair_pitch}] $pair_pitch 1 29 -2.15 -1.15
}
foreach x [list -$b_x $b_x] {
    stripes [expr {$x - 15*$pair_pitch}] $pair_pitch 1 29 -0.50 0.50
}

# gates: INP above the row, INN below it
# Each stub is centred on a gate contact, because the contact pads stand
# 45 nm proud of the gate bar and a stub between them leaves an M2.b notch.
rect metal2 -29.7  4.0 29.7  4.4
rect metal2 -29.7 -4.4 29.7 -4.0
foreach x [list -$a_x $a_x] {
    foreach offset {-4.845 -0.255 0.255 4.845} {
        set stub [expr {$x + $offset}]
        rect metal2 [expr {$stub-0.15}] 2.6 [expr {$stub+0.15}] 4.4
    }
}
foreach x [list -$b_x $b_x] {
    foreach offset {-4.845 -0.255 0.255 4.845} {
        set stub [expr {$x + $offset}]
        rect metal2 [expr {$stub-0.15}] -4.4 [expr {$stub+0.15}] -2.6
    }
}

# ----------------------------------------------------------------------------
# Tails
# ----------------------------------------------------------------------------

# XMTP on the left, XMTN on the right. Even stripes are sources (VDD), odd
# stripes drains.
set tail_y 8.0
set tail_pitch 0.88
set tail_width [span 20 0.5]
set t_x [expr {0.5*$tail_width}]

# At w 4 and l 0.5 the generator's full via cover leaves the source and
# drain Metal2 0.105 um from the gate bar (M2.b), so the cover is cut to 90 %.
place mt1 -$t_x $tail_y sg13g2::sg13_lv_pmos w 4 l 0.5 nf 20 guard 1 conn_gates 1 viasrc 90 viadrn 90
place mt2  $t_x $tail_y sg13g2::sg13_lv_pmos w 4 l 0.5 nf 20 guard 1 conn_gates 1 viasrc 90 viadrn 90

# wells of the two rows joined
set tail_half $tail_width
rect nwell [expr {-$tail_half-0.46}] 3.0 [expr {$tail_half+0.46}] [expr {$tail_y-2.5}]

# straps: TAILP left and TAILN right in the middle, VDD at the bottom
set vdd_x 35.6
rect metal3 -$tail_half [expr {$tail_y-0.475}] -0.30 [expr {$tail_y+0.475}]
rect metal3  0.30 [expr {$tail_y-0.475}] $tail_half [expr {$tail_y+0.475}]
rect metal3 -$vdd_x [expr {$tail_y-1.75}] $vdd_x [expr {$tail_y-0.8}]
foreach x [list -$t_x $t_x] {
    stripes [expr {$x - 10*$tail_pitch}] $tail_pitch 1 19 [expr {$tail_y-0.375}] [expr {$tail_y+0.375}]
    stripes [expr {$x - 10*$tail_pitch}] $tail_pitch 0 20 [expr {$tail_y-1.65}] [expr {$tail_y-0.9}]
}

# gates on the CONTROL bus
set bus_y [expr {$tail_y + 3.5}]
rect metal2 -19.30 [expr {$bus_y-0.2}] 17.6 [expr {$bus_y+0.2}]
foreach x [list -$t_x $t_x] {
    foreach offset {-6.6 -0.44 0.44 6.6} {
        set stub [expr {$x + $offset}]
        rect metal2 [expr {$stub-0.2}] [expr {$tail_y+2.1}] [expr {$stub+0.2}] [expr {$bus_y+0.2}]
    }
}
via via2 metal2 metal3 -19.0 $bus_y
via via3 metal3 metal4 -19.0 $bus_y

# TAILN from XMTN down to the pair
foreach x {4.0 14.0} {
    rect metal4 [expr {$x-0.5}] 1.05 [expr {$x+0.5}] [expr {$tail_y+0.475}]
    rect via3 [expr {$x-0.4}] 1.15 [expr {$x+0.4}] 2.15
    rect via3 [expr {$x-0.4}] [expr {$tail_y-0.375}] [expr {$x+0.4}] [expr {$tail_y+0.375}]
}

# TAILP from XMTP down to both pair ends, the right one through Metal5
rect metal4 -18.0 1.05 -17.0 [expr {$tail_y+0.475}]
rect via3 -17.9 1.15 -17.1 2.15
rect via3 -17.9 [expr {$tail_y-0.375}] -17.1 [expr {$tail_y+0.375}]
rect metal4 17.0 1.05 18.0 5.3
rect via3 17.1 1.15 17.9 2.15
rect metal5 -18.0 4.5 18.0 5.3
via via4 metal4 metal5 -17.5 4.9
via via4 metal4 metal5  17.5 4.9

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

set load_y -9.4
set load_x 5.56
set load_l 8.2
place rlp -$load_x $load_y sg13g2::rppd w 10 l $load_l bar 0 vias 0 guard 1
place rln  $load_x $load_y sg13g2::rppd w 10 l $load_l bar 0 vias 0 guard 1

# top heads widened for the stacks, bottom heads tied to the substrate ring
set head_y [expr {$load_y + 0.5*$load_l + 0.325}]
foreach x [list -$load_x $load_x] {
    rect metal1 [expr {$x-4.9}] [expr {$head_y-0.275}] [expr {$x+4.9}] [expr {$head_y+0.275}]
    rect metal1 [expr {$x-4.9}] [expr {$load_y-0.5*$load_l-1.0}] [expr {$x+4.9}] [expr {$load_y-0.5*$load_l-0.2}]
}

# outputs down from the pair straps
rect metal4 [expr {-$load_x-0.5}] [expr {$head_y-0.25}] [expr {-$load_x+0.5}] 0.6
rect via3 [expr {-$load_x-0.4}] -0.5 [expr {-$load_x+0.4}] 0.5
rect metal4 [expr {$load_x-0.5}] [expr {$head_y-0.25}] [expr {$load_x+0.5}] -1.05
rect via3 [expr {$load_x-0.4}] -2.15 [expr {$load_x+0.4}] -1.15
foreach x [list -$load_x $load_x] {
    foreach offset {-3.6 -1.2 1.2 3.6} {
        stack [expr {$x+$offset}] $head_y
    }
    rect metal4 [expr {$x-3.85}] [expr {$head_y-0.25}] [expr {$x+3.85}] [expr {$head_y+0.25}]
}

# ----------------------------------------------------------------------------
# Level loop row
# ----------------------------------------------------------------------------

# Every device's terminals rise on Metal4 columns to the track of their net.
# Each column is listed as net, x and the y of its lower end.
set loop_y 17.0
set loop_base [expr {$loop_y - 3.05}]
set columns {}
set devices {}
set tracks {VSS VDD IBIAS ESOURCE REF HALF RSOURCE RLEVEL EDIODEA EDIODEB PDIODE CONTROL TAILP TAILN}
set track_y0 25.0

proc column {net x y} {
    global columns
    via via3 metal3 metal4 $x $y
    lappend columns [list $net $x $y]
}

# MOS with its even stripes on one net, odd stripes on another and the gate
# on a third; w is one finger's width
proc mos {name x y generator w l nf even odd gate} {
    global devices
    lappend devices [list $x [string match *pmos $generator]]
    place $name $x $y $generator w $w l $l nf $nf guard 1 conn_gates 1 viasrc 90 viadrn 90
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - 0.5*$nf*$pitch}]
    set half [expr {0.5*$w}]
    set reach [expr {max(0.75, 0.5*$nf*$pitch + 0.1)}]
    if {$w >= 4} {
        set even_y [list [expr {$y+0.3}] [expr {$y+1.0}]]
        set odd_y  [list [expr {$y-1.0}] [expr {$y-0.3}]]
    } else {
        set even_y [list [expr {$y+0.15}] [expr {$y+0.8}]]
        set odd_y  [list [expr {$y-0.8}] [expr {$y-0.15}]]
    }
    lassign $even_y e1 e2
    lassign $odd_y o1 o2
    rect metal3 [expr {$x-$reach}] $e1 [expr {$x+$reach}] $e2
    rect metal3 [expr {$x-$reach}] $o1 [expr {$x+$reach}] $o2
    stripes $first $pitch 0 $nf [expr {$e1+0.1}] [expr {$e2-0.1}]
    stripes $first $pitch 1 $nf [expr {$o1+0.1}] [expr {$o2-0.1}]
    column $even [expr {$x-0.6}] [expr {0.5*($e1+$e2)}]
    column $odd  [expr {$x+0.6}] [expr {0.5*($o1+$o2)}]

    # gate stub on the finger nearest the centre, jogged to the centre
    set finger [expr {$first + (floor(0.5*($nf-1)) + 0.5)*$pitch}]
    set top [expr {$y + $half + 0.075}]
    set pad [expr {$y + $half + 1.2}]
    rect metal2 [expr {$finger-0.15}] $top [expr {$finger+0.15}] [expr {$pad+0.2}]
    rect metal2 [expr {min($finger,$x)-0.25}] [expr {$pad-0.25}] [expr {max($finger,$x)+0.25}] [expr {$pad+0.25}]
    via via2 metal2 metal3 $x $pad
    column $gate $x $pad
}

# rppd with a stack on each head; a head tied to the ring takes no net
proc resistor {name x base w l top bottom {offset 0}} {
    global devices
    lappend devices [list $x 0]
    set y [expr {$base + 0.5*$l + 1.17}]
    place $name $x $y sg13g2::rppd w $w l $l bar 0 vias 0 guard 1
    set pad [expr {max(0.3, 0.5*$w - 0.1)}]
    set up   [expr {$y + 0.5*$l + 0.325}]
    set down [expr {$y - 0.5*$l - 0.325}]
    rect metal1 [expr {$x-$pad}] [expr {$up-0.275}] [expr {$x+$pad}] [expr {$up+0.275}]
    if {$bottom eq ""} {
        rect metal1 [expr {$x-$pad}] [expr {$y-0.5*$l-1.0}] [expr {$x+$pad}] [expr {$y-0.5*$l-0.2}]
    } else {
        rect metal1 [expr {$x-$pad}] [expr {$down-0.275}] [expr {$x+$pad}] [expr {$down+0.275}]
    }
    set top_x [expr {$x + $offset}]
    via via1 metal1 metal2 $x $up
    via via2 metal2 metal3 $x $up
    if {$offset != 0} {
        rect metal3 [expr {min($x,$top_x)-0.25}] [expr {$up-0.25}] [expr {max($x,$top_x)+0.25}] [expr {$up+0.25}]
    }
    column $top $top_x $up
    if {$bottom ne ""} {
        set bottom_x [expr {$x - $offset}]
        via via1 metal1 metal2 $x $down
        via via2 metal2 metal3 $x $down
        if {$offset != 0} {
            rect metal3 [expr {min($x,$bottom_x)-0.25}] [expr {$down-0.25}] [expr {max($x,$bottom_x)+0.25}] [expr {$down+0.25}]
        }
        column $bottom $bottom_x $down
    }
}

# PMOS, left of the TAILN column
set p_l 0.5
set x [expr {-16.3 + 0.5*[span 2 0.5]}]
mos mr   $x $loop_y sg13g2::sg13_lv_pmos 4 0.5 2 VDD IBIAS IBIAS
set x [expr {$x + 0.5*([span 2 0.5] + [span 1 0.5])}]
mos mo   $x $loop_y sg13g2::sg13_lv_pmos 4 0.5 1 VDD ESOURCE IBIAS
set x [expr {$x + [span 1 0.5]}]
mos mf   $x $loop_y sg13g2::sg13_lv_pmos 4 0.5 1 VDD REF IBIAS
set x [expr {$x + [span 1 0.5]}]
mos mtr  $x $loop_y sg13g2::sg13_lv_pmos 4 0.5 1 VDD RSOURCE CONTROL
set x [expr {$x + 0.5*([span 1 0.5] + [span 10 0.5])}]
mos md   $x $loop_y sg13g2::sg13_lv_pmos 4 0.5 10 REF VSS VSS
set x [expr {$x + 0.5*([span 10 0.5] + [span 4 0.13])}]
mos mq   $x $loop_y sg13g2::sg13_lv_pmos 4 0.13 4 RSOURCE RLEVEL VSS
set x [expr {$x + 0.5*([span 4 0.13] + [span 2 1])}]
mos ea   $x $loop_y sg13g2::sg13_lv_pmos 4 1 2 ESOURCE EDIODEA RLEVEL
set x [expr {$x + [span 2 1]}]
mos eb   $x $loop_y sg13g2::sg13_lv_pmos 4 1 2 ESOURCE EDIODEB HALF
set p_right [expr {$x + 0.5*[span 2 1] + 0.46}]

# PMOS mirror, right of the TAILN column
set x [expr {20.0 + 0.5*[span 1 2]}]
set q_left [expr {$x - 0.5*[span 1 2] - 0.46}]
mos pd   $x $loop_y sg13g2::sg13_lv_pmos 4 2 1 VDD PDIODE PDIODE
set x [expr {$x + [span 1 2]}]
mos pe   $x $loop_y sg13g2::sg13_lv_pmos 4 2 1 VDD CONTROL PDIODE
set q_right [expr {$x + 0.5*[span 1 2] + 0.46}]

# NMOS
set n_y [expr {$loop_base + 1.77}]
set x [expr {$q_right + 2.0 + 0.5*[span 1 2]}]
set n_left [expr {$x - 0.5*[span 1 2]}]
mos na   $x $n_y sg13g2::sg13_lv_nmos 2 2 1 VSS EDIODEA EDIODEA
set x [expr {$x + [span 1 2]}]
mos nc   $x $n_y sg13g2::sg13_lv_nmos 2 2 1 VSS CONTROL EDIODEA
set x [expr {$x + [span 1 2]}]
mos nb   $x $n_y sg13g2::sg13_lv_nmos 2 2 1 VSS EDIODEB EDIODEB
set x [expr {$x + [span 1 2]}]
mos nd   $x $n_y sg13g2::sg13_lv_nmos 2 2 1 VSS PDIODE EDIODEB
set n_right [expr {$x + 0.5*[span 1 2]}]

# resistors
set x [expr {$n_right + 4.5}]
resistor rs $x $loop_base 4 2.3 TAILP TAILN 1.2
set x [expr {$x + 5.0}]
resistor rr $x $loop_base 0.5 8.4 RLEVEL ""
set x [expr {$x + 3.0}]
resistor ra $x $loop_base 0.5 30 REF HALF 1.3
set x [expr {$x + 4.0}]
resistor rb $x $loop_base 0.5 30 HALF ""
set loop_right [expr {$x + 1.0}]

# ring ties: VDD under the PMOS rings, VSS under the NMOS and resistor rings
# The rails stay clear of the rings and join each ring by a 0.5 um tab, since
# a rail along a ring makes a wide line that needs 0.22 um to the gate bars.
set p_left -16.76
set p_rail [expr {$loop_base-0.225}]
set n_rail [expr {$loop_base-0.425}]
rect metal1 [expr {$p_left-0.1}] [expr {$p_rail-0.125}] $p_right [expr {$p_rail+0.125}]
rect metal1 [expr {$q_left-0.1}] [expr {$p_rail-0.125}] $q_right [expr {$p_rail+0.125}]
rect metal1 [expr {$n_left-0.85}] [expr {$n_rail-0.125}] $loop_right [expr {$n_rail+0.125}]
foreach item $devices {
    lassign $item x pmos
    if {$pmos} {
        rect metal1 [expr {$x-0.25}] [expr {$p_rail-0.125}] [expr {$x+0.25}] [expr {$loop_base+0.45}]
    } else {
        rect metal1 [expr {$x-0.25}] [expr {$n_rail-0.125}] [expr {$x+0.25}] [expr {$loop_base+0.2}]
    }
}
foreach {net x y} [list VDD [expr {$p_left+0.2}] $p_rail \
        VDD [expr {$q_left+0.2}] $p_rail \
        VSS [expr {$n_left-0.5}] $n_rail] {
    via via1 metal1 metal2 $x $y
    via via2 metal2 metal3 $x $y
    column $net $x $y
}

# nets from the rows below
column CONTROL -19.0 $bus_y
column TAILP -17.5 $tail_y
rect metal4 18.0 [expr {$tail_y-0.4}] 18.4 [expr {$tail_y+0.4}]
column TAILN 18.2 $tail_y
column VDD -34.0 [expr {$tail_y-1.275}]

# tracks and columns
set left_edge -36.0
set index 0
foreach net $tracks {
    set y [expr {$track_y0 + $index}]
    set xs {}
    foreach item $columns {
        lassign $item name x start
        if {$name ne $net} continue
        lappend xs $x
        rect metal4 [expr {$x-0.1}] [expr {min($start,$y)}] [expr {$x+0.1}] [expr {max($start,$y)}]
        via via3 metal3 metal4 $x $y
    }

    # pads of one net closer than a pad and a space merge on Metal4
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.75} {
            rect metal4 [expr {$a-0.25}] [expr {$y-0.25}] [expr {$b+0.25}] [expr {$y+0.25}]
        }
    }
    set lo [expr {[lindex $xs 0] - 0.25}]
    set hi [expr {[lindex $xs end] + 0.25}]
    if {$net in {VSS IBIAS}} {
        set lo $left_edge
    }
    rect metal3 $lo [expr {$y-0.25}] $hi [expr {$y+0.25}]
    set track($net) $y
    incr index
}

# VSS track down to the substrate ring
via via1 metal1 metal2 -37.0 $track(VSS)
via via2 metal2 metal3 -37.0 $track(VSS)
rect metal3 -37.25 [expr {$track(VSS)-0.25}] $left_edge [expr {$track(VSS)+0.25}]

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

# VDD columns join the guard rings of both rows and the tail sources
set ring_x [expr {$row_half + $dummy_width}]
foreach side {-1 1} {
    set inner [expr {$side*$ring_x}]
    set outer [expr {$side*$vdd_x}]
    rect metal1 [expr {min($inner,$outer)}] -3.17 [expr {max($inner,$outer)}] [expr {$tail_y+0.5}]
    set ring_t [expr {$side*($tail_half)}]
    rect metal1 [expr {min($ring_t,$outer)}] [expr {$tail_y-0.5}] [expr {max($ring_t,$outer)}] [expr {$tail_y+0.5}]
    set column_x [expr {$side*($vdd_x-0.5)}]
    via via1 metal1 metal2 $column_x [expr {$tail_y-1.275}]
    via via2 metal2 metal3 $column_x [expr {$tail_y-1.275}]
}

# substrate ring round the block, joined to the load guard rings
set ring_left -37.2
set ring_right [expr {max(37.2, $loop_right + 1.5)}]
set ring_bottom -15.5
set ring_top 48.0
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom+0.36}] \
        $ring_left [expr {$ring_top-0.36}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left+0.36}] $ring_top \
        [expr {$ring_right-0.36}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1+0.03}] [expr {$y1+0.03}] [expr {$x2-0.03}] [expr {$y2-0.03}]
    rect psc [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
}
set vss_top [expr {$load_y - 0.5*$load_l - 1.07}]
rect metal1 [expr {-2*$load_x}] [expr {$ring_bottom+0.3}] [expr {2*$load_x}] [expr {$vss_top+0.2}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label INP   metal2 -29.7  4.0 -29.0  4.4
port_label INN   metal2 -29.7 -4.4 -29.0 -4.0
port_label OUTP  metal4 [expr {-$load_x-0.5}] -3.5 [expr {-$load_x+0.5}] -3.0
port_label OUTN  metal4 [expr {$load_x-0.5}] -3.5 [expr {$load_x+0.5}] -3.0
port_label IBIAS metal3 $left_edge [expr {$track(IBIAS)-0.25}] [expr {$left_edge+0.5}] [expr {$track(IBIAS)+0.25}]
port_label VDD   metal3 -$vdd_x [expr {$tail_y-1.75}] [expr {-$vdd_x+0.5}] [expr {$tail_y-0.8}]
port_label VSS   metal1 [expr {-2*$load_x}] [expr {$ring_bottom+0.3}] [expr {-2*$load_x+0.5}] [expr {$vss_top+0.2}]

# inner net names for the bench's probes
foreach net {TAILP TAILN CONTROL RLEVEL} {
    set x [lindex [lsearch -inline -index 0 $columns $net] 1]
    box [um [expr {$x-0.1}]] [um [expr {$track($net)-0.2}]] [um [expr {$x+0.1}]] [um [expr {$track($net)+0.2}]]
    label $net c metal3
}

select top cell
gds write if_buffer.gds
quit -noprompt
