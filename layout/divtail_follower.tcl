# divtail follower layout

# Device sizes (um)
# MREF covers MREFA and MREFB, MIN covers MINA and MINB, MINC covers MINCA and MINCB.
array set W {MCG 40 MNRC 40 MSINK 40 MNREF 40 MSRC 40 MCPY 40 MREF 40 MIN 1440 MINC 1440
    MAMPREF 14 MPLSR 18.2 MLS 400 MLSR 10 MSU 1 MSTP 0.42 MSTD 1 MSA 8 MSC 8}
array set L {MCG 0.5 MNRC 0.5 MSINK 1 MNREF 1 MSRC 2 MCPY 2 MREF 2 MIN 0.5 MINC 0.5
    MAMPREF 0.5 MPLSR 0.5 MLS 0.5 MLSR 0.5 MSU 0.5 MSTP 8 MSTD 8 MSA 4 MSC 8}
array set FW {MCG 10 MNRC 10 MSINK 10 MNREF 10 MSRC 10 MCPY 10 MREF 10 MIN 10 MINC 10
    MAMPREF 7 MPLSR 9.1 MLS 10 MLSR 10 MSU 1 MSTP 0.42 MSTD 1 MSA 4 MSC 4}

# Resistor lengths (um), series segments and widths
array set RL {RSINK 222.1 RNREF 222.1 RREFA 235 RREFB 235 RSRC 235 RCPY 235
    RAMPCAS 31 RFP 906.2 RFN 906.2 RCASF 906.2 RVREF 906.2 RF 1812.4 RL 11 RS 4 RSR 160}
array set RN {RSINK 4 RNREF 4 RREFA 4 RREFB 4 RSRC 4 RCPY 4 RAMPCAS 2
    RFP 20 RFN 20 RCASF 20 RVREF 20 RF 40 RL 1 RS 1 RSR 40}
array set RW {RSINK 0.69 RNREF 0.69 RREFA 0.69 RREFB 0.69 RSRC 0.69 RCPY 0.69 RAMPCAS 0.35
    RFP 0.35 RFN 0.35 RCASF 0.35 RVREF 0.35 RF 0.35 RL 1.41 RS 1.41 RSR 1.41}

# MIM unit side and unit counts
set mim_unit 23.21
array set CN {CFP 3 CFN 3 CCASF 3 CCPL 16 CS 5 CVREF 3}

# Signal strips contacted over a short length only (um)
set short_nets {OUT}
set short_len 1.5

# Block origins (um)
set stack_x 56.0
set stack_y 4.0
set amp_x 97.0
set amp_y 8.0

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
    return [expr {round((double($RL($name)) / $RN($name) - 0.16) * 200.0) / 200.0}]
}

# Draw an array of MIM units on one bottom plate with a ledge below it. units
# maps each device to its {column row} slots, and the top plates of a device's
# neighbouring units are bridged on metal4.
proc mimarray {x y cols rows units} {
    global mim_unit mim_slot
    set u $mim_unit
    set p [expr {$u + 1.0}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 1.5}] [expr {$x + $cols * $p - 1.0 + 0.2}] [expr {$y + $rows * $p - 1.0 + 0.2}]
    dict for {name slots} $units {
        foreach slot $slots {
            lassign $slot c r
            set ux [expr {$x + $c * $p}]
            set uy [expr {$y + $r * $p}]
            rect mimcap $ux $uy [expr {$ux + $u}] [expr {$uy + $u}]
            rect mimcc [expr {$ux + 0.2}] [expr {$uy + 0.2}] [expr {$ux + $u - 0.2}] [expr {$uy + $u - 0.2}]
            rect m4 [expr {$ux + 0.1}] [expr {$uy + 0.1}] [expr {$ux + $u - 0.1}] [expr {$uy + $u - 0.1}]
            if {[lsearch $slots [list [expr {$c + 1}] $r]] >= 0} {
                rect m4 [expr {$ux + $u - 0.1}] [expr {$uy + 0.1}] [expr {$ux + $p + 0.1}] [expr {$uy + $u - 0.1}]
            }
            if {[lsearch $slots [list $c [expr {$r + 1}]]] >= 0} {
                rect m4 [expr {$ux + 0.1}] [expr {$uy + $u - 0.1}] [expr {$ux + $u - 0.1}] [expr {$uy + $p + 0.1}]
            }
            set mim_slot($name,$c,$r) [list $ux $uy]
        }
    }
    return [expr {$x + $cols * $p - 1.0 + 0.2}]
}

# Run a metal4 lead from a via at height y up into a unit's top plate, from
# metal2 or, with from m3, from a metal3 riser
proc mimlead {name c r x y {from m2}} {
    global mim_slot
    lassign $mim_slot($name,$c,$r) ux uy
    if {$x < $ux + 0.5 || $x > $ux + $::mim_unit - 0.5} { error "$name lead at $x misses its unit" }
    if {$from eq "m2"} { via2 $x $y }
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    vbar m4 $x $y [expr {$uy + 1.0}] 0.3
}

# Extend a bottom plate down to a track with a metal3 tab
proc mimtab {x yplate y} {
    vbar m3 $x $y $yplate 1.0
    via2 $x $y
}

# List the centres of a sink row net's strips, west to east
proc sinkstrips {net} {
    global strips
    set xs {}
    foreach s $strips(sink) {
        if {[lindex $s 0] eq $net} { lappend xs [lindex $s 1] }
    }
    return [lsort -real $xs]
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

# Stack the common-gate row over the sink row. Each MCG half is centred on
# its sink half's IN drain and MNRC starts on the sink's first DNREF strip,
# which keeps the IN and DNREF strips that drop to the shared buses clear of
# the sink strips rising beside them.
set y2 [expr {$y1t + 3.65}]
set y2t [expr {$y2 + $FW(MCG)}]
set nC [expr {$W(MCG) / $FW(MCG) / 2}]
set nD [expr {$W(MNRC) / $FW(MNRC)}]
set sink_in [sinkstrips IN]
set xb [expr {$xrow + $wA + $gap}]
set xa2 [expr {$xb + $wB + $gap}]
set cg_half [expr {$nC / 2 * ($L(MCG) + 0.29) + 0.145}]
set xl [expr {[lindex $sink_in 0] - $cg_half}]
set xm [expr {[lindex [sinkstrips DNREF] 0] - 0.145}]
set xr [expr {[lindex $sink_in end] - $cg_half}]
foreach x0 [list $xl $xm $xr] items [list [fingers IN GATE OUT $nC] [fingers DNREF GATE NG $nD] [fingers IN GATE OUT $nC]] {
    set x1 [island cg $x0 $y2 $FW(MCG) $L(MCG) nfetlvt $items b]
    lappend cg_ends $x0 $x1
}
foreach xt [list [expr {$xb - 0.68}] [expr {$xa2 - 0.68}]] {
    tapstrip cgtap VSS $xt $y2 $FW(MCG) psd
    vbar li [expr {$xt + 0.205}] [expr {$y2t - 0.1}] [expr {$y2t + 2.2}] 0.17
}

# Join the common-gate row's gate pads with one bar of local interconnect.
# At L = 0.5 um a metal1 gate lead would sit too close to the IN and DNREF
# strips beside it, so GATE is contacted only in the two gaps next to the
# taps, clear of every strip.
set cg_x1 [tcl::mathfunc::min {*}[lmap g $gates(cg) {lindex $g 1}]]
set cg_x2 [tcl::mathfunc::max {*}[lmap g $gates(cg) {lindex $g 2}]]
foreach g $gates(cg) {
    if {[lindex $g 0] ne "GATE"} { error "common-gate row has a gate on [lindex $g 0]" }
}
rect li $cg_x1 [expr {$y2 - 0.405}] $cg_x2 [expr {$y2 - 0.235}]
set cg_pad [expr {$y2 - 0.32}]
set cg_gaps [list [list [expr {[lindex $cg_ends 1] - 0.03}] [expr {$xb - 0.59}]] \
    [list [expr {$xa2 - 0.36}] [expr {[lindex $cg_ends 4] + 0.03}]]]
set cg_contacts {}
foreach span $cg_gaps {
    lassign $span ga gb
    if {$gb - $ga < 0.6} { error "no room for a GATE contact between $ga and $gb" }
    set xg [expr {($ga + $gb) / 2.0}]
    rect mcon [expr {$xg - 0.085}] [expr {$cg_pad - 0.085}] [expr {$xg + 0.085}] [expr {$cg_pad + 0.085}]
    rect m1 [expr {$xg - 0.16}] [expr {$cg_pad - 0.115}] [expr {$xg + 0.16}] [expr {$y1t + 3.4}]
    via1 $xg [expr {$y1t + 3.4}]
    lappend cg_contacts $xg
}
set bus(GATE,cg) [list [expr {[lindex $cg_contacts 0] - 0.16}] [expr {[lindex $cg_contacts 1] + 0.16}]]
hbar m2 {*}$bus(GATE,cg) [expr {$y1t + 3.4}] 0.32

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

# Supply rail heights
set vss_y 1.0
set vdd_y 2.6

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

# Draw the amplifier input and cascode rows. The input islands alternate
# MINA and MINB about the MAMPREF island in the middle of the row.
puts "amplifier: input and cascode rows"
set slots {A B A B REF B A B A}
set nslot [llength $slots]
set per [expr {$W(MIN) / $FW(MIN) / ($nslot - 1)}]
set ya $amp_y
set yat [expr {$ya + $FW(MIN)}]
set yb [expr {$yat + 2.5}]
set ybt [expr {$yb + $FW(MINC)}]
set x $amp_x
set k 0
foreach slot $slots {
    set slotx($k) $x
    if {$slot eq "REF"} {
        # Tie both replica gates to their outer drains
        set x [island in $x $ya $FW(MAMPREF) $L(MAMPREF) pfetlvt {PA ~ VDD ~ PA} b]
    } else {
        set items [fingers VDD G1 D1 $per]
        if {$k == 0} { set items [concat VDD ~ $items] }
        if {$k == $nslot - 1} { set items [concat $items ~ VDD] }
        set x [island in $x $ya $FW(MIN) $L(MIN) pfetlvt $items b]
    }
    if {$k < $nslot - 1} {
        tapstrip in VDD [expr {$x + 0.27}] $ya $FW(MIN) nsd
        tapstrip cas VDD [expr {$x + 0.27}] $yb $FW(MINC) nsd
        set x [expr {$x + 0.95}]
    }
    incr k
}
set amp_x2 $x
set k 0
foreach slot $slots {
    if {$slot eq "REF"} {
        # Put the MPLSR fingers over MAMPREF, with their gate pads facing it
        set n [expr {round($W(MPLSR) / $FW(MPLSR))}]
        island cas $slotx($k) $yb $FW(MPLSR) $L(MPLSR) pfetlvt [fingers NLR PA VDD $n] b
    } else {
        set items [fingers D1 PCF GATE $per]
        if {$k == 0} { set items [concat D1 ~ $items] }
        if {$k == $nslot - 1} { set items [concat $items ~ D1] }
        island cas $slotx($k) $yb $FW(MINC) $L(MINC) pfetlvt $items t
    }
    incr k
}
set aring_x1 [expr {$amp_x - 1.5}]
set aring_x2 [expr {$amp_x2 + 1.5}]
set aring_y1 [expr {$ya - 2.3}]
set aring_y2 [expr {$ybt + 2.3}]
ring nsd $aring_x1 $aring_y1 $aring_x2 $aring_y2
rect nwell [expr {$aring_x1 - 0.18}] [expr {$aring_y1 - 0.18}] [expr {$aring_x2 + 0.18}] [expr {$aring_y2 + 0.18}]
set cell_x2 [expr {$aring_x2 + 0.2}]

# Strap the amplifier rows
set bus(G1) [gatebus in G1 [expr {$ya - 0.95}]]
set bus(PA,amp) [gatebus in ~PA [expr {$ya - 1.55}]]
strap in VDD [expr {$yat + 0.6}] 0.5
strap cas VDD [expr {$yat + 0.6}] 0.5
strap in D1 [expr {$yat + 1.3}]
strap cas D1 [expr {$yat + 1.3}]
set bus(GATE,amp) [strap cas GATE [expr {$yat + 1.9}]]
set bus(PCF) [gatebus cas PCF [expr {$ybt + 0.95}]]
set y_nlr_amp [expr {$yb + $FW(MPLSR) + 0.75}]
set bus(NLR,amp) [strap cas NLR $y_nlr_amp]
set x_nlr [lindex [lsearch -all -inline -index 0 $strips(cas) NLR] end 1]

# Join the MPLSR gate pads on local interconnect and feed them PA from the
# first MAMPREF drain strip. At L = 0.5 um a metal1 pad on either gate would
# sit too close to the supply strap between them.
set x_ref [lindex [lsearch -inline -index 0 $strips(in) PA] 1]
set plsr_gates [lsearch -all -inline -index 0 $gates(cas) PA]
set y_plsr_pad [lindex $plsr_gates 0 3]
rect li [expr {$x_ref - 0.085}] [expr {$y_plsr_pad - 0.085}] [lindex $plsr_gates end 2] [expr {$y_plsr_pad + 0.085}]
mcon $x_ref $y_plsr_pad
vbar m1 $x_ref [expr {$ya + $FW(MAMPREF) - 0.1}] $y_plsr_pad 0.23
set y_pa_via [expr {$ya + $FW(MAMPREF) + 1.5}]
via1 $x_ref $y_pa_via
via2 $x_ref $y_pa_via

# Tie the well ring to the supply rail
foreach x [list [expr {$aring_x1 + 1.0}] [expr {$slotx(2) + 2.0}] [expr {$slotx(6) + 2.0}] [expr {$aring_x2 - 1.0}]] {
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

# Run GATE east on metal2 from the common-gate pair into the amplifier
set y_gate [expr {$y1t + 3.4}]
hbar m2 [lindex $bus(GATE,cg) 1] [lindex $bus(GATE,amp) 0] $y_gate 0.32

# Raise G1 and PCF over the first input island. Each riser sits on a
# diffusion strip, clear of the gate vias of the buses it lands on.
set x_g1 [expr {$slotx(0) + 0.145 + 2 * 0.79}]
set x_pcf [expr {$slotx(0) + 0.145 + 4 * 0.79}]
via2 $x_g1 [expr {$ya - 0.95}]
via2 $x_pcf [expr {$ybt + 0.95}]

# Draw the cascode bias resistor, its dummies tied to the neighbouring ends
puts "amplifier: cascode bias"
set ra_x [expr {$slotx(0) + 4.5}]
set ra_y 45.0
resrow ra $ra_x $ra_y $RW(RAMPCAS) 0.83 {D A A D} [dict create A [segbody RAMPCAS] D [segbody RAMPCAS]] {A 0}
foreach d $rterm(ra,D) end {a b} {
    lassign $d xd
    lassign $rterm(ra,A,$end) xa ya_r
    hbar m1 [expr {min($xd, $xa)}] [expr {max($xd, $xa)}] [expr {$ya_r - 0.6}] 0.35
}
set x_iba [expr {$ra_x + 3.4}]
set y_pa_line [expr {$aring_y2 + 0.6}]
set x_pa_res [drop ra A a $y_pa_line]
via1 $x_pa_res $y_pa_line
lassign $rterm(ra,A,b) xr yr
via1 $xr $yr
hbar m2 $xr $x_iba $yr 0.32
via2 $x_iba $yr
set y_iba $yr

# Draw the level-shift sink MLS and its replica MLSR in one guard ring. The
# replica is one finger like those of MLS, past a tap and between dummies.
puts "amplifier: level-shift sink and replica"
set mx [expr {$slotx(0) + 13.5}]
set my 36.7
set items [concat SLS ~ [fingers SLS VS GATE [expr {$W(MLS) / $FW(MLS)}]] ~ SLS]
set mx2 [island mls $mx $my $FW(MLS) $L(MLS) nfetlvt $items b]
set myt [expr {$my + $FW(MLS)}]
tapstrip mlsr VSS [expr {$mx2 + 0.27}] $my $FW(MLS) psd
vbar li [expr {$mx2 + 0.475}] [expr {$my - 2.3}] [expr {$my + 0.1}] 0.17
set mx3 [island mlsr [expr {$mx2 + 0.95}] $my $FW(MLSR) $L(MLSR) nfetlvt {SLR ~ SLR ~ NLR ~ NLR} b]
ring psd [expr {$mx - 1.6}] [expr {$my - 2.5}] [expr {$mx3 + 1.6}] [expr {$myt + 2.1}]
set bus(VS,mls) [gatebus mls VS [expr {$my - 0.9}]]
set bus(SLS) [strap mls SLS [expr {$myt + 0.55}]]
set bus(GATE,mls) [strap mls GATE [expr {$myt + 1.15}]]
strap mlsr SLR [expr {$myt + 0.55}]
set bus(NLR,mlsr) [strap mlsr NLR [expr {$myt + 1.75}]]

# Join the pads of the replica gate and the dummy beside it. The island ties
# the replica gate up its drain strip only 0.06 um from the dummy pad, which
# is under the local interconnect spacing.
lassign [lindex $gates(mlsr) 1] net gx1 gx2 yp
rect li $gx1 [expr {$yp - 0.085}] [lindex $gates(mlsr) 2 2] [expr {$yp + 0.085}]

# Tie the ring to a ground line under the island
set y_vssb [expr {$my - 1.5}]
foreach x [list [expr {$mx + 1.0}] [expr {$mx2 - 1.0}]] {
    mcon $x [expr {$my - 2.5 + 0.205}]
    vbar m1 $x [expr {$my - 2.5 + 0.205}] $y_vssb 0.29
    via1 $x $y_vssb
}

# Lift GATE from the amplifier to the MLS drains
set x_gr [expr {$slotx(2) + 0.54 + 15 * 0.79}]
via2 $x_gr $y_gate
via2 $x_gr [expr {$myt + 1.15}]
vbar m3 $x_gr $y_gate [expr {$myt + 1.15}] 0.3

# Draw RSR over the ring in two rows of segments cut exactly like RS, with RS
# in the middle of the lower row. The lower row is placed so that its last
# segment sits over the MLSR source strip.
puts "amplifier: degeneration resistors"
set half [expr {$RN(RSR) / 4}]
if {4 * $half != $RN(RSR)} { error "RSR needs a multiple of four segments, not $RN(RSR)" }
if {[segbody RSR] != [segbody RS]} { error "RSR segments differ from RS" }
set rsr_pitch [expr {$RW(RS) + 0.48}]
set x_slr [lindex [lsearch -all -inline -index 0 $strips(mlsr) SLR] end 1]
set rsr_x [expr {$x_slr - (2 * $half + 1) * $rsr_pitch - $RW(RS) / 2.0}]
set body [dict create A [segbody RSR] S [segbody RS] D [segbody RS]]
set pos [concat D [lrepeat $half A] S [lrepeat $half A] D]
set y [resrow rsr1 $rsr_x [expr {$myt + 2.9}] $RW(RS) $rsr_pitch $pos $body {A 0 S 0}]
set pos [concat D [lrepeat [expr {2 * $half}] A] D]
resrow rsr2 $rsr_x [expr {$y + 1.0}] $RW(RS) $rsr_pitch $pos $body {A 0}
foreach tag {rsr1 rsr2} {
    foreach d $rterm($tag,D) end {a b} {
        lassign $d xd
        lassign $rterm($tag,A,$end) xa ya_r
        hbar m1 [expr {min($xd, $xa)}] [expr {max($xd, $xa)}] [expr {$ya_r - 0.6}] 0.35
    }
}

# Chain the two rows at their west ends on metal3
lassign $rterm(rsr1,A,a) xr y_lo
lassign $rterm(rsr2,A,a) xr y_hi
foreach y [list $y_lo $y_hi] {
    via1 $xr $y
    via2 $xr $y
}
vbar m3 $xr $y_lo $y_hi 0.3

# Drop RSR onto the MLSR source strip and RS onto an MLS source strip
lassign $rterm(rsr1,A,b) xr yr
if {abs($xr - $x_slr) > 0.01} { error "RSR ends at $xr, off the MLSR source strip at $x_slr" }
vbar m1 $x_slr [expr {$myt - 0.1}] [expr {$myt + 3.0}] 0.23
lassign $rterm(rsr1,S,a) xr yr
set x_sls ""
foreach s [lsearch -all -inline -index 0 $strips(mls) SLS] {
    set xs [lindex $s 1]
    if {$x_sls eq "" || abs($xs - $xr) < abs($x_sls - $xr)} { set x_sls $xs }
}
if {abs($x_sls - $xr) > $RW(RS) / 2.0 - 0.2} { error "no MLS source strip under RS" }
vbar m1 $x_sls [expr {$myt - 0.1}] [expr {$myt + 3.0}] 0.23

# Draw the load resistor beside the ring
set rl_x [expr {$mx3 + 3.0}]
resrow rl $rl_x [expr {$my - 2.7}] $RW(RL) 1.89 {A} [dict create A [segbody RL]] {A 0}
lassign $rterm(rl,A,b) x_rl_gate yr
via1 $x_rl_gate [expr {$myt + 1.15}]
hbar m2 [lindex $bus(GATE,mls) 1] $x_rl_gate [expr {$myt + 1.15}] 0.32
lassign $rterm(rl,A,a) xr yr
via1 $xr $y_vssb

# Draw the servo pair and its tail, common centroid with end dummies
puts "servo: pair, tail and mirror"
set sx [expr {$rl_x + 4.6}]
set ny 38.5
set nyt [expr {$ny + $FW(MSA)}]
tapstrip srv VSS $sx $ny $FW(MSA) psd
set x [island srv [expr {$sx + 0.68}] $ny $FW(MSA) $L(MSA) nfetlvt {DSA ~ DSA IN TAIL VRF G1 VRF TAIL IN DSA ~ DSA} b]
tapstrip srv VSS [expr {$x + 0.27}] $ny $FW(MSA) psd
set x_pairtap [expr {$x + 0.475}]
set x [island srv [expr {$x + 0.95}] $ny $FW(MSTD) $L(MSTD) nfet {NB ~ VSS NB TAIL} b]
tapstrip srv VSS [expr {$x + 0.27}] $ny $FW(MSTD) psd
set bus(IN,srv) [gatebus srv IN [expr {$ny - 0.9}]]
set bus(VRF) [gatebus srv VRF [expr {$ny - 1.5}]]
set x_nbd [lindex [gatebus srv ~NB [expr {$ny - 0.9}]] 0]
set bus(NB,srv) [list $x_nbd [lindex [gatebus srv NB [expr {$ny - 0.9}]] 1]]
strap srv VSS $y_vssb
set bus(DSA,srv) [strap srv DSA [expr {$nyt + 0.55}]]
strap srv TAIL [expr {$nyt + 1.15}]
set bus(G1,srv) [strap srv G1 [expr {$nyt + 1.75}]]

# Draw the servo mirror and the tail's reference device in a supply well. The
# mirror is split at its G1 drain by a well tap, to keep every finger near one.
set py 53.0
set pyt [expr {$py + $FW(MSC)}]
set x [expr {$sx - 0.27}]
foreach items {{DSA ~ DSA DSA VDD DSA G1} {G1 DSA VDD DSA DSA ~ DSA}} {
    tapstrip pm VDD [expr {$x + 0.27}] $py $FW(MSC) nsd
    set x [island pm [expr {$x + 0.95}] $py $FW(MSC) $L(MSC) pfetlvt $items b]
}
tapstrip pm VDD [expr {$x + 0.27}] $py $FW(MSC) nsd
set x [island pm [expr {$x + 0.95}] $py $FW(MSTP) $L(MSTP) pfetlvt {VDD PA NB} b]
tapstrip pm VDD [expr {$x + 0.27}] $py $FW(MSC) nsd
set px2 [expr {$x + 0.68}]
rect nwell [expr {$sx - 0.5}] [expr {$py - 0.5}] [expr {$px2 + 0.5}] [expr {$pyt + 0.5}]
set bus(DSA,g) [gatebus pm DSA [expr {$py - 0.9}]]
set bus(PA,g) [gatebus pm PA [expr {$py - 1.5}]]
set bus(VDD,pm) [strap pm VDD [expr {$pyt + 0.55}]]
set bus(DSA,pm) [strap pm DSA [expr {$pyt + 1.75}]]
set bus(NB,pm) [strap pm NB [expr {$pyt + 2.35}]]
set bus(G1,pm) [strap pm G1 [expr {$pyt + 2.95}]]

# Draw the start-up device MSU between the pair and the mirror. Its drain
# strip rises straight into the first mirror supply strip, and its source
# strip carries the G1 riser.
set x_msu [expr {[lindex [lsearch -all -inline -index 0 $strips(pm) VDD] 1 1] - 0.145}]
set msu_y [expr {$py - 4.4}]
tapstrip msu VSS [expr {$x_msu - 0.68}] $msu_y $FW(MSU) psd
island msu $x_msu $msu_y $FW(MSU) $L(MSU) nfetlvt {VDD GATE G1} b
set x_g1_servo [lindex [lsearch -inline -index 0 $strips(msu) G1] 1]
set bus(GATE,msu) [gatebus msu GATE [expr {$myt + 1.15}]]
hbar m2 $x_rl_gate [lindex $bus(GATE,msu) 1] [expr {$myt + 1.15}] 0.32
vbar m1 [expr {$x_msu + 0.145}] [expr {$msu_y + $FW(MSU) - 0.1}] [expr {$py + 0.1}] 0.23

# Tie the MSU tap to the pair's west tap on metal1
set msu_mid [expr {$msu_y + $FW(MSU) / 2.0}]
set x_pair_west [expr {$sx + 0.205}]
hbar m1 [expr {$x_pair_west - 0.115}] [expr {$x_msu - 0.475}] $msu_mid 0.23
vbar m1 $x_pair_west [expr {$nyt - 0.1}] $msu_mid 0.23

# Land G1 from the pair, MSU and the mirror on its riser. The mirror strap
# is placed above the other straps, where no bus runs beside it.
foreach y [list [expr {$nyt + 1.75}] $msu_mid [expr {$pyt + 2.95}]] {
    via2 $x_g1_servo $y
}
via1 $x_g1_servo $msu_mid
hbar m2 [lindex $bus(G1,srv) 0] $x_g1_servo [expr {$nyt + 1.75}] 0.32
hbar m2 $x_g1_servo [lindex $bus(G1,pm) 1] [expr {$pyt + 2.95}] 0.32

# Carry PA from the MAMPREF drain strip to the MSTP gate, and back to RAMPCAS
# along the top of the amplifier ring, which keeps it away from the G1 bus
vbar m3 $x_ref $y_pa_via [expr {$py - 1.5}] 0.3
via2 $x_ref $y_pa_line
hbar m2 $x_pa_res $x_ref $y_pa_line 0.32
via2 $x_ref [expr {$py - 1.5}]
hbar m2 $x_ref [lindex $bus(PA,g) 0] [expr {$py - 1.5}] 0.32

# Join DSA and NB between the rows on metal3, and run VS and NLR east
set x_dsa [expr {$sx - 2.0}]
foreach y [list [expr {$nyt + 0.55}] [expr {$py - 0.9}] [expr {$pyt + 1.75}]] b [list $bus(DSA,srv) $bus(DSA,g) $bus(DSA,pm)] {
    hbar m2 $x_dsa [lindex $b 0] $y 0.32
    via2 $x_dsa $y
}
vbar m3 $x_dsa [expr {$nyt + 0.55}] [expr {$pyt + 1.75}] 0.3
set x_nb [expr {$sx + 46.5}]
hbar m2 [lindex $bus(NB,srv) 0] $x_nb [expr {$ny - 0.9}] 0.32
hbar m2 $x_nb [lindex $bus(NB,pm) 0] [expr {$pyt + 2.35}] 0.32
via2 $x_nb [expr {$ny - 0.9}]
via2 $x_nb [expr {$pyt + 2.35}]
vbar m3 $x_nb [expr {$ny - 0.9}] [expr {$pyt + 2.35}] 0.3
set x_vs [expr {$sx + 32.0}]
hbar m2 [lindex $bus(VS,mls) 1] $x_vs [expr {$my - 0.9}] 0.32
via2 $x_vs [expr {$my - 0.9}]
hbar m2 [lindex $bus(NLR,mlsr) 1] $x_nlr [expr {$myt + 1.75}] 0.32
via2 $x_nlr [expr {$myt + 1.75}]

# Place the VREF_IN pad on metal3 beside the servo, and lift VRF from the
# west end of its gate bus, clear of the G1 drain strip. Both risers run up
# to the filter tracks later.
set x_vref [expr {$sx - 1.0}]
set pin(VREF_IN) [list m3 $x_vref [expr {$ny - 1.5}]]
set x_vrf [expr {[lindex $bus(VRF) 0] + 0.16}]
via2 $x_vrf [expr {$ny - 1.5}]

# Feed the bias area from supply risers at the east end
set x_vssr [expr {$amp_x2 - 0.7}]
set x_vddr [expr {$amp_x2 + 0.1}]
hbar m2 $x_vssr [expr {$mx + 1.0}] $y_vssb 0.32
hbar m2 [lindex $bus(VDD,pm) 1] $x_vddr [expr {$pyt + 0.55}] 0.32
foreach y [list $vss_y $y_vssb] { via2 $x_vssr $y }
foreach y [list $vdd_y [expr {$pyt + 0.55}]] { via2 $x_vddr $y }

# Place the capacitor arrays in one row above a channel of metal2 tracks. Nets
# that share a track height have spans that never overlap. Each plate keeps a
# ledge, so that its tabs meet the plate well away from the units.
puts "capacitors and filter resistors"
array set track {VSS 68.2 VDD 68.8 IB_FOL 69.4 VREF_IN 69.4 NG 70.0 NGF 70.0 IB_AMP 70.0 VRF 70.0
    PGF 70.6 IN 70.6 VS 70.6 PCF 71.2 NLR 71.2}
set y_plate 72.2
set y_cap [expr {$y_plate + 1.5}]
set y_lead [expr {$y_plate - 0.75}]
set x 1.7
foreach {name cols rows slots} {
    CFP 1 3 {{0 0} {0 1} {0 2}}
    CFN 1 3 {{0 0} {0 1} {0 2}}
    CCASF 1 3 {{0 0} {0 1} {0 2}}
    CCPL 4 4 {{0 0} {1 0} {2 0} {3 0} {0 1} {1 1} {2 1} {3 1} {0 2} {1 2} {2 2} {3 2} {0 3} {1 3} {2 3} {3 3}}
    CS 2 3 {{0 0} {1 0} {0 1} {1 1} {0 2}}
    CVREF 1 3 {{0 0} {0 1} {0 2}}
} {
    if {[llength $slots] != $CN($name)} { error "$name has [llength $slots] units, $CN($name) wanted" }
    set cx($name) $x
    set x [expr {[mimarray $x $y_cap $cols $rows [dict create $name $slots]] + 2.2}]
}

# Draw the long filter resistors under the arrays. Each dummy end is tied to
# the neighbouring terminal, which keeps it shorted and free of current.
proc longres {tag name x y} {
    global RN RW rterm
    set pos [concat D [lrepeat $RN($name) A] D]
    set b [segbody $name]
    resrow $tag $x $y $RW($name) 0.83 $pos [dict create A $b D $b] {A 0}
    foreach d $rterm($tag,D) end {a b} {
        lassign $d xd
        lassign $rterm($tag,A,$end) xa ya
        hbar m1 [expr {min($xd, $xa)}] [expr {max($xd, $xa)}] [expr {$ya - 0.6}] 0.35
    }
}
set y_res [expr {$y_cap + 0.5}]
longres rfp RFP [expr {$cx(CFP) + 2.3}] $y_res
longres rfn RFN [expr {$cx(CFN) + 2.7}] $y_res
longres rcasf RCASF [expr {$cx(CCASF) + 1.6}] $y_res
longres rvref RVREF [expr {$cx(CVREF) + 2.7}] $y_res
longres rf RF [expr {$cx(CS) + 2.7}] $y_res

# Land a resistor terminal on its track
proc onto {tag end net} {
    global track
    set x [drop $tag A $end $track($net)]
    via1 $x $track($net)
    return $x
}

# Connect IB_FOL, PGF and the source gate filter
set x [onto rfp a IB_FOL]
hbar m2 $x $x_ibf $track(IB_FOL) 0.32
vbar m3 $x_ibf [expr {$y4t + 1.5}] $track(IB_FOL) 0.3
via2 $x_ibf $track(IB_FOL)
set x [onto rfp b PGF]
set x_lead [expr {$cx(CFP) + $mim_unit - 1.4}]
hbar m2 $x $x_pgf $track(PGF) 0.32
vbar m3 $x_pgf [expr {$y4t + 0.9}] $track(PGF) 0.3
via2 $x_pgf $track(PGF)
mimlead CFP 0 0 $x_lead $track(PGF)

# Connect NG, NGF and the sink gate filter
set x_ch_ng 2.5
hbar m2 $x_ch_ng [lindex $bus(NGd,cg) 0] $y_ng 0.32
via2 $x_ch_ng $y_ng
hbar m2 $x_ch_ng $slotx(hi,CPY) $y_land 0.38
via2 $x_ch_ng $y_land
vbar m3 $x_ch_ng $y_ng $track(NG) 0.3
via2 $x_ch_ng $track(NG)
set x [onto rfn a NG]
hbar m2 $x_ch_ng $x $track(NG) 0.32
set x_ngf [expr {$ring_x2 - 1.2}]
hbar m2 [lindex $bus(NGF,sink) 1] $x_ngf [expr {$y1 - 0.9}] 0.32
via2 $x_ngf [expr {$y1 - 0.9}]
vbar m3 $x_ngf [expr {$y1 - 0.9}] $track(NGF) 0.3
via2 $x_ngf $track(NGF)
set x [onto rfn b NGF]
hbar m2 $x $x_ngf $track(NGF) 0.32
mimlead CFN 0 0 [expr {$cx(CFN) + $mim_unit - 1.0}] $track(NGF)

# Connect IN to the coupling capacitor's bottom plate, and from there down to the servo input
set x_in [expr {$ring_x1 + 1.2}]
hbar m2 $x_in [lindex $bus(IN,sink) 0] [expr {$y1t + 2.35}] 0.32
via2 $x_in [expr {$y1t + 2.35}]
vbar m3 $x_in [expr {$y1t + 2.35}] $track(IN) 0.3
via2 $x_in $track(IN)
set x_tab [expr {$cx(CCPL) + 1.5}]
hbar m2 $x_in $x_tab $track(IN) 0.32
mimtab $x_tab $y_plate $track(IN)
set pin(IN) [list m3 $x_in [expr {$y2t + 1.0}]]
set x_ins [expr {([lindex $bus(IN,srv) 0] + [lindex $bus(IN,srv) 1]) / 2.0 + 2.0}]
vbar m3 $x_ins [expr {$ny - 0.9}] [expr {$y_plate + 0.3}] 0.4
via2 $x_ins [expr {$ny - 0.9}]

# Connect the coupling capacitor's top plate to G1, from the amplifier at
# its west corner and from the servo at its east corner
vbar m3 $x_g1 [expr {$ya - 0.95}] $y_lead 0.3
mimlead CCPL 0 0 $x_g1 $y_lead m3
vbar m3 $x_g1_servo [expr {$nyt + 1.75}] $y_lead 0.3
mimlead CCPL 3 0 $x_g1_servo $y_lead m3

# Connect PCF, IB_AMP and the cascode gate filter
set x [onto rcasf a PCF]
hbar m2 $x $x_pcf $track(PCF) 0.32
vbar m3 $x_pcf [expr {$ybt + 0.95}] $track(PCF) 0.3
via2 $x_pcf $track(PCF)
mimlead CCASF 0 0 [expr {$x + 2.0}] $track(PCF)
set x [onto rcasf b IB_AMP]
hbar m2 $x $x_iba $track(IB_AMP) 0.32
vbar m3 $x_iba $y_iba $track(IB_AMP) 0.3
via2 $x_iba $track(IB_AMP)
set pin(IB_AMP) [list m3 $x_iba [expr {$y_iba + 10.0}]]

# Connect the servo pole capacitor and the replica filter to VS
vbar m3 $x_vs [expr {$my - 0.9}] $y_lead 0.3
mimlead CS 0 0 $x_vs $y_lead m3
set x [onto rf b VS]
hbar m2 $x_vs $x $track(VS) 0.32
via2 $x_vs $track(VS)

# Connect NLR from MPLSR and MLSR to the replica filter
via2 $x_nlr $y_nlr_amp
vbar m3 $x_nlr $y_nlr_amp $track(NLR) 0.3
via2 $x_nlr $track(NLR)
set x [onto rf a NLR]
hbar m2 $x_nlr $x $track(NLR) 0.32

# Run the ground ends of RS and RSR up to the ground track
foreach {tag name} {rsr1 S rsr2 A} {
    lassign $rterm($tag,$name,b) xr yr
    via1 $xr $yr
    via2 $xr $yr
    vbar m3 $xr $yr $track(VSS) 0.3
    via2 $xr $track(VSS)
}

# Connect VREF_IN, VRF and the servo reference filter
vbar m3 $x_vref [expr {$ny - 2.1}] $track(VREF_IN) 0.3
via2 $x_vref $track(VREF_IN)
set x [onto rvref a VREF_IN]
hbar m2 $x_vref $x $track(VREF_IN) 0.32
vbar m3 $x_vrf [expr {$ny - 1.5}] $track(VRF) 0.3
via2 $x_vrf $track(VRF)
onto rvref b VRF
set x_lead [expr {$cx(CVREF) + $mim_unit - 1.0}]
hbar m2 $x_vrf $x_lead $track(VRF) 0.32
mimlead CVREF 0 0 $x_lead $track(VRF)

# Tie the bottom plates to the supplies. The ground riser runs on into the
# CS plate, which is its only tie.
set x_vddl [expr {$cx(CFP) + 10.3}]
set x_vssl [expr {$cx(CFN) + 10.7}]
set x_vddc [expr {$cx(CCASF) + $mim_unit - 1.6}]
set x_vssv [expr {$cx(CVREF) + 10.7}]
mimtab $x_vddl $y_plate $track(VDD)
mimtab $x_vddc $y_plate $track(VDD)
mimtab $x_vssl $y_plate $track(VSS)
mimtab $x_vssv $y_plate $track(VSS)
hbar m2 $x_vddl $x_vddr $track(VDD) 0.32
hbar m2 $x_vssl $x_vssv $track(VSS) 0.32
vbar m3 $x_vssr $vss_y [expr {$y_plate + 0.3}] 0.3
vbar m3 $x_vddr $vdd_y $track(VDD) 0.3
via2 $x_vssr $track(VSS)
via2 $x_vddr $track(VDD)

# Lay the supply rails
hbar m2 0.0 $cell_x2 $vss_y 1.0
hbar m2 0.0 $cell_x2 $vdd_y 1.0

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
