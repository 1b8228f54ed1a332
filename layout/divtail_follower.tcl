# divtail follower layout

# Device sizes (um)
# MREF covers MREFA and MREFB, MSERVO the servo pair and MSERVON its load.
array set W {MCG 40 MNRC 40 MSINK 40 MNREF 40 MSRC 40 MCPY 40 MREF 40 MIN 720 MINC 720 MTRIM 320
    MAMPREF 8 MAMPREFC 8 MTAIL 1 MSERVO 4 MSERVON 1}
array set L {MCG 1 MNRC 1 MSINK 1 MNREF 1 MSRC 2 MCPY 2 MREF 2 MIN 0.5 MINC 0.5 MTRIM 0.5
    MAMPREF 0.5 MAMPREFC 0.5 MTAIL 0.5 MSERVO 4 MSERVON 6}
array set FW {MCG 10 MNRC 10 MSINK 10 MNREF 10 MSRC 10 MCPY 10 MREF 10 MIN 10 MINC 10 MTRIM 10
    MAMPREF 8 MAMPREFC 8 MTAIL 1 MSERVO 4 MSERVON 1}

# Resistor lengths (um), series segments and widths
array set RL {RSINK 177.70 RNREF 177.70 RREFA 171.46 RREFB 171.46 RSRC 171.46 RCPY 171.46
    RAMPCAS 31.2 RFP 906.2 RFN 906.2 RCASF 906.2 RVREF 906.2 RBIAS 1812.94
    RLOAD 12.36 RTRIM 3.23}
array set RN {RSINK 4 RNREF 4 RREFA 4 RREFB 4 RSRC 4 RCPY 4 RAMPCAS 2
    RFP 20 RFN 20 RCASF 20 RVREF 20 RBIAS 36 RLOAD 1 RTRIM 1}
array set RW {RSINK 0.69 RNREF 0.69 RREFA 0.69 RREFB 0.69 RSRC 0.69 RCPY 0.69 RAMPCAS 0.35
    RFP 0.35 RFN 0.35 RCASF 0.35 RVREF 0.35 RBIAS 0.35 RLOAD 1.41 RTRIM 1.41}

# MIM units (um) and array columns and rows
array set CU {CFP 23.21 CFN 23.21 CCPL 23.21 CCASF 23.21 CSERVO 21.54 CVREF 24.905}
array set CN {CFP 3 CFN 3 CCPL 3 CCASF 3 CSERVO 3 CVREF 2}

# Signal strips contacted over a short length only (um)
set short_nets {OUT}
set short_len 1.5

# Block origins (um)
set stack_x 56.0
set stack_y 4.0
set amp_x 97.0
set trim_x 166.0

# Load the drawing primitives
source [file join [file dirname [file normalize [info script]]] primitives.tcl]

# Wire helpers
proc hbar {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
proc vbar {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Build the items of a finger group (source, gate, drain, gate, source ...)
proc fingers {s g d n} {
    set items [list $s]
    for {set i 0} {$i < $n} {incr i} {
        lappend items $g [expr {$i % 2 == 0 ? $d : $s}]
    }
    return $items
}

# Draw one diffusion island. items alternate strip and gate nets, and a gate
# named ~ is a dummy tied to its outer strip on the pad side.
proc island {tag x y w l fet items side} {
    global strips gates short_nets short_len
    set diff [expr {[string index $fet 0] eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    set yt [expr {$y + $w}]
    if {$side eq "b"} {
        set p1 [expr {$y - 0.485}]; set c1 [expr {$y - 0.405}]; set c2 [expr {$y - 0.235}]
        set p2 $y
    } else {
        set p1 $yt; set c1 [expr {$yt + 0.235}]; set c2 [expr {$yt + 0.405}]
        set p2 [expr {$yt + 0.485}]
    }
    set pc_y [expr {($c1 + $c2) / 2.0}]
    set n [llength $items]
    set x0 $x
    for {set i 0} {$i < $n} {incr i} {
        set net [lindex $items $i]
        if {$i % 2 == 0} {
            set xc [expr {$x + 0.145}]
            rect $diff $x $y [expr {$x + 0.29}] $yt
            set ya $y
            set yb $yt
            if {[lsearch $short_nets $net] >= 0} {
                # Contact a low-current signal strip only at its strap end
                if {$side eq "b"} { set ya [expr {$yt - $short_len}] } else { set yb [expr {$y + $short_len}] }
            }
            rect li [expr {$xc - 0.085}] [expr {$ya - 0.02}] [expr {$xc + 0.085}] [expr {$yb + 0.02}]
            rect $cont [expr {$xc - 0.085}] [expr {$ya + 0.06}] [expr {$xc + 0.085}] [expr {$yb - 0.06}]
            rect mcon [expr {$xc - 0.085}] [expr {$ya + 0.06}] [expr {$xc + 0.085}] [expr {$yb - 0.06}]
            rect m1 [expr {$xc - 0.115}] $ya [expr {$xc + 0.115}] $yb
            lappend strips($tag) [list $net $xc $y $yt]
            set x [expr {$x + 0.29}]
        } else {
            set gx2 [expr {$x + $l}]
            rect poly $x [expr {$y - 0.13}] $gx2 [expr {$yt + 0.13}]
            rect $fet $x $y $gx2 $yt
            rect poly $x $p1 $gx2 $p2
            rect li $x $c1 $gx2 $c2
            rect pc [expr {$x + 0.08}] $c1 [expr {$gx2 - 0.08}] $c2
            if {$net eq "~"} {
                # Tie the dummy gate and its outer strip through local interconnect
                set k [expr {$i == 1 ? 0 : $n - 1}]
                set tie [lindex $items $k]
                set xs [expr {$k == 0 ? $x0 + 0.145 : $gx2 + 0.145}]
                if {$side eq "b"} {
                    rect li [expr {$xs - 0.085}] $c1 [expr {$xs + 0.085}] [expr {$y + 0.1}]
                } else {
                    rect li [expr {$xs - 0.085}] [expr {$yt - 0.1}] [expr {$xs + 0.085}] $c2
                }
                rect li [expr {$xs - 0.085}] $c1 [expr {$xs + 0.085}] $c2
                rect li [expr {min($xs, $x)}] $c1 [expr {max($xs, $gx2)}] $c2
                lappend gates($tag) [list "~$tie" $x $gx2 $pc_y]
            } else {
                lappend gates($tag) [list $net $x $gx2 $pc_y]
            }
            set x $gx2
        }
    }
    return $x
}

# Draw a tap strip beside an island and list it with the island's strips
proc tapstrip {tag net x y w type} {
    global strips
    set cont [expr {$type eq "nsd" ? "nsc" : "psc"}]
    set xc [expr {$x + 0.205}]
    rect $type $x $y [expr {$x + 0.41}] [expr {$y + $w}]
    rect li [expr {$xc - 0.085}] [expr {$y + 0.04}] [expr {$xc + 0.085}] [expr {$y + $w - 0.04}]
    rect $cont [expr {$xc - 0.085}] [expr {$y + 0.12}] [expr {$xc + 0.085}] [expr {$y + $w - 0.12}]
    rect mcon [expr {$xc - 0.085}] [expr {$y + 0.12}] [expr {$xc + 0.085}] [expr {$y + $w - 0.12}]
    rect m1 [expr {$xc - 0.115}] $y [expr {$xc + 0.115}] [expr {$y + $w}]
    lappend strips($tag) [list $net $xc $y [expr {$y + $w}]]
}

# Strap every strip of a net to a horizontal metal2 bus
proc strap {tag net ybus {wbus 0.32} {contacts 1}} {
    global strips
    set xs {}
    foreach s $strips($tag) {
        lassign $s n xc yb yt
        if {$n ne $net} continue
        if {$ybus > $yt} {
            rect m1 [expr {$xc - 0.115}] [expr {$yt - 0.1}] [expr {$xc + 0.115}] $ybus
        } else {
            rect m1 [expr {$xc - 0.115}] $ybus [expr {$xc + 0.115}] [expr {$yb + 0.1}]
        }
        if {$contacts} { via1 $xc $ybus }
        lappend xs $xc
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.16}]
    set x2 [expr {[lindex $xs end] + 0.16}]
    hbar m2 $x1 $x2 $ybus $wbus
    return [list $x1 $x2]
}

# Connect every gate pad of a net to a horizontal metal2 bus
proc gatebus {tag net ybus {wbus 0.32}} {
    global gates
    set xs {}
    foreach g $gates($tag) {
        lassign $g n gx1 gx2 py
        if {$n ne $net} continue
        set gc [expr {($gx1 + $gx2) / 2.0}]
        rect mcon [expr {$gc - 0.085}] [expr {$py - 0.085}] [expr {$gc + 0.085}] [expr {$py + 0.085}]
        rect m1 [expr {$gc - 0.16}] [expr {min($py - 0.115, $ybus)}] [expr {$gc + 0.16}] [expr {max($py + 0.115, $ybus)}]
        via1 $gc $ybus
        lappend xs $gc
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.16}]
    set x2 [expr {[lindex $xs end] + 0.16}]
    hbar m2 $x1 $x2 $ybus $wbus
    return [list $x1 $x2]
}

# Join every gate pad of a net with a local interconnect bar
proc gateli {tag net} {
    global gates
    set xs {}
    foreach g $gates($tag) {
        lassign $g n gx1 gx2 py
        if {$n ne $net} continue
        lappend xs $gx1 $gx2
        set y $py
    }
    set xs [lsort -real $xs]
    hbar li [lindex $xs 0] [lindex $xs end] $y 0.17
    return [list [lindex $xs 0] [lindex $xs end] $y]
}

# Draw a tap ring inside an outer box, in local interconnect only
proc ring {type x1 y1 x2 y2} {
    set cont [expr {$type eq "nsd" ? "nsc" : "psc"}]
    set t 0.41
    rect $type $x1 $y1 $x2 [expr {$y1 + $t}]
    rect $type $x1 [expr {$y2 - $t}] $x2 $y2
    rect $type $x1 $y1 [expr {$x1 + $t}] $y2
    rect $type [expr {$x2 - $t}] $y1 $x2 $y2
    set a 0.12; set b 0.29; set e 0.04
    rect li [expr {$x1 + $e}] [expr {$y1 + $a}] [expr {$x2 - $e}] [expr {$y1 + $b}]
    rect li [expr {$x1 + $e}] [expr {$y2 - $b}] [expr {$x2 - $e}] [expr {$y2 - $a}]
    rect li [expr {$x1 + $a}] [expr {$y1 + $e}] [expr {$x1 + $b}] [expr {$y2 - $e}]
    rect li [expr {$x2 - $b}] [expr {$y1 + $e}] [expr {$x2 - $a}] [expr {$y2 - $e}]
    rect $cont [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]
    rect $cont [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    rect $cont [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y2 - $a}]
    rect $cont [expr {$x2 - $b}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]
}

# Draw a row of poly resistor segments joined in series by metal2 links at
# the heads. pos names each segment from left to right (D is a shorted dummy).
proc resrow {tag x y w pitch pos body level} {
    global rterm
    set hh 2.16
    set count [dict create]
    set heads [dict create]
    set lmax 0.0
    foreach name $pos { set lmax [expr {max($lmax, [dict get $body $name])}] }
    set ymid [expr {$y + $hh + $lmax / 2.0}]
    set i 0
    foreach name $pos {
        set xs [expr {$x + $i * $pitch}]
        set xc [expr {$xs + $w / 2.0}]
        set lb [dict get $body $name]
        set yb [expr {round(($ymid - $lb / 2.0) * 200.0) / 200.0}]
        set ye [expr {$yb + $lb}]
        rect xhrpoly $xs $yb [expr {$xs + $w}] $ye
        foreach {h1 h2} [list [expr {$yb - $hh}] $yb $ye [expr {$ye + $hh}]] {
            rect xpc $xs $h1 [expr {$xs + $w}] $h2
            rect m1 $xs $h1 [expr {$xs + $w}] $h2
            rect mcon [expr {$xs + 0.08}] [expr {$h1 + 0.085}] [expr {$xs + $w - 0.08}] [expr {$h2 - 0.085}]
        }
        if {$name eq "D"} {
            rect m1 $xs [expr {$yb - $hh}] [expr {$xs + $w}] [expr {$ye + $hh}]
            lappend rterm($tag,D) [list $xc [expr {$yb - $hh / 2.0}]]
        } else {
            dict lappend heads $name [list $xc [expr {$yb - $hh}] [expr {$ye + $hh}]]
        }
        incr i
    }
    # Link the segments of each resistor, alternately at the top and the bottom
    set ybot [expr {$y + $hh}]
    set ytop [expr {$y + $hh + $lmax}]
    dict for {name hs} $heads {
        set k [dict get $level $name]
        set n [llength $hs]
        for {set j 0} {$j < $n - 1} {incr j} {
            lassign [lindex $hs $j] xa
            lassign [lindex $hs [expr {$j + 1}]] xb
            if {$j % 2 == 0} {
                set yl [expr {$ytop + 0.35 + 0.46 * $k}]
            } else {
                set yl [expr {$ybot - 0.35 - 0.46 * $k}]
            }
            via1 $xa $yl
            via1 $xb $yl
            hbar m2 $xa $xb $yl 0.32
        }
        lassign [lindex $hs 0] xa ya
        set rterm($tag,$name,a) [list $xa [expr {$ya + $hh / 2.0}]]
        lassign [lindex $hs end] xb yb2 yt2
        if {$n % 2 == 1} {
            set rterm($tag,$name,b) [list $xb [expr {$yt2 - $hh / 2.0}]]
        } else {
            set rterm($tag,$name,b) [list $xb [expr {$yb2 + $hh / 2.0}]]
        }
    }
    return [expr {$y + 2 * $hh + $lmax}]
}

# Return the drawn body of one segment, so that the extracted lengths add up
proc segbody {name} {
    global RL RN
    return [expr {round(($RL($name) / $RN($name) - 0.16) * 200.0) / 200.0}]
}

# Draw an array of MIM units on one bottom plate, with a plate ledge to the west
proc mimarray {x y n unit} {
    set gap 1.0
    set span [expr {$n * $unit + ($n - 1) * $gap}]
    rect m3 [expr {$x - 3.0}] [expr {$y - 0.2}] [expr {$x + $span + 0.2}] [expr {$y + $span + 0.2}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set ux [expr {$x + $i * ($unit + $gap)}]
            set uy [expr {$y + $j * ($unit + $gap)}]
            rect mimcap $ux $uy [expr {$ux + $unit}] [expr {$uy + $unit}]
            rect mimcc [expr {$ux + 0.2}] [expr {$uy + 0.2}] [expr {$ux + $unit - 0.2}] [expr {$uy + $unit - 0.2}]
        }
    }
    rect m4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $span - 0.1}] [expr {$y + $span - 0.1}]
    return $span
}

load divtail_follower
snap internal
box values 0 0 0 0

# Draw the sink pair, the common-gate pair and their guard ring. MNREF sits
# between the halves of MSINK, and MNRC the same way between the halves of MCG.
puts "follower: sink and common-gate pairs"
set xc $stack_x
set y1 [expr {$stack_y + 2.5}]
set nA [expr {$W(MSINK) / $FW(MSINK) / 2}]
set nB [expr {$W(MNREF) / $FW(MNREF)}]
set itemsA [fingers SSINK NGF IN $nA]
set itemsB [fingers SNREF NG DNREF $nB]
set wA [expr {($nA + 1) * $L(MSINK) + ($nA + 2) * 0.29}]
set wB [expr {$nB * $L(MNREF) + ($nB + 1) * 0.29}]
set gap 0.95
set wrow [expr {2 * $wA + $wB + 2 * $gap}]
set xrow [expr {$xc - $wrow / 2.0}]
set x [island sink $xrow $y1 $FW(MSINK) $L(MSINK) nfetlvt [concat SSINK ~ $itemsA] b]
foreach items [list $itemsB [concat $itemsA ~ SSINK]] {
    # Tie a tap between islands down to the ring
    tapstrip sink VSS [expr {$x + 0.27}] $y1 $FW(MSINK) psd
    vbar li [expr {$x + 0.475}] [expr {$stack_y + 0.2}] [expr {$y1 + 0.1}] 0.17
    set x [island sink [expr {$x + $gap}] $y1 $FW(MSINK) $L(MSINK) nfetlvt $items b]
}
set y1t [expr {$y1 + $FW(MSINK)}]

# Stack each common-gate island over its sink island
set y2 [expr {$y1t + 3.65}]
set y2t [expr {$y2 + $FW(MCG)}]
set nC [expr {$W(MCG) / $FW(MCG) / 2}]
set nD [expr {$W(MNRC) / $FW(MNRC)}]
set xl [expr {$xrow + 0.29 + $L(MSINK)}]
set xm [expr {$xrow + $wA + $gap}]
set xr [expr {$xm + $wB + $gap}]
foreach x0 [list $xl $xm $xr] items [list [fingers IN GATE OUT $nC] [fingers DNREF GATE NG $nD] [fingers IN GATE OUT $nC]] {
    set x1 [island cg $x0 $y2 $FW(MCG) $L(MCG) nfetlvt $items b]
}
foreach xt [list [expr {$xm - 0.68}] [expr {$xr - 0.68}]] {
    tapstrip cgtap VSS $xt $y2 $FW(MCG) psd
    vbar li [expr {$xt + 0.205}] [expr {$y2t - 0.1}] [expr {$y2t + 2.2}] 0.17
}

# End the row with dummies on their own islands, tied to ground, because a
# dummy sharing diffusion with MCG would load IN
set wdum [expr {2 * 0.29 + $L(MCG)}]
foreach x0 [list [expr {$xl - 0.27 - $wdum}] [expr {$x1 + 0.27}]] {
    island cgd $x0 $y2 $FW(MCG) $L(MCG) nfetlvt {VSS ~ VSS} b
}
foreach s $strips(cgd) {
    lassign $s net x
    vbar li $x [expr {$y2t - 0.1}] [expr {$y2t + 2.2}] 0.17
}

set ring_x1 [expr {$xrow - 1.6}]
set ring_x2 [expr {$xrow + $wrow + 1.6}]
ring psd $ring_x1 $stack_y $ring_x2 [expr {$y2t + 2.41}]

# Strap the sink and common-gate pairs
set bus(NGF,sink) [gatebus sink NGF [expr {$y1 - 0.9}]]
set bus(NGg,sink) [gatebus sink NG [expr {$y1 - 1.5}]]
set bus(SSINK) [strap sink SSINK [expr {$y1t + 0.55}]]
set bus(SNREF) [strap sink SNREF [expr {$y1t + 1.15}]]
strap sink DNREF [expr {$y1t + 1.75}]
strap cg DNREF [expr {$y1t + 1.75}]
set bus(IN,sink) [strap sink IN [expr {$y1t + 2.35}]]
set bus(IN,cg) [strap cg IN [expr {$y1t + 2.35}]]
set bus(GATE,cg) [gatebus cg GATE [expr {$y1t + 3.4}]]

# Draw the source group, two rows of four slots in own wells, common centroid
puts "follower: source group"
set nM [expr {$W(MREF) / $FW(MREF) / 2}]
set wslot [expr {($nM + 2) * $L(MREF) + ($nM + 3) * 0.29}]
set pitch [expr {ceil(($wslot + 0.68 + 0.36 + 1.3) * 10.0) / 10.0}]
set y3 [expr {$y2t + 2.9}]
set y3t [expr {$y3 + $FW(MREF)}]
set y4 [expr {$y3t + 5.1}]
set y4t [expr {$y4 + $FW(MREF)}]
array set slotnet {REFA {SREFA IB_FOL IB_FOL} REFB {SREFB IB_FOL IB_FOL} CPY {SCPY PGF NG} SRC {SSRC PGF OUT}}
set order {lo {REFA SRC CPY REFB} hi {REFB CPY SRC REFA}}

# Shift the upper row by half a strip pitch, so that strips of both rows can
# reach the shared buses side by side
set shift [expr {($L(MREF) + 0.29) / 2.0}]
foreach {row yy dx} [list lo $y3 0.0 hi $y4 $shift] {
    for {set k 0} {$k < 4} {incr k} {
        set dev [lindex [dict get $order $row] $k]
        lassign $slotnet($dev) s g d
        set sc [expr {$xc + ($k - 1.5) * $pitch + $dx}]
        set items [concat $s ~ [fingers $s $g $d $nM] ~ $s]
        set xi [expr {$sc - $wslot / 2.0}]
        island $row $xi $yy $FW(MREF) $L(MREF) pfetlvt $items t
        if {$k < 2} {
            set xt [expr {$xi - 0.68}]
            set xw1 $xt; set xw2 [expr {$xi + $wslot}]
        } else {
            set xt [expr {$xi + $wslot + 0.27}]
            set xw1 $xi; set xw2 [expr {$xt + 0.41}]
        }
        tapstrip $row $s $xt $yy $FW(MREF) nsd
        rect nwell [expr {$xw1 - 0.18}] [expr {$yy - 0.18}] [expr {$xw2 + 0.18}] [expr {$yy + $FW(MREF) + 0.18}]
        set slotx($row,$dev) $sc
    }
}
set grp_x1 [expr {$xc - 2.0 * $pitch - 0.5}]
set grp_x2 [expr {$xc + 2.0 * $pitch + $shift + 0.5}]

# Run OUT over the common-gate pair, with its drains not yet contacted
set bus(OUT) [strap lo OUT [expr {$y2t + 0.55}]]
set bus(OUT,cg) [strap cg OUT [expr {$y2t + 0.55}] 0.32 0]
hbar m2 $slotx(lo,SRC) [lindex $bus(OUT,cg) 1] [expr {$y2t + 0.55}] 0.32

# Contact the common-gate drains to OUT
foreach s $strips(cg) {
    lassign $s net x
    if {$net eq "OUT"} { via1 $x [expr {$y2t + 0.55}] }
}

# Strap NG from the lower copy slot and MNRC
set y_ng [expr {$y2t + 1.5}]
strap lo NG $y_ng
set bus(NGd,cg) [strap cg NG $y_ng]
hbar m2 [lindex $bus(NGd,cg) 0] $slotx(lo,CPY) $y_ng 0.32

# Strap both rows to shared buses between them
set bus(PGF,lo) [gatebus lo PGF [expr {$y3t + 0.9}]]
set bus(IB_FOL,lo) [gatebus lo IB_FOL [expr {$y3t + 1.5}]]
strap lo IB_FOL [expr {$y3t + 1.5}]
strap hi IB_FOL [expr {$y3t + 1.5}]
set i 0
foreach net {SREFA SREFB SSRC SCPY} {
    set ysrc($net) [expr {$y3t + 2.1 + 0.6 * $i}]
    set xs [concat [strap lo $net $ysrc($net)] [strap hi $net $ysrc($net)]]
    set bus($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    hbar m2 {*}$bus($net) $ysrc($net) 0.32
    incr i
}
set y_land [expr {$y3t + 4.5}]
strap hi OUT $y_land 0.38
strap hi NG $y_land 0.38
set bus(PGF,hi) [gatebus hi PGF [expr {$y4t + 0.9}]]
set bus(IB_FOL,hi) [gatebus hi IB_FOL [expr {$y4t + 1.5}]]

# Drop the upper OUT drain to its bus in the gap between slot columns, away
# from the gates and the NGF riser
set x_outd [expr {$xc + 0.6}]
via2 $slotx(hi,SRC) $y_land
hbar m3 $x_outd $slotx(hi,SRC) $y_land 0.3
vbar m3 $x_outd [expr {$y2t + 0.55}] [expr {$y_land + 0.15}] 0.3
via2 $x_outd [expr {$y2t + 0.55}]

# Join the gate buses of the two rows at the group's sides
set x_pgf [expr {$grp_x1 - 0.6}]
set x_ibf [expr {$grp_x2 + 0.6}]
foreach net {PGF IB_FOL} x [list $x_pgf $x_ibf] ya [list [expr {$y3t + 0.9}] [expr {$y3t + 1.5}]] \
        yb [list [expr {$y4t + 0.9}] [expr {$y4t + 1.5}]] {
    foreach y [list $ya $yb] end [list [lindex $bus($net,lo) [expr {$net eq "PGF" ? 0 : 1}]] [lindex $bus($net,hi) [expr {$net eq "PGF" ? 0 : 1}]]] {
        hbar m2 $x $end $y 0.32
        via2 $x $y
    }
    vbar m3 $x $ya $yb 0.3
}
set pin(IB_FOL) [list m3 $x_ibf [expr {$y3t + 3.0}]]

# Lay the supply rails along the bottom
set cell_x2 240.0
set vss_y 1.0
set vdd_y 2.6
hbar m2 0.0 $cell_x2 $vss_y 1.0
hbar m2 0.0 $cell_x2 $vdd_y 1.0

# Tie the sink ring to the ground rail
foreach x [list [expr {$ring_x1 + 1.0}] [expr {$xc - 4.0}] [expr {$xc + 4.0}] [expr {$ring_x2 - 1.0}]] {
    mcon $x [expr {$stack_y + 0.205}]
    vbar m1 $x $vss_y [expr {$stack_y + 0.35}] 0.29
    via1 $x $vss_y
}

# Drop a resistor terminal below its row, and rise from there on metal3
proc drop {tag name end ystop} {
    global rterm
    lassign $rterm($tag,$name,$end) x y
    vbar m1 $x $ystop [expr {$y - 1.0}] 0.35
    return $x
}
proc rise {x y1 y2} {
    via1 $x $y1
    via2 $x $y1
    vbar m3 $x $y1 $y2 0.3
    via2 $x $y2
}

# Tie shorted dummy segments to ground
proc dummies {tag} {
    global rterm vss_y
    foreach t $rterm($tag,D) {
        lassign $t x y
        vbar m1 $x $vss_y $y 0.35
        via1 $x $vss_y
    }
}

# Draw the sink resistors, interleaved between dummy ends
puts "follower: sink resistors"
set pos {D A B A B B A B A D}
set body [dict create A [segbody RSINK] B [segbody RNREF] D [segbody RSINK]]
set rs_x [expr {$x_ibf + 1.5}]
set rpitch [expr {$RW(RSINK) + 0.48}]
resrow rs $rs_x [expr {$stack_y + 0.5}] $RW(RSINK) $rpitch $pos $body {A 0 B 1}
dummies rs
foreach name {A B} {
    set x [drop rs $name a $vss_y]
    via1 $x $vss_y
}
set x [drop rs A b 3.9]
hbar m2 [lindex $bus(SSINK) 1] $x [expr {$y1t + 0.55}] 0.32
rise $x 3.9 [expr {$y1t + 0.55}]
set x [drop rs B b 3.9]
hbar m2 [lindex $bus(SNREF) 1] $x [expr {$y1t + 1.15}] 0.32
rise $x 3.9 [expr {$y1t + 1.15}]
set rs_x2 [expr {$rs_x + 9 * $rpitch + $RW(RSINK)}]

# Draw the source resistors, common centroid
puts "follower: source resistors"
set pos {D A B C S S C B A A B C S S C B A D}
set body [dict create A [segbody RREFA] B [segbody RREFB] C [segbody RCPY] S [segbody RSRC] D [segbody RREFA]]
set rp_x 9.0
resrow rp $rp_x [expr {$stack_y + 0.5}] $RW(RREFA) $rpitch $pos $body {A 0 B 1 C 2 S 3}
dummies rp
foreach name {A B C S} net {SREFA SREFB SCPY SSRC} {
    set x [drop rp $name a $vdd_y]
    via1 $x $vdd_y
    set x [drop rp $name b 3.9]
    hbar m2 $x [lindex $bus($net) 0] $ysrc($net) 0.32
    rise $x 3.9 $ysrc($net)
}

# Join the NG buses on metal3 near the stack's centre line
set x_ngj [expr {$xc - 1.0}]
via2 $x_ngj [expr {$y1 - 1.5}]
via2 $x_ngj $y_ng
vbar m3 $x_ngj [expr {$y1 - 1.5}] $y_ng 0.3

# Draw the amplifier input and cascode rows, with well taps between islands
puts "amplifier: input and cascode rows"
set amp_y 8.0
set nI [expr {$W(MIN) / $FW(MIN)}]
set per 12
set nIsl [expr {$nI / $per}]
set wi [expr {$per * $L(MIN) + ($per + 1) * 0.29}]
set wd [expr {$L(MIN) + 0.29}]
set ya $amp_y
set yat [expr {$ya + $FW(MIN)}]
set yb [expr {$yat + 2.5}]
set ybt [expr {$yb + $FW(MINC)}]
foreach row {in cas} yy [list $ya $yb] fw [list $FW(MIN) $FW(MINC)] l [list $L(MIN) $L(MINC)] side {b t} \
        nets {{VDD G1 D1} {D1 PCF GATE}} {
    lassign $nets s g d
    set x $amp_x
    for {set i 0} {$i < $nIsl} {incr i} {
        set items [fingers $s $g $d $per]
        if {$i == 0} { set items [concat $s ~ $items] }
        if {$i == $nIsl - 1} { set items [concat $items ~ $s] }
        set x [island $row $x $yy $fw $l pfetlvt $items $side]
        if {$i < $nIsl - 1} {
            tapstrip $row VDD [expr {$x + 0.27}] $yy $fw nsd
            set x [expr {$x + 0.95}]
        }
    }
}
set amp_x2 $x
set aring_x1 [expr {$amp_x - 1.5}]
set aring_x2 [expr {$amp_x2 + 1.5}]
set aring_y1 [expr {$ya - 2.3}]
set aring_y2 [expr {$ybt + 2.3}]
ring nsd $aring_x1 $aring_y1 $aring_x2 $aring_y2
rect nwell [expr {$aring_x1 - 0.18}] [expr {$aring_y1 - 0.18}] [expr {$aring_x2 + 0.18}] [expr {$aring_y2 + 0.18}]

# Strap the amplifier rows
set bus(G1) [gatebus in G1 [expr {$ya - 0.95}]]
strap in VDD [expr {$yat + 0.6}] 0.5
strap cas VDD [expr {$yat + 0.6}] 0.5
strap in D1 [expr {$yat + 1.3}]
strap cas D1 [expr {$yat + 1.3}]
set bus(GATE,amp) [strap cas GATE [expr {$yat + 1.9}]]
set bus(PCF) [gatebus cas PCF [expr {$ybt + 0.95}]]

# Tie the well ring to the supply rail
foreach x [list [expr {$aring_x1 + 1.0}] [expr {($aring_x1 + $aring_x2) / 2.0}] [expr {$aring_x2 - 1.0}]] {
    mcon $x [expr {$aring_y1 + 0.205}]
    vbar m1 $x $vdd_y [expr {$aring_y1 + 0.35}] 0.29
    via1 $x $vdd_y
}
# Join the inner supply bus to the ring ends on metal2
set yv [expr {$yat + 0.6}]
foreach x [list [expr {$aring_x1 + 0.205}] [expr {$aring_x2 - 0.205}]] {
    mcon $x $yv
    via1 $x $yv
}
hbar m2 [expr {$aring_x1 + 0.05}] [expr {$aring_x2 - 0.05}] $yv 0.5

# Reserve metal4 tracks between the stack and the capacitors
set track_ngf 61.8
set track_in 63.4
set track_g1 64.5

# Rise IN and NGF inside the sink ring, on opposite sides
set x_in [expr {$ring_x1 + 1.2}]
set x_ngf [expr {$ring_x2 - 1.2}]
hbar m2 $x_in [lindex $bus(IN,sink) 0] [expr {$y1t + 2.35}] 0.32
via2 $x_in [expr {$y1t + 2.35}]
vbar m3 $x_in [expr {$y1t + 2.35}] $track_in 0.3
via3 $x_in $track_in
hbar m2 [lindex $bus(NGF,sink) 1] $x_ngf [expr {$y1 - 0.9}] 0.32
via2 $x_ngf [expr {$y1 - 0.9}]
vbar m3 $x_ngf [expr {$y1 - 0.9}] $track_ngf 0.3
via3 $x_ngf $track_ngf
set pin(IN) [list m3 $x_in [expr {$y2t + 1.0}]]

# Carry NGF and NG to the left channel
set x_ch_ng 2.5
set x_ch_ngf 4.0
hbar m4 $x_ch_ngf $x_ngf $track_ngf 0.3
via3 $x_ch_ngf $track_ngf
hbar m2 $x_ch_ng [lindex $bus(NGd,cg) 0] $y_ng 0.32
via2 $x_ch_ng $y_ng
hbar m2 $x_ch_ng $slotx(hi,CPY) $y_land 0.38
via2 $x_ch_ng $y_land

# Run GATE east on metal2 to the amplifier and the trim device
set y_gate [expr {$y1t + 3.4}]

# Draw the amplifier bias, tail and servo pair in their own well
puts "amplifier: bias and servo pair"
set bx [expr {$amp_x + 2.0}]
set by 37.0
set xt $bx
tapstrip bias VDD $xt $by $FW(MAMPREF) nsd
set x [island bias [expr {$xt + 0.68}] $by $FW(MAMPREF) $L(MAMPREF) pfetlvt {VDD PA DA IB_AMP PA} b]
set x [island bias [expr {$x + 1.0}] $by $FW(MTAIL) $L(MTAIL) pfetlvt {VDD PA TAIL} b]
set x [island bias [expr {$x + 1.0}] $by $FW(MSERVO) $L(MSERVO) pfetlvt {DS1 IN TAIL VRF VC} b]
tapstrip bias VDD [expr {$x + 0.27}] $by $FW(MSERVO) nsd
rect nwell [expr {$bx - 0.18}] [expr {$by - 0.18}] [expr {$x + 0.86}] [expr {$by + $FW(MAMPREF) + 0.18}]
set byt [expr {$by + $FW(MAMPREF)}]
set bus(PAg) [gatebus bias PA [expr {$by - 0.95}]]
set bus(IB_AMP) [gatebus bias IB_AMP [expr {$by - 1.55}]]
set bus(INs) [gatebus bias IN [expr {$by - 2.15}]]
set bus(VRF) [gatebus bias VRF [expr {$by - 2.75}]]
set bus(VDDb) [strap bias VDD [expr {$byt + 0.6}]]
set bus(PAd) [strap bias PA [expr {$byt + 1.2}]]
set bus(TAIL) [strap bias TAIL [expr {$byt + 1.8}]]
set bus(DS1) [strap bias DS1 [expr {$byt + 2.4}]]
set bus(VC) [strap bias VC [expr {$byt + 3.0}]]

# Drop the bias well supply to the rail on metal3
set xv [expr {[lindex $bus(VDDb) 1] + 0.6}]
hbar m2 [lindex $bus(VDDb) 1] $xv [expr {$byt + 0.6}] 0.32
via2 $xv [expr {$byt + 0.6}]
via2 $xv $vdd_y
vbar m3 $xv $vdd_y [expr {$byt + 0.6}] 0.3

# Join the PA gate and drain buses
set x_pa 84.3
hbar m2 $x_pa [lindex $bus(PAg) 0] [expr {$by - 0.95}] 0.32
hbar m2 $x_pa [lindex $bus(PAd) 0] [expr {$byt + 1.2}] 0.32
via2 $x_pa [expr {$by - 0.95}]
via2 $x_pa [expr {$byt + 1.2}]

# Feed IN to the servo gate from the coupling capacitor's plate riser
set x_inb [expr {$amp_x + 5.5}]
hbar m2 $x_inb [lindex $bus(INs) 0] [expr {$by - 2.15}] 0.32
via2 $x_inb [expr {$by - 2.15}]
vbar m3 $x_inb [expr {$by - 2.15}] 66.9 0.3
via3 $x_inb $track_in
hbar m4 $x_in $x_inb $track_in 0.3

# Raise G1 from the input row to the coupling capacitor
set x_g1 [expr {$amp_x + 3.0}]
hbar m2 $x_g1 [lindex $bus(G1) 0] [expr {$ya - 0.95}] 0.32
via2 $x_g1 [expr {$ya - 0.95}]
vbar m3 $x_g1 [expr {$ya - 0.95}] $track_g1 0.3
via3 $x_g1 $track_g1
hbar m4 $x_g1 92.65 $track_g1 0.3
vbar m4 92.5 [expr {$track_g1 - 0.15}] 67.5 0.3

# Draw the cascode resistor of the amplifier bias
puts "amplifier: cascode bias resistor"
set ra_x [expr {$amp_x + 22.0}]
set ra_y [expr {$by - 2.6}]
resrow ra $ra_x $ra_y 0.35 0.83 {D A A D} [dict create A [segbody RAMPCAS] D [segbody RAMPCAS]] {A 0}
# Tie the dummy ends to the bias lines that pass under their heads
lassign [lindex $rterm(ra,D) 0] xr yr
via1 $xr [expr {$by - 0.95}]
lassign [lindex $rterm(ra,D) 1] xr yr
via1 $xr [expr {$by - 1.55}]
set x_ibamp 190.775
lassign $rterm(ra,A,a) xr yr
hbar m2 [lindex $bus(IB_AMP) 1] $x_ibamp [expr {$by - 1.55}] 0.32
via1 $xr [expr {$by - 1.55}]
lassign $rterm(ra,A,b) xr yr
hbar m2 [lindex $bus(PAg) 1] $xr [expr {$by - 0.95}] 0.32
via1 $xr [expr {$by - 0.95}]

# Draw the trim device, its islands split by substrate taps
puts "amplifier: trim device and loads"
set tx $trim_x
set ty 8.0
set nT [expr {$W(MTRIM) / $FW(MTRIM)}]
set perT 8
set x $tx
for {set i 0} {$i < $nT / $perT} {incr i} {
    tapstrip trimtap VSS $x $ty $FW(MTRIM) psd
    vbar li [expr {$x + 0.205}] 5.0 [expr {$ty + 0.1}] 0.17
    set x [island trim [expr {$x + 0.68}] $ty $FW(MTRIM) $L(MTRIM) nfetlvt [fingers STRIM VC GATE $perT] b]
    set x [expr {$x + 0.27}]
}
tapstrip trimtap VSS $x $ty $FW(MTRIM) psd
vbar li [expr {$x + 0.205}] 5.0 [expr {$ty + 0.1}] 0.17
set tx2 [expr {$x + 0.41}]
rect psd [expr {$tx}] 4.8 $tx2 5.21
rect psc [expr {$tx + 0.12}] 4.92 [expr {$tx2 - 0.12}] 5.09
rect li [expr {$tx + 0.04}] 4.92 [expr {$tx2 - 0.04}] 5.09
foreach x [list [expr {$tx + 3.0}] [expr {$tx2 - 3.0}]] {
    mcon $x 5.005
    vbar m1 $x $vss_y 5.1 0.29
    via1 $x $vss_y
}
set bus(VCg) [gatebus trim VC [expr {$ty - 0.95}]]
set bus(STRIM) [strap trim STRIM [expr {$ty + $FW(MTRIM) + 0.6}]]
strap trim GATE $y_gate

# Draw the loads of the amplifier output and the trim source
set rl_x [expr {$tx2 + 3.85}]
hbar m2 [lindex $bus(GATE,cg) 1] [expr {$rl_x + 1.5}] $y_gate 0.32
resrow rl $rl_x [expr {$y_gate - 15.4}] 1.41 1.89 {A} [dict create A [segbody RLOAD]] {A 0}
lassign $rterm(rl,A,b) xr yr
via1 $xr $y_gate
lassign $rterm(rl,A,a) xr yr
vbar m1 $xr $vss_y $yr 0.6
via1 $xr $vss_y
set rt_x [expr {$rl_x + 3.0}]
set y_strim [expr {$ty + $FW(MTRIM) + 0.6}]
resrow rt $rt_x [expr {$y_strim - 6.31}] 1.41 1.89 {A} [dict create A [segbody RTRIM]] {A 0}
lassign $rterm(rt,A,b) xr yr
hbar m2 [lindex $bus(STRIM) 1] $xr $y_strim 0.32
via1 $xr $y_strim
lassign $rterm(rt,A,a) xr yr
vbar m1 $xr $vss_y $yr 0.6
via1 $xr $vss_y

# Draw the servo load pair (standard threshold) with its own taps
puts "amplifier: servo load pair"
set sx [expr {$trim_x + 16.0}]
set sy 40.0
tapstrip servotap VSS [expr {$sx - 0.68}] $sy 1.0 psd
set x [island servo $sx $sy $FW(MSERVON) $L(MSERVON) nfet {DS1 DS1 VSS DS1 VC} b]
tapstrip servotap VSS [expr {$x + 0.27}] $sy 1.0 psd
foreach t $strips(servotap) { lappend strips(servo) $t }
set syt [expr {$sy + $FW(MSERVON)}]
set bus(DS1g) [gatebus servo DS1 [expr {$sy - 0.95}]]
set bus(DS1d) [strap servo DS1 [expr {$syt + 0.6}]]
set bus(VSSs) [strap servo VSS [expr {$syt + 1.2}]]
set bus(VCd) [strap servo VC [expr {$syt + 1.8}]]

# Link DS1, VC and ground of the servo on metal3
set x_ds1 [expr {$sx - 1.5}]
hbar m2 [lindex $bus(DS1) 1] $x_ds1 [expr {$byt + 2.4}] 0.32
hbar m2 $x_ds1 [lindex $bus(DS1g) 0] [expr {$sy - 0.95}] 0.32
hbar m2 $x_ds1 [lindex $bus(DS1d) 0] [expr {$syt + 0.6}] 0.32
foreach y [list [expr {$sy - 0.95}] [expr {$syt + 0.6}] [expr {$byt + 2.4}]] { via2 $x_ds1 $y }
vbar m3 $x_ds1 [expr {$sy - 0.95}] [expr {$byt + 2.4}] 0.3
set x_vsss [expr {$sx - 3.2}]
hbar m2 $x_vsss [lindex $bus(VSSs) 0] [expr {$syt + 1.2}] 0.32
via2 $x_vsss [expr {$syt + 1.2}]
via2 $x_vsss $vss_y
vbar m3 $x_vsss $vss_y [expr {$syt + 1.2}] 0.3
set x_vc 165.0
hbar m2 [lindex $bus(VC) 1] $x_vc [expr {$byt + 3.0}] 0.32
hbar m2 [lindex $bus(VCd) 1] $x_vc [expr {$syt + 1.8}] 0.32
hbar m2 [lindex $bus(VCg) 1] $x_vc [expr {$ty - 0.95}] 0.32
foreach y [list [expr {$ty - 0.95}] [expr {$syt + 1.8}] [expr {$byt + 3.0}]] { via2 $x_vc $y }
set x_vrf 163.0
hbar m2 [lindex $bus(VRF) 1] $x_vrf [expr {$by - 2.75}] 0.32
via2 $x_vrf [expr {$by - 2.75}]

# Place the filter and coupling capacitors, two rows of three arrays
puts "capacitors and filter resistors"
set cx(A) 9.0
set cx(B) 89.0
set cx(C) 171.0
set cy1 67.0
set cy2 147.0
foreach {name col row} {CFP A 1 CCPL B 1 CCASF C 1 CFN A 2 CSERVO B 2 CVREF C 2} {
    set cy [expr {$row == 1 ? $cy1 : $cy2}]
    set span($name) [mimarray $cx($col) $cy $CN($name) $CU($name)]
}

# Draw the long filter resistors under the arrays. Each dummy end is tied to
# the neighbouring terminal, which keeps it shorted and free of current.
proc longres {tag name x y} {
    global RN rterm
    set pos [concat D [lrepeat $RN($name) A] D]
    set b [segbody $name]
    resrow $tag $x $y 0.35 0.83 $pos [dict create A $b D $b] {A 0}
    foreach d $rterm($tag,D) end {a b} {
        lassign $d xd
        lassign $rterm($tag,A,$end) xa ya
        hbar m1 [expr {min($xd, $xa)}] [expr {max($xd, $xa)}] [expr {$ya - 0.6}] 0.35
    }
}
longres rfp RFP 12.0 70.0
longres rcasf RCASF 174.0 70.0
longres rfn RFN 12.0 149.0
longres rbias RBIAS 95.0 149.0
longres rvref RVREF 174.0 149.0

# Bring a terminal down to a via stack at height y
proc tap_term {tag end y} {
    set x [drop $tag A $end $y]
    via1 $x $y
    via2 $x $y
    return $x
}

# Connect IB_FOL and PGF to the source group's gate buses and the capacitor
set x [tap_term rfp a 65.0]
hbar m2 $x [lindex $bus(IB_FOL,hi) 0] [expr {$y4t + 1.5}] 0.32
via2 $x [expr {$y4t + 1.5}]
vbar m3 $x [expr {$y4t + 1.5}] 65.0 0.3
set x [tap_term rfp b 65.0]
hbar m2 $x [lindex $bus(PGF,hi) 0] [expr {$y4t + 0.9}] 0.32
via2 $x [expr {$y4t + 0.9}]
vbar m3 $x [expr {$y4t + 0.9}] 65.0 0.3
via3 $x 65.0
vbar m4 $x 65.0 67.5 0.3

# Connect the amplifier cascode filter (PCF, IB_AMP)
set x [tap_term rcasf a 65.0]
hbar m2 [lindex $bus(PCF) 1] $x [expr {$ybt + 0.95}] 0.32
via2 $x [expr {$ybt + 0.95}]
vbar m3 $x [expr {$ybt + 0.95}] 65.0 0.3
via3 $x 65.0
vbar m4 $x 65.0 67.5 0.3
set x [tap_term rcasf b 65.0]
via2 $x [expr {$by - 1.55}]
vbar m3 $x [expr {$by - 1.55}] 65.0 0.3
set pin(IB_AMP) [list m3 $x 50.0]

# Connect the sink filter (NG, NGF) through the left channel
set x [tap_term rfn a 145.2]
hbar m3 [expr {$x_ch_ng - 0.15}] $x 145.2 0.3
vbar m3 $x_ch_ng $y_ng 145.2 0.3
set x [tap_term rfn b 144.0]
hbar m3 [expr {$x_ch_ngf - 0.15}] $x 144.0 0.3
vbar m3 $x_ch_ngf $track_ngf 144.0 0.3
via3 $x 144.0
vbar m4 $x 144.0 147.5 0.3

# Connect the amplifier input bias (G1, PA)
set x [tap_term rbias a 145.2]
rect m3 [expr {$x - 0.3}] 144.9 [expr {$x + 0.3}] 145.5
via3 $x 145.2
vbar m4 $x 138.3 145.2 0.3
set x [tap_term rbias b 144.0]
hbar m3 [expr {$x_pa - 0.15}] $x 144.0 0.3
vbar m3 $x_pa [expr {$by - 0.95}] 144.0 0.3

# Connect the reference filter (VRF, VREF_IN)
set x [tap_term rvref a 145.2]
via3 $x 145.2
vbar m4 $x 145.2 147.5 0.3
hbar m3 [expr {$x_vrf - 0.15}] $x 145.2 0.3
vbar m3 $x_vrf [expr {$by - 2.75}] 145.2 0.3
set x [tap_term rvref b 144.4]
rect m3 [expr {$x - 0.5}] 143.9 [expr {$x + 0.5}] 144.9
set pin(VREF_IN) [list m3 $x 144.4]

# Connect the servo output VC to its capacitor
vbar m3 $x_vc [expr {$ty - 0.95}] 143.5 0.3
via3 $x_vc 143.5
hbar m4 150.0 $x_vc 143.5 0.3
vbar m4 150.0 143.35 147.5 0.3

# Tie the bottom plates to ground and the supply
foreach col {A B C} {
    set xl [expr {$cx($col) - 1.5}]
    via2 $xl [expr {$cy2 + 0.3}]
}
hbar m2 [expr {$cx(A) - 1.5}] [expr {$cx(C) - 1.5}] [expr {$cy2 + 0.3}] 0.5
set x_vssc 82.5
via2 $x_vssc [expr {$cy2 + 0.3}]
via2 $x_vssc $vss_y
vbar m3 $x_vssc $vss_y [expr {$cy2 + 0.3}] 0.3
foreach col {A C} {
    set xl [expr {$cx($col) - 1.5}]
    via2 $xl $vdd_y
    vbar m3 $xl $vdd_y [expr {$cy1 - 0.1}] 0.3
}

# Label the ports in the schematic's order
puts "ports"
set pin(VDD) [list m2 1.0 $vdd_y]
set pin(VSS) [list m2 1.0 $vss_y]
set pin(OUT) [list m2 $xc [expr {$y2t + 0.55}]]
set index 1
foreach name {VDD VSS IN OUT VREF_IN IB_FOL IB_AMP} {
    lassign $pin($name) layer x y
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
    incr index
}

# Write the cell
select top cell
gds write divtail_follower.gds
puts "wrote divtail_follower.gds"
quit -noprompt
