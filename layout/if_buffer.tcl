# ----------------------------------------------------------------------------
# if_buffer.tcl    IF buffer layout from the kit's generators
# ----------------------------------------------------------------------------

# Coordinates are in um with the block's axis of symmetry at x = 0. Each
# generated device is placed by its centre, and neighbours in a row sit one
# boundary width apart so that their guard rings coincide.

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

# straps: TAIL at the top, OUTP in the middle, OUTN at the bottom
set row_half [expr {2*$pair_width}]
rect metal3 -$row_half  1.05 $row_half  2.25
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
# Tail mirror
# ----------------------------------------------------------------------------

# The reference sits between the two tail halves. Even stripes are sources
# (VDD), odd stripes drains.
set tail_y 8.0
set tail_pitch 0.88
set tail_width [expr {20*$tail_pitch + 1.02}]
set reference_width [expr {2*$tail_pitch + 1.02}]
set t_x [expr {0.5*($tail_width + $reference_width)}]

# At w 4 and l 0.5 the generator's full via cover leaves the source and
# drain Metal2 0.105 um from the gate bar (M2.b), so the cover is cut to 90 %.
place mt1 -$t_x $tail_y sg13g2::sg13_lv_pmos w 4 l 0.5 nf 20 guard 1 conn_gates 1 viasrc 90 viadrn 90
place mr   0    $tail_y sg13g2::sg13_lv_pmos w 4 l 0.5 nf 2  guard 1 conn_gates 1 viasrc 90 viadrn 90
place mt2  $t_x $tail_y sg13g2::sg13_lv_pmos w 4 l 0.5 nf 20 guard 1 conn_gates 1 viasrc 90 viadrn 90

# wells of the two rows joined
set tail_half [expr {$t_x + 0.5*$tail_width}]
rect nwell [expr {-$tail_half-0.46}] 3.0 [expr {$tail_half+0.46}] [expr {$tail_y-2.5}]

# straps: IBIAS at the top (reference only), TAIL in the middle, VDD at the bottom
set vdd_x 35.6
rect metal3 -0.5 [expr {$tail_y+0.8}] 0.5 [expr {$tail_y+1.75}]
rect metal3 -$tail_half [expr {$tail_y-0.475}] $tail_half [expr {$tail_y+0.475}]
rect metal3 -$vdd_x [expr {$tail_y-1.75}] $vdd_x [expr {$tail_y-0.8}]
foreach x [list -$t_x $t_x] {
    stripes [expr {$x - 10*$tail_pitch}] $tail_pitch 1 19 [expr {$tail_y-0.375}] [expr {$tail_y+0.375}]
    stripes [expr {$x - 10*$tail_pitch}] $tail_pitch 0 20 [expr {$tail_y-1.65}] [expr {$tail_y-0.9}]
}
stripes -$tail_pitch $tail_pitch 0 2 [expr {$tail_y-1.65}] [expr {$tail_y-0.9}]
stripes -$tail_pitch $tail_pitch 1 1 [expr {$tail_y+0.9}] [expr {$tail_y+1.65}]

# gates and the reference drain on the IBIAS bus
set bus_y [expr {$tail_y + 3.5}]
rect metal2 -17.6 [expr {$bus_y-0.2}] 17.6 [expr {$bus_y+0.2}]
set stubs {-0.44 0.44}
foreach x [list -$t_x $t_x] {
    foreach offset {-6.6 -0.44 0.44 6.6} {
        lappend stubs [expr {$x + $offset}]
    }
}
foreach stub $stubs {
    rect metal2 [expr {$stub-0.2}] [expr {$tail_y+2.1}] [expr {$stub+0.2}] [expr {$bus_y+0.2}]
}
rect metal3 -0.2 [expr {$tail_y+0.8}] 0.2 [expr {$bus_y+0.2}]
via via2 metal2 metal3 0 $bus_y 0.2

# TAIL from the mirror down to the pair
foreach x {-14.0 -4.0 4.0 14.0} {
    rect metal4 [expr {$x-0.5}] 1.05 [expr {$x+0.5}] [expr {$tail_y+0.475}]
    rect via3 [expr {$x-0.4}] 1.15 [expr {$x+0.4}] 2.15
    rect via3 [expr {$x-0.4}] [expr {$tail_y-0.375}] [expr {$x+0.4}] [expr {$tail_y+0.375}]
}

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

set load_y -7.5
set load_x 2.56
place rlp -$load_x $load_y sg13g2::rppd w 4 l 2.8 bar 0 vias 0 guard 1
place rln  $load_x $load_y sg13g2::rppd w 4 l 2.8 bar 0 vias 0 guard 1

# top heads widened for the stack, bottom heads tied to the substrate ring
foreach x [list -$load_x $load_x] {
    rect metal1 [expr {$x-1.9}] [expr {$load_y+1.45}] [expr {$x+1.9}] [expr {$load_y+2.0}]
    rect metal1 [expr {$x-1.9}] [expr {$load_y-2.39}] [expr {$x+1.9}] [expr {$load_y-1.6}]
}

# outputs down from the pair straps
set head_y [expr {$load_y + 1.725}]
rect metal4 [expr {-$load_x-0.5}] [expr {$head_y-0.25}] [expr {-$load_x+0.5}] 0.6
rect via3 [expr {-$load_x-0.4}] -0.5 [expr {-$load_x+0.4}] 0.5
rect metal4 [expr {$load_x-0.5}] [expr {$head_y-0.25}] [expr {$load_x+0.5}] -1.05
rect via3 [expr {$load_x-0.4}] -2.15 [expr {$load_x+0.4}] -1.15
foreach x [list -$load_x $load_x] {
    foreach offset {-1.2 0 1.2} {
        stack [expr {$x+$offset}] $head_y
    }
    rect metal4 [expr {$x-1.45}] [expr {$head_y-0.25}] [expr {$x+1.45}] [expr {$head_y+0.25}]
}

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

# VDD columns join the guard rings of both rows and the mirror sources
set ring_x [expr {$row_half + $dummy_width}]
foreach side {-1 1} {
    set inner [expr {$side*$ring_x}]
    set outer [expr {$side*$vdd_x}]
    rect metal1 [expr {min($inner,$outer)}] -3.17 [expr {max($inner,$outer)}] [expr {$tail_y+0.5}]
    set ring_t [expr {$side*($tail_half)}]
    rect metal1 [expr {min($ring_t,$outer)}] [expr {$tail_y-0.5}] [expr {max($ring_t,$outer)}] [expr {$tail_y+0.5}]
    set column [expr {$side*($vdd_x-0.5)}]
    via via1 metal1 metal2 $column [expr {$tail_y-1.275}]
    via via2 metal2 metal3 $column [expr {$tail_y-1.275}]
}

# substrate ring round the block, joined to the load guard rings
foreach {x1 y1 x2 y2} {-37.2 -11.5 37.2 -11.14  -37.2 12.44 37.2 12.8  -37.2 -11.5 -36.84 12.8  36.84 -11.5 37.2 12.8} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1+0.03}] [expr {$y1+0.03}] [expr {$x2-0.03}] [expr {$y2-0.03}]
    rect psc [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
}
rect metal1 [expr {-2*$load_x}] -11.2 [expr {2*$load_x}] [expr {$load_y-2.31}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label INP   metal2 -29.7  4.0 -29.0  4.4
port_label INN   metal2 -29.7 -4.4 -29.0 -4.0
port_label OUTP  metal4 [expr {-$load_x-0.5}] -4.5 [expr {-$load_x+0.5}] -4.0
port_label OUTN  metal4 [expr {$load_x-0.5}] -4.5 [expr {$load_x+0.5}] -4.0
port_label IBIAS metal2 -17.6 [expr {$bus_y-0.2}] -17.1 [expr {$bus_y+0.2}]
port_label VDD   metal3 -$vdd_x [expr {$tail_y-1.75}] [expr {-$vdd_x+0.5}] [expr {$tail_y-0.8}]
port_label VSS   metal1 [expr {-2*$load_x}] -11.2 [expr {-2*$load_x+0.5}] [expr {$load_y-2.31}]

# inner net name for the bench's probes
box [um -$row_half] 1.05um [um [expr {-$row_half+0.5}]] 2.25um
label TAIL c metal3

select top cell
gds write if_buffer.gds
quit -noprompt
