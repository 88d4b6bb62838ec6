# ------------------------------------------------------------------------------
# vco_core.tcl   Drawn layout of the oscillator core
# ------------------------------------------------------------------------------

set fixed_side 9.6

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Coordinates are in um with the tank axis at x = 0. The outn half is drawn at
# positive x and every shape of it is repeated mirrored for the outp half.

proc internal {value} { return [expr {round($value * 200)}] }

proc shape {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc both {layer x1 y1 x2 y2} {
    shape $layer $x1 $y1 $x2 $y2
    shape $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc grown {layer x1 y1 x2 y2 margin {mirror 1}} {
    set cmd [expr {$mirror ? "both" : "shape"}]
    $cmd $layer [expr {min($x1,$x2) - $margin}] [expr {min($y1,$y2) - $margin}] \
        [expr {max($x1,$x2) + $margin}] [expr {max($y1,$y2) + $margin}]
}

# via boxes with their metals grown around them
proc via1 {x1 y1 x2 y2 {mirror 1}} {
    grown metal1 $x1 $y1 $x2 $y2 0.06 $mirror
    grown metal2 $x1 $y1 $x2 $y2 0.06 $mirror
    grown via1   $x1 $y1 $x2 $y2 0    $mirror
}
proc via2 {x1 y1 x2 y2 {mirror 1}} {
    grown metal2 $x1 $y1 $x2 $y2 0.08 $mirror
    grown metal3 $x1 $y1 $x2 $y2 0.08 $mirror
    grown via2   $x1 $y1 $x2 $y2 0    $mirror
}
proc via3 {x1 y1 x2 y2 {mirror 1}} {
    grown metal3 $x1 $y1 $x2 $y2 0.08 $mirror
    grown metal4 $x1 $y1 $x2 $y2 0.08 $mirror
    grown via3   $x1 $y1 $x2 $y2 0    $mirror
}
proc via4 {x1 y1 x2 y2 {mirror 1}} {
    grown metal4 $x1 $y1 $x2 $y2 0.1  $mirror
    grown metal5 $x1 $y1 $x2 $y2 0.25 $mirror
    grown via4   $x1 $y1 $x2 $y2 0    $mirror
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------

proc device {kind args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
}

proc place {cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [internal $x] [internal $y]
}

# right copy at +x, left copy mirrored at -x
proc place_pair {cell orient x y} {
    set mirrored [dict get {0 h h 0 90 90} $orient]
    place $cell $orient $x $y
    place $cell $mirrored [expr {-$x}] $y
}

# ------------------------------------------------------------------------------
# Finger wiring
# ------------------------------------------------------------------------------

# Odd fingers of a generated MOS have their poly contact on top and even ones
# at the bottom, so both gate bars are joined by a met2 riser left of the first
# strip. Odd strips go to the upper met2 bar and even ones to the lower bar,
# or every strip to one bar for the varactor.
proc strap {x y nf pitch pad_low pad_high all} {
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set gate_top_last  [expr {$x0 + ($nf - 0.5) * $pitch}]
    set gate_bot_last  [expr {$x0 + ($nf - 1.5) * $pitch}]

    # gate bars and riser
    set riser_left  [expr {$x0 - 0.92}]
    set riser_right [expr {$x0 - 0.54}]
    both metal1 $riser_left [expr {$y + $pad_low - 0.02}] [expr {$gate_top_last + 0.145}] [expr {$y + $pad_high + 0.02}]
    both metal1 $riser_left [expr {$y - $pad_high - 0.02}] [expr {$gate_bot_last + 0.145}] [expr {$y - $pad_low + 0.02}]
    set bar_mid [expr {($pad_low + $pad_high) / 2.0}]
    via1 [expr {$riser_left + 0.06}] [expr {$y + $bar_mid - 0.13}] [expr {$riser_right - 0.06}] [expr {$y + $bar_mid + 0.13}]
    via1 [expr {$riser_left + 0.06}] [expr {$y - $bar_mid - 0.13}] [expr {$riser_right - 0.06}] [expr {$y - $bar_mid + 0.13}]
    both metal2 $riser_left [expr {$y - $bar_mid - 0.2}] $riser_right [expr {$y + $bar_mid + 0.2}]

    # source and drain strips
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x0 + $j * $pitch}]
        if {$all} {
            set low -2.2 ; set high 2.2
        } elseif {$j % 2} {
            set low 0.8 ; set high 2.2
        } else {
            set low -2.2 ; set high -0.8
        }
        both metal1 [expr {$xs - 0.13}] [expr {$y + $low - 0.03}] [expr {$xs + 0.13}] [expr {$y + $high + 0.03}]
        both via1   [expr {$xs - 0.13}] [expr {$y + $low}] [expr {$xs + 0.13}] [expr {$y + $high}]
    }
    set x_last [expr {$x0 + $nf * $pitch}]
    if {$all} {
        both metal2 [expr {$x0 - 0.19}] [expr {$y - 2.26}] [expr {$x_last + 0.19}] [expr {$y + 2.26}]
    } else {
        both metal2 [expr {$x0 + $pitch - 0.19}] [expr {$y + 0.74}] [expr {$x_last - $pitch + 0.19}] [expr {$y + 2.26}]
        both metal2 [expr {$x0 - 0.19}] [expr {$y - 2.26}] [expr {$x_last + 0.19}] [expr {$y - 0.74}]
    }
    return [list $x0 $x_last]
}

# ------------------------------------------------------------------------------
# Cell and devices
# ------------------------------------------------------------------------------

load vco_core -quiet
box 0 0 0 0
units internal
snap internal

# The pair's drain and source strips carry met1 only on opposite halves of
# the finger, which halves their coupling into the tank.
set pair     [device nfet_01v8 w 5 l 0.15 nf 32 viagb 100 viasrc -45 viadrn +45]
set switch0  [device nfet_01v8 w 5 l 0.15 nf 12 viagb 100]
set switch1  [device nfet_01v8 w 5 l 0.15 nf 24 viagb 100]
set switch2  [device nfet_01v8 w 5 l 0.15 nf 48 viagb 100]
set varactor [device pfet_01v8 w 5 l 0.25 nf 56 viagt 100]

set mim_tail     [device cap_mim_m3_1 w 32 l 32]
set mim_feedback [device cap_mim_m3_1 w 14 l 14]
set mim_series   [device cap_mim_m3_1 w 40 l 40]
set mim_bit0     [device cap_mim_m3_1 w 10.9 l 10.9]
set mim_bank     [device cap_mim_m3_1 w 11 l 11]
set mim_fixed    [device cap_mim_m3_1 w $fixed_side l $fixed_side]

set res_gate  [device res_xhigh_po_0p35 w 0.35 l 8]
set res_hold  [device res_xhigh_po_0p35 w 0.35 l 20 viagl 100 viagr 100]
set res_mid   [device res_xhigh_po_0p35 w 0.35 l 10 viagl 100 viagr 100]
set res_var   [device res_xhigh_po_0p69 w 0.69 l 1.3]

set half_fixed [expr {$fixed_side / 2.0}]

# axis column
place      $mim_tail     0 0  0
place_pair $pair         0 10 44
place_pair $mim_feedback h 9  59.5
# The two fixed capacitor halves straddle the axis, the upper one turned, so
# each reaches outp with one plate and outn with the other.
place      $mim_fixed    0 0  76
place      $mim_fixed    h 0  90
place_pair $res_gate     0 1.59 32

# series capacitor and varactor
place_pair $mim_series   0 30 88.1
place_pair $varactor     0 36 60
place_pair $res_var      0 54 60

# band capacitors, bottom to top: bit 0 lower, bit 0 upper, bit 1, bit 2 twice
place_pair $mim_bit0     h 59.5 76
place_pair $mim_bit0     0 59.5 89
place_pair $mim_bank     0 59.5 102
place_pair $mim_bank     0 59.5 115
place_pair $mim_bank     0 59.5 128

# band switches, left ends staggered so that the gate risers pass each other
set switch_y  {74.5 100.5 113.5}
set switch_x0 {74 73 72}
set switch_nf {12 24 48}
foreach cell [list $switch0 $switch1 $switch2] y $switch_y x0 $switch_x0 nf $switch_nf {
    place_pair $cell 0 [expr {$x0 + $nf * 0.24}] $y
}

# hold resistors, drawn across
foreach y {77 75 103 101 116 114} {
    place_pair $res_hold 90 110 $y
}
place_pair $res_mid 90 105 73

# ------------------------------------------------------------------------------
# Pair, gates and tail
# ------------------------------------------------------------------------------

strap 10 44 32 0.48 2.66 2.89 0

# drains up to the feedback capacitor plate
via2 10.1 45.0 15.9 46.0
via3 10.1 45.0 15.9 46.0
both metal4 10 44.9 16 53

# sources down to the tail capacitor
via2 8.2 42.0 11.8 43.0
via3 8.2 42.0 11.8 43.0
both metal4 8 15 12 43.1

# Gate crossover. Each feedback capacitor has its bottom plate on the far
# gate, so the two met3 tongues cross the axis at different heights.
both metal2 1.40 46.9 1.78 49.7
shape metal2 -1.78 46.9 -1.40 50.9
shape metal3 -4 49.0 2.0 49.6
shape metal3 -4 49.0 -3 52.5
via2 1.43 49.14 1.75 49.46 0
shape metal3 -2.0 50.2 4 50.8
shape metal3 3 50.2 4 52.5
via2 -1.75 50.34 -1.43 50.66 0

# gate resistors and vgate
both metal2 1.40 37.2 1.78 41.1
via1 1.46 37.3 1.72 37.7
shape metal1 -1.715 26.3 1.715 26.6

# tail capacitor bottom plate to the pair guard ring
both metal3 14 16.1 16 40.9
via2 14.6 40.45 15.4 40.9
via1 14.6 40.58 15.4 40.85

# ------------------------------------------------------------------------------
# Tank plates
# ------------------------------------------------------------------------------

# feedback capacitor top plate to the series capacitor
both metal4 11 66.0 16 68.5

# fixed capacitor plates to the series capacitors
shape metal4 [expr {-$half_fixed - 0.5}] 72.5 -9.6 79.5
shape metal4 [expr {$half_fixed + 0.4}]  72.5  9.6 79.5
shape metal4 [expr {$half_fixed + 0.5}]  86.5  9.6 93.5
shape metal4 [expr {-$half_fixed - 0.4}] 86.5 -9.6 93.5

# band capacitors to the series capacitor on met5
foreach y {89 102 115 128} {
    via4 57.6 [expr {$y - 0.9}] 59.4 [expr {$y + 0.9}]
}
both metal5 55.5 84.5 61.5 129.5
via4 44.6 98.1 46.4 99.9
both metal5 44 97 56 101

# pins at the top edge
via4 -4 75.1 -2 76.9 0
via4 2 89.1 4 90.9 0
shape metal5 -4.5 74.5 -1.5 134
shape metal5 1.5 88.5 4.5 134

# ------------------------------------------------------------------------------
# Varactor
# ------------------------------------------------------------------------------

strap 36 60 56 0.54 2.705 2.935 1

# gate to the series capacitor bottom plate
both metal2 19.96 62.9 20.34 66.5
via2 19.99 65.98 20.31 66.3
both metal3 19.9 65.9 21.0 68.1

# well tap and vctrl riser
via1 50.5 63.2 50.76 63.46
both metal2 50.44 62.2 50.82 63.5
both metal2 51.0 57.74 52.7 62.26
both metal2 52.2 -28.3 52.7 62.26

# bias resistor, var side up and vvar side down
via1 53.87 61.8 54.13 62.4
both metal2 53.81 61.74 54.19 67.0
via2 53.84 66.55 54.16 66.87
both metal3 50.5 66.4 54.3 68.1
via1 53.87 57.6 54.13 58.2
both metal2 53.81 -30.3 54.19 58.26

# ------------------------------------------------------------------------------
# Band bits
# ------------------------------------------------------------------------------

foreach y $switch_y x0 $switch_x0 nf $switch_nf bottom {-22 -24 -26} {
    set x_mid [expr {$x0 + $nf * 0.24}]
    set x_last [lindex [strap $x_mid $y $nf 0.48 2.66 2.89 0] 1]

    # gate riser down to its band line
    both metal2 [expr {$x0 - 0.92}] [expr {$bottom - 0.3}] [expr {$x0 - 0.54}] [expr {$y - 2.9}]

    # source to the guard ring
    both metal2 [expr {$x_last - 0.6}] [expr {$y - 3.5}] [expr {$x_last - 0.2}] [expr {$y - 2.2}]
    via1 [expr {$x_last - 0.53}] [expr {$y - 3.42}] [expr {$x_last - 0.27}] [expr {$y - 3.16}]

    # bank node from the capacitor plate to the drain bar and resistors
    both metal3 65.5 [expr {$y + 0.8}] [expr {$x0 + 1.6}] [expr {$y + 2.2}]
    via2 [expr {$x0 + 1.0}] [expr {$y + 1.3}] [expr {$x0 + 1.3}] [expr {$y + 1.7}]
    both metal2 [expr {$x_last - 0.8}] [expr {$y + 0.74}] 99.4 [expr {$y + 2.26}]
    both metal2 98.5 [expr {$y + 0.3}] 99.4 [expr {$y + 2.7}]
    foreach row [list [expr {$y + 0.5}] [expr {$y + 2.5}]] {
        via1 98.9 [expr {$row - 0.13}] 99.16 [expr {$row + 0.13}]
    }
}

# second bit 2 capacitor shares the bottom plate
both metal3 58 120.5 62 122.5

# bit 0 middle node: lower capacitor top plate, upper capacitor bottom plate, resistor
both metal4 64.5 80.5 65.4 83.6
both metal4 64.5 81.9 65.86 83.6
both metal2 98.5 72.7 99.4 75.0
via1 98.9 72.87 99.16 73.13
via1 110.87 72.87 111.13 73.13
both metal2 110.8 72.8 111.2 86.3
via2 110.84 85.84 111.16 86.16
both metal3 65.5 85.5 111.3 86.5

# vss line between the switches and the resistors, joined to the tail capacitor
foreach y $switch_y nf $switch_nf x0 $switch_x0 {
    set x_last [expr {$x0 + $nf * 0.48}]
    both metal2 $x_last [expr {$y - 2.26}] 96.6 [expr {$y - 0.74}]
    via1 96.12 [expr {$y - 1.63}] 96.38 [expr {$y - 1.37}]
}
foreach row {75 101 114} {
    both metal1 96.0 [expr {$row + 0.625}] 97.6 [expr {$row + 0.855}]
}
both metal1 96.0 -18.3 96.5 114.0
via1 96.12 -18.13 96.38 -17.87
via2 96.09 -18.16 96.41 -17.84
shape metal3 -96.6 -18.25 96.6 -17.75
shape metal3 -1 -18.0 1 -16.0

# vdd ends of the hold resistors
foreach row {77 103 116} {
    via1 120.87 [expr {$row - 0.13}] 121.13 [expr {$row + 0.13}]
}
both metal2 120.8 -20.3 121.2 116.2

# vss ends joined to their own guard rings
foreach row {75 101 114} {
    both metal1 121.0 [expr {$row - 0.125}] 121.6 [expr {$row + 0.8}]
}

# ------------------------------------------------------------------------------
# Control lines along the bottom edge
# ------------------------------------------------------------------------------

foreach {name x bottom} {vdd 121.0 -20 band0 73.27 -22 band1 72.27 -24 band2 71.27 -26 vctrl 52.45 -28 vvar 54.0 -30} {
    via2 [expr {$x - 0.16}] [expr {$bottom - 0.16}] [expr {$x + 0.16}] [expr {$bottom + 0.16}]
    shape metal3 [expr {-$x - 0.3}] [expr {$bottom - 0.25}] [expr {$x + 0.3}] [expr {$bottom + 0.25}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port $name make $index
}

pin outp  metal5 -4.5 132 -1.5 134 1
pin outn  metal5 1.5 132 4.5 134 2
pin tail  metal4 -2 -2 2 2 3
pin vctrl metal3 -1 -28.25 1 -27.75 4
pin vvar  metal3 -1 -30.25 1 -29.75 5
pin vgate metal1 -1 26.3 1 26.6 6
pin band0 metal3 -1 -22.25 1 -21.75 7
pin band1 metal3 -1 -24.25 1 -23.75 8
pin band2 metal3 -1 -26.25 1 -25.75 9
pin vdd   metal3 -1 -20.25 1 -19.75 10
pin vss   metal3 14 20 16 22 11

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell

file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
