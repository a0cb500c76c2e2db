drc off
set pdk $env(PDK_ROOT)/ihp-sg13g2
set gds_out build/layout/rf_bias.gds
file mkdir build/layout

# kit inverter, kept as drawn
gds readonly true
gds read $pdk/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# grid and metal pitches
set grid 0.005
set track_pitch 0.8
set spine_pitch 0.8

proc g {v} {
    format %.3f [expr {round($v / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# vias go in last, so that no metal paints over a cut
set vias {}
proc via {layer x y {half 0.1}} {
    lappend ::vias [list $layer $x $y $half]
}

proc strap {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y2 [expr {$x + 0.1}] $y1
}

# device units, each drawn once at its own origin by the kit generator
proc unit {name kind params} {
    load rf_bias_$name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params {doports 1}]
    select top cell
    set ::bbox($name) [box values]
    select area
    foreach label [lindex [what -list] 1] {
        set pin [lindex $label 0]
        findlabel $pin
        set ::pin($name,$pin) [lrange [box values] 0 1]
    }
    select clear
}

set mos {nf 1 guard 1 viagate 0}
unit p_4x2 sg13_hv_pmos [dict merge $mos {w 4 l 2}]
unit p_4x24 sg13_hv_pmos [dict merge $mos {w 4 l 24}]
unit p_8x8 sg13_hv_pmos [dict merge $mos {w 8 l 8}]
unit p_12x8 sg13_hv_pmos [dict merge $mos {w 12 l 8}]
unit p_2x04 sg13_hv_pmos [dict merge $mos {w 2 l 0.4}]
# a gate drop between the source and drain straps of a 0.4 um device breaks the metal2 spacing,
# so the gate is taken upwards instead, and both contacts are widened to the metal1 minimum area
rect m1 -0.6 1.14 0.6 1.3
rect m1 -0.6 -1.3 0.6 -1.14
unit p_03x6 sg13_hv_pmos [dict merge $mos {w 0.3 l 6}]
# the source and drain metal of a 0.3 um device is under the metal1 minimum area
rect m1 -3.34 -0.3 -3.17 0.3
rect m1 3.17 -0.3 3.34 0.3
# M2 unit, the same generator call as the M1 unit of rf_amp
unit p_1x2 sg13_hv_pmos {w 1 l 2 nf 1 guard 0}
unit n_2x40 sg13_hv_nmos [dict merge $mos {w 2 l 40}]
unit n_1x40 sg13_hv_nmos [dict merge $mos {w 1 l 40}]
unit n_2x2 sg13_hv_nmos [dict merge $mos {w 2 l 2}]
unit n_4x20 sg13_hv_nmos [dict merge $mos {w 4 l 20}]
unit n_4x2 sg13_hv_nmos [dict merge $mos {w 4 l 2}]
# bias-line units of five 4/2 um fingers, joined inside the unit: gate pads on metal1, drains
# and sources on metal3 bars through the generator's metal2 strips
# The row takes the gate from G0 as from a drain, so the unit carries its own via1 there.
proc join_fingers {nf pitch} {
    set x0 [expr {-$nf * $pitch / 2.0}]
    set xg [expr {$x0 + $pitch / 2.0}]
    rect m1 [expr {$x0 + 0.21}] 2.14 [expr {-$x0 - 0.21}] 2.3
    rect m1 [expr {$xg - 0.15}] 2.115 [expr {$xg + 0.15}] 2.325
    rect m2 [expr {$xg - 0.1}] 2.07 [expr {$xg + 0.1}] 2.37
    rect m3 [expr {$x0 - 0.3}] 0.75 [expr {-$x0 + 0.3}] 1.25
    rect m3 [expr {$x0 - 0.3}] -1.25 [expr {-$x0 + 0.3}] -0.75
    rect via1 [expr {$xg - 0.1}] 2.12 [expr {$xg + 0.1}] 2.32
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set y [expr {$k % 2 ? -1.0 : 1.0}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
unit p_20x2 sg13_hv_pmos [dict merge $mos {w 4 l 2 nf 5}]
join_fingers 5 2.38
unit n_20x2 sg13_hv_nmos [dict merge $mos {w 4 l 2 nf 5}]
join_fingers 5 2.38
unit n_2x045 sg13_hv_nmos [dict merge $mos {w 2 l 0.45}]
# gate contacts of a 0.45 um device are under the metal1 minimum area, so both are tied
# through the channel
rect m1 -0.085 -1.3 0.085 1.3
unit n_1x045 sg13_hv_nmos [dict merge $mos {w 1 l 0.45}]
rect m1 -0.085 -0.8 0.085 0.8
unit n_03x6 sg13_hv_nmos [dict merge $mos {w 0.3 l 6}]
rect m1 -3.34 -0.3 -3.17 0.3
rect m1 3.17 -0.3 3.34 0.3
unit cap_t cap_cmim {w 6 l 6}
unit cap_f cap_cmim {w 3 l 3}
unit r_1x345 rhigh {w 1 l 34.5 bar 0 guard 0}
unit r_05x25 rhigh {w 0.5 l 25 bar 0 guard 0}
unit cmim cap_cmim {w 25.8 l 25.8}

# inverter pins, with the rail tap moved clear of A and Y
set bbox(inv) {0 -0.22 1.44 3.78}
set pin(inv,A) {0.465 1.685}
set pin(inv,Y) {0.97 1.0}
set pin(inv,VDD) {2.1 3.78}

load rf_bias

# nets that run vertically on metal4 at the right-hand side
# The settle logic keeps to its own end, with VDDD and VSS between it and the bias lines.
set spines {ARM SETP F FB SETN LB LA SETTLE T VDDD VSS N VDDA VCM IR VBP VBN VBNC VBPC AD1 AD2 VG S2 SA CZ}

# every item places one unit; its pins either drop onto the row's own ring bar or onto a
# channel track below the row
proc row {items barnet ytop} {
    set above 0
    set below 0
    foreach item $items {
        lassign $item inst name
        set ref [expr {[info exists ::pin($name,B)] ? [lindex $::pin($name,B) 1] : \
            ($name eq "inv" ? 0 : [lindex $::bbox($name) 1])}]
        set above [expr {max($above, [lindex $::bbox($name) 3] - $ref)}]
        set below [expr {max($below, $ref - [lindex $::bbox($name) 1])}]
    }
    set ybar [g [expr {$ytop - $above}]]
    set ybottom [expr {$ybar - $below}]

    # placement
    set x $::xleft
    set xfirst ""
    set nets {}
    set drops {}
    foreach item $items {
        lassign $item inst name terms gap
        if {$gap eq ""} {set gap 0}
        set bb $::bbox($name)
        set x [expr {$x + $gap}]
        if {$xfirst eq ""} {set xfirst $x}
        set ox [g [expr {$x - [lindex $bb 0]}]]
        set ref [expr {[info exists ::pin($name,B)] ? [lindex $::pin($name,B) 1] : \
            ($name eq "inv" ? 0 : [lindex $bb 1])}]
        set oy [g [expr {$ybar - $ref}]]
        if {$name eq "inv"} {
            box values $ox $oy $ox $oy
            getcell sg13g2_inv_1 child 0 0
            rect m1 [expr {$ox + 1.4}] [expr {$oy + 3.56}] [expr {$ox + 2.3}] [expr {$oy + 4.0}]
        } else {
            box values $ox $oy $ox $oy
            getcell rf_bias_$name child 0 0
        }
        identify $inst
        set ::origin($inst) [list $ox $oy]
        set x [expr {$ox + [lindex $bb 2]}]

        foreach {label net} $terms {
            lassign $::pin($name,$label) px py
            set tx [expr {$ox + $px}]
            set ty [expr {$oy + $py}]
            set top [expr {$ty + 0.1}]
            if {$name eq "inv" || $label eq "G"} {
                via via1 $tx $ty
                set top [expr {$ty + 0.15}]
            }
            if {$label eq "G"} {
                rect m1 [expr {$tx - 0.15}] [expr {$ty - 0.105}] [expr {$tx + 0.15}] [expr {$ty + 0.105}]
            }
            if {$label eq "R1"} {
                # top end of a resistor: step aside before dropping past the body
                rect m2 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 1.1}] [expr {$ty + 0.1}]
                set tx [expr {$tx + 1.0}]
            }
            if {$net eq $barnet} {
                strap $tx $top [expr {$ybar - 0.22}]
                via via1 $tx [expr {$ybar - 0.07}]
            } else {
                if {$net ni $nets} {lappend nets $net}
                lappend drops [list $net $tx $top]
            }
        }
    }

    # ring bar, out to its spine; it widens downwards only, to keep clear of the gate contacts
    if {$barnet ne ""} {
        rect m1 $xfirst [expr {$ybar - 0.22}] [expr {[spine_x $barnet] + 0.2}] [expr {$ybar + 0.08}]
        stack $barnet [expr {$ybar - 0.07}] 1
    }

    # channel tracks
    set y [expr {$ybottom - 0.7}]
    foreach net $nets {
        set track($net) [g $y]
        set y [expr {$y - $::track_pitch}]
    }
    foreach drop $drops {
        lassign $drop net tx ty
        strap $tx $ty [expr {$track($net) - 0.15}]
        via via2 $tx $track($net)
        lappend xs($net) $tx
    }
    foreach net $nets {
        set x1 [tcl::mathfunc::min {*}$xs($net)]
        set x2 [tcl::mathfunc::max {*}$xs($net)]
        if {$net in $::spines} {
            set x2 [spine_x $net]
            stack $net $track($net) 3
        }
        rect m3 [expr {$x1 - 0.15}] [expr {$track($net) - 0.15}] [expr {$x2 + 0.15}] [expr {$track($net) + 0.15}]
    }
    return [expr {$y + $::track_pitch - 0.7}]
}

proc spine_x {net} {
    g [expr {$::xspine + $::spine_pitch * [lsearch $::spines $net]}]
}

# gate taken up to its own metal3 line above the row, then to its spine
proc gate_up {inst name net y} {
    lassign $::origin($inst) ox oy
    lassign $::pin($name,G) px py
    set tx [expr {$ox + $px}]
    set ty [expr {$oy + $py}]
    via via1 $tx $ty
    rect m1 [expr {$tx - 0.15}] [expr {$ty - 0.105}] [expr {$tx + 0.15}] [expr {$ty + 0.105}]
    strap $tx [expr {$y + 0.15}] [expr {$ty - 0.15}]
    via via2 $tx $y
    rect m3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {[spine_x $net] + 0.15}] [expr {$y + 0.15}]
    stack $net $y 3
}

# joins a bar (metal1) or a track (metal3) to its spine
proc stack {net y from} {
    set x [spine_x $net]
    lappend ::spine_y($net) $y
    if {$from == 1} {
        via via1 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    via via3 $x $y
}

# floorplan: capacitors, the two PMOS rows, the two NMOS rows, then the resistors
set xleft 0
set xspine 205

# capacitors, top plates on SA, bottom plates on CZ
set cy 14
foreach cx {13.5 40.7} inst {xcc1 xcc2} {
    box values $cx $cy $cx $cy
    getcell rf_bias_cmim child 0 0
    identify $inst
}
rect m5 27 [expr {$cy - 13.5}] 27.2 [expr {$cy + 13.5}]
rect m5 54.2 [expr {$cy - 6}] [expr {[spine_x CZ] + 0.5}] [expr {$cy - 4}]
via via4 [spine_x CZ] [expr {$cy - 5}]
lappend spine_y(CZ) [expr {$cy - 5}]
foreach cx {13.5 40.7} {
    rect m6 [expr {$cx - 1}] [expr {$cy + 12}] [expr {$cx + 1}] [expr {$cy + 16.5}]
}
rect m6 12.5 [expr {$cy + 15}] [expr {[spine_x SA] + 1.5}] [expr {$cy + 17}]
via via5 [spine_x SA] [expr {$cy + 16}] 0.4
rect m5 [expr {[spine_x SA] - 1.0}] [expr {$cy + 13.8}] [expr {[spine_x SA] + 1.0}] [expr {$cy + 17}]
via via4 [spine_x SA] [expr {$cy + 14.2}]
lappend spine_y(SA) [expr {$cy + 14.2}]

# hold capacitor on T beside the spines, bottom plate on T
set cxt 200
set cyt 20
box values $cxt $cyt $cxt $cyt
getcell rf_bias_cap_t child 0 0
identify xct
rect m5 [expr {$cxt + 2.0}] [expr {$cyt - 2.0}] [expr {[spine_x T] + 0.5}] [expr {$cyt - 1.0}]
via via4 [spine_x T] [expr {$cyt - 1.5}]
lappend spine_y(T) [expr {$cyt - 1.5}]
set ytt [expr {$cyt + 0.8}]
rect m6 [expr {$cxt - 1.5}] [expr {$cyt - 0.8}] [expr {[spine_x VSS] + 1.0}] [expr {$cyt + 1.5}]
via via5 [spine_x VSS] $ytt 0.4
rect m5 [expr {[spine_x VSS] - 0.6}] [expr {$ytt - 0.6}] [expr {[spine_x VSS] + 0.6}] [expr {$ytt + 0.6}]
via via4 [spine_x VSS] $ytt
lappend spine_y(VSS) $ytt

# power-up flag capacitor on F, bottom plate on VDDA, both taken to their spines on metal3
set cxf 184
set cyf 20
box values $cxf $cyf $cxf $cyf
getcell rf_bias_cap_f child 0 0
identify xcf
rect m6 [expr {$cxf - 1.0}] [expr {$cyf - 0.82}] [expr {$cxf + 5.0}] [expr {$cyf + 0.82}]
via via5 [expr {$cxf + 4.2}] $cyf 0.4
rect m5 [expr {$cxf + 3.5}] [expr {$cyf - 0.7}] [expr {$cxf + 4.9}] [expr {$cyf + 0.7}]
via via4 [expr {$cxf + 4.2}] $cyf
rect m4 [expr {$cxf + 3.9}] [expr {$cyf - 0.3}] [expr {$cxf + 4.5}] [expr {$cyf + 0.3}]
via via3 [expr {$cxf + 4.2}] $cyf
rect m3 [expr {$cxf + 3.95}] [expr {$cyf - 0.25}] [expr {[spine_x F] + 0.15}] [expr {$cyf + 0.25}]
via via3 [spine_x F] $cyf
lappend spine_y(F) $cyf
via via4 [expr {$cxf - 1.5}] [expr {$cyf - 1.5}]
rect m4 [expr {$cxf - 1.8}] [expr {$cyf - 1.8}] [expr {$cxf - 1.2}] [expr {$cyf - 1.2}]
via via3 [expr {$cxf - 1.5}] [expr {$cyf - 1.5}]
rect m3 [expr {$cxf - 1.75}] [expr {$cyf - 1.75}] [expr {[spine_x VDDA] + 0.15}] [expr {$cyf - 1.25}]
via via3 [spine_x VDDA] [expr {$cyf - 1.5}]
lappend spine_y(VDDA) [expr {$cyf - 1.5}]

# arm capacitor above the flag capacitor, bottom plate on VSS, both taken to their spines on metal3
set cya [expr {$cyf + 6}]
box values $cxf $cya $cxf $cya
getcell rf_bias_cap_f child 0 0
identify xca
rect m6 [expr {$cxf - 1.0}] [expr {$cya - 0.82}] [expr {$cxf + 5.0}] [expr {$cya + 0.82}]
via via5 [expr {$cxf + 4.2}] $cya 0.4
rect m5 [expr {$cxf + 3.5}] [expr {$cya - 0.7}] [expr {$cxf + 4.9}] [expr {$cya + 0.7}]
via via4 [expr {$cxf + 4.2}] $cya
rect m4 [expr {$cxf + 3.9}] [expr {$cya - 0.3}] [expr {$cxf + 4.5}] [expr {$cya + 0.3}]
via via3 [expr {$cxf + 4.2}] $cya
rect m3 [expr {$cxf + 3.95}] [expr {$cya - 0.25}] [expr {[spine_x ARM] + 0.15}] [expr {$cya + 0.25}]
via via3 [spine_x ARM] $cya
lappend spine_y(ARM) $cya
via via4 [expr {$cxf - 1.5}] [expr {$cya - 1.5}]
rect m4 [expr {$cxf - 1.8}] [expr {$cya - 1.8}] [expr {$cxf - 1.2}] [expr {$cya - 1.2}]
via via3 [expr {$cxf - 1.5}] [expr {$cya - 1.5}]
rect m3 [expr {$cxf - 1.75}] [expr {$cya - 1.75}] [expr {[spine_x VSS] + 0.15}] [expr {$cya - 1.25}]
via via3 [spine_x VSS] [expr {$cya - 1.5}]
lappend spine_y(VSS) [expr {$cya - 1.5}]

# flag capacitor on FB below the flag capacitor, top plate on VSS, bottom plate on FB
set cyb [expr {$cyf - 6}]
box values $cxf $cyb $cxf $cyb
getcell rf_bias_cap_f child 0 0
identify xcfb
rect m6 [expr {$cxf - 1.0}] [expr {$cyb - 0.82}] [expr {$cxf + 5.0}] [expr {$cyb + 0.82}]
via via5 [expr {$cxf + 4.2}] $cyb 0.4
rect m5 [expr {$cxf + 3.5}] [expr {$cyb - 0.7}] [expr {$cxf + 4.9}] [expr {$cyb + 0.7}]
via via4 [expr {$cxf + 4.2}] $cyb
rect m4 [expr {$cxf + 3.9}] [expr {$cyb - 0.3}] [expr {$cxf + 4.5}] [expr {$cyb + 0.3}]
via via3 [expr {$cxf + 4.2}] $cyb
rect m3 [expr {$cxf + 3.95}] [expr {$cyb - 0.25}] [expr {[spine_x VSS] + 0.15}] [expr {$cyb + 0.25}]
via via3 [spine_x VSS] $cyb
lappend spine_y(VSS) $cyb
via via4 [expr {$cxf - 1.5}] [expr {$cyb - 1.5}]
rect m4 [expr {$cxf - 1.8}] [expr {$cyb - 1.8}] [expr {$cxf - 1.2}] [expr {$cyb - 1.2}]
via via3 [expr {$cxf - 1.5}] [expr {$cyb - 1.5}]
rect m3 [expr {$cxf - 1.75}] [expr {$cyb - 1.75}] [expr {[spine_x FB] + 0.15}] [expr {$cyb - 1.25}]
via via3 [spine_x FB] [expr {$cyb - 1.5}]
lappend spine_y(FB) [expr {$cyb - 1.5}]

set y -2
set y [row {
    {xmb4 p_4x2 {D VBNC G VBP S VDDA}}
    {xmb7 p_4x24 {D VBPC G VBPC S VDDA}}
    {xma4 p_8x8 {D AD1 G AD1 S VDDA}}
    {xma5 p_8x8 {D AD2 G AD1 S VDDA}}
    {xma6a p_12x8 {D SA G AD2 S VDDA}}
    {xma6b p_12x8 {D SA G AD2 S VDDA}}
    {xmp5 p_03x6 {D LA G VSS S VDDA}}
    {xmp6 p_03x6 {D LB G VBP S VDDA}}
    {xmp8 p_2x04 {D SETP S VDDA}}
    {xmpf p_03x6 {D VSS G T S SETN}}
    {xmpc p_03x6 {D SETN G VBP S VDDA}}
    {xmf1 p_03x6 {D F G FB S VDDA}}
    {xmf2 p_03x6 {D FB G F S VDDA}}
    {xmh1 p_03x6 {D ARM G LA S VDDA}}
} VDDA $y]
gate_up xmp8 p_2x04 F -1.4

# M2, twenty units between two dummies in one well, with the well tap on VCM below them, then
# the ten timer units and a third dummy in the same well.
# The unit has gate contacts at both ends, too close for a drop past them, so sources join on
# a metal3 line through the row and drains join their gates and a second line above it. The
# timer units take their sources down to the tap and their drains to the T line below.
set yc [expr {$y - 2.5 - 1.12}]
set x0 38
set names {xm2_dummy1}
foreach unit {a b c d e f g h i j k l m n o p q r s t} {lappend names xm2$unit}
lappend names xm2_dummy2
foreach unit {1 2 3 4 5 6 7 8 9 10} {lappend names xmt$unit}
lappend names xm2_dummy3
set ytap [expr {$yc - 1.6}]
set yt [expr {$yc - 1.02}]
foreach inst $names {
    set xc [expr {$x0 + 1.96 + 3.92 * [lsearch $names $inst]}]
    box values [g $xc] [g $yc] [g $xc] [g $yc]
    getcell rf_bias_p_1x2 child 0 0
    identify $inst
    if {[string match *dummy* $inst]} {
        rect m2 [expr {$xc - 1.29}] [expr {$yc - 0.865}] [expr {$xc + 1.29}] [expr {$yc - 0.47}]
        strap $xc [expr {$yc - 0.62}] [expr {$ytap - 0.15}]
        via via1 $xc $ytap
    } elseif {[string match xmt* $inst]} {
        via via2 $xc [expr {$yc + 0.72}]
        rect m2 [expr {$xc + 1.15}] [expr {$ytap - 0.15}] [expr {$xc + 1.35}] [expr {$yc - 0.3}]
        via via1 [expr {$xc + 1.25}] $ytap
        rect m2 [expr {$xc - 1.35}] [expr {$yt - 0.15}] [expr {$xc - 1.15}] [expr {$yc - 0.3}]
        via via2 [expr {$xc - 1.25}] $yt
        if {$inst eq "xmt1"} {set xt1 [expr {$xc - 1.25}]}
    } else {
        rect m2 [expr {$xc - 1.29}] [expr {$yc + 0.3}] [expr {$xc - 0.5}] [expr {$yc + 0.865}]
        via via2 $xc [expr {$yc + 0.72}]
        via via2 [expr {$xc + 1.19}] $yc
    }
}
set xend [expr {$x0 + 3.92 * [llength $names]}]

set xend2 $xend
rect nwell $x0 [expr {$ytap - 0.77}] $xend2 [expr {$yc - 1.12}]
rect hvnsd [expr {$x0 + 0.7}] [expr {$ytap - 0.15}] [expr {$xend2 - 0.7}] [expr {$ytap + 0.15}]
rect hvnsc [expr {$x0 + 0.77}] [expr {$ytap - 0.08}] [expr {$xend2 - 0.77}] [expr {$ytap + 0.08}]
rect m1 [expr {$x0 + 0.7}] [expr {$ytap - 0.15}] [expr {[spine_x VCM] + 0.2}] [expr {$ytap + 0.15}]
stack VCM $ytap 1
rect m3 [expr {$x0 + 3.92 + 1.96 + 1.04}] [expr {$yc - 0.15}] [expr {[spine_x S2] + 0.15}] [expr {$yc + 0.15}]
stack S2 $yc 3
rect m3 [expr {$x0 + 3.92 + 1.96 - 0.15}] [expr {$yc + 0.57}] [expr {[spine_x VG] + 0.15}] [expr {$yc + 0.87}]
stack VG [expr {$yc + 0.72}] 3
rect m3 [expr {$xt1 - 0.15}] [expr {$yt - 0.15}] [expr {[spine_x T] + 0.15}] [expr {$yt + 0.15}]
stack T $yt 3
set y [expr {$ytap - 0.77}]

set y [row {
    {xmq1 n_2x40 {D Q G Q S VSS}}
    {xmk1 n_2x40 {D NY G Q S VSS}}
    {xmb1 n_2x40 {D BY G Q S VSS}}
    {xmr2 n_2x2 {D IR G IR S Q}}
    {xmk2 n_2x2 {D N G IR S NY}}
    {xmb2 n_2x2 {D VBP G IR S BY}}
    {xmb6 n_2x2 {D VBPC G VBN S VSS}}
} VSS [expr {$y - 2.5}]]

# settle logic in a row of its own, placed next to the spines so that its tracks are short
set xleft 150
set y [row {
    {xmn7 n_2x2 {D T G LB S VSS}}
    {xinv inv {A SETTLE Y SETTLEB VDD VDDD} 2}
    {xmn5 n_2x045 {D LA G SETTLE S VSS} 4}
    {xmn6 n_2x045 {D LB G SETTLEB S VSS}}
    {xmn8 n_1x045 {D SETP G F S VSS}}
    {xmf3 n_1x045 {D F G FB S VSS}}
    {xmf4 n_2x045 {D FB G F S VSS}}
    {xmfs n_2x045 {D F G SETTLEB S FR}}
    {xmfr n_1x045 {D FR G ARM S VSS}}
    {xmn9 n_1x045 {D SETN G LB S VSS}}
    {xmh2 n_03x6 {D ARM G VBN S VSS}}
} VSS [expr {$y - 1.0}]]
set xleft 0

set y [row {
    {xmb5 n_1x40 {D VBNC G VBNC S VSS}}
    {xma3 n_4x2 {D ATAIL G VBN S VSS}}
    {xma7 n_4x2 {D SA G VBN S VSS}}
    {xma1 n_4x20 {D AD1 G N S ATAIL}}
    {xma2 n_4x20 {D AD2 G VCM S ATAIL}}
    {xms1 n_1x40 {D SD G VBN S VSS}}
    {xms2 n_1x40 {D VG G LB S SD}}
} VSS [expr {$y - 1.0}]]

set y [row {
    {xra r_1x345 {R1 S2 R2 NR} 130}
    {xrb r_1x345 {R1 NR R2 N} 3}
    {xrz r_05x25 {R1 CZ R2 AD2} 3}
} "" [expr {$y - 2.0}]]

# vbp and vbn diodes and the vbn feed, each a stack of five-finger units, in rows of their own
# XMB3 and XMB8 alternate along their row so that the two stacks match.
set y [row {
    {xmb3a p_20x2 {D0 B3S1 S1 VDDA G0 VBP}}
    {xmb8a p_20x2 {D0 B8S1 S1 VDDA G0 VBP}}
    {xmb3b p_20x2 {D0 B3S2 S1 B3S1 G0 VBP}}
    {xmb8b p_20x2 {D0 B8S2 S1 B8S1 G0 VBP}}
    {xmb3c p_20x2 {D0 B3S3 S1 B3S2 G0 VBP}}
    {xmb8c p_20x2 {D0 B8S3 S1 B8S2 G0 VBP}}
    {xmb3d p_20x2 {D0 B3S4 S1 B3S3 G0 VBP}}
    {xmb8d p_20x2 {D0 B8S4 S1 B8S3 G0 VBP}}
    {xmb3e p_20x2 {D0 VBP S1 B3S4 G0 VBP}}
    {xmb8e p_20x2 {D0 VBN S1 B8S4 G0 VBP}}
} VDDA [expr {$y - 2.0}]]

set y [row {
    {xmr1a n_20x2 {D0 R1S1 S1 VSS G0 VBN}}
    {xmr1b n_20x2 {D0 R1S2 S1 R1S1 G0 VBN}}
    {xmr1c n_20x2 {D0 R1S3 S1 R1S2 G0 VBN}}
    {xmr1d n_20x2 {D0 R1S4 S1 R1S3 G0 VBN}}
    {xmr1e n_20x2 {D0 R1S5 S1 R1S4 G0 VBN}}
    {xmr1f n_20x2 {D0 R1S6 S1 R1S5 G0 VBN}}
    {xmr1g n_20x2 {D0 R1S7 S1 R1S6 G0 VBN}}
    {xmr1h n_20x2 {D0 R1S8 S1 R1S7 G0 VBN}}
    {xmr1i n_20x2 {D0 R1S9 S1 R1S8 G0 VBN}}
    {xmr1j n_20x2 {D0 VBN S1 R1S9 G0 VBN}}
} VSS [expr {$y - 2.0}]]

# spines and port labels
set ports {VDDA VDDD VSS IR VCM SETTLE VG S2 SA VBN VBP VBNC VBPC SETN SETP}
foreach net $spines {
    set x [spine_x $net]
    set ys $spine_y($net)
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.6)}]
    rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
    if {$net in $ports} {
        box values [g $x] [g [expr {$y2 + 0.15}]] [g $x] [g [expr {$y2 + 0.15}]]
        label $net c m4
        port make
    }
}

foreach v $vias {
    lassign $v layer x y half
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

select top cell
puts "rf_bias bbox [box values]"
gds write $gds_out

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so both are copied from the
# resistor's pSD here.
exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rf_bias_r_"):
        for marker in (layout.layer(7, 0), layout.layer(111, 0)):
            cell.shapes(marker).insert(cell.shapes(psd))
layout.write(sys.argv[1])
} $gds_out
quit -noprompt
