# Master-slave CML divide-by-two, I latch on the left and Q latch mirrored on the right.

set pitch 9.5
set row_latch 0
set row_clock -11
set row_resistor -20.5
set row_tail -31.2
set bus_low 6.0
set bus_high 7.0
set clock_p_y -15.2
set clock_n_y -17.6
set edge 39
set vdda_y 15.0
set vss_y -39.5

proc column {index} {
    global pitch
    return [expr {($index - 4.5) * $pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A contact centred on (x, y)
proc cut {layer x y {width 0.3} {height 0.3}} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set dy [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $dy}] [expr {$y - $dy}] [expr {max($x1, $x2) + $dy}] [expr {$y + $dy}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set dx [expr {$width / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {min($y1, $y2) - $dx}] [expr {$x + $dx}] [expr {max($y1, $y2) + $dx}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# One kit device drawn by the kit's generator into a cell of its own
proc device {generator cell args} {
    load iqdiv
    box 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$args
    set drawn [instance list celldef scratch]
    select cell scratch
    delete
    cellname rename $drawn $cell
}

proc label_pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# DEVICES
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load iqdiv -silent
set tail_width 12.5
set tail_fingers 4
set diode_width 5.0
device sg13_hv_nmos iqdiv_tail w $tail_width l 0.45 nf $tail_fingers m 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
device sg13_hv_nmos iqdiv_diode w $diode_width l 0.45 nf 1 m 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
device rppd iqdiv_resistor w 4 l 2.25 bar 0 guard 0
load iqdiv
box 0 0 0 0
select top cell

# Column order of the I latch, left to right: tracking p and n, hold p and n. The Q latch mirrors it,
# so its tracking pair sits at the right edge.
set collector_bus {1 low 2 high 3 low 4 high 5 high 6 low 7 high 8 low}

# LATCH AND CLOCK ROWS
for {set index 1} {$index <= 8} {incr index} {
    set x [column $index]
    place npn13G2 $x $row_latch
    place npn13G2 $x $row_clock

    # substrate ties on the rings
    foreach y [list $row_latch $row_clock] {
        rect psd [expr {$x - 2.6}] [expr {$y - 3.1}] [expr {$x + 2.6}] [expr {$y - 2.66}]
        rect psc [expr {$x - 2.5}] [expr {$y - 2.96}] [expr {$x + 2.5}] [expr {$y - 2.8}]
    }

    # latch collector up to its output bus
    set bus [dict get $collector_bus $index]
    set bus_y [expr {$bus eq "low" ? $bus_low : $bus_high}]
    cut via1 $x [expr {$row_latch + 1.13}] 0.3 0.24
    vwire metal2 $x [expr {$row_latch + 1.3}] $bus_y
    cut via2 $x $bus_y

    # latch emitter
    cut via2 $x $row_latch 0.6 0.6

    # latch base
    cut via1 $x [expr {$row_latch - 1.14}] 0.3 0.24

    # clock collector straight up into the latch emitter
    set riser [expr {$x + 0.6}]
    cut via1 $riser [expr {$row_clock + 1.13}] 0.3 0.24
    vwire metal2 $riser [expr {$row_clock + 1.3}] [expr {$row_latch - 0.5}]

    # clock emitter
    cut via2 $x $row_clock 0.6 0.6

    # clock base down to its bus; the I track and Q hold pairs take clk_p, and every drop runs to the
    # lower bus so that both clocks carry the same wire
    set clock_y [expr {$index in {1 2 5 6} ? $clock_p_y : $clock_n_y}]
    cut via1 $x [expr {$row_clock - 1.14}] 0.3 0.24
    vwire metal2 $x [expr {$row_clock - 1.3}] $clock_n_y
    cut via2 $x $clock_y
}

# ring ties to the vss edge straps
foreach y [list $row_latch $row_clock] {
    hwire metal1 -$edge $edge [expr {$y - 2.88}] 0.3
}
foreach x [list -$edge $edge] {
    vwire metal1 $x [expr {$row_latch - 2.88}] $vss_y 0.6
}

# OUTPUT BUSES
# Both buses of a latch span its four columns, so p and n carry the same wire.
hwire metal3 [column 1] [column 4] $bus_low 0.4
hwire metal3 [column 1] [column 4] $bus_high 0.4
hwire metal3 [column 5] [column 8] $bus_low 0.4
hwire metal3 [column 5] [column 8] $bus_high 0.4

# EMITTER NODES
foreach {left right} {1 2 3 4 5 6 7 8} {
    hwire metal3 [column $left] [column $right] $row_latch 0.6
    hwire metal3 [column $left] [column $right] $row_clock 0.6
}

# CROSS-COUPLING
# Each output reaches the other latch's tracking base on a channel track. The hold columns 3 to 6 carry
# an M4 riser from their base to their own bus and down to the track. Every track spans all eight
# columns, and every riser and base drop runs to the bottom of the channel, so each output carries the
# same wire and each p and n pair the same coupling, whichever track it took.
set tracks {
    i_p -4.2 4 low 8
    i_n -5.0 3 high 7
    q_n -6.6 5 low 2
    q_p -7.4 6 high 1
}
set channel_bottom -7.4
foreach {net y riser_column bus base} $tracks {
    hwire metal3 [column 1] [column 8] $y
    set x [column $riser_column]
    set bus_y [expr {$bus eq "low" ? $bus_low : $bus_high}]
    vwire metal2 $x [expr {$row_latch - 1.3}] [expr {$row_latch - 2.0}]
    cut via2 $x [expr {$row_latch - 2.0}] 0.4 0.4
    cut via3 $x [expr {$row_latch - 2.0}]
    vwire metal4 $x $channel_bottom $bus_y
    cut via3 $x $bus_y
    cut via3 $x $y

    set x [column $base]
    vwire metal2 $x [expr {$row_latch - 1.3}] $channel_bottom
    cut via2 $x $y
}

# A vss track between the I and the Q pair, as either output coupled to its neighbour would move the
# two latches' amplitudes apart.
set shield_y -5.8
hwire metal3 -$edge $edge $shield_y
foreach x [list -$edge $edge] {
    cut via1 $x $shield_y 0.4 0.4
    cut via2 $x $shield_y 0.4 0.4
}

# CLOCK BUSES
# Each bus spans only its own four columns, the two mirror images of each other, and they lie 2.4 um
# apart, as every femtofarad here loads the oscillator's base nodes and a pair coupled closely counts
# twice.
hwire metal3 [column 1] [column 6] $clock_p_y 0.3
hwire metal3 [column 3] [column 8] $clock_n_y 0.3

# LOADS
set vdda_bottom [expr {$vdda_y - 0.5}]
foreach {x bus} [list [expr {([column 1] + [column 2]) / 2}] low [expr {([column 3] + [column 4]) / 2}] high \
                      [expr {([column 5] + [column 6]) / 2}] high [expr {([column 7] + [column 8]) / 2}] low] {
    set y 11.5
    place iqdiv_resistor $x $y
    set bus_y [expr {$bus eq "low" ? $bus_low : $bus_high}]
    vwire metal2 $x [expr {$y - 1.405}] $bus_y
    cut via2 $x $bus_y
    vwire metal2 $x [expr {$y + 1.405}] $vdda_bottom 1.0
}
rect metal2 -$edge [expr {$vdda_y - 0.5}] $edge [expr {$vdda_y + 0.5}]

# TAILS
# Tail pairs under each clock pair, with the split resistor between them.
set tail_track_i [expr {([column 1] + [column 2]) / 2}]
set tail_hold_i  [expr {([column 3] + [column 4]) / 2}]
set tail_hold_q  [expr {([column 5] + [column 6]) / 2}]
set tail_track_q [expr {([column 7] + [column 8]) / 2}]
set drain_y [expr {$row_tail + 3.0}]
set source_y [expr {$row_tail - 3.0}]
set tail_span [expr {$tail_fingers * 0.83 / 2}]
foreach x [list $tail_track_i $tail_hold_i $tail_hold_q $tail_track_q] {
    place iqdiv_tail $x $row_tail

    # drains on the upper strap, sources on the lower one
    for {set strip 0} {$strip <= $tail_fingers} {incr strip} {
        set strip_x [expr {$x - $tail_span + 0.83 * $strip}]
        cut via2 $strip_x [expr {$strip % 2 ? $drain_y : $source_y}] 0.2 0.3
    }
    hwire metal3 [expr {$x - $tail_span + 0.83}] [expr {$x + $tail_span - 0.83}] $drain_y 0.4
    hwire metal3 [expr {$x - $tail_span}] [expr {$x + $tail_span}] $source_y 0.4
    vwire metal3 $x $source_y $vss_y 1.0

    # clock emitters down to the drains
    cut via3 $x $row_clock
    vwire metal4 $x $row_clock $drain_y 0.6
    cut via3 $x $drain_y
}

# split resistors between the track and hold tails
foreach {resistor_x track hold} [list -19 $tail_track_i $tail_hold_i 19 $tail_track_q $tail_hold_q] {
    place iqdiv_resistor $resistor_x $row_resistor
    set top [expr {$row_resistor + 1.405}]
    set bottom [expr {$row_resistor - 1.405}]
    cut via2 $resistor_x $top
    hwire metal3 $resistor_x $track $top
    cut via3 $track $top
    cut via2 $resistor_x $bottom
    hwire metal3 $resistor_x $hold $bottom
    cut via3 $hold $bottom
}

# BIAS
# The tail gates share one M1 line, and the diode's drain strip drops onto it at the centre.
set gate_y [expr {$row_tail + $tail_width / 2 + 0.125}]
hwire metal1 [expr {$tail_track_i - $tail_span}] [expr {$tail_track_q + $tail_span}] $gate_y 0.16
place iqdiv_diode 0 $row_resistor
set diode_drain -0.415
set diode_source 0.415
vwire metal2 $diode_drain $gate_y [expr {$row_resistor - 2.0}] 0.2
rect metal1 [expr {$diode_drain - 0.2}] [expr {$gate_y - 0.18}] [expr {$diode_drain + 0.2}] [expr {$gate_y + 0.18}]
cut via1 $diode_drain $gate_y 0.3 0.26

# the diode's gate bar is too narrow for a via, so a patch widens it upwards
set diode_gate [expr {$row_resistor + $diode_width / 2 + 0.045}]
rect metal1 [expr {$diode_drain - 0.3}] $diode_gate [expr {$diode_drain + 0.3}] [expr {$diode_gate + 0.355}]
cut via1 $diode_drain [expr {$diode_gate + 0.175}] 0.3 0.26
vwire metal2 $diode_drain [expr {$row_resistor + $diode_width / 2 - 0.5}] [expr {$diode_gate + 0.2}] 0.2
set diode_tap [expr {$row_resistor - 1.0}]
cut via2 $diode_source $diode_tap 0.2 0.3
rect metal3 [expr {$diode_source - 0.2}] [expr {$diode_tap - 0.2}] [expr {$diode_source + 0.2}] [expr {$diode_tap + 0.2}]
cut via3 $diode_source $diode_tap
vwire metal4 $diode_source $diode_tap $vss_y
cut via3 $diode_source $vss_y

# VSS RAIL AND TIE
rect psd -$edge [expr {$vss_y - 1.4}] $edge [expr {$vss_y - 0.6}]
rect psc [expr {-$edge + 0.2}] [expr {$vss_y - 1.08}] [expr {$edge - 0.2}] [expr {$vss_y - 0.92}]
rect metal1 [expr {-$edge - 0.3}] [expr {$vss_y - 1.2}] [expr {$edge + 0.3}] [expr {$vss_y + 0.4}]
rect via1 [expr {-$edge + 0.5}] [expr {$vss_y - 0.3}] [expr {$edge - 0.5}] [expr {$vss_y + 0.3}]
rect via2 [expr {-$edge + 0.5}] [expr {$vss_y - 0.3}] [expr {$edge - 0.5}] [expr {$vss_y + 0.3}]
rect metal3 -$edge [expr {$vss_y - 0.5}] $edge [expr {$vss_y + 0.5}]

# PINS
label_pin clk_p metal3 [column 1] $clock_p_y
label_pin clk_n metal3 [column 8] $clock_n_y
label_pin i_p metal3 [column 1] $bus_low
label_pin i_n metal3 [column 1] $bus_high
label_pin q_p metal3 [column 8] $bus_high
label_pin q_n metal3 [column 8] $bus_low
label_pin ibias metal2 $diode_drain [expr {$gate_y + 0.8}]
label_pin vdda metal2 0 $vdda_y
label_pin vss metal3 0 [expr {$vss_y + 0.4}]

gds write $env(IQDIV_GDS)
quit -noprompt
