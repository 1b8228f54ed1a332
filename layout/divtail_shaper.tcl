# divtail shaper layout

# Transistors: finger width, length, fingers (um)
array set mos {
    MPB   {8 4 5}
    MPN   {8 4 1}
    MPR   {8 4 6}
    MNB   {2 4 1}
    MNT4  {4 4 2}
    MNSW  {4 0.5 1}
    MNZ   {4 8 1}
    MN4A  {4 1 2}
    MN4B  {4 1 2}
    MP4A  {2 1 2}
    MP4B  {2 1 2}
    MPOFF {1 0.5 1}
    MPTIE {2 0.5 1}
}

# Poly resistors (res_high_po_0p35): length, snake fingers
array set res {
    RPB   {59.8 2}
    RPN   {298.8 10}
    RPR   {49.8 2}
    RTRIM {16 2}
    R4A   {40 2}
    R4B   {40 2}
    R4C   {149.4 6}
    R4D   {149.4 6}
    R3    {315.7 10}
    RTC   {796.8 27}
}

# MIM capacitors: unit side and unit count
set cap_unit 3.39
array set cap {
    C3  26
    C4  1
}
set cvr_side 31

# Rules
set res_pitch 0.83
set res_width 0.35
set res_head 2.16
set col 0.29
set island_gap 0.5

# Load the drawing primitives
source [file join [file dirname [file normalize [info script]]] primitives.tcl]

# Drop a metal1 line onto a metal2 track
proc drop {x y1 y2} {
    vwire metal1 $x $y1 $y2 0.23
    via1 $x $y2
}

# Stack vias from metal1 to metal4; metal3 is grown to its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Draw a row of fingers sharing one diffusion
# nodes: one name for each diffusion column, gates: one net for each finger,
# heads: t or b for the side of each gate contact
proc fingers {tag x y w l kind nodes gates heads} {
    global row
    switch $kind {
        n    {set diff ndiff; set gate nfet;    set cont ndiffc; set hp 0.19}
        nlvt {set diff ndiff; set gate nfetlvt; set cont ndiffc; set hp 0.19}
        p    {set diff pdiff; set gate pfet;    set cont pdiffc; set hp 0.235}
        plvt {set diff pdiff; set gate pfetlvt; set cont pdiffc; set hp 0.235}
    }
    set pitch [expr {$l + $::col}]
    set n [llength $gates]
    set width [expr {$n * $pitch + $::col}]
    rect $diff $x $y [expr {$x + $width}] [expr {$y + $w}]
    set row($tag,x0) $x
    set row($tag,x1) [expr {$x + $width}]
    set row($tag,y0) $y
    set row($tag,y1) [expr {$y + $w}]
    set row($tag,ht) [expr {$y + $w + $hp + 0.085}]
    set row($tag,hb) [expr {$y - $hp - 0.085}]
    set row($tag,top) [expr {$y + $w + $hp + 0.25}]
    set row($tag,bot) [expr {$y - $hp - 0.25}]

    # Diffusion columns
    for {set k 0} {$k <= $n} {incr k} {
        set cx [expr {$x + $k * $pitch + $::col / 2.0}]
        set row($tag,c$k) $cx
        set row($tag,n$k) [lindex $nodes $k]
        rect $cont [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
        rect locali [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $w + 0.02}]
        rect viali [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
        rect metal1 [expr {$cx - 0.115}] [expr {$y}] [expr {$cx + 0.115}] [expr {$y + $w}]
    }

    # Gates with their poly contacts
    for {set k 0} {$k < $n} {incr k} {
        set gx [expr {$x + $::col + $k * $pitch}]
        set row($tag,g$k) [expr {$gx + $l / 2.0}]
        rect $gate $gx $y [expr {$gx + $l}] [expr {$y + $w}]
        if {[lindex $heads $k] eq "t"} {
            set py [expr {$y + $w + $hp}]
            rect poly $gx [expr {$y + $w}] [expr {$gx + $l}] [expr {$py + 0.25}]
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] $y
        } else {
            set py [expr {$y - $hp - 0.17}]
            rect poly $gx [expr {$py - 0.08}] [expr {$gx + $l}] $y
            rect poly $gx [expr {$y + $w}] [expr {$gx + $l}] [expr {$y + $w + 0.13}]
        }
        rect polycont [expr {$gx + 0.08}] $py [expr {$gx + $l - 0.08}] [expr {$py + 0.17}]
        rect locali $gx $py [expr {$gx + $l}] [expr {$py + 0.17}]
    }
    return [expr {$x + $width}]
}

# Join gate heads of one row with local interconnect
proc gate_strap {tag side k1 k2} {
    global row
    set y [expr {$side eq "t" ? $row($tag,ht) : $row($tag,hb)}]
    hwire locali $y $row($tag,g$k1) $row($tag,g$k2) 0.17
}

# Draw a substrate or well tap ring around a box of centre lines
proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psubdiff; set cont psubdiffcont
    } else {
        set diff nsubdiff; set cont nsubdiffcont
    }
    foreach {ax ay bx by horizontal} [list \
            $x1 $y1 $x2 $y1 1  $x1 $y2 $x2 $y2 1 \
            $x1 $y1 $x1 $y2 0  $x2 $y1 $x2 $y2 0] {
        if {$horizontal} {
            rect locali [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect $diff [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect $cont [expr {$ax + 0.3}] [expr {$ay - 0.085}] [expr {$bx - 0.3}] [expr {$by + 0.085}]
        } else {
            rect locali [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect $diff [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect $cont [expr {$ax - 0.085}] [expr {$ay + 0.3}] [expr {$bx + 0.085}] [expr {$by - 0.3}]
        }
    }
}

# Draw a straight tap strip
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff psubdiff; set cont psubdiffcont
    } else {
        set diff nsubdiff; set cont nsubdiffcont
    }
    rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect $cont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.145}] [expr {$x2 + 0.06}] [expr {$y + 0.145}]
}

# Snake finger length that gives the drawn length
proc snake_length {name} {
    lassign $::res($name) length fingers
    return [expr {round(($length + 4.16 - 0.13 * ($fingers - 1)) / $fingers * 100) / 100.0}]
}

# Place a snake resistor at x; flipped ones hang from y with both heads on top
proc snake {name x y flip} {
    global res snake_at
    lassign $res($name) length fingers
    set l [snake_length $name]
    set yl [expr {$flip ? $y - $l : $y}]
    box ${x}um ${yl}um ${x}um ${yl}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
        w $::res_width l $l nx $fingers snake 1 guard 0
    if {$flip} {
        select cell $name
        upsidedown
        select clear
    }
    set snake_at($name,l) $l
    set snake_at($name,x0) [expr {$x + $::res_width / 2.0}]
    set snake_at($name,x1) [expr {$x + ($fingers - 1) * $::res_pitch + $::res_width / 2.0}]
    if {$flip} {
        set snake_at($name,y0) [expr {$y - 0.6}]
        set snake_at($name,y1) [expr {$y - 0.6}]
    } else {
        set snake_at($name,y0) [expr {$y + 0.6}]
        set snake_at($name,y1) [expr {$fingers % 2 ? $y + $l - 0.6 : $y + 0.6}]
    }
    return [expr {$x + $fingers * $::res_pitch}]
}

# Paint a dummy resistor finger shorted by a metal1 strap
proc dummy_finger {x y height} {
    set cx [expr {$x + $::res_width / 2.0}]
    set x1 [expr {$x + $::res_width}]
    set y1 [expr {$y + $height}]
    rect xpolycontact $x $y $x1 [expr {$y + $::res_head}]
    rect ppolyres $x [expr {$y + $::res_head}] $x1 [expr {$y1 - $::res_head}]
    rect xpolycontact $x [expr {$y1 - $::res_head}] $x1 $y1
    mcon $cx [expr {$y + 0.6}]
    mcon $cx [expr {$y1 - 0.6}]
    vwire metal1 $cx [expr {$y + 0.6}] [expr {$y1 - 0.6}] 0.29
    return $cx
}

# Contact a resistor end and return its point
proc head {name end} {
    global snake_at
    set x $snake_at($name,x$end)
    set y $snake_at($name,y$end)
    mcon $x $y
    return [list $x $y]
}

# Start the cell
load divtail_shaper -force
box 0 0 0 0
snap internal

# Floorplan
set y_field 15.0
set x_field 1.0
set channel 3.0
set field_height 0.0
foreach name [array names res] {
    set l [snake_length $name]
    if {$l > $field_height} {set field_height $l}
}
set y_field_top [expr {$y_field + $field_height}]

# Resistor field, left group
puts "divtail_shaper: resistor field"
set x $x_field
set dummy(left) [dummy_finger $x $y_field $field_height]
set x [expr {$x + $res_pitch}]
foreach name {RPB RPN RPR} {
    set x [snake $name $x $y_field_top 1]
}
foreach name {RTRIM R4A R4B R4C R4D} {
    set x [snake $name $x $y_field 0]
}
set dummy(channel_left) [dummy_finger $x $y_field [snake_length R4D]]
set x [expr {$x + $res_pitch}]

# Channel for the bias lines
set x_channel [expr {$x - $res_pitch + $res_width}]
set x [expr {$x_channel + $channel}]
set track(NBIAS) [expr {$x_channel + 0.75}]
set track(VR) [expr {$x_channel + 1.5}]
set track(VDD) [expr {$x_channel + 2.25}]

# Resistor field, right group
set dummy(channel_right) [dummy_finger $x $y_field [snake_length R3]]
set x [expr {$x + $res_pitch}]
foreach name {R3 RTC} {
    set x [snake $name $x $y_field 0]
}
set dummy(right) [dummy_finger $x $y_field [snake_length RTC]]
set x_field_end [expr {$x + $res_width}]

# gm4 pair in its guard ring, under the first end of R3
puts "divtail_shaper: gm4 pair"
lassign $mos(MN4A) w4 l4 nf4
set pitch4 [expr {$l4 + $col}]
set dummy_width [expr {$pitch4 + $col}]
set x_pair [expr {$snake_at(R3,x0) - 2 * $dummy_width - 2 * $island_gap - $col - $l4 / 2.0}]
set y_pair 8.3
set x $x_pair
set x [fingers pd1 $x $y_pair $w4 $l4 nlvt {VSS VSS} {VSS} {t}]
set x [fingers pa1 [expr {$x + $island_gap}] $y_pair $w4 $l4 nlvt {S4A D4A} {VR} {b}]
set x [fingers pb [expr {$x + $island_gap}] $y_pair $w4 $l4 nlvt {S4B X S4B} {N4 N4} {t t}]
set x [fingers pa2 [expr {$x + $island_gap}] $y_pair $w4 $l4 nlvt {D4A S4A} {VR} {b}]
set x [fingers pd2 [expr {$x + $island_gap}] $y_pair $w4 $l4 nlvt {VSS VSS} {VSS} {t}]
set ring(x0) [expr {$x_pair - 1.0}]
set ring(x1) [expr {$x + 1.0}]
set ring(y0) [expr {$y_pair - 2.4}]
set ring(y1) [expr {$y_pair + $w4 + 0.9}]
tap_ring p $ring(x0) $ring(y0) $ring(x1) $ring(y1)

# Tie the pair dummies to the ring
foreach tag {pd1 pd2} {
    rect locali [expr {$row($tag,c0) - 0.085}] $row($tag,y1) \
        [expr {$row($tag,c1) + 0.085}] [expr {$row($tag,ht) + 0.085}]
}
hwire locali $row(pd1,ht) $ring(x0) $row(pd1,c1) 0.17
hwire locali $row(pd2,ht) $row(pd2,c0) $ring(x1) 0.17

# Join the pair gates
gate_strap pb t 0 1
set x_vr_left [expr {$row(pd1,x0) - 0.45}]
set x_vr_right [expr {$row(pd2,x1) + 0.45}]
hwire locali $row(pa1,hb) $x_vr_left $x_vr_right 0.17

# gm4 mirror in its well, under the pair
puts "divtail_shaper: gm4 mirror"
lassign $mos(MP4A) wp4 lp4 nfp4
set y_mirror 2.6
set x $x_pair
set x [fingers md1 $x $y_mirror $wp4 $lp4 plvt {VDD VDD} {VDD} {b}]
set x [fingers ma1 [expr {$x + $island_gap}] $y_mirror $wp4 $lp4 plvt {P4A D4A} {D4A} {t}]
set x [fingers mb [expr {$x + $island_gap}] $y_mirror $wp4 $lp4 plvt {P4B X P4B} {D4A D4A} {t t}]
set x [fingers ma2 [expr {$x + $island_gap}] $y_mirror $wp4 $lp4 plvt {D4A P4A} {D4A} {t}]
set x [fingers md2 [expr {$x + $island_gap}] $y_mirror $wp4 $lp4 plvt {VDD VDD} {VDD} {b}]
hwire locali $row(ma1,ht) $row(ma1,g0) $row(ma2,g0) 0.17

# VTCD gate on the well side
lassign $mos(MPOFF) wi li nfi
set x_logic [expr {$x + 1.2}]
set x [fingers mpi $x_logic $y_mirror $wi $li p {D4A VDD} {VTCD} {t}]
set y_ntap 0.6
tap_strip n [expr {$x_pair + 0.2}] [expr {$x - 0.2}] $y_ntap
rect nwell [expr {$x_pair - 0.6}] [expr {$y_ntap - 0.4}] [expr {$x + 0.3}] [expr {$row(ma1,top) + 0.35}]

# Tie the mirror dummies to the well tap
foreach tag {md1 md2} {
    rect locali [expr {$row($tag,c0) - 0.085}] $y_ntap \
        [expr {$row($tag,c1) + 0.085}] $row($tag,y0)
}

# X-to-VR switch beside the pair, in an arm of the mirror's well
puts "divtail_shaper: VTCD switch"
lassign $mos(MPTIE) wo lo nfo
set y_switch 8.5
set x [fingers mtie [expr {$ring(x1) + 0.85}] $y_switch $wo $lo plvt {VR X} {VTCD} {b}]
rect nwell [expr {$ring(x1) + 0.46}] [expr {$row(ma1,top)}] [expr {$row(mtie,x1) + 0.4}] [expr {$row(mtie,top) + 0.4}]
set x_gate_run [expr {$row(mtie,x1) + 0.5}]
set x_link [expr {$row(mtie,x1) + 1.935}]

# NMOS bias row
puts "divtail_shaper: NMOS bias"
set y_nbias 2.0
set x 1.5
lassign $mos(MNZ) w l nf
set x [fingers mnz $x $y_nbias $w $l n {VSS VB} {VB} {t}]
lassign $mos(MNT4) w l nf
set x [fingers mnt4 [expr {$x + 0.6}] $y_nbias $w $l n {VSS T4S VSS} {NBIAS NBIAS} {t t}]
gate_strap mnt4 t 0 1
lassign $mos(MNSW) w l nf
set x [fingers mnsw [expr {$x + 0.6}] $y_nbias $w $l n {T4S T4} {VTCD} {b}]
lassign $mos(MNB) w l nf
fingers mnb 1.5 7.0 $w $l n {VSS NBIAS} {NBIAS} {t}

# Substrate taps
set x_ptap_left_end [expr {$row(mnsw,x1) + 0.3}]
tap_strip p 1.0 $x_ptap_left_end 0.6
set x_ptap_right [expr {$x_gate_run + 0.64}]
tap_strip p $x_ptap_right [expr {$x_field_end - 0.2}] 0.6

# PMOS bias row
puts "divtail_shaper: PMOS bias"
set y_pbias [expr {$y_field_top + 4.0}]
lassign $mos(MPB) w l nf
set nodes {}
for {set k 0} {$k <= $nf} {incr k} {lappend nodes [expr {$k % 2 ? "IB_SH" : "PB"}]}
set mpb_width [expr {$nf * ($l + $col) + $col}]
fingers mpb [expr {$x_channel - 0.5 - $mpb_width}] $y_pbias $w $l plvt $nodes \
    [lrepeat $nf IB_SH] [lrepeat $nf b]
lassign $mos(MPN) w l nf
set x [fingers mpn [expr {$x_channel + $channel + 0.5}] $y_pbias $w $l plvt {PN NBIAS} {IB_SH} {b}]
lassign $mos(MPR) w l nf
set nodes {}
for {set k 0} {$k <= $nf} {incr k} {lappend nodes [expr {$k % 2 ? "VR" : "PR"}]}
set x [fingers mpr [expr {$x + 0.6}] $y_pbias $w $l plvt $nodes [lrepeat $nf IB_SH] [lrepeat $nf b]]
hwire locali $row(mpb,hb) $row(mpb,g0) $row(mpr,g[expr {$nf - 1}]) 0.17
set x_right [expr {max($x_field_end, $row(mpr,x1))}]
set y_top_tap [expr {$row(mpb,y1) + 1.3}]
tap_strip n 1.0 [expr {$x_right - 0.2}] $y_top_tap
rect nwell 0.5 [expr {$row(mpb,y0) - 0.6}] [expr {$x_right + 0.3}] [expr {$y_top_tap + 0.5}]

# Capacitors
puts "divtail_shaper: capacitors"
set cap_gap 1.2
set cap_pitch [expr {$cap_unit + $cap_gap}]
set cap_cols 7
set cap_rows 4
set x_cap [expr {$dummy(channel_right) - $res_width / 2.0 - 0.85}]
set y_cap [expr {$y_field + 2.6}]
set cvr_x1 [expr {$x_cap - $cap_gap}]
set cvr_x0 [expr {$cvr_x1 - $cvr_side}]
set cvr_y0 [expr {$y_field - 0.4}]
set cvr_y1 [expr {$cvr_y0 + $cvr_side}]

# Draw one MIM plate with its top contact, full or a centred square of the given side
proc mim {x0 y0 x1 y1 {contact 0}} {
    rect mimcap $x0 $y0 $x1 $y1
    set inset [expr {$contact > 0 ? ($x1 - $x0 - $contact) / 2.0 : 0.2}]
    rect mimcapcontact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect metal4 [expr {$x0 + $inset - 0.005}] [expr {$y0 + $inset - 0.005}] \
        [expr {$x1 - $inset + 0.005}] [expr {$y1 - $inset + 0.005}]
}

# Filter capacitor on VR
rect metal3 [expr {$cvr_x0 - 0.2}] [expr {$cvr_y0 - 0.2}] [expr {$cvr_x1 + 0.2}] [expr {$cvr_y1 + 0.2}]
mim $cvr_x0 $cvr_y0 $cvr_x1 $cvr_y1

# Unit array for C3 and C4: C4 sits inside the array and a dummy mirrors it about the centre.
# The top contacts are small squares, because Magic counts all metal4 over a
# plate as wiring capacitance to the bottom plate.
set c4_at {1 1}
set cap_contact 0.6
set dummy_at [list [expr {$cap_rows - 2}] [expr {$cap_cols - 2}]]
rect metal3 [expr {$x_cap - 0.2}] [expr {$y_cap - 0.2}] \
    [expr {$x_cap + $cap_cols * $cap_pitch - $cap_gap + 0.2}] \
    [expr {$y_cap + $cap_rows * $cap_pitch - $cap_gap + 0.2}]
for {set r 0} {$r < $cap_rows} {incr r} {
    for {set c 0} {$c < $cap_cols} {incr c} {
        set ux [expr {$x_cap + $c * $cap_pitch}]
        set uy [expr {$y_cap + $r * $cap_pitch}]
        mim $ux $uy [expr {$ux + $cap_unit}] [expr {$uy + $cap_unit}] $cap_contact
        set unit($r,$c) [expr {[list $r $c] eq $c4_at ? "C4" : ([list $r $c] eq $dummy_at ? "dummy" : "C3")}]
    }
}

# Check the unit counts against the table
foreach name {C3 C4} {
    set count [llength [lsearch -all [array get unit] $name]]
    if {$count != $cap($name)} {
        error "$name has $count units in the array, $cap($name) in the table"
    }
}

# Join the C3 top plates on metal4 as a tree: along the rows, and up the outer columns
lassign $c4_at c4_row c4_col
set half [expr {$cap_contact / 2.0}]
for {set r 0} {$r < $cap_rows} {incr r} {
    for {set c 0} {$c < $cap_cols} {incr c} {
        if {$unit($r,$c) ne "C3"} continue
        set cx [expr {$x_cap + $c * $cap_pitch + $cap_unit / 2.0}]
        set cy [expr {$y_cap + $r * $cap_pitch + $cap_unit / 2.0}]
        set lane [expr {$r < $c4_row && $c == $c4_col - 1}]
        if {$c + 1 < $cap_cols && $unit($r,[expr {$c + 1}]) eq "C3" && !$lane} {
            hwire metal4 $cy [expr {$cx + $half}] [expr {$cx + $cap_pitch - $half}] 0.3
        }
        set outer [expr {$c == 0 || $c == $cap_cols - 1}]
        if {$outer && $r + 1 < $cap_rows && $unit([expr {$r + 1}],$c) eq "C3"} {
            vwire metal4 $cx [expr {$cy + $half}] [expr {$cy + $cap_pitch - $half}] 0.3
        }
    }
}

# Join the two bottom plates, since a plate must keep 1.34 um from unrelated metal3
rect metal3 [expr {$cvr_x1 + 0.2}] [expr {$cvr_y0 - 0.2}] [expr {$x_cap - 0.2}] [expr {$cvr_y1 + 0.2}]

# Tie the dummy unit to the bottom plate
lassign $dummy_at r c
set ux [expr {$x_cap + $c * $cap_pitch}]
set uy [expr {$y_cap + $r * $cap_pitch}]
set x_tie [expr {$ux + $cap_unit + $cap_gap / 2.0}]
set y_tie [expr {$uy + $cap_unit / 2.0}]
hwire metal4 $y_tie [expr {$ux + $cap_unit / 2.0}] $x_tie 0.3
via3 $x_tie $y_tie

# Wiring below the field
puts "divtail_shaper: wiring"
set y_bottom(VDD) 14.4
set y_bottom(VR) 13.85
set y_bottom(NBIAS) 13.3
set y_bottom(P4A) 12.75
set y_bottom(P4B) 12.2
set y_bottom(S4A) 11.65
set y_bottom(S4B) 11.1
set y_bottom(T4) 10.55
set y_bottom(VB) 10.0
set x_up(S4A) 24.1
set x_up(S4B) 24.65
set x_up(VR) 25.2
set x_up(P4A) 25.75
set x_up(P4B) 26.3
set x_up(VDD) 26.85
set y_strap(VR) [expr {$y_pair - 0.85}]
set y_strap(S4B) [expr {$y_pair - 1.35}]
set y_strap(S4A) [expr {$y_pair - 1.85}]
set y_strap(P4B) 1.35
set y_strap(P4A) 1.85

# Resistor ends on the bottom tracks
foreach {name end net} {
    RTRIM 0 VR   RTRIM 1 VB
    R4A 0 T4     R4A 1 S4A
    R4B 0 S4B    R4B 1 T4
    R4C 0 VDD    R4C 1 P4A
    R4D 0 P4B    R4D 1 VDD
} {
    lassign [head $name $end] x y
    drop $x $y $y_bottom($net)
    lappend reach($net) $x
}

# Channel lines
foreach net {NBIAS VR VDD} {
    lappend reach($net) $track($net)
}

# Pair sources to their straps
foreach {tag k net} {pa1 0 S4A  pa2 1 S4A  pb 0 S4B  pb 2 S4B} {
    drop $row($tag,c$k) $row($tag,y0) $y_strap($net)
    lappend strap($net) $row($tag,c$k)
}

# Pair gates VR: left and right exits of the strap
mcon $x_vr_left $row(pa1,hb)
drop $x_vr_left $row(pa1,hb) $y_strap(VR)
lappend strap(VR) $x_vr_left
mcon $x_vr_right $row(pa1,hb)
hwire metal1 $row(pa1,hb) $x_vr_right $row(mtie,c0) 0.29
vwire metal1 $row(mtie,c0) $row(pa1,hb) $row(mtie,y0) 0.23

# Mirror sources to their straps
foreach {tag k net} {ma1 0 P4A  ma2 1 P4A  mb 0 P4B  mb 2 P4B} {
    drop $row($tag,c$k) $row($tag,y0) $y_strap($net)
    lappend strap($net) $row($tag,c$k)
}

# Straps out to the rising lines, then up to the tracks
foreach net {S4A S4B VR P4A P4B} {
    lappend strap($net) $x_up($net)
    hwire metal2 $y_strap($net) [tcl::mathfunc::min {*}$strap($net)] [tcl::mathfunc::max {*}$strap($net)] 0.26
    via1 $x_up($net) $y_strap($net)
    drop $x_up($net) $y_strap($net) $y_bottom($net)
    lappend reach($net) $x_up($net)
}

# Well tap of the mirror to VDD
hwire metal1 $y_ntap $x_up(VDD) [expr {$x_pair + 0.3}] 0.29
drop $x_up(VDD) $y_ntap $y_bottom(VDD)
lappend reach(VDD) $x_up(VDD)

# NMOS bias taps onto the tracks
lassign [list $row(mnb,c1) $row(mnb,y1)] x y
drop $x $y $y_bottom(NBIAS)
lappend reach(NBIAS) $x
set x_nbias_gate [expr {$row(mnt4,g0) - 1.0}]
mcon $x_nbias_gate $row(mnt4,ht)
drop $x_nbias_gate $row(mnt4,ht) $y_bottom(NBIAS)
lappend reach(NBIAS) $x_nbias_gate
drop $row(mnz,c1) $row(mnz,y1) $y_bottom(VB)
lappend reach(VB) $row(mnz,c1)
drop $row(mnsw,c1) $row(mnsw,y1) $y_bottom(T4)
lappend reach(T4) $row(mnsw,c1)

# Bottom tracks
foreach net {VDD VR NBIAS P4A P4B S4A S4B T4 VB} {
    hwire metal2 $y_bottom($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] 0.26
}

# Diodes of the NMOS bias
rect locali [expr {$row(mnz,g0) + [lindex $mos(MNZ) 1] / 2.0}] [expr {$row(mnz,ht) - 0.085}] \
    [expr {$row(mnz,c1) + 0.085}] [expr {$row(mnz,ht) + 0.085}]
rect locali [expr {$row(mnz,c1) - 0.085}] $row(mnz,y1) [expr {$row(mnz,c1) + 0.085}] [expr {$row(mnz,ht) + 0.085}]
rect locali [expr {$row(mnb,g0) + [lindex $mos(MNB) 1] / 2.0}] [expr {$row(mnb,ht) - 0.085}] \
    [expr {$row(mnb,c1) + 0.085}] [expr {$row(mnb,ht) + 0.085}]
rect locali [expr {$row(mnb,c1) - 0.085}] $row(mnb,y1) [expr {$row(mnb,c1) + 0.085}] [expr {$row(mnb,ht) + 0.085}]

# T4S between the tail and the switch
via1 $row(mnt4,c1) 4.0
via1 $row(mnsw,c0) 4.0
hwire metal2 4.0 $row(mnt4,c1) $row(mnsw,c0) 0.26

# NMOS bias sources to the substrate rail
foreach {tag k} {mnz 0 mnt4 0 mnt4 2} {
    vwire metal1 $row($tag,c$k) 0.6 $row($tag,y0) 0.23
}
vwire metal1 $row(mnb,c0) $row(mnz,y1) $row(mnb,y0) 0.23

# D4A: pair drains, mirror drains and gates, MPOFF
foreach {top bottom} {pa1 ma1 pa2 ma2} {
    set k [expr {$top eq "pa1" ? 1 : 0}]
    vwire metal1 $row($top,c$k) $row($bottom,y1) $row($top,y0) 0.23
}
mcon $row(ma1,c1) $row(ma1,ht)
mcon $row(ma2,c0) $row(ma1,ht)
via1 $row(ma2,c0) 3.1
via1 $row(mpi,c0) 3.1
hwire metal2 3.1 $row(ma2,c0) $row(mpi,c0) 0.26

# X: pair drain, mirror drain, MPTIE, R3 and RTC ends, C3
set y_x 13.9
vwire metal1 $row(pb,c1) $row(mb,y1) $row(pb,y0) 0.23
drop $row(pb,c1) $row(pb,y1) $y_x
lassign [head R3 1] x3 y3
lassign [head RTC 0] xtc ytc
hwire metal1 $y3 $x3 $xtc 0.29
drop $xtc $ytc $y_x
drop $row(mtie,c1) $row(mtie,y1) $y_x
hwire metal2 $y_x $row(pb,c1) $row(mtie,c1) 0.26

# N4: pair gates straight up to R3
lassign [head R3 0] xn4 yn4
mcon $row(pb,g0) $row(pb,ht)
vwire metal1 $xn4 $row(pb,ht) [expr {$yn4 + 0.4}] 0.23

# VTCD to MPOFF and MPTIE
vwire metal1 $row(mpi,c1) $y_ntap $row(mpi,y0) 0.23
rect locali $row(mtie,g0) [expr {$row(mtie,hb) - 0.085}] [expr {$x_gate_run + 0.085}] [expr {$row(mtie,hb) + 0.085}]
mcon $x_gate_run $row(mtie,hb)
vwire metal1 $x_gate_run $row(mpi,ht) $row(mtie,hb) 0.23
mcon $x_gate_run $row(mpi,ht)

set y_vtcd -0.4
set x_vtcd [expr {$x_gate_run + 0.6}]
set x_vtcd_up [expr {$x_link + 0.5}]
rect locali $row(mpi,g0) [expr {$row(mpi,ht) - 0.085}] [expr {$x_vtcd + 0.085}] [expr {$row(mpi,ht) + 0.085}]
mcon $x_vtcd $row(mpi,ht)
set y_via [expr {$row(mpi,ht) + 0.45}]
vwire metal1 $x_vtcd $row(mpi,ht) $y_via 0.23
via1 $x_vtcd $y_via
hwire metal2 $y_via $x_vtcd $x_vtcd_up 0.26
vwire metal2 $x_vtcd_up $y_vtcd $y_via 0.26
mcon $row(mnsw,g0) $row(mnsw,hb)
set y_via [expr {$row(mnsw,hb) - 0.5}]
vwire metal1 $row(mnsw,g0) $row(mnsw,hb) $y_via 0.23
via1 $row(mnsw,g0) $y_via
vwire metal2 $row(mnsw,g0) $y_vtcd $y_via 0.26
hwire metal2 $y_vtcd $row(mnsw,g0) $x_vtcd_up 0.26

# Substrate: pair ring to the right rail
set y_link 10.9
vwire metal1 $x_link 0.6 $y_link 0.23
via1 $x_link $y_link
mcon $ring(x1) [expr {$y_link + 0.35}]
vwire metal1 $ring(x1) $y_link [expr {$y_link + 0.35}] 0.29
via1 $ring(x1) $y_link
hwire metal2 $y_link $ring(x1) $x_link 0.26

# Wiring above the field
set y_top(VR) [expr {$y_field_top + 0.45}]
set y_top(VDD) [expr {$y_field_top + 1.0}]
set y_top(PB) [expr {$y_field_top + 1.55}]
set y_top(PN) [expr {$y_field_top + 2.1}]
set y_top(PR) [expr {$y_field_top + 2.65}]
set y_top(NBIAS) [expr {$y_field_top + 3.2}]
set y_ib [expr {$row(mpb,y1) + 0.6}]

# Flipped bias resistors and the top end of RTC
foreach {name end net} {RPB 0 VDD RPB 1 PB RPN 0 VDD RPN 1 PN RPR 0 VDD RPR 1 PR RTC 1 VR} {
    lassign [head $name $end] x y
    drop $x $y $y_top($net)
    lappend reach_top($net) $x
}

# PMOS bias columns
lassign $mos(MPB) w l nf
for {set k 0} {$k <= $nf} {incr k} {
    set x $row(mpb,c$k)
    if {$k % 2} {
        drop $x $row(mpb,y1) $y_ib
        lappend reach_ib $x
    } else {
        drop $x $row(mpb,y0) $y_top(PB)
        lappend reach_top(PB) $x
    }
}
mcon $row(mpb,c1) $row(mpb,hb)
vwire metal1 $row(mpb,c1) $row(mpb,hb) $row(mpb,y0) 0.23
hwire metal2 $y_ib [tcl::mathfunc::min {*}$reach_ib] [tcl::mathfunc::max {*}$reach_ib] 0.26
drop $row(mpn,c0) $row(mpn,y0) $y_top(PN)
lappend reach_top(PN) $row(mpn,c0)
drop $row(mpn,c1) $row(mpn,y0) $y_top(NBIAS)
lappend reach_top(NBIAS) $row(mpn,c1)
lassign $mos(MPR) w l nf
for {set k 0} {$k <= $nf} {incr k} {
    set net [expr {$k % 2 ? "VR" : "PR"}]
    drop $row(mpr,c$k) $row(mpr,y0) $y_top($net)
    lappend reach_top($net) $row(mpr,c$k)
}

# Channel lines and the left VDD line
foreach net {NBIAS VR} {
    via1 $track($net) $y_bottom($net)
    drop $track($net) $y_bottom($net) $y_top($net)
    lappend reach_top($net) $track($net)
}
via1 $track(VDD) $y_bottom(VDD)
vwire metal1 $track(VDD) $y_bottom(VDD) $y_top_tap 0.3
via1 $track(VDD) $y_top(VDD)
lappend reach_top(VDD) $track(VDD)
set x_vdd_left 1.2
via1 $x_vdd_left $y_top(VDD)
vwire metal1 $x_vdd_left $y_top(VDD) $y_top_tap 0.3
lappend reach_top(VDD) $x_vdd_left

# Top tracks
foreach net {VR VDD PB PN PR NBIAS} {
    hwire metal2 $y_top($net) [tcl::mathfunc::min {*}$reach_top($net)] [tcl::mathfunc::max {*}$reach_top($net)] 0.26
}

# Substrate: spine, field dummies and capacitor bottom plates
set x_spine 0.4
vwire metal1 $x_spine 0.6 [expr {$y_field + 0.6}] 0.3
hwire metal1 0.6 $x_spine 1.0 0.29
hwire metal1 [expr {$y_field + 0.6}] $x_spine $dummy(left) 0.29
foreach side {channel_left channel_right} {
    vwire metal1 $dummy($side) $ring(y1) [expr {$y_field + 0.6}] 0.29
    mcon $dummy($side) $ring(y1)
}
vwire metal1 $dummy(right) 0.6 [expr {$y_field + 0.6}] 0.29
set y_plate_tie [expr {$cvr_y0 - 1.1}]
rect metal3 [expr {$cvr_x0 - 0.2}] [expr {$y_plate_tie - 0.3}] [expr {$x_spine + 0.3}] $cvr_y0
via1 $x_spine $y_plate_tie
via2 $x_spine $y_plate_tie
set x_array_end [expr {$x_cap + $cap_cols * $cap_pitch - $cap_gap}]
set y_plate_tie [expr {$y_cap + 2.0}]
rect metal3 $x_array_end [expr {$y_plate_tie - 0.3}] [expr {$dummy(right) + 0.3}] [expr {$y_plate_tie + 0.3}]
via1 $dummy(right) $y_plate_tie
via2 $dummy(right) $y_plate_tie

# N4 to C4, X to C3, VR to CVR
puts "divtail_shaper: capacitor leads"
set y_lead [expr {$y_field + 0.95}]
foreach {x y} [list $xn4 $yn4 $xtc $ytc] {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y_lead + 0.16}]
    stack $x $y_lead
}
set x_lane [expr {$x_cap + $c4_col * $cap_pitch - $cap_gap / 2.0}]
set x_c4 [expr {$x_cap + $c4_col * $cap_pitch + $cap_unit / 2.0}]
set y_c4 [expr {$y_cap + $c4_row * $cap_pitch + $cap_unit / 2.0}]
hwire metal4 $y_c4 $x_lane $x_c4 0.3
vwire metal4 $x_lane $y_lead $y_c4 0.3
hwire metal4 $y_lead $xn4 $x_lane 0.3
set x_c3 [expr {$x_cap + 2 * $cap_pitch + $cap_unit / 2.0}]
set y_c3 [expr {$y_cap + $cap_unit / 2.0}]
hwire metal4 $y_lead $xtc $x_c3 0.3
vwire metal4 $x_c3 $y_lead $y_c3 0.3
stack $track(VR) $y_top(VR)
set x_cvr_lead [expr {$cvr_x1 - 0.6}]
vwire metal4 $x_cvr_lead [expr {$cvr_y1 - 0.6}] $y_top(VR) 0.4
hwire metal4 $y_top(VR) $x_cvr_lead $track(VR) 0.4

# Ports in schematic order
puts "divtail_shaper: ports"
proc port_label {name index layer x y} {
    box [q [expr {$x - 0.07}]]um [q [expr {$y - 0.07}]]um [q [expr {$x + 0.07}]]um [q [expr {$y + 0.07}]]um
    label $name c $layer
    port make $index
}
port_label VDD 1 metal1 [expr {$x_right / 2.0}] $y_top_tap
port_label VSS 2 metal1 5.0 0.6
port_label N4 3 metal1 $xn4 [expr {$yn4 - 0.6}]
port_label VTCD 4 metal2 [expr {$x_vtcd_up - 2.0}] $y_vtcd
port_label IB_SH 5 metal2 $row(mpb,c1) $y_ib

select top cell
gds write divtail_shaper.gds
quit -noprompt
