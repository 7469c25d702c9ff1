# Layout of tia_core: FVF cell (M1, Ib), scaled cascode mirror (M2, M3 A-D, cascodes), PMOS load,
# Cc and Rf. Run by `make layout`:
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/tia_core.tcl
# It places the kit's own Magic devices (magic::gencell on sg13g2::*) and wires them with plain
# paint and via calls. Coordinates are in um; x runs right, y up.
#
# Floorplan, left to right:
#   Cc (cap_cmim) | mirror array (D M3 M3 M2 M3 M3 D, cascodes above in the same order)
#                 | Ib (four 1u/20u) | M1 in its own n-well | Rf (rppd strips, dummy strip each side)
#   and above the mirror: the PMOS load row (D L L L L D, cascodes below in the same order).
# Metal use: M1 device straps and tie rails, M2 device terminals and gate straps, M3 buses
# (y and y_gate at 10, mic at 25.5, out at 28.4, n3 and np between device rows), M4 for out
# over Ib and M1 to Rf, M4, M5 and TopMetal1 to Cc.

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir

cellname create tia_core
load tia_core

# ---------------------------------------------------------------- helpers

proc r {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a single cut between metal n and n+1 at (x, y), with 0.3 um of metal round it on both sides
proc via {n x y} {
    set lo [lindex {- metal1 metal2 metal3 metal4} $n]
    set hi [lindex {- metal2 metal3 metal4 metal5} $n]
    r $lo [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r $hi [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a port: metal painted in the top cell under the label
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# one device as its own instance, lower-left corner at (x, y); rot turns it a quarter clockwise
# so that W runs along x and L along y (source/drain strips at bottom and top, gate at both sides)
proc dev {kind name x y rot args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    if {$rot} { clockwise 90 }
    move to ${x}um ${y}um
    select clear
}

# substrate tie strip: p+ diffusion with contacts, Metal1 on top
proc ptie {x1 y1 x2 y2} {
    r psd [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    r psc $x1 $y1 $x2 $y2
    r metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# n-well tie strip: n+ diffusion with contacts, Metal1 on top
proc ntie {x1 y1 x2 y2} {
    r nsd [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    r nsc $x1 $y1 $x2 $y2
    r metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# Terminals of a device turned by dev (kit PCell geometry, W and L in um, x0 its left edge,
# yb the bottom of its diffusion: y for NMOS, y + 0.31 for PMOS, whose n-well overhangs):
#   source/drain strips  Metal2 x0+0.4 .. x0+W+0.34, yb+0.05 .. yb+0.25 and yb+L+0.43 .. yb+L+0.63
#   gate straps          Metal2 x0+0.005 .. x0+0.295 and x0+W+0.445 .. x0+W+0.735, yb+0.45 .. yb+L+0.23

# ---------------------------------------------------------------- mirror array
# Columns at xc = 3 + 6c, c = 0..6: D M3A M3B M2 M3C M3D D. One column pitch for the 2u/16u
# mirror units and their 4u/1u cascodes, so that each cascode sits over its own unit, same
# orientation. Sources at the bottom (vss), drains at the top.
set mirror {DA M3A M3B M2 M3C M3D DB}
set casc   {DCA MC3A MC3B MC2 MC3C MC3D DCB}
for {set c 0} {$c < 7} {incr c} {
    set xc [expr {3 + 6 * $c}]
    dev sg13_lv_nmos [lindex $mirror $c] [expr {$xc - 1.37}] 2.0 1 w 2 l 16
    dev sg13_lv_nmos [lindex $casc $c] [expr {$xc - 2.37}] 21.0 1 w 4 l 1
    # unit source to the vss rail
    r metal1 [expr {$xc - 0.93}] 1.0 [expr {$xc + 0.93}] 2.1
    # unit drain up to its cascode's source
    r metal2 [expr {$xc - 0.3}] 18.5 [expr {$xc + 0.3}] 21.2
}
# gates of the five units (y) joined between the columns; the cascode gates (vcasn) likewise
for {set c 1} {$c < 5} {incr c} {
    set xc [expr {3 + 6 * $c}]
    r metal2 [expr {$xc + 1.2}] 2.45 [expr {$xc + 4.8}] 18.23
    r metal2 [expr {$xc + 2.2}] 21.45 [expr {$xc + 3.8}] 22.23
}
# y reaches the unit gates from the Metal3 bus at 10 through each of the four straps
foreach xc {12 18 24 30} { via 2 $xc 10.0 }
# dummies: gate, drain and source to vss through their outer gate strap
foreach {xc s} {3 -1 39 1} {
    r metal2 [expr {$xc + $s * 1.365}] 2.05 [expr {$xc + $s * 0.5}] 2.9
    r metal2 [expr {$xc + $s * 1.365}] 17.8 [expr {$xc + $s * 0.5}] 18.63
    r metal2 [expr {$xc + $s * 2.365}] 21.05 [expr {$xc + $s * 1.5}] 21.7
    r metal2 [expr {$xc + $s * 2.365}] 22.0 [expr {$xc + $s * 1.5}] 22.63
}
# n3: the four M3 drains joined in Metal3 between the rows (M2's drain n2 passes under)
r metal3 8.7 19.5 33.3 20.1
foreach xc {9 15 27 33} { via 2 $xc 19.8 }
# cascode drains: out for the M3 units, mic for M2's
foreach xc {9 15 27 33} {
    r metal2 [expr {$xc - 0.3}] 22.5 [expr {$xc + 0.3}] 28.7
    via 2 $xc 28.4
}
r metal2 20.7 22.5 21.3 25.8
via 2 21 25.5

# ---------------------------------------------------------------- Ib
# Four 1u/20u at xi = 48, 52, 56, 60: MIb2 (vss-ib_mid), MIb and MIb3 (ib_mid-y), MIb4 (vss-ib_mid).
# ib_mid at the top of all four; y at the bottom of the middle two.
set ib {MIb2 MIb MIb3 MIb4}
for {set c 0} {$c < 4} {incr c} {
    set xi [expr {48 + 4 * $c}]
    dev sg13_lv_nmos [lindex $ib $c] [expr {$xi - 0.87}] 2.0 1 w 1 l 20
    r metal2 [expr {$xi - 0.3}] 22.5 [expr {$xi + 0.3}] 23.4
    if {$c == 0 || $c == 3} {
        r metal1 [expr {$xi - 0.43}] 1.0 [expr {$xi + 0.43}] 2.1
    } else {
        r metal2 [expr {$xi - 0.3}] 1.7 [expr {$xi + 0.3}] 2.25
        via 2 $xi 2.0
    }
}
for {set c 0} {$c < 3} {incr c} {
    set xi [expr {48 + 4 * $c}]
    r metal2 [expr {$xi + 0.7}] 2.45 [expr {$xi + 3.3}] 22.23
}
r metal2 47.7 22.9 60.3 23.4
r metal3 51.7 1.7 56.3 2.3
r metal3 51.7 1.7 52.3 10.3

# ---------------------------------------------------------------- substrate ties round the NMOS
ptie -1.3 0.4 64.3 1.0
ptie -1.3 26.2 64.3 26.8
ptie -1.3 0.4 -0.7 26.8
ptie 63.7 0.4 64.3 26.8

# ---------------------------------------------------------------- PMOS load
# Columns at xb = 5.5 + 11c, c = 0..5: D L1 L2 L3 L4 D. Cascodes (4u/1u) at the bottom next to
# out, load units (8u/8u) above them with their sources at the vdd rail on top.
set load  {DLA ML1 ML2 ML3 ML4 DLB}
set lcasc {DLCA MLC1 MLC2 MLC3 MLC4 DLCB}
r nwell -1.5 30.5 67.5 46.9
for {set c 0} {$c < 6} {incr c} {
    set xb [expr {5.5 + 11 * $c}]
    dev sg13_lv_pmos [lindex $lcasc $c] [expr {$xb - 2.37}] 31.0 1 w 4 l 1
    dev sg13_lv_pmos [lindex $load $c] [expr {$xb - 4.37}] 35.0 1 w 8 l 8
    # np: load drain down to its cascode's source
    r metal2 [expr {$xb - 0.3}] 32.8 [expr {$xb + 0.3}] 35.5
    # load source up to the vdd rail
    r metal1 [expr {$xb - 3.93}] 43.9 [expr {$xb + 3.93}] 45.6
}
for {set c 1} {$c < 4} {incr c} {
    set xb [expr {5.5 + 11 * $c}]
    r metal2 [expr {$xb + 4.2}] 35.76 [expr {$xb + 6.8}] 43.54
    r metal2 [expr {$xb + 2.2}] 31.76 [expr {$xb + 8.8}] 32.54
}
foreach {xb s} {5.5 -1 60.5 1} {
    r metal2 [expr {$xb + $s * 4.365}] 35.36 [expr {$xb + $s * 3.5}] 36.1
    r metal2 [expr {$xb + $s * 4.365}] 43.2 [expr {$xb + $s * 3.5}] 43.94
    r metal2 [expr {$xb + $s * 2.365}] 31.36 [expr {$xb + $s * 1.5}] 32.0
    r metal2 [expr {$xb + $s * 2.365}] 32.3 [expr {$xb + $s * 1.5}] 32.94
}
r metal3 16.2 33.9 49.8 34.5
foreach xb {16.5 27.5 38.5 49.5} {
    via 2 $xb 34.2
    r metal2 [expr {$xb - 0.3}] 28.1 [expr {$xb + 0.3}] 31.5
    # at 27.5 the riser overlaps the mirror's out riser at 27, whose cut it shares
    if {$xb != 27.5} { via 2 $xb 28.4 }
}
ntie -1.0 45.6 67.0 46.2

# ---------------------------------------------------------------- M1, in its own n-well tied to mic
# 40u/10u with the kit's guard ring (n+ in its well). Left strip y, right strip mic.
dev sg13_lv_pmos M1 70.0 0.0 0 w 40 l 10 guard 1
# drain strip to the y bus, source strip to the mic line, guard ring strapped to the source
via 2 70.97 10.0
r metal2 70.67 9.7 71.27 10.3
via 2 81.35 25.5
r metal2 81.05 25.2 81.65 25.8
r metal1 81.2 20.0 81.94 22.0

# ---------------------------------------------------------------- Rf
# Fourteen 1u x 40.25u rppd strips at a 1.48 um pitch from one kit call: strips 1..12 in series
# (483 um in all), strips 0 and 13 dummies tied to vss. Terminals at the top: out on strip 1,
# fb on strip 12.
dev rppd RF 88.0 0.0 0 w 1 l 40.25 nx 14 snake 0 bar 0 guard 0 m 1
proc strip_x {k} { return [expr {88.0 + 1.48 * $k}] }
foreach k {1 3 5 7 9 11} {
    r metal1 [expr {[strip_x $k] + 0.02}] 0.045 [expr {[strip_x [expr {$k + 1}]] + 0.98}] 0.335
}
foreach k {2 4 6 8 10} {
    r metal1 [expr {[strip_x $k] + 0.02}] 40.775 [expr {[strip_x [expr {$k + 1}]] + 0.98}] 41.065
}
ptie 85.2 0.4 85.8 40.7
ptie 110.2 0.4 110.8 40.7
foreach y {0.045 40.775} {
    r metal1 85.5 $y [expr {[strip_x 0] + 0.98}] [expr {$y + 0.29}]
    r metal1 [expr {[strip_x 13] + 0.02}] $y 110.5 [expr {$y + 0.29}]
}

# ---------------------------------------------------------------- Cc
# Four 28.85u square cap_cmim units in a 2 x 2 array (the kit's Magic device stops at 30 um a
# side): top plates (TopMetal1) out, bottom plates (Metal5) y_gate, joined across the 2 um gaps.
set cc_x {-67.7 -35.65}
set cc_y {0.0 32.05}
set n 0
foreach yu $cc_y {
    foreach xu $cc_x {
        dev cap_cmim CC[incr n] $xu $yu 0 w 28.85 l 28.85
    }
}
foreach yu $cc_y {
    r metal5 -37.65 [expr {$yu + 10.0}] -35.65 [expr {$yu + 20.0}]
    r metal6 -38.45 [expr {$yu + 3.0}] -34.85 [expr {$yu + 6.0}]
}
foreach xu $cc_x {
    r metal5 [expr {$xu + 10.0}] 30.05 [expr {$xu + 20.0}] 32.05
    r metal6 [expr {$xu + 3.0}] 29.25 [expr {$xu + 6.0}] 32.85
}
# y: Metal3 at 10, in two pins that the level above joins, as it joins fb to mic, so that a
# bench can break the FVF loop at y: y_gate (unit gates and Cc's bottom plate, through a Metal5
# tab) on the left, y (Ib and M1's drains, where the servo acts) on the right
r metal3 -3.4 9.7 36.0 10.3
r metal3 40.0 9.7 71.27 10.3
via 3 -3.7 10.0
r metal4 -5.0 9.7 -3.4 10.3
via 4 -4.7 10.0
r metal5 -6.0 9.4 -4.3 10.6
# out: Metal3 bus at 28.4 to a Metal5 island, TopVia1 up to a TopMetal1 strap on the top plate
r metal3 -2.9 28.0 [expr {[strip_x 1] + 0.8}] 28.8
via 3 -2.6 28.4
r metal4 -3.9 28.1 -2.3 28.7
via 4 -3.6 28.4
r metal5 -4.4 27.0 -0.4 29.8
r via5 -2.2 27.9 -1.2 28.9
r metal6 -7.0 26.6 0.4 30.2
# out on to Rf strip 1 (top end) in Metal4 over the Ib and M1
via 3 [expr {[strip_x 1] + 0.5}] 28.4
r metal4 [expr {[strip_x 1] + 0.2}] 28.1 [expr {[strip_x 1] + 0.8}] 42.3
via 3 [expr {[strip_x 1] + 0.5}] 42.0
r metal3 [expr {[strip_x 1] + 0.2}] 40.62 [expr {[strip_x 1] + 0.8}] 42.3
via 2 [expr {[strip_x 1] + 0.5}] 40.92
# mic: Metal3 from M2's cascode drain to M1's source strip
r metal3 20.7 25.2 81.65 25.8

# ---------------------------------------------------------------- ports
pin vss metal1 10.0 0.3 20.0 1.1
pin vdd metal1 10.0 45.5 20.0 46.3
pin y_gate metal3 32.0 9.7 36.0 10.3
pin y metal3 40.0 9.7 44.0 10.3
pin mic metal3 36.0 25.2 40.0 25.8
pin out metal3 36.0 28.0 40.0 28.8
pin fb metal1 [expr {[strip_x 12] + 0.02}] 40.775 [expr {[strip_x 12] + 0.98}] 41.065
pin vb_fvf metal2 71.27 0.685 81.05 0.975
pin nbias metal2 52.7 2.45 55.3 22.23
pin vcasn metal2 11.2 21.45 12.8 22.23
pin pbias metal2 20.7 35.76 23.3 43.54
pin vcasp metal2 18.7 31.76 25.3 32.54

select top cell
puts "tia_core bbox [box values]"
gds write $out_dir/tia_core_magic.gds
quit -noprompt
