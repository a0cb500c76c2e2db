drc off
snap internal
cellname create rf_amp
load rf_amp

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# m4 trunk with a via3 at each bus it takes, running on to the rails in reach
proc trunk {x buses {reach {}}} {
    set ys [concat $buses $reach]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire m4 $x [expr {$y1 - 0.3}] [expr {$y2 + 0.3}]
    foreach y $buses {via via3 $x $y}
    foreach y $reach {via via4 $x $y}
}

# via stack with a square pad on each metal between the cuts
proc stack {x y cuts} {
    foreach cut $cuts {via $cut $x $y}
    foreach layer [lrange {m2 m3 m4} 0 [expr {[llength $cuts] - 2}]] {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] \
        [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

proc place {name cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# device with its own m3 buses
# Every contact column carries a 0.2 um metal2 strip from the generator, so a via2 on the
# strip ties it to a drain (even columns) or source (odd columns) bus, and a via2 on each
# top poly pad ties the gates to a third bus.
proc mos {name cell x y w l nf} {
    global bus
    place $name $cell $x $y
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0 - 0.03}]
    set width [expr {$w < 4 ? 0.3 : ($w < 10 ? 0.5 : 0.6)}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set bus($name,d) [expr {$y + $half / 2.0}]
    set bus($name,s) [expr {$y - $half / 2.0}]
    set bus($name,g) [expr {$y + $w / 2.0 + 0.22}]
    set bus($name,x1) [expr {$x0 - 0.3}]
    set bus($name,x2) [expr {$x0 + $nf * $pitch + 0.3}]
    hwire m3 $bus($name,d) $bus($name,x1) $bus($name,x2) $width
    hwire m3 $bus($name,s) $bus($name,x1) $bus($name,x2) $width
    for {set k 0} {$k <= $nf} {incr k} {
        set side [expr {$k % 2 ? "s" : "d"}]
        via via2 [expr {$x0 + $k * $pitch}] $bus($name,$side) 0.2
    }
    set pad [expr {($l - 0.22) / 2.0}]
    hwire m3 $bus($name,g) [expr {$x0 + $pitch / 2.0 - $pad}] [expr {$x0 + ($nf - 0.5) * $pitch + $pad}] 0.3
    for {set j 0} {$j < $nf} {incr j} {
        via via2 [expr {$x0 + ($j + 0.5) * $pitch}] $bus($name,g) 0.2
    }
}

# generator cells
set nin [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 4 nf 10 guard 1 doports 0]
set ntail [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 2 nf 8 guard 1 doports 0]
set ncas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 2 nf 1 guard 1 doports 0]
set nmir [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 24 nf 1 guard 1 doports 0]
set pstack [magic::gencell_makecell sg13g2::sg13_hv_pmos w 12 l 2 nf 8 guard 1 doports 0]
set pcas [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 2 nf 2 guard 1 doports 0]
set punit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 2 nf 1 guard 0 doports 0]
set psw [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 0.4 nf 1 guard 0 \
    topc 1 botc 0 viasrc 0 viadrn 0 doports 0]
set c1 [magic::gencell_makecell sg13g2::cap_cmim w 29.76 l 29.76 nx 6 ny 5 doports 0]
set c3 [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5 doports 0]
set cl [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30 nx 1 ny 3 doports 0]
load rf_amp

# nmos mirror, cascodes and tail
mos xmn1 $nmir -14.12 0 2 24 1
mos xmn2 $nmir 14.12 0 2 24 1
mos xmnc1 $ncas -4 8 4 2 1
mos xmnc2 $ncas 4 8 4 2 1
# tail, two devices in series, the lower one clear of xmn2
mos xmtb $ntail 35.5 8 4 2 8
mos xmta $ntail 39.04 0 4 2 8

# input pair, common centroid
mos xmi1a $nin -23.83 48.51 20 4 10
mos xmi2a $nin 23.83 48.51 20 4 10
mos xmi2b $nin -23.83 24.49 20 4 10
mos xmi1b $nin 23.83 24.49 20 4 10

# pmos cascodes and folding stacks
mos xmpc1 $pcas -5 65 4 2 2
mos xmpc2 $pcas 5 65 4 2 2
set stackx {-35.4 -11.8 11.8 35.4}
foreach part {a b c d} x $stackx {
    mos xmp1$part $pstack $x 78 12 2 8
    mos xmp2$part $pstack $x 95 12 2 8
}

# substrate rings, sources and ring links on metal1
rect m1 -1.85 -0.3 1.5 0.3
rect m1 26.4 -0.3 26.8 0.3
vwire m1 -4 1.51 5.49 0.6
vwire m1 4 1.51 5.49 0.6
vwire m1 25.5 1.51 5.49 0.6
rect m1 26.8 -0.3 29.05 0.3
vwire m1 45.0 2.52 5.49 0.6
vwire m1 -23.83 35.0 38.0 0.6
vwire m1 23.83 35.0 38.0 0.6
hwire m1 24.49 -1.5 1.5 0.6

# nwell rings
foreach y {78 95} {
    hwire m1 $y -25.45 -21.75 0.6
    hwire m1 $y -1.85 1.85 0.6
    hwire m1 $y 21.75 25.45 0.6
}
vwire m1 -35.4 84.51 88.49 0.6
vwire m1 35.4 84.51 88.49 0.6
vwire m1 -5 67.51 71.49 0.6
vwire m1 5 67.51 71.49 0.6

# vdda: first stack sources and the nwell rings
rect m1 -46.6 73.9 -45.35 75.4
via via1 -46.2 74.2
rect m2 -46.5 73.9 -45.9 75.4
via via2 -46.2 $bus(xmp1a,s)
hwire m3 $bus(xmp1a,s) -46.5 $bus(xmp1a,x1) 0.6
trunk -44 [list $bus(xmp1a,s) $bus(xmp2a,s)]

# stack links across the gaps
foreach row {1 2} {
    foreach left {a b c} right {b c d} gap {-23.6 0 23.6} {
        hwire m3 $bus(xmp$row$left,d) $bus(xmp$row$left,x2) [expr {$gap + 0.3}] 0.6
        hwire m3 $bus(xmp$row$right,s) [expr {$gap - 0.3}] $bus(xmp$row$right,x1) 0.6
        trunk $gap [list $bus(xmp$row$left,d) $bus(xmp$row$right,s)]
    }
}

# vbp: one gate bar a row
foreach row {1 2} {
    hwire m3 $bus(xmp${row}a,g) -44.62 44.62 0.3
}
trunk -42 [list $bus(xmp1a,g) $bus(xmp2a,g)]

# gate bars shared by pairs
hwire m3 $bus(xmn1,g) -26.01 26.01 0.3
hwire m3 $bus(xmnc1,g) -4.89 4.89 0.3
hwire m3 $bus(xmpc1,g) -7.08 7.08 0.3

# tail and source bars of the pair
hwire m3 $bus(xmi1a,s) $bus(xmi1a,x1) $bus(xmi2a,x2) 0.6
hwire m3 $bus(xmi2b,s) $bus(xmi2b,x1) $bus(xmi1b,x2) 0.6
trunk 30 [list $bus(xmtb,d) $bus(xmi1b,s) $bus(xmi1a,s)]
trunk 44 [list $bus(xmtb,s) $bus(xmta,d)]
trunk 40 [list $bus(xmta,g) $bus(xmtb,g)]

# isolbox of the input pair
# The pair's guard rings tie its isolated p-well to TAIL, so its gate-to-bulk capacitance no
# longer reaches the substrate. The n-well ring keeps 0.62 um from the guard rings and from the
# cascodes' rings below (NW.f1), the nBuLay reaches at least 0.62 um into it (nmosi.d), and only
# the sides are wide enough for a tap.
rect dnwell -48.5 12.25 48.5 60.7
rect pwell -47.1 13.05 47.1 59.95
rect nwell -49.9 11.45 49.9 13.05
rect nwell -49.9 59.95 49.9 61.0
foreach side {-1 1} {
    set x [expr {48.5 * $side}]
    rect nwell [expr {$x - 1.4}] 13.05 [expr {$x + 1.4}] 59.95
    rect hvnsd [expr {$x - 0.5}] 14.0 [expr {$x + 0.5}] 59.0
    rect hvnsc [expr {$x - 0.25}] 14.25 [expr {$x + 0.25}] 58.75
    rect m1 [expr {$x - 0.35}] 14.1 [expr {$x + 0.35}] 59.1
}

# ring to vdda, left at the first stack's source and right at the last stack's well ring
vwire m1 -48.5 14.1 75.0 0.7
hwire m1 74.65 -48.85 -46.0 0.7
vwire m1 48.5 14.1 78.35 0.7
hwire m1 78.0 45.3 48.85 0.7

# guard rings to the tail
vwire m1 0 [expr {$bus(xmi2b,s) - 0.3}] 24.49 0.6
stack 0 $bus(xmi2b,s) {via1 via2}

# mirror nodes
trunk -4 [list $bus(xmn1,d) $bus(xmnc1,s)]
trunk 4 [list $bus(xmn2,d) $bus(xmnc2,s)]
trunk -3 [list $bus(xmn1,g) $bus(xmnc1,d) $bus(xmpc1,d)]
trunk 3 [list $bus(xmnc2,d) $bus(xmpc2,d)] 50

# folding nodes
trunk -40 $bus(xmi2b,d) 62
trunk -36 $bus(xmi1a,d) 63.2
hwire m5 62 -40.3 42.3 0.6
hwire m5 63.2 -36.3 38.3 0.6
trunk -6 $bus(xmpc1,s) 62
trunk 6 $bus(xmpc2,s) 63.2
trunk 42 [list $bus(xmi2a,d) $bus(xmp1d,d)] 62
trunk 38 [list $bus(xmi1b,d) $bus(xmp2d,d)] 63.2

# vss: cascode sources, mirror rings and the load plates
hwire m3 $bus(xmn2,s) $bus(xmn2,x2) 27.7 0.3
hwire m3 $bus(xmta,s) 27.1 $bus(xmta,x1) 0.6
rect m3 27.1 -1.285 27.7 -0.335
trunk 27.4 [list $bus(xmn2,s) $bus(xmta,s)] 1.2
hwire m5 1.2 27.0 66.5 0.8
vwire m5 66 1.2 2.4 1.0

# pair gates
trunk -20 $bus(xmi1a,g) 105
trunk 20 $bus(xmi1b,g) 105
trunk -16 [list $bus(xmi2b,g) 112.1] 106.5
trunk 16 $bus(xmi2a,g) 106.5
hwire m5 106.5 -16.3 16.3 0.6

# pseudo-resistor row
# Twenty units in series at a 4.2 um pitch, which keeps the thick-oxide and pSD shapes of
# neighbours apart, and a shorted dummy at each end. The well and the tap are on VCM.
set ym1 115
rect nwell -47.2 110.9 47.2 116.3
rect hvnsd -45.5 111.6 45.5 112.6
rect hvnsc -45.3 111.85 45.3 112.35
rect m1 -45.45 111.75 45.45 112.45
via via1 -16 112.1
via via2 -16 112.1
rect m2 -16.25 111.85 -15.75 112.35
rect m3 -16.25 111.85 -15.75 112.35
for {set i 0} {$i < 22} {incr i} {
    set x [expr {-44.1 + 4.2 * $i}]
    place xm1u$i $punit $x $ym1
    if {$i == 0 || $i == 21} {
        rect m1 [expr {$x - 1.34}] [expr {$ym1 - 0.2}] [expr {$x + 1.34}] [expr {$ym1 + 0.2}]
        vwire m1 $x 112.1 [expr {$ym1 + 0.7}] 0.3
    } else {
        via via2 $x [expr {$ym1 + 0.72}] 0.2
    }
    if {$i >= 1 && $i < 20} {
        rect m1 [expr {$x + 1.04}] [expr {$ym1 - 0.2}] [expr {$x + 3.16}] [expr {$ym1 + 0.2}]
        pin M1_$i m1 [expr {$x + 2.1}] $ym1
    }
}
hwire m3 [expr {$ym1 + 0.72}] -40.8 40.8 0.3

# fb end of the chain
via via2 -41.09 $ym1 0.2
hwire m3 $ym1 -47.5 -40.94 0.3
via via3 -47.2 $ym1
rect m4 -48.0 [expr {$ym1 - 0.3}] -46.9 [expr {$ym1 + 0.3}]
via via4 -47.7 $ym1
rect m5 -50.3 [expr {$ym1 - 0.6}] -47.2 [expr {$ym1 + 0.6}]
via via5 -49.6 $ym1 0.9

# inn end of the chain
via via2 41.09 $ym1 0.2
hwire m3 $ym1 40.94 43.8 0.3
set c1bottom 133
trunk 43.5 $ym1 [list 105 [expr {$c1bottom - 1.35}]]

# c3 switch at the fb end of the row
# It sits in an arm of the row's well between the row and the c3 array, with its gate contacted
# on the side away from inn. Its drain and source strips carry no metal2, which at this width
# would fall under the metal2 minimum area.
set xsw -50.0
set ysw 111.8
rect nwell -52.0 108.0 -47.2 116.3
place xsw $psw $xsw $ysw

# inn from the right strip of xsw up to m5
rect m1 [expr {$xsw + 0.26}] 109.85 [expr {$xsw + 0.52}] [expr {$ysw - 0.1}]
rect m1 [expr {$xsw + 0.26}] 109.85 -48.25 110.25
stack -48.5 110.05 {via1 via2 via3 via4}
vwire m5 -48.5 104.5 110.35 1.0

# fb from the left strip of xsw to the m4 landing of the chain
rect m1 -51.55 [expr {$ysw - 0.175}] [expr {$xsw - 0.26}] [expr {$ysw - 0.015}]
rect m1 -51.55 [expr {$ysw - 0.2}] -50.9 [expr {$ysw + 0.2}]
stack -51.3 $ysw {via1 via2 via3}
vwire m4 -51.3 [expr {$ysw - 0.3}] [expr {$ym1 + 0.3}] 0.6
hwire m4 $ym1 -51.6 -47.9 0.6

# setn leaves to the left, and setp, for the input switch, below it
vwire m2 $xsw [expr {$ysw + 0.25}] 113.3 0.26
hwire m2 113.15 -51.9 [expr {$xsw + 0.13}] 0.3
hwire m2 108.05 -52.45 -50.8 0.3

# setp and vcm up the left side to the input switch
# setp runs under the top row of the c3 array, whose dummy plates on vdda shield it, then up the
# left edge under a metal4 strip of vcm, with a metal2 line of vcm between it and the c1
# array, which is more than 3 um away. A first route in the gap under the c1 array's inn bar,
# then carrying setn, had 0.7 fF to inn and put about 3 mV on the release.
set ycorr 123.0
vwire m2 -52.3 107.9 [expr {$ycorr + 0.15}] 0.3
set xleft -104.0
hwire m2 $ycorr [expr {$xleft - 0.15}] -52.15 0.3
vwire m2 $xleft [expr {$ycorr - 0.15}] 299.15 0.3
set yvcm 124.5
rect m1 -46.3 111.75 -45.45 112.45
via via1 -46.0 112.1
vwire m2 -46.0 111.85 [expr {$yvcm + 0.25}] 0.3
rect m3 -46.25 [expr {$yvcm - 0.25}] -45.75 [expr {$yvcm + 0.25}]
via via2 -46.0 $yvcm
via via3 -46.0 $yvcm
hwire m4 $yvcm -105.5 -45.7 1.0
rect m4 -105.5 121.5 -97.0 125.0
rect m4 -105.5 121.5 -101.5 297.5
vwire m2 -102.4 124.0 296.8 0.4
foreach y {124.3 296.5} {
    via via2 -102.4 $y
    rect m3 -102.65 [expr {$y - 0.25}] -102.15 [expr {$y + 0.25}]
    via via3 -102.4 $y
}
via via3 -101.8 297.2
rect m3 -102.05 296.95 -101.55 297.45

# c3 with eight dummies
set cx3 -75
set cy3 [expr {$ym1 - 8.25}]
foreach j {-1 0 1} {
    foreach i {-1 0 1} {
        place xc3_${i}_$j $c3 [expr {$cx3 + 16.5 * $i}] [expr {$cy3 + 16.5 * $j}]
    }
}

# c3 top plate to fb
vwire m6 $cx3 [expr {$cy3 + 4}] [expr {$ym1 + 0.82}] 1.64
hwire m6 $ym1 [expr {$cx3 - 0.82}] -48.8 1.64

# c3 bottom plate to inn
set street [expr {$cx3 + 8.25}]
set low [expr {$cy3 - 8.25}]
rect m5 [expr {$cx3 + 6.0}] [expr {$cy3 - 0.5}] [expr {$street + 0.5}] [expr {$cy3 + 0.5}]
vwire m5 $street $low [expr {$cy3 + 0.5}] 1.0
hwire m5 $low [expr {$street - 0.5}] -49.5 1.0
vwire m5 -50 [expr {$low - 0.5}] 105.5 1.0
hwire m5 105 -50.5 43.8 1.0

# dummy plates tied to each other and to vdda
# The street that carries fb (top plates) and the one that carries inn (bottom plates) are
# left without a bridge on that layer.
foreach {i1 j1 i2 j2 layers} {
    -1 1 0 1 {m5 m6}
    0 1 1 1 {m5 m6}
    1 1 1 0 {m5}
    1 0 1 -1 {m6}
    1 -1 0 -1 {m5 m6}
    0 -1 -1 -1 {m5 m6}
    -1 -1 -1 0 {m5 m6}
    -1 0 -1 1 {m5 m6}
} {
    set xa [expr {$cx3 + 16.5 * $i1}]
    set ya [expr {$cy3 + 16.5 * $j1}]
    set xb [expr {$cx3 + 16.5 * $i2}]
    set yb [expr {$cy3 + 16.5 * $j2}]
    foreach layer $layers {
        set reach [expr {$layer eq "m5" ? 6.0 : 5.3}]
        if {$ya == $yb} {
            hwire $layer $ya [expr {min($xa, $xb) + $reach}] [expr {max($xa, $xb) - $reach}] 2.0
        } else {
            vwire $layer $xa [expr {min($ya, $yb) + $reach}] [expr {max($ya, $yb) - $reach}] 2.0
        }
    }
}
set xdum [expr {$cx3 + 16.5}]
set ydum [expr {$cy3 - 16.5}]
hwire m6 $ydum [expr {$xdum + 5.3}] -48.9 1.8
hwire m5 $ydum [expr {$xdum + 6.0}] -46.9 1.3
via via5 -49.8 $ydum 0.9
via via4 -47.5 $ydum
hwire m4 $ydum -47.8 -43.75 0.6

# c1 array, bottom plates on inn and top plates on in
set cy1 [expr {$c1bottom + 78.9}]
place xc1 $c1 0 $cy1
hwire m5 [expr {$c1bottom - 1.35}] -79.4 79.4 1.3
foreach j {0 1 2 3 4 5} {
    vwire m5 [expr {-78.9 + 31.56 * $j}] [expr {$c1bottom - 1.35}] [expr {$c1bottom + 0.1}] 1.0
}
set c1top [expr {$cy1 + 78.9}]
foreach j {0 1 2 3 4 5} {
    vwire m6 [expr {-78.9 + 31.56 * $j}] [expr {$c1top - 0.5}] [expr {$c1top + 1.0}] 1.64
}
hwire m6 [expr {$c1top + 1.6}] -79.72 79.72 2.0

# shield under c1
# An n-well on VCM under the whole array takes the bottom plates' capacitance off the substrate
# without adding any to INN, since Metal5 sees the same 7.1 aF/um2 over the well as over the
# substrate. Over a metal plate it would see 10 (Metal1) to 67 aF/um2 (Metal4).
rect nwell -95.4 129.5 95.4 291.8
rect hvnsd -36.0 130.2 4.0 131.2
rect hvnsc -35.8 130.45 3.8 130.95
rect m1 -35.9 130.35 3.9 131.05
stack -16 130.7 {via1 via2 via3}
vwire m4 -16 112.1 131.0 0.6

# input switch from in to vcm, above the c1 array
set xswi -85.0
set yswi 297.2
rect nwell -90.6 295.7 -83.0 298.7
place xswi $psw $xswi $yswi
rect hvnsd -89.0 296.7 -88.0 297.7
rect hvnsc -88.8 296.95 -88.2 297.45
rect m1 -88.85 296.85 -88.15 297.55
rect m1 -88.5 [expr {$yswi - 0.175}] [expr {$xswi - 0.26}] [expr {$yswi - 0.015}]
via via1 -88.5 297.2
rect m2 -88.75 296.95 -88.25 297.45
via via2 -88.5 297.2
rect m3 -88.75 296.95 -88.25 297.45
hwire m3 297.2 -101.95 -88.5 0.3
vwire m2 $xswi [expr {$yswi + 0.25}] 299.0 0.26
hwire m2 299.0 [expr {$xleft - 0.15}] [expr {$xswi + 0.13}] 0.3

# in from the right strip of xswi to the c1 top-plate bar
rect m1 [expr {$xswi + 0.26}] [expr {$yswi - 0.175}] -84.0 [expr {$yswi - 0.015}]
rect m1 -84.3 296.85 -81.7 297.5
stack -82.0 297.2 {via1 via2 via3 via4}
rect m5 -82.5 296.6 -78.1 297.8
via via5 -78.9 297.2 0.9
vwire m6 -78.9 [expr {$c1top + 1.6}] 298.1 1.64

# load plates
set cxl 66
set cyl 50
place xcl $cl $cxl $cyl
hwire m6 $cyl 47.4 [expr {$cxl - 14.0}] 1.8
via via5 48.2 $cyl 0.9
rect m5 47.4 [expr {$cyl - 0.6}] 49.0 [expr {$cyl + 0.6}]
hwire m5 $cyl 2.75 49.0 0.6

# ports
pin VDDA m4 -44 80
pin VSS m5 50 1.2
pin IN m6 0 [expr {$c1top + 1.6}]
pin VCM m4 -16 108
pin VG m3 0 [expr {$ym1 + 0.72}]
pin VBN m3 30 $bus(xmtb,g)
pin VBP m3 0 $bus(xmp1a,g)
pin VBNC m3 0 $bus(xmnc1,g)
pin VBPC m3 0 $bus(xmpc1,g)
pin SETN m2 -51.8 113.15
pin SETP m2 -51.8 108.05
pin OUT m5 20 $cyl
pin FB m3 -44 $ym1
pin INN m5 0 105

gds write build/layout/rf_amp.gds
quit -noprompt
