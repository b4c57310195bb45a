# ----------------------------------------------------------------------------
# mixer_core.tcl    Mixer core floor plan from the kit's generators
# ----------------------------------------------------------------------------

# The eight switches form a 2 x 4 array with a dummy at each row end. The I
# quad takes the corners and the Q quad the middle, so the two switches of
# each LO phase sit on a diagonal through the array's centre. Row 0 shares
# MIDP and row 1 MIDN, column 0 is RFP, column 3 RFN, and columns 1 and 2 are
# IFMP and IFMN. Each gate net reaches its trunk in the channel between the
# rows by one stub from each row, and all four trunks have the same length.
#
#             RRP  CRP  CRN  RRN
#   RIP  CIP        array       CQP  RQP
#   RIN  CIN                    CQN  RQN
#          VG cap  RFP  RFN
#
# RFP and RFN at the bottom are the IF returns, named as in the schematic.

# repeatable generated cell names
random seed 1
drc off
load mixer_core

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
               [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# The generators place a cell by its bounding box, so each kind is drawn
# once and then placed by its origin.
proc generate {type args} {
    box values 0 0 0 0
    magic::gencell $type scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

# via stack from metal $from to metal $to, one cut a level
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 6} {
            set half 0.82
        } elseif {$level == 5 && $to == 6} {
            set half 0.31
        } else {
            set half 0.2
        }
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] \
                         [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $to} {
            set cut [expr {$level == 5 ? 0.31 : 0.15}]
            rect via$level [expr {$x - $cut}] [expr {$y - $cut}] \
                           [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# The generator's w is one finger, so w 2 nf 8 is the schematic's w=16u ng=8.
# Only Metal1 runs along the fingers. The default Metal2 on every finger
# doubled the source-drain coupling to 5.3 fF a switch, which cost 1.3 dB.
set nmos   [generate sg13g2::sg13_lv_nmos w 2 l 0.13 nf 8 guard 1 conn_gates 1 \
                viasrc 0 viadrn 0 viagate 0]
set cap18  [generate sg13g2::cap_cmim w 18 l 18]
set cap25  [generate sg13g2::cap_cmim w 25 l 25]
set rppd19 [generate sg13g2::rppd w 0.5 l 19 bar 0 vias 0]
set rppd38 [generate sg13g2::rppd w 0.5 l 38 bar 0 vias 0]

# ----------------------------------------------------------------------------
# Switch array
# ----------------------------------------------------------------------------

# Neighbouring guard rings overlap, so the column pitch is 5.10 um.
set columns {-7.65 -2.55 2.55 7.65}
set row_y   4.0
array set trunk_y {GIP 1.5 GQP 0.5 GQN -0.5 GIN -1.5}

# switch  column  row  gate
set switches {
    M1I   0  0  GIP
    M1Q   1  0  GQP
    M3Q   2  0  GQN
    M4I   3  0  GIN
    M3I   0  1  GIN
    M4Q   1  1  GQN
    M2Q   2  1  GQP
    M2I   3  1  GIP
}

# The four inner strips of a switch join its row's middle node on a Metal2
# strap away from the channel. The five outer strips join its column's RF
# or IF node on a Metal2 strap beside the channel.
foreach {name column row gate} $switches {
    set x    [lindex $columns $column]
    set side [expr {$row == 0 ? 1 : -1}]
    set y    [expr {$side * $row_y}]
    place $nmos X$name $x $y

    foreach dx {-1.53 -0.51 0.51 1.53} {
        rect via1 [expr {$x + $dx - 0.1}] [expr {$y + $side * 0.3}] \
                  [expr {$x + $dx + 0.1}] [expr {$y + $side * 0.86}]
    }
    rect metal2 [expr {$x - 2.19}] [expr {$y - $side * 0.255}] \
                [expr {$x + 2.19}] [expr {$y - $side * 0.865}]
    foreach dx {-2.04 -1.02 0 1.02 2.04} {
        rect via1 [expr {$x + $dx - 0.1}] [expr {$y - $side * 0.3}] \
                  [expr {$x + $dx + 0.1}] [expr {$y - $side * 0.86}]
    }
    rect metal3 [expr {$x - 0.36}] [expr {$y - $side * 0.26}] \
                [expr {$x + 0.36}] [expr {$y - $side * 0.86}]
    foreach via {via2 via3} {
        rect $via [expr {$x - 0.31}] [expr {$y - $side * 0.31}] \
                  [expr {$x + 0.31}] [expr {$y - $side * 0.81}]
    }

    # The gate stub meets the Metal1 gate bar between two poly contacts.
    set stub  [expr {$x - $side * 1.02}]
    set trunk $trunk_y($gate)
    rect metal1 [expr {$stub - 0.145}] [expr {$y - $side * 1.11}] \
                [expr {$stub + 0.145}] [expr {$y - $side * 1.32}]
    rect via1   [expr {$stub - 0.1}] [expr {$y - $side * 1.115}] \
                [expr {$stub + 0.1}] [expr {$y - $side * 1.315}]
    rect metal2 [expr {$stub - 0.145}] [expr {$y - $side * 1.115}] \
                [expr {$stub + 0.145}] [expr {$trunk - $side * 0.15}]
    rect via2   [expr {$stub - 0.1}] [expr {$trunk - 0.1}] \
                [expr {$stub + 0.1}] [expr {$trunk + 0.1}]
}

# middle nodes
foreach side {1 -1} {
    set y [expr {$side * $row_y}]
    rect metal2 -9.79 [expr {$y + $side * 0.255}] 9.79 [expr {$y + $side * 0.865}]
}

# RF and IF links across the channel
set strap [expr {$row_y - 0.26}]
foreach x $columns {
    rect metal4 [expr {$x - 0.4}] -$strap [expr {$x + 0.4}] $strap
}

# dummies, every terminal on the guard ring
foreach {name x y} [list DL0 -12.75 $row_y DR0 12.75 $row_y DL1 -12.75 -$row_y DR1 12.75 -$row_y] {
    place $nmos X$name $x $y
    rect metal1 [expr {$x - 2.63}] [expr {$y - 1.67}] [expr {$x + 2.63}] [expr {$y + 1.67}]
}

# ----------------------------------------------------------------------------
# Gate trunks
# ----------------------------------------------------------------------------

# The I trunks leave on the left and the Q trunks on the right. Each runs
# from its exit to the farthest I stub's column, so all four are 26.1 um.
set exit_x 17.0
set reach  [expr {[lindex $columns 3] + 1.17}]
foreach {gate side} {GIP -1 GIN -1 GQP 1 GQN 1} {
    set y    $trunk_y($gate)
    set up   [expr {$y > 0 ? 1 : -1}]
    set exit [expr {$side * $exit_x}]
    rect metal3 [expr {$exit + $side * 0.3}] [expr {$y - 0.15}] \
                [expr {-$side * $reach}] [expr {$y + 0.15}]
    rect via3   [expr {$exit - 0.1}] [expr {$y - 0.1}] [expr {$exit + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$exit - 0.3}] [expr {$y - $up * 0.15}] \
                [expr {$exit + 0.3}] [expr {$up * 2.81}]
    stack $exit [expr {$up * 2.5}] 4 6
}

# ----------------------------------------------------------------------------
# LO coupling and gate bias
# ----------------------------------------------------------------------------

# cap  x  y  bias resistor
foreach {name x y resistor} {
    CIP  -34.6  10.1  RIP
    CIN  -34.6 -10.1  RIN
    CQP   34.6  10.1  RQP
    CQN   34.6 -10.1  RQN
} {
    set side [expr {$x < 0 ? -1 : 1}]
    set up   [expr {$y > 0 ? 1 : -1}]
    place $cap18 X$name $x $y
    rect metal6 [expr {$side * ($exit_x - 0.82)}] [expr {$up * 1.68}] \
                [expr {$side * 26.3}] [expr {$up * 3.32}]

    # The resistor's gate end meets the plate's outer corner on TopMetal1,
    # and its VG end faces its partner's across the axis.
    set rx [expr {$side * 46.7}]
    place $rppd19 X$resistor $rx [expr {$up * 11.17}]
    stack $rx [expr {$up * 20.95}] 1 6
    rect metal6 [expr {$rx - $side * 0.82}] [expr {$up * 17.5}] \
                [expr {$side * 41.0}] [expr {$up * 21.77}]
    stack $rx [expr {$up * 1.39}] 1 3
}

# ----------------------------------------------------------------------------
# RF coupling and RF return
# ----------------------------------------------------------------------------

# cap  x  column  return resistor
foreach {name x column resistor} {
    CRP  -11.1  0  RRP
    CRN   11.1  3  RRN
} {
    set side [expr {$x < 0 ? -1 : 1}]
    set link [lindex $columns $column]
    place $cap18 X$name $x 17.0
    rect metal4 [expr {$link - 0.4}] $strap [expr {$link + 0.4}] 6.5
    stack $link 6.2 4 6
    rect metal6 [expr {$link - 0.82}] 5.38 [expr {$link + 0.82}] 8.7

    # The return meets the plate's outer top corner, and its VSS end is
    # tied to its own guard ring.
    set rx [expr {$side * 22.3}]
    place $rppd19 X$resistor $rx 18.07
    stack $rx 27.85 1 6
    rect metal6 [expr {$rx - $side * 0.82}] 25.0 [expr {$side * 17.5}] 28.67
    rect metal1 [expr {$rx - 0.23}] 7.5 [expr {$rx + 0.23}] 8.37
}

# ----------------------------------------------------------------------------
# IF return
# ----------------------------------------------------------------------------

foreach {name column} {RFP 1 RFN 2} {
    set x [lindex $columns $column]
    place $rppd38 X$name $x -26.77
    rect metal4 [expr {$x - 0.4}] -7.69 [expr {$x + 0.4}] -$strap
    stack $x -7.49 1 4
    rect metal1 [expr {$x - 0.23}] -46.84 [expr {$x + 0.23}] -45.97
}

# ----------------------------------------------------------------------------
# Gate bias line and decoupling
# ----------------------------------------------------------------------------

foreach side {-1 1} {
    rect metal3 [expr {$side * 46.5}] -1.59 [expr {$side * 46.9}] 1.59
    rect metal3 [expr {$side * 46.5}] -0.2  [expr {$side * 48.8}] 0.2
    rect metal3 [expr {$side * 48.4}] -48.6 [expr {$side * 48.8}] 0.2
}
rect metal3 -48.8 -48.6 48.8 -48.2

place $cap25 XCVG -17.9 -34.1
stack -17.9 -48.4 3 6
rect metal6 -18.72 -49.22 -17.08 -46.0

# bottom plate to VSS
rect metal5 -33.4 -45.4 -30.9 -44.6
stack -33.0 -45.0 1 5
rect metal1 -33.2 -49.6 -32.8 -45.0

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------

box values -49.8um -49.6um 49.8um 29.6um
sg13g2::subconn_guard_draw

foreach side {-1 1} {
    # array rings, both rows
    rect metal1 [expr {$side * 15.2}] -2.5  [expr {$side * 15.4}] 2.5
    rect metal1 [expr {$side * 15.2}] -0.15 [expr {$side * 49.8}] 0.15

    # resistor rings
    foreach y {11.17 -11.17} {
        rect metal1 [expr {$side * 47.5}] [expr {$y - 0.2}] [expr {$side * 49.8}] [expr {$y + 0.2}]
    }
    rect metal1 [expr {$side * 22.1}] 28.5   [expr {$side * 22.5}] 29.6
    rect metal1 [expr {$side * 2.35}] -49.6  [expr {$side * 2.75}] -46.7
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 0
foreach {port layer x1 y1 x2 y2} {
    RFCP  metal5  -13.1  26.1   -9.1  26.6
    RFCN  metal5    9.1  26.1   13.1  26.6
    LOIP  metal5  -44.2   9.1  -43.7  11.1
    LOIN  metal5  -44.2 -11.1  -43.7  -9.1
    LOQP  metal5   43.7   9.1   44.2  11.1
    LOQN  metal5   43.7 -11.1   44.2  -9.1
    VG    metal3   -1.0 -48.6    1.0 -48.2
    IFMP  metal4  -2.95  -7.0  -2.15  -6.2
    IFMN  metal4   2.15  -7.0   2.95  -6.2
    VSS   metal1   -1.0  29.52   1.0  29.68
} {
    rect $layer $x1 $y1 $x2 $y2
    label $port c $layer
    port make [incr index]
}

select top cell
gds write mixer_core.gds
quit -noprompt
