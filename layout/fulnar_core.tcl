# Units are um
# Magic runs in build/layout, where npn13g2.py has written the transistor cells.

drc off
gds readonly true
gds read npn13g2_nx10.gds
gds read npn13g2_nx1.gds
load fulnar_core
box 0 0 0 0

# HELPERS
proc rect {type x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $type
}

# Vias from metal $from up to metal $to over one box (metal6 is TopMetal1, metal7 TopMetal2).
# Magic's TopVia1 leaves less TopMetal1 around the cut than TV1.d asks, so TopMetal1 is drawn 0.5 um wider first.
proc stack {x1 y1 x2 y2 from to} {
    if {$to >= 6} {
        box [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        paint metal6
    }
    box $x1 $y1 $x2 $y2
    for {set level $from} {$level < $to} {incr level} {
        paint via$level
    }
}

# A row of substrate ties: pSD diffusion with its contacts 0.1 um inside, and Metal1 over both
proc ties {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc pin {text type x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $text c $type
}

proc hbt {name emitters x y} {
    getcell npn13g2_nx$emitters child 0 0 parent $x $y
    identify $name
}

# A kit device from Magic's generator, its lower left corner at x y; returns its box
proc device {type name x y args} {
    box position $x $y
    magic::gencell sg13g2::$type $name {*}$args doports 0
    select cell $name
    move to $x $y
    select cell $name
    set edges [box values]
    select clear
    return $edges
}

# Straight resistor segment; 'bar 0' draws single contacts, since the generator's bar contacts break CntB.h1
proc resistor {type name x y width length} {
    return [device $type $name $x $y w $width l $length bar 0 guard 0]
}

# The M2 end pads of a resistor segment: rppd poly runs 0.43 um past the body, rsil 0.35 um
proc pad_depth {type} {
    return [expr {$type eq "rppd" ? 0.38 : 0.3}]
}

# A capacitor array's top plates: its TopMetal1 straps reach the array's north or south edge, 1.1 um from the
# plates, so the bar stands 0.6 um further out (TM1.b) and short strap pieces bridge the gap
proc top_bar {x1 y1 x2 y2 width columns edge far} {
    set y [expr {$edge eq "n" ? $y2 : $y1}]
    set out [expr {$edge eq "n" ? 0.6 : -0.6}]
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {$x1 + 0.6 + $width / 2.0 + $k * ($width + 1.8)}]
        rect metal6 [expr {$x - 0.82}] [expr {min($y, $y + $out)}] [expr {$x + 0.82}] [expr {max($y, $y + $out)}]
    }
    rect metal6 $x1 [expr {min($y + $out, $far)}] $x2 [expr {max($y + $out, $far)}]
}

# A capacitor array's bottom plates: a Metal5 bar that runs 0.3 um into the plates (M5.f)
proc bottom_bar {x1 y1 x2 y2 edge far} {
    if {$edge eq "n"} {
        rect metal5 $x1 [expr {$y2 - 0.3}] $x2 $far
    } else {
        rect metal5 $x1 $far $x2 [expr {$y1 + 0.3}]
    }
}

# Segments side by side, joined end to end by Metal2 into one resistor that starts at the top of the first
proc meander {type prefix x y width length count pitch} {
    set depth [pad_depth $type]
    for {set k 0} {$k < $count} {incr k} {
        set edges [resistor $type ${prefix}_[format %c [expr {97 + $k}]] [expr {$x + $k * $pitch}] $y $width $length]
        lassign $edges x1 y1 x2 y2
        if {$k > 0} {
            if {$k % 2} {
                rect metal2 [expr {$x1 - $pitch}] $y1 $x2 [expr {$y1 + $depth}]
            } else {
                rect metal2 [expr {$x1 - $pitch}] [expr {$y2 - $depth}] $x2 $y2
            }
        }
    }
    return [list $y1 $y2]
}

# HBT ROW
# Qref's three Nx=1 instances sit in the middle of the twelve Q1 instances, in one row and one orientation,
# so that the mirror sees the same process gradient and temperature as the amplifier it biases.
set pitch 24.0
set q1 [list]
foreach letter {a b c d e f} k {0 1 2 3 4 5} {
    lappend q1 [expr {$k * $pitch}]
    hbt Q1$letter 10 [expr {$k * $pitch}] 0
}
foreach letter {a b c} x {144.0 151.4 158.8} {
    hbt Qref_$letter 1 $x 0
}
foreach letter {g h i j k l} k {0 1 2 3 4 5} {
    lappend q1 [expr {166.2 + $k * $pitch}]
    hbt Q1$letter 10 [expr {166.2 + $k * $pitch}] 0
}

# Q1 rails: collector (mid) and base on wide Metal1 above and below, emitter strips joined on Metal2.
# The RF nets stay wide and short: Cin sits under the row's centre, Q2 and Cout above it, in, emit and coll at the edges.
foreach {left right} {0 120 166.2 286.2} {
    rect metal1 [expr {$left - 0.925}] 1.02 [expr {$right + 17.575}] 6.0
    rect metal1 [expr {$left - 0.975}] -6.0 [expr {$right + 17.625}] -1.02
    rect metal2 [expr {$left - 0.925}] -0.785 [expr {$right + 17.575}] 0.77
}
foreach x $q1 {
    stack [expr {$x - 0.5}] -0.6 [expr {$x + 17.0}] 0.6 2 4
    stack [expr {$x + 0.5}] 4.0 [expr {$x + 16.5}] 5.8 1 4
    stack [expr {$x + 0.5}] -5.8 [expr {$x + 16.5}] -4.0 1 4
}

# emit on Metal3 and Metal4 along the whole row, out to the right edge; mid and base on Metal4 beside it
rect metal3 -1 -3 312 3
rect metal4 -1 -3 312 3
rect metal4 -1 4 304 8
rect metal4 -1 -8 304 -4

# Qref: collector (ibias) up and out along Metal2, base (refb) and emitter (refe) down
rect metal1 143.075 1.01 159.725 3.0
stack 143.5 1.9 159.3 2.9 1 2
rect metal2 -8 1.8 159.725 3.0
rect metal1 143.025 -3.0 159.775 -1.02
stack 155.5 -2.9 157.5 -1.9 1 2
rect metal2 156 -14.5 157.5 -1.9
rect metal2 143.075 -0.785 159.725 0.77
rect metal2 145 -12.5 146.5 -0.785

# CASCODE
hbt Q2 10 143.075 18
rect metal4 141 8 162 18.8
stack 142.6 17.4 160.2 18.6 2 4
rect metal1 142.1 12.5 160.7 16.98
stack 155 12.7 160.5 14.1 1 3
rect metal3 155 12.7 205 14.1
rect metal1 142.15 19.02 160.65 23.5
stack 142.6 20.2 160.2 23.3 1 6
rect metal6 142.6 20.2 172 23.3

# SUBSTRATE TIES
# Two rows of ptap along the HBT row, within 20 um of every HBT, and a spine down the left edge that carries vss
ties -14 9.0 306 9.8
rect metal1 -14 9.0 306 11.0
ties -14 -11.0 306 -10.2
rect metal1 -14 -11.0 306 -9.0
ties -14 -90 -12.8 124
rect metal1 -14 -90 -10 124

# OUTPUT
# Cout's top plate is coll, its bottom plate rfout
lassign [device cap_cmim Cout 139 28 w 24 l 24] x1 y1 x2 y2
rect metal6 166 20.2 172 124
rect metal6 [expr {$x2 - 1.2}] 36 166 41
rect metal5 149 [expr {$y2 - 0.5}] 155 124
lassign [resistor rppd Rsh 173.5 100 2 1.6] x1 y1 x2 y2
rect metal2 167 98.0 $x2 [expr {$y1 + 0.38}]
stack 167 98.0 171 100.3 2 6
rect metal2 $x1 [expr {$y2 - 0.38}] $x2 113

# Output snubber: Csn's bottom plate joins the rfout bar on Metal5, its top plate drops west to Rsn,
# whose foot reaches the upper ptap row
lassign [device cap_cmim Csn 136 70 w 10 l 10] x1 y1 x2 y2
rect metal5 [expr {$x2 - 0.3}] $y1 150 $y2
rect metal6 130 [expr {$y1 + 1.5}] [expr {$x1 + 2}] [expr {$y2 - 1.5}]
stack 130.5 [expr {$y1 + 2}] 132.5 [expr {$y2 - 2}] 2 6
lassign [resistor rsil Rsn 124 30 2 13] x1 y1 x2 y2
rect metal2 124.5 [expr {$y2 - 0.3}] 125.5 75
rect metal2 124.5 72 132.5 75
rect metal2 124.5 9.2 125.5 [expr {$y1 + 0.3}]
stack 124.5 9.2 125.5 10.8 1 2

# SUPPLY
# Magic's cap_cmim generator draws at most 30 um a side, so each large MIM is an array of equal units of the
# schematic's area (Cdec and Cb2 9 x 26.67 um, Cref 4 x 29 um, Cin 4 x 22 um); LVS merges the units in parallel.
rect metal7 -16 118 300 124
stack 174.5 113 180.5 121 2 7
lassign [device cap_cmim Cdec 0 25 w 26.67 l 26.67 nx 3 ny 3] x1 y1 x2 y2
top_bar $x1 $y1 $x2 $y2 26.67 3 n 121.5
stack [expr {$x1 + 1}] 118.5 [expr {$x2 - 1}] 121 6 7
bottom_bar -14 $y1 $x2 $y2 s 22
stack -12.6 22.2 -10.2 24.8 1 5

# DIVIDER
# Eight equal rsil units side by side, so that process and temperature move them together and keep vb2 at 7/8 of vcc
lassign [meander rsil Rdiv 178 20 0.5 90 8 2.0] y1 y2
rect metal2 178 [expr {$y2 - 0.3}] 179.5 113
rect metal2 178 12.7 179.3 [expr {$y1 + 0.3}]
stack 178 12.7 179.3 14.1 2 3
# The divider's foot crosses Cb2 on Metal3 to the vss strip, since Cb2's bottom plates are vss_rf
rect metal2 192 110.0 199.5 111.2
stack 197.5 110.0 199.5 111.2 2 3
rect metal3 197.5 110.0 296 111.2
stack 290.5 110.0 295.5 111.2 3 5

# Cb2: top plates vb2 along its bottom edge, bottom plates vss_rf along its top edge. The strip down the right side
# to the ptap row is vss and stands 3 um clear of the bar, because vss_rf holds no substrate tie.
lassign [device cap_cmim Cb2 200 24 w 26.67 l 26.67 nx 3 ny 3] x1 y1 x2 y2
set cb2_top $y2
top_bar $x1 $y1 $x2 $y2 26.67 3 s 20.5
stack 201 12.7 205 14.1 3 6
rect metal6 200 12.7 205 21
bottom_bar 197 $y1 287 $y2 n [expr {$y2 + 2}]
rect metal5 290 10.1 296 [expr {$y2 + 2}]
stack 290 10.1 296 10.9 1 5

# BLEED
# Rbl in four equal rppd segments; both ends are at the top, mid drops to the Metal4 plane, vss to the upper ptap row
lassign [meander rppd Rbl 91 25 0.5 48.5 4 2.0] y1 y2
rect metal2 89 [expr {$y2 - 0.38}] 91.5 $y2
rect metal2 89 5.0 90.5 $y2
stack 89 5.0 90.5 7.0 2 4
rect metal2 97 [expr {$y2 - 0.38}] 100 $y2
rect metal2 98.5 10.1 100 $y2
stack 98.6 10.1 99.9 10.9 1 2

# BIAS
# Rref (1182 um) in sixteen equal segments beside Rb, all 0.5 um wide and upright, so that the two track
set top -20.0
set length [expr {1182.4 / 16}]
lassign [meander rppd Rref 5 [expr {$top - $length - 0.86}] 0.5 $length 16 2.0] y1 y2
lassign [resistor rppd Rb 39 [expr {$top - 27.0 - 0.86}] 0.5 27.0] x1 rb_bottom x2 y2
lassign [resistor rsil Rqe 0 [expr {$top - 5.2 - 0.7}] 2 5.2] x1 rqe_bottom x2 y2

# ibias: Metal2 down the left side, then a Metal3 bus over the resistor tops to the left edge
rect metal2 -8 -17 -6.5 3.0
stack -8 -17 -6.5 -15.5 2 3
rect metal3 -16 -17 50 -15.5
rect metal2 4.6 [expr {$top - 0.38}] 5.9 -15.5
stack 4.6 -17 5.9 -15.5 2 3
rect metal2 39 [expr {$rb_bottom}] 42.5 [expr {$rb_bottom + 0.38}]
rect metal3 41.2 $rb_bottom 42.5 -15.5
stack 41.2 $rb_bottom 42.5 [expr {$rb_bottom + 1.2}] 2 3

# base to Rb through a Metal4 drop from the rail
rect metal2 39 [expr {$top - 0.38}] 40.2 -18.4
stack 39 -19.8 40.2 -18.6 2 4
rect metal4 39 -19.8 40.2 -4

# refb and refe from the Qref row
rect metal2 35 [expr {$top - 0.38}] 36 -13.5
rect metal2 35 -14.5 157.5 -13.5
rect metal2 0.5 [expr {$top - 0.3}] 1.5 -11.5
rect metal2 0.5 -12.5 146.5 -11.5

# Rqe to vss at the spine
rect metal2 -12.6 $rqe_bottom 2 [expr {$rqe_bottom + 0.6}]
stack -12.6 $rqe_bottom -10.2 [expr {$rqe_bottom + 0.6}] 1 2

# Cref: top plates ibias along its top edge, bottom plates vss along its bottom edge to the spine
lassign [device cap_cmim Cref 44 0 w 29 l 29 nx 2 ny 2] x1 y1 x2 y2
select cell Cref
move to 44 [expr {$top - ($y2 - $y1)}]
lassign [box values] x1 y1 x2 y2
select clear
top_bar $x1 $y1 $x2 $y2 29 2 n -15.5
stack 45 -17 50 -15.5 3 6
bottom_bar -14 $y1 $x2 $y2 s [expr {$y1 - 3}]
stack -12.6 [expr {$y1 - 2.8}] -10.2 [expr {$y1 - 0.2}] 1 5

# Cc across Rref: top plate ibias, joined to Cref's bar, bottom plate refb up its east side to the refb line
set cref_right $x2
lassign [device cap_cmim Cc 107 0 w 10 l 10] x1 y1 x2 y2
select cell Cc
move to 107 [expr {$top - ($y2 - $y1)}]
lassign [box values] x1 y1 x2 y2
select clear
# A single unit has no straps to its edge, so the bar runs down over its whole top plate
rect metal6 [expr {$x1 + 0.8}] [expr {$y2 - 2}] [expr {$x2 - 0.8}] -15.5
rect metal6 [expr {$cref_right - 1}] [expr {$y2 + 0.6}] [expr {$x2 - 0.8}] -15.5
rect metal5 [expr {$x2 - 0.3}] $y1 121 $y2
rect metal5 119.8 $y1 121 -13.5
stack 119.8 -14.5 121 -13.5 2 5

# INPUT
# Cin's top plate is in, its bottom plate base, which climbs on Metal5 to the base rail
lassign [device cap_cmim Cin 122 0 w 22 l 22 nx 2 ny 2] x1 y1 x2 y2
select cell Cin
move to 122 [expr {-16 - ($y2 - $y1)}]
lassign [box values] x1 y1 x2 y2
select clear
bottom_bar $x1 $y1 177 $y2 n [expr {$y2 + 2}]
rect metal5 128 $y2 163 -4.2
stack 128.5 -7.8 162.5 -4.2 4 5
top_bar $x1 $y1 $x2 $y2 22 2 s [expr {$y1 - 3}]
rect metal6 138 -90 153 [expr {$y1 - 3}]

# Cex: top plate base from the Cin bar, bottom plate emit from a Metal3 drop between Q1g and Q1h
lassign [device cap_cmim Cex 184 -24.0 w 5 l 5] x1 y1 x2 y2
stack 172.5 -16 176.5 -14 5 6
rect metal6 172.5 -22.5 [expr {$x1 + 2}] -14
rect metal3 185 -17 188.5 -3
stack 185 -17 188.5 -15 3 5
rect metal5 185 [expr {$y2 - 0.5}] 188.5 -15

# PORTS AND PROBED NETS
pin in metal6 138 -90 153 -88
pin emit metal3 310 -3 312 3
pin coll metal6 166 122 172 124
pin rfout metal5 149 122 155 124
pin vcc metal7 -16 118 -10 124
pin ibias metal3 -16 -17 -14 -15.5
pin vss metal1 -14 -90 -10 -88
pin base metal4 0 -8 10 -4
pin mid metal4 0 4 10 8
pin vb2 metal3 165 12.7 170 14.1
# tap is the divider's joint at 0.75 vcc, between its second and third units
pin tap metal2 180 110.4 182.5 110.7
pin vss_rf metal5 240 [expr {$cb2_top + 1}] 250 [expr {$cb2_top + 2}]
pin refe metal2 100 -12.5 110 -11.5

save fulnar_core
gds write fulnar_core.gds
quit -noprompt
