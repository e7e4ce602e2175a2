# Residue amplifier layout

# C_L MIM side in um, the knob that re-centres the extracted gain
set cl_side 8.3

set grid 0.005
set unit_deg 17.97
set unit_dec 22.21

# Snap to the manufacturing grid
proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc bbox_um {} {
    set values {}
    foreach v [select bbox] { lappend values [expr {$v * 0.005}] }
    return $values
}

# Draw vias centred on a point
proc via_at {kind half x y} {
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc via1 {x y} { via_at via1 0.13 $x $y }
proc via2 {x y} { via_at via2 0.14 $x $y }
proc via3 {x y} { via_at via3 0.2 $x $y }
proc via4 {x y} { via_at via4 0.6 $x $y }

# Step down from metal 5 to metal 3 at a point
proc stack53 {x y} {
    via4 $x $y
    rect m4 [expr {$x - 0.8}] [expr {$y - 2.4}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    via3 $x [expr {$y - 2.0}]
}

proc stack43 {x y} {
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via3 $x $y
}

# Track rows: source and drain nets below each device row, gate nets above it. The main
# row holds the matched devices, the second row the phase buffers and the replica. Empty
# rows keep switching phases apart.
set track_width 0.48
set row2_base -27.5
set rows {
    1 sd -1.5 -1 {{VSS_SHIELD} {XP} {SP} {SN} {XN} {VSS} {OUTP OUTN} {VDD} {SP_OUT SN_OUT}}
    1 gate 9.0 1 {{VSS_SHIELD} {INP} {INN} {VSS} {PHAB} {} {PHRD} {} {PHRB} {OUTP OUTN}}
    2 gate -11.5 -1 {{PHR VB} {} {PHRB IBIAS} {} {PHA VDD} {} {PHAN VC_MID} {} {VC}}
    2 sd -29.0 -1 {{VSS} {VDD} {PHRB SR VC_LOW} {IBIAS} {PHRD VB} {} {PHAN VC_MID} {} {PHAB} {VC}}
}
foreach {row bundle start step groups} $rows {
    set index 0
    foreach group $groups {
        foreach net $group { set ${bundle}_y($row:$net) [expr {$start + $step * $index}] }
        incr index
    }
}
set row 1
set row_base 0.0

# Record a track end so that the track covers it
proc reach {bundle net x} {
    global span
    set key "$bundle,$net"
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        if {$x < $x1} { set x1 $x }
        if {$x > $x2} { set x2 $x }
        set span($key) [list $x1 $x2]
    } else {
        set span($key) [list $x $x]
    }
}

# Generate one device cell per size and keep its contact geometry
proc device_cell {type w l nf} {
    global cells
    set name [string map {. p} "${type}_w${w}_l${l}_n${nf}"]
    set name [string map {sky130_fd_pr__ {}} $name]
    if {[info exists cells($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 100]]
    sky130::${type}_draw $parameters
    if {[string match *pfet* $type]} { set contact pdc } else { set contact ndc }
    select top cell
    select area $contact
    lassign [bbox_um] cx1 cy1 cx2 cy2
    select top cell
    select area pc
    set gate [bbox_um]
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set cells($name) [list [expr {$cx1 + 0.085}] $pitch [expr {$cy1 - 0.06}] [expr {$cy2 + 0.06}] $gate]
    load cdl_amp
    return $name
}

# Place a device with its diffusion bottom on the row base; nets name the contacts left to right
proc mos {type w l nf x gnet nets} {
    global cells sd_y gate_y stripe_floor riser_top row row_base
    set name [device_cell $type $w $l $nf]
    lassign $cells($name) first pitch bottom top gate
    set x [on_grid $x]
    set y [on_grid [expr {$row_base - $bottom}]]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um

    # Take each contact down to its track
    set index 0
    foreach net $nets {
        set cx [expr {$x + $first + $index * $pitch}]
        set ty $sd_y($row:$net)
        set bottom [expr {min($ty - 0.1, $stripe_floor)}]
        rect m1 [expr {$cx - 0.115}] $bottom [expr {$cx + 0.115}] [expr {$row_base + 0.05}]
        via1 $cx $ty
        reach sd $row:$net $cx
        incr index
    }

    # Join the gate contacts and take them up to the gate track
    lassign $gate gx1 gy1 gx2 gy2
    set bx1 [expr {$x + $gx1 - 0.06}]
    set bx2 [expr {$x + $gx2 + 0.06}]
    rect m1 $bx1 [expr {$y + $gy1 - 0.03}] $bx2 [expr {$y + $gy2 + 0.03}]
    set rx [expr {($bx1 + $bx2) / 2.0}]
    set ty $gate_y($row:$gnet)
    set top [expr {max($ty + 0.1, $riser_top)}]
    rect m1 [expr {$rx - 0.115}] [expr {$y + $gy1}] [expr {$rx + 0.115}] $top
    via1 $rx $ty
    reach gate $row:$gnet $rx
}

# Place devices left to right from a cursor, 0.8 um apart, and return the cursor after them
proc in_a_row {cursor devices} {
    foreach {type w l nf gnet nets} $devices {
        set width [mos_width $type $w $l $nf]
        mos $type $w $l $nf [expr {$cursor + $width / 2.0}] $gnet $nets
        set cursor [expr {$cursor + $width + 0.8}]
    }
    return $cursor
}

# Return a device's diffusion width
proc mos_width {type w l nf} {
    global cells
    set name [device_cell $type $w $l $nf]
    lassign $cells($name) first pitch
    return [expr {-2.0 * $first + 0.29}]
}

# Draw a substrate or well tap column and take it down to its track
proc tap {kind x net {height 2.0}} {
    global sd_y row row_base
    set x [on_grid $x]
    set y1 [on_grid [expr {$row_base + 0.06}]]
    set y2 [on_grid [expr {$row_base + $height - 0.06}]]
    box values [on_grid [expr {$x - 0.085}]]um ${y1}um [on_grid [expr {$x + 0.085}]]um ${y2}um
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow n 0.08um
        box grow s 0.08um
        paint li
        box grow n 0.04um
        box grow s 0.04um
        box grow e 0.12um
        box grow w 0.12um
        paint nsd
    }
    box values [on_grid [expr {$x - 0.085}]]um ${y1}um [on_grid [expr {$x + 0.085}]]um ${y2}um
    sky130::mcon_draw vert
    set ty $sd_y($row:$net)
    rect m1 [expr {$x - 0.115}] [expr {$ty - 0.1}] [expr {$x + 0.115}] [expr {$row_base + 0.1}]
    via1 $x $ty
    reach sd $row:$net $x
}

# Draw a vertical metal 3 link, with a via on every track of its net that it crosses
proc link {net x y1 y2} {
    global sd_y gate_y
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach bundle {sd gate} {
        foreach key [array names ${bundle}_y *:$net] {
            set y [set ${bundle}_y($key)]
            if {$y > $y1 && $y < $y2} {
                via2 $x $y
                reach $bundle $key $x
            }
        }
    }
}

load cdl_amp
box values 0 0 0 0
puts "cdl_amp: main row"

# Place the input pair as alternating two-finger units with a dummy at each end. Every
# stripe and riser of the pair and of the matched devices runs to the same depth, so both
# halves carry equal wiring although their tracks differ.
set stripe_floor [expr {$sd_y(1:XN) - 0.3}]
set riser_top [expr {$gate_y(1:INN) + 0.3}]
set pair_pitch 2.5
for {set i 0} {$i < 16} {incr i} {
    set x [expr {($i - 7.5) * $pair_pitch}]
    if {$i % 2 == 0} {
        mos sky130_fd_pr__nfet_01v8 2.5 0.5 2 $x INP {XP SP XP}
    } else {
        mos sky130_fd_pr__nfet_01v8 2.5 0.5 2 $x INN {XN SN XN}
    }
}
foreach side {-1 1} {
    mos sky130_fd_pr__nfet_01v8 2.5 0.5 2 [expr {$side * 8.5 * $pair_pitch}] VSS {VSS VSS VSS}
}
set pair_edge [expr {8.5 * $pair_pitch + 0.935}]

# Tap the substrate over the pair, tied to VSS between units
box values [on_grid [expr {-$pair_edge}]]um 6.0um [on_grid $pair_edge]um 6.17um
sky130::subconn_draw
foreach x {-10.0 0.0 10.0} {
    box values [on_grid [expr {$x - 0.085}]]um 6.0um [on_grid [expr {$x + 0.085}]]um 6.17um
    sky130::mcon_draw
    rect m1 [expr {$x - 0.115}] 6.0 [expr {$x + 0.115}] [expr {$gate_y(1:VSS) + 0.1}]
    via1 $x $gate_y(1:VSS)
    reach gate 1:VSS $x
    via1 $x $gate_y(1:VSS_SHIELD)
    reach gate 1:VSS_SHIELD $x
}

# Shield INP's track from below as the VSS track shields INN's from above. With a VSS
# neighbour on one input track only, INN carried 1.1 fF more to VSS than INP.
foreach side {-1 1} {
    reach gate 1:VSS_SHIELD [expr {$side * 8.5 * $pair_pitch}]
}

# Draw both halves outwards from the pair, the left half mirroring the right
foreach side {1 -1} half {N P} {
    set cursor [expr {$pair_edge + 0.8}]
    tap p [expr {$side * $cursor}] VSS
    set cursor [expr {$cursor + 1.0}]
    foreach {type w l nf gnet nets gap} [list \
        sky130_fd_pr__nfet_01v8 4 0.15 1 PHRD [list S$half VSS] 1.0 \
        sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 PHAB [list OUT$half X$half] 1.0 \
        sky130_fd_pr__nfet_01v8 5 2 2 OUT$half {VSS VSS VSS} 0.8] {
        set width [mos_width $type $w $l $nf]
        set x [expr {$cursor + $width / 2.0}]
        if {$side < 0} { set nets [lreverse $nets] }
        mos $type $w $l $nf [expr {$side * $x}] $gnet $nets
        set cursor [expr {$cursor + $width + $gap}]
    }
    tap p [expr {$side * $cursor}] VSS
    set cursor [expr {$cursor + 2.0}]

    # Put the output resets in their own well
    set well_start $cursor
    set cursor [expr {$cursor + 0.5}]
    set nets [list OUT$half VDD]
    if {$side < 0} { set nets [lreverse $nets] }
    for {set i 0} {$i < 4} {incr i} {
        set width [mos_width sky130_fd_pr__pfet_01v8 4 0.15 1]
        mos sky130_fd_pr__pfet_01v8 4 0.15 1 [expr {$side * ($cursor + $width / 2.0)}] PHRB $nets
        set cursor [expr {$cursor + $width + 0.6}]
    }
    tap n [expr {$side * ($cursor + 0.2)}] VDD 4.0
    set cursor [expr {$cursor + 0.9}]
    set x1 [expr {$side * ($well_start - 0.4)}]
    set x2 [expr {$side * $cursor}]
    rect nwell [expr {min($x1, $x2)}] -0.6 [expr {max($x1, $x2)}] 5.0
    set half_end($half) [expr {$cursor + 1.5}]
}

set stripe_floor 1000.0
set riser_top -1000.0

# Place the phase buffers at the centre of the second row, so every phase line runs about
# equally far to both halves, then the replica
puts "cdl_amp: second row"
set row 2
set row_base $row2_base
set cursor -10.0
tap p $cursor VSS
set cursor [expr {$cursor + 1.0}]
set cursor [in_a_row $cursor {
    sky130_fd_pr__nfet_01v8 0.42 0.15 1 PHA {VSS PHAN}
    sky130_fd_pr__nfet_01v8 1 0.15 1 PHAN {VSS PHAB}
    sky130_fd_pr__nfet_01v8 4 0.15 1 PHR {VSS PHRB}
    sky130_fd_pr__nfet_01v8 2 0.15 1 PHRB {VSS PHRD}}]
tap p $cursor VSS
set cursor [expr {$cursor + 2.0}]
set well_start $cursor
set cursor [expr {$cursor + 0.5}]
set cursor [in_a_row $cursor {
    sky130_fd_pr__pfet_01v8 4 0.15 1 PHRB {PHRD VDD}
    sky130_fd_pr__pfet_01v8 8 0.15 1 PHR {PHRB VDD}
    sky130_fd_pr__pfet_01v8 2 0.15 1 PHAN {PHAB VC}
    sky130_fd_pr__pfet_01v8 0.84 0.15 1 PHA {PHAN VDD}}]
tap n [expr {$cursor + 0.2}] VDD 4.0
set cursor [expr {$cursor + 0.9}]
rect nwell [expr {$well_start - 0.4}] [expr {$row_base - 0.6}] $cursor [expr {$row_base + 9.0}]
set buffer_end $cursor

set cursor [expr {$cursor + 3.0}]
tap p $cursor VSS
set cursor [expr {$cursor + 1.0}]
foreach {type w l nf gnet nets gap} {
    sky130_fd_pr__nfet_01v8_lvt 3.17 0.15 1 IBIAS {IBIAS VB} 1.0
    sky130_fd_pr__nfet_01v8 2.64 0.5 12 VB {VB SR VB SR VB SR VB SR VB SR VB SR VB} 1.0
    sky130_fd_pr__nfet_01v8 3.17 0.15 1 VDD {SR VSS} 0.8} {
    set width [mos_width $type $w $l $nf]
    mos $type $w $l $nf [expr {$cursor + $width / 2.0}] $gnet $nets
    set cursor [expr {$cursor + $width + $gap}]
}
tap p $cursor VSS
set cursor [expr {$cursor + 1.0}]

# Place the cascode gate line's half-scale stack beside the replica
foreach {type w l nf gnet nets gap} {
    sky130_fd_pr__nfet_01v8_lvt 1.59 0.15 1 VC {VC VC_MID} 1.0
    sky130_fd_pr__nfet_01v8 2.64 0.5 6 VC_MID {VC_MID VC_LOW VC_MID VC_LOW VC_MID VC_LOW VC_MID} 1.0
    sky130_fd_pr__nfet_01v8 1.59 0.15 1 VDD {VC_LOW VSS} 0.8} {
    set width [mos_width $type $w $l $nf]
    mos $type $w $l $nf [expr {$cursor + $width / 2.0}] $gnet $nets
    set cursor [expr {$cursor + $width + $gap}]
    if {$gnet eq "VC"} { set vc_mid_x [expr {$cursor - $gap / 2.0}] }
}
tap p $cursor VSS
set right_end [expr {$cursor + 1.0}]
link VC_MID $vc_mid_x [expr {$sd_y(2:VC_MID) - 0.3}] [expr {$gate_y(2:VC_MID) + 0.3}]

# Link the phases up to the main row's gate tracks near the centre
set top_link [expr {$gate_y(1:PHRB) + 0.3}]
foreach net {PHAB PHRD PHRB} x {-4.0 0.0 4.0} {
    link $net $x [expr {$sd_y(2:$net) - 0.3}] $top_link
}
link PHAN -11.5 [expr {$sd_y(2:PHAN) - 0.3}] [expr {$gate_y(2:PHAN) + 0.3}]
link VDD [expr {$right_end + 1.0}] [expr {$sd_y(2:VDD) - 0.3}] [expr {$sd_y(1:VDD) + 0.3}]
set row 1
set row_base 0.0

# Build the MIM block above the gate tracks
puts "cdl_amp: MIM block, load side $cl_side um"
set mim_bottom 24.0
proc mim_cell {name side} {
    global cells
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    select top cell
    select area m3
    set m3 [bbox_um]
    select top cell
    select area mimcc
    set plate [bbox_um]
    set cells($name) [list $m3 $plate]
    load cdl_amp
}

proc place {name x y {flip 0}} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    if {$flip} {
        getcell $name h child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
}

mim_cell mim_deg $unit_deg
mim_cell mim_dec $unit_dec
mim_cell mim_load $cl_side

# Interleave the degeneration arrays by column (ABBABAAB) inside a ring of dummies
set pattern {D A B B A B A A B D}
set col_pitch 21.0
set row_pitch 20.0
set bus_gap 6.0
lassign $cells(mim_deg) deg_m3 deg_plate
lassign $deg_plate px1 py1 px2 py2
set plate_center [expr {($px1 + $px2) / 2.0}]
set deg_base [expr {$mim_bottom - [lindex $deg_m3 1]}]
proc deg_y {row} {
    global deg_base row_pitch bus_gap
    set y [expr {$deg_base + $row * $row_pitch}]
    if {$row >= 1} { set y [expr {$y + $bus_gap}] }
    return $y
}
set bus_a [expr {[deg_y 0] + $py2 + 2.6}]
set bus_b [expr {$bus_a + 3.4}]
for {set col 0} {$col < 10} {incr col} {
    set x [expr {($col - 4.5) * $col_pitch}]
    set kind [lindex $pattern $col]
    set xp [expr {$x + $plate_center}]
    for {set row 0} {$row < 5} {incr row} {
        set y [deg_y $row]
        place mim_deg $x $y
        if {$kind eq "D" || $row == 0 || $row == 4} {
            # Tie a dummy's top plate to its bottom plate
            rect m4 [expr {$x + $px2}] [expr {$y - 1.0}] [expr {$x + $px2 + 1.8}] [expr {$y + 1.0}]
        } elseif {$row < 3} {
            rect m4 [expr {$xp - 1.0}] [expr {$y + $py2}] [expr {$xp + 1.0}] [expr {[deg_y [expr {$row + 1}]] + $py1}]
        }
    }
    set y1 [expr {[deg_y 1] + $py1}]
    if {$kind eq "A" || $kind eq "B"} {
        # Give both nets equal stubs, each passing under the other's bus
        rect m4 [expr {$xp - 1.0}] [expr {$bus_a - 0.8}] [expr {$xp + 1.0}] $y1
        if {$kind eq "A"} { via4 $xp $bus_a } else { via4 $xp $bus_b }
    }
}
set array_edge [expr {4.5 * $col_pitch + [lindex $deg_m3 2]}]
set array_top [expr {[deg_y 4] + [lindex $deg_m3 3]}]

# Run the source buses out to the array's sides and down to the source tracks
set sp_x [expr {-($array_edge + 3.5)}]
set sn_x [expr {$array_edge + 3.5}]
set a_end [expr {(7 - 4.5) * $col_pitch + $plate_center}]
set b_end [expr {(2 - 4.5) * $col_pitch + $plate_center}]
rect m5 [expr {$sp_x - 0.8}] [expr {$bus_a - 0.8}] [expr {$a_end + 0.8}] [expr {$bus_a + 0.8}]
rect m5 [expr {$b_end - 0.8}] [expr {$bus_b - 0.8}] [expr {$sn_x + 0.8}] [expr {$bus_b + 0.8}]
foreach x [list $sp_x $sn_x] {
    rect m5 [expr {$x - 0.8}] [expr {$bus_a - 0.8}] [expr {$x + 0.8}] [expr {$bus_b + 0.8}]
}
stack53 $sp_x $bus_a
stack53 $sn_x $bus_a
set stack_low [expr {$bus_a - 2.0}]

# Move the source nodes to one shared track row at the pair's edges, so both halves see
# the same wiring
foreach side {-1 1} half {P N} {
    set x [expr {$side * ($pair_edge + 1.3)}]
    rect m3 [expr {$x - 0.2}] [expr {$sd_y(1:S${half}_OUT) - 0.3}] [expr {$x + 0.2}] [expr {$sd_y(1:S$half) + 0.3}]
    via2 $x $sd_y(1:S$half)
    via2 $x $sd_y(1:S${half}_OUT)
    reach sd 1:S$half $x
    reach sd 1:S${half}_OUT $x
}
link SP_OUT $sp_x [expr {$sd_y(1:SP_OUT) - 0.3}] $stack_low
link SN_OUT $sn_x [expr {$sd_y(1:SN_OUT) - 0.3}] $stack_low

# Place the load capacitors on both sides of the array, bottom plates joined to it
set corridor [expr {$mim_bottom - 2.0}]
set out_link 34.0
lassign $cells(mim_load) load_m3 load_plate
set load_y [expr {[deg_y 3] - ([lindex $load_m3 1] + [lindex $load_m3 3]) / 2.0}]
set out_offset [expr {$array_edge + ([lindex $load_m3 2] - [lindex $load_m3 0]) + 5.5}]
# Flip the left load cap, because the MIM cell has its top plate off centre and its
# bottom-plate contact on one side. Unflipped, only OUTN's wire ran past that contact and
# carried 0.75 fF more to VSS than OUTP's.
foreach side {-1 1} half {P N} {
    if {$side < 0} {
        set x [expr {-$array_edge - 2.0 - [lindex $load_m3 2]}]
    } else {
        set x [expr {$array_edge + 2.0 - [lindex $load_m3 0]}]
    }
    place mim_load $x $load_y [expr {$side < 0}]
    set y1 [expr {$load_y + [lindex $load_m3 1]}]
    set y2 [expr {$load_y + [lindex $load_m3 3]}]
    rect m3 [expr {$side * ($array_edge - 0.5)}] $y1 [expr {$side * ($array_edge + 2.5)}] $y2
    lassign $load_plate lx1 ly1 lx2 ly2
    set xc [expr {$x + $side * ($lx1 + $lx2) / 2.0}]
    set top [expr {$load_y + [lindex $load_m3 3] + 1.5}]
    set xo [expr {$side * $out_offset}]
    rect m4 [expr {$xc - 1.0}] [expr {$load_y + $ly2}] [expr {$xc + 1.0}] [expr {$top + 1.0}]
    rect m4 [expr {min($xc, $xo) - 1.0}] $top [expr {max($xc, $xo) + 1.0}] [expr {$top + 1.0}]
    rect m4 [expr {$xo - 1.0}] [expr {$corridor - 0.5}] [expr {$xo + 1.0}] [expr {$top + 1.0}]

    # Drop to the half's own tracks through the corridor under the MIM block
    set xl [expr {$side * $out_link}]
    rect m4 [expr {min($xl, $xo) - 0.4}] [expr {$corridor - 0.5}] [expr {max($xl, $xo) + 0.4}] [expr {$corridor + 0.5}]
    stack43 $xl $corridor
    link OUT$half $xl [expr {$sd_y(1:OUT$half) - 0.3}] [expr {$corridor + 0.2}]
}

# Decouple VB with five columns above the array, IBIAS with one and the cascode gate line
# with two. Each net leaves its columns on its own bus and drops beside the right load cap.
# Keep the gate line's column, bus and drop away from IBIAS, whose wiring beside them
# coupled 28 fF of the line's droop into the replica's gate.
set dec_nets {IBIAS VB VB VB VB VB VC VC}
lassign $cells(mim_dec) dec_m3 dec_plate
lassign $dec_plate dx1 dy1 dx2 dy2
set dec_pitch_x 25.0
set dec_pitch_y 24.0
set dec_base [expr {$array_top + 1.0 - [lindex $dec_m3 1]}]
set dec_center [expr {($dx1 + $dx2) / 2.0}]
set plate_top [expr {$dec_base + $dec_pitch_y + $dy2}]
set dec_columns [llength $dec_nets]
set bus_y(VB) [expr {$dec_base + $dec_pitch_y + [lindex $dec_m3 3] + 2.5}]
set bus_y(IBIAS) [expr {$bus_y(VB) + 4.0}]
set bus_y(VC) [expr {$bus_y(IBIAS) + 4.0}]
set drop_x(VB) [expr {$out_offset + 10.0}]
set drop_x(IBIAS) [expr {$out_offset + 14.0}]
set drop_x(VC) [expr {$out_offset + 22.0}]
for {set col 0} {$col < $dec_columns} {incr col} {
    set net [lindex $dec_nets $col]
    set x [expr {($col - ($dec_columns - 1) / 2.0) * $dec_pitch_x}]
    set xp [expr {$x + $dec_center}]
    place mim_dec $x $dec_base
    place mim_dec $x [expr {$dec_base + $dec_pitch_y}]
    rect m4 [expr {$xp - 1.0}] [expr {$dec_base + $dy2}] [expr {$xp + 1.0}] [expr {$dec_base + $dec_pitch_y + $dy1}]

    # Leave each column from its top edge, so no via sits on a top plate
    rect m4 [expr {$xp - 1.0}] $plate_top [expr {$xp + 1.0}] [expr {$bus_y($net) + 0.8}]
    via4 $xp $bus_y($net)
    if {![info exists bus_start($net)]} { set bus_start($net) $xp }
}
foreach net {VB IBIAS VC} {
    set y $bus_y($net)
    set x $drop_x($net)
    rect m5 [expr {$bus_start($net) - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 0.8}] [expr {$mim_bottom - 3.6}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    stack53 $x [expr {$mim_bottom - 2.5}]
    link $net $x [expr {$sd_y(2:$net) - 0.3}] [expr {$mim_bottom - 4.5}]
}

# Join every bottom plate to VSS through one metal 3 sheet
set dec_top [expr {$dec_base + $dec_pitch_y + [lindex $dec_m3 3]}]
rect m3 [expr {-$array_edge}] $mim_bottom $array_edge $dec_top
foreach x {-30.0 30.0} {
    link VSS $x [expr {$sd_y(2:VSS) - 0.3}] [expr {$mim_bottom + 0.5}]
    via2 $x $sd_y(1:VSS_SHIELD)
    reach sd 1:VSS_SHIELD $x
}

# Draw the tracks
puts "cdl_amp: tracks and labels"
foreach key [array names span] {
    lassign [split $key ,] bundle net
    lassign $span($key) x1 x2
    if {$bundle eq "sd"} { set y $sd_y($net) } else { set y $gate_y($net) }
    rect m2 [expr {$x1 - 0.3}] [expr {$y - $track_width / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $track_width / 2.0}]
}

# Label the ports and the inner nets on their tracks
proc pin {net row bundle {port 1}} {
    global span sd_y gate_y
    lassign $span($bundle,$row:$net) x1 x2
    set y [set ${bundle}_y($row:$net)]
    box values [on_grid [expr {$x1 - 0.2}]]um [on_grid [expr {$y - 0.2}]]um [on_grid [expr {$x1 + 0.2}]]um [on_grid [expr {$y + 0.2}]]um
    label $net c m2
    if {$port} { port make }
}
foreach {net row bundle} {INP 1 gate INN 1 gate OUTP 1 sd OUTN 1 sd VB 2 sd IBIAS 2 sd VC 2 sd PHR 2 gate PHA 2 gate VDD 1 sd VSS 1 sd} {
    pin $net $row $bundle
}
foreach {net row bundle} {SP 1 sd SN 1 sd XP 1 sd XN 1 sd} {
    pin $net $row $bundle 0
}

select top cell
puts "cdl_amp: bounding box [bbox_um] um"
save cdl_amp
writeall force
gds write cdl_amp.gds
quit -noprompt
