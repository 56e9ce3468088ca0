# errand-bridge: the drawn core, the bridge cell and the output conveyor
# (ccii_out with its foot driver), from the kit's own device generators
# (sky130A Magic PDK, magic::gencell), with explicit placement and wires.
# Writes build/layout/bridge.gds and build/layout/ccii_out.gds (never
# committed). Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Units: um throughout (the helpers below add the suffix).

drc off
snap internal
set out build/layout
file mkdir $out

# --- helpers: one rectangle, one port label, one device ----------------------
# rect LAYER x1 y1 x2 y2: paint a rectangle (um, corners in any order;
# computed values are rounded to the nm, so that no float residue reaches Magic)
proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap v [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] {format %.3fum $v}]
    paint $layer
}
# pin NAME LAYER x1 y1 x2 y2: a port of the top cell, labelled on metal
proc pin {name layer x1 y1 x2 y2} {
    box {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# --- bridge helpers (used by draw_bridge only) --------------------------------
# br_sq LAYER x y h: a square of half side h centred on x y
proc br_sq {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# Vias centred on x y; each metal is drawn 0.03 um or more beyond the cut's
# drawn square, which meets the one-direction overlap rules on every side.
proc br_v1 {x y} { br_sq metal1 $x $y 0.16; br_sq metal2 $x $y 0.16; br_sq via1 $x $y 0.13 }
proc br_v2 {x y} { br_sq metal2 $x $y 0.20; br_sq metal3 $x $y 0.20; br_sq via2 $x $y 0.14 }
proc br_v3 {x y} { br_sq metal3 $x $y 0.20; br_sq metal4 $x $y 0.20; br_sq via3 $x $y 0.16 }
# br_h LAYER y x1 x2 w / br_v LAYER x y1 y2 w: a horizontal / vertical wire
proc br_h {layer y x1 x2 w} {
    rect $layer [expr {min($x1,$x2)}] [expr {$y-$w/2.0}] [expr {max($x1,$x2)}] [expr {$y+$w/2.0}]
}
proc br_v {layer x y1 y2 w} {
    rect $layer [expr {$x-$w/2.0}] [expr {min($y1,$y2)}] [expr {$x+$w/2.0}] [expr {max($y1,$y2)}]
}
# br_dev NAME DEVICE x y FLIP KEY VALUE ...: one kit device from its generator,
# its origin (the centre of its symmetric outline) moved to x y (um); FLIP 1
# turns it upside down (gate contact below, terminals leaving upwards)
proc br_dev {name device x y flip args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {round($x*200 - ($x1+$x2)/2.0)}]i [expr {round($y*200 - ($y1+$y2)/2.0)}]i
    if {$flip} { upsidedown }
    select clear
}
# br_loc LAYER X Y FLIP x1 y1 x2 y2: a rectangle in a device's own frame
# (origin X Y, mirrored in y when FLIP)
proc br_loc {layer X Y flip x1 y1 x2 y2} {
    set s [expr {$flip ? -1 : 1}]
    rect $layer [expr {$X+$x1}] [expr {$Y+$s*$y1}] [expr {$X+$x2}] [expr {$Y+$s*$y2}]
}

# The diode unit: pfet_01v8_lvt W/L = 3/0.75, nf = 1, in its own n-well inside
# its own n-tap ring; gate contact on the outer side of its row. The right
# diffusion is the drain, tied to the gate (diode), the left one the source,
# tied by local interconnect to the ring, so that the well sits on the source
# (body = source, as in the netlist). In the unit's frame: source strip
# x = -0.52, drain strip x = +0.52, both from y = -1.68 to 1.32 (metal1).
proc br_unit {name x y flip} {
    br_dev $name pfet_01v8_lvt $x $y $flip w 3 l 0.75 nf 1 guard 1 \
        topc 1 botc 0 full_metal 0
    br_loc metal1 $x $y $flip 0.10 1.20 0.635 1.755   ;# drain to gate contact
    br_loc locali $x $y $flip -1.175 -0.30 -0.435 0.30 ;# source to n-tap ring
}

# A stub: metal1 from a unit's strip (top row ends at y = ye, bottom row at
# -ye) to a track at y, with its via; "both" joins the two rows' strips.
proc br_stub {x y row ye} {
    switch $row {
        top  { br_v metal1 $x [expr {$y-0.16}] $ye 0.23 }
        bot  { br_v metal1 $x [expr {-$ye}] [expr {$y+0.16}] 0.23 }
        both { br_v metal1 $x [expr {-$ye}] $ye 0.23 }
    }
    br_v1 $x $y
}

# br_trk NET ROW: the channel track (y) that a stub of NET from the top or
# bottom row lands on (the caller's array Y holds the track heights)
proc br_trk {net row} {
    upvar 1 Y Y
    switch -- $net {
        C   { return [expr {$row eq "top" ? $Y(Chi) : $Y(Clo)}] }
        D   { return [expr {$row eq "top" ? $Y(Dhi) : $Y(Dlo)}] }
        MID { return [expr {$row eq "top" ? $Y(MIDhi) : $Y(MIDlo)}] }
        T   { return [expr {$row eq "top" ? $Y(T) : $Y(T2)}] }
        default { return $Y($net) }
    }
}

# --- the bridge cell ------------------------------------------------------------
# Floor plan (um, origin at the centre of the diode array):
#   x -30..-18  the sense switches and the NULLPH inverter, mirrored about y = 0
#               (C side above, D side below)
#   x -18..18   the diode array: two rows of nine units, a routing channel
#               between them
#   x  21..39   the MIM CB, bottom plate (BT) facing the array
# Ports: CS, DS, VDD, NULLPH, VSS on the left edge (the null comparator and
# the phase line arrive there); C on the top and D on the bottom edge at
# x = -18.4, mirror images, for ccii_in's Z outputs; T, TR, VREF, REP, BT on
# the top edge of the right part, where ccii_out's X, foot and replica lines
# arrive.
proc draw_bridge {} {
    # ---- diode array -------------------------------------------------------
    # Eighteen places on a 4 um column pitch (n-wells 2.71 um wide, 1.29 um
    # apart: each well is on its own source, so the wells keep the 1.27 um
    # spacing of wells at different potentials), rows at y = +-4.6.
    #   top    (gate contacts up):   X  Da Dc R1 TR R2 Dd Db X
    #   bottom (gate contacts down): X  Db Dd R2 X  R1 Dc Da X
    # Each nf = 2 diode is two W = 3 um units (LVS merges them), placed point-
    # symmetric about the array centre: every diode's two halves have their
    # centroid there, so Da/Db, Dc/Dd and the replica Dr1/Dr2 share one
    # centroid, and a linear gradient of Vt or oxide in x or y cancels in
    # each pair. Each matched pair shares its two columns (Da above Db at one
    # end, Db above Da at the other; likewise Dc/Dd and Dr1/Dr2), so that
    # its halves are as close as separate wells allow.
    # All units keep one orientation (source left, current flowing in +x),
    # the bottom row only mirrored in y: no orientation-dependent (implant
    # shadow) offset between the halves. DTR, one finger of the same device,
    # takes the free centre place of the top row, same geometry and
    # orientation; the bottom centre and the row ends hold dummies (all
    # terminals and the well on T, which LVS drops), so that every active
    # unit has the same neighbours' edges on both sides.
    set P 4.0 ;  set Yr 4.6 ;  set ye [expr {$Yr - 1.68}]
    set top {X Da Dc Dr1 DTR Dr2 Dd Db X}
    set bot {X Db Dd Dr2 X Dr1 Dc Da X}
    # terminals of each unit: source (left strip, on the well) and drain
    array set S {Da T Db T Dc C Dd D Dr1 REP Dr2 MID DTR TR X T}
    array set D {Da C Db D Dc BT Dd BT Dr1 MID Dr2 BT DTR VREF X T}
    for {set k -4} {$k <= 4} {incr k} {
        set x [expr {$k*$P}]
        set t [lindex $top [expr {$k+4}]] ; set b [lindex $bot [expr {$k+4}]]
        br_unit ${t}_t[expr {$k+4}] $x $Yr 0
        br_unit ${b}_b[expr {$k+4}] $x -$Yr 1
    }
    # ---- routing channel: horizontal metal2 tracks, metal1 stubs -----------
    # Track order (top to bottom) follows from the stubs: where a top-row and
    # a bottom-row terminal share a column position, the top one's track must
    # lie above the bottom one's. C and D each use two tracks, C above D on
    # the left half (Chi, Dlo) and D above C on the right half (Dhi, Clo),
    # joined by one metal1 jumper each at x = -2 (C) and x = +2 (D); MID
    # likewise (MIDhi, MIDlo, jumper at x = 0). The four C/D tracks sit at
    # the channel's centre, so C and D are mirror images about y = 0 (up to
    # the jumpers' 4 um offset): same layers, same stub and track lengths,
    # same number of vias, and the same neighbours: each other, and a T
    # track on each side (T is held by ccii_out's X loop, so it shields C and
    # D alike from REP above and BT below).
    array set Y {MIDhi 2.7 REP 2.1 T 1.5 Chi 0.9 Dhi 0.3 Clo -0.3 Dlo -0.9
                 T2 -1.5 BT -2.1 MIDlo -2.7}
    for {set k -4} {$k <= 4} {incr k} {
        set t [lindex $top [expr {$k+4}]] ; set b [lindex $bot [expr {$k+4}]]
        foreach {dx A} {-0.52 S 0.52 D} {
            set x [expr {$k*$P + $dx}]
            # DTR's terminals leave upwards, not into the channel
            set nt [expr {$t eq "DTR" ? "" : [set ${A}($t)]}]
            set nb [set ${A}($b)]
            if {$nt eq $nb} {
                br_stub $x [br_trk $nt top] both $ye
                if {$nt eq "T"} { br_v1 $x $Y(T2) }
            } else {
                if {$nt ne ""} { br_stub $x [br_trk $nt top] top $ye }
                br_stub $x [br_trk $nb bot] bot $ye
            }
        }
    }
    # jumpers: C (x = -2), D (x = +2), MID (x = 0)
    foreach {x y1 y2} [list -2 $Y(Chi) $Y(Clo)  2 $Y(Dhi) $Y(Dlo)  0 $Y(MIDhi) $Y(MIDlo)] {
        br_v metal1 $x $y1 $y2 0.23 ; br_v1 $x $y1 ; br_v1 $x $y2
    }
    # tracks (0.3 um wide on a 0.6 um pitch); C and D run on to the switches
    set w 0.3
    br_h metal2 $Y(MIDhi) -3.64  3.64 $w
    br_h metal2 $Y(MIDlo) -4.68  4.68 $w
    br_h metal2 $Y(REP)   -4.68 18.10 $w
    br_h metal2 $Y(T)    -16.68 18.75 $w
    br_h metal2 $Y(T2)   -16.68 16.68 $w
    br_h metal2 $Y(Chi)  -22.94 -1.84 $w
    br_h metal2 $Y(Dhi)    1.84 12.68 $w
    br_h metal2 $Y(Clo)   -2.16 12.68 $w
    br_h metal2 $Y(Dlo)  -22.94  2.16 $w
    br_h metal2 $Y(BT)    -7.64 19.70 $w
    # DTR: TR (source) and VREF (drain) leave upwards on metal2 to the top edge
    set ytop 8.6
    foreach {x net} {-0.52 TR 0.52 VREF} {
        br_v1 $x $Yr ; br_v metal2 $x $Yr $ytop 0.3
        pin $net metal2 [expr {$x-0.15}] [expr {$ytop-0.3}] [expr {$x+0.15}] $ytop
    }
    # T leaves the channel on the right and goes up to the top edge
    br_v metal2 18.6 $Y(T) $ytop 0.3
    pin T metal2 18.45 [expr {$ytop-0.3}] 18.75 $ytop

    # ---- the MIM CB beside the array ----------------------------------------
    # 16 x 16 um, centre at x = 30: its bottom plate (metal3, BT) is fed
    # from the array side, its top plate (metal4) takes REP; REP's via stack
    # keeps its metal3 1.57 um from the capacitor (capm.11 asks 1.34 um of
    # unrelated metal3).
    set Xm 30.0
    br_dev CB cap_mim_m3_1 $Xm 0 0 w 16 l 16
    br_v2 17.9 $Y(REP) ; br_h metal3 $Y(REP) 17.9 19.5 0.4
    br_v3 19.5 $Y(REP) ; br_h metal4 $Y(REP) 19.5 [expr {$Xm-8.2}] 0.5
    br_v2 19.5 $Y(BT)  ; br_h metal3 $Y(BT) 19.5 [expr {$Xm-8.8}] 0.5
    # REP: metal4 from the top plate to the top edge; BT: the plate's own
    # metal4 strip (bottom plate, right side) up to the top edge
    rect metal4 [expr {$Xm-0.5}] 7.0 [expr {$Xm+0.5}] $ytop
    pin REP metal4 [expr {$Xm-0.5}] [expr {$ytop-0.3}] [expr {$Xm+0.5}] $ytop
    rect metal4 [expr {$Xm+8.43}] 7.0 [expr {$Xm+8.91}] $ytop
    pin BT metal4 [expr {$Xm+8.43}] [expr {$ytop-0.3}] [expr {$Xm+8.91}] $ytop

    # ---- sense switches and the inverter ------------------------------------
    # Mirrored about y = 0 like the C/D tracks: C's transmission gate (MSCN,
    # MSCP) above, D's (MSDN, MSDP) below, each with its own tap ring (p-tap rings on VSS:
    # the only substrate taps; n-wells of the PMOS on VDD). Their diffusions
    # face the inner tracks C, CS (above) and D, DS (below); their gates face
    # outwards to NULLPH and NPH, which run only along the outer edges and at
    # the far left, never beside C or D. The inverter (MIP above, MIN below)
    # sits at the far left, its output NPH a jumper between the two.
    set Ys 3.4 ; set Xp -20.0 ; set Xn -23.0 ; set Xi -26.0
    array set G {NULLPH 4.9 NPH 5.5 VSS 6.1 VDD 6.7}
    array set V {NPH -27.6 NULLPH -28.2 VSS -28.8 VDD -29.4}
    set xl -30.0
    # flip, name, device, x, W, gate line, ring line, gate contact centre
    # (in the device's frame; drain: right strip, source: left strip)
    foreach {f name dev x w gate ring yp} {
        0 MSCP pfet_01v8 -20.0 0.42 NPH    VDD 0.35
        0 MSCN nfet_01v8 -23.0 0.42 NULLPH VSS 0.33
        0 MIP  pfet_01v8 -26.0 0.84 NULLPH VDD 0.56
        1 MSDP pfet_01v8 -20.0 0.42 NPH    VDD 0.35
        1 MSDN nfet_01v8 -23.0 0.42 NULLPH VSS 0.33
        1 MIN  nfet_01v8 -26.0 0.42 NULLPH VSS 0.33
    } {
        set s [expr {$f ? -1 : 1}] ; set y [expr {$s*$Ys}]
        br_dev $name $dev $x $y $f w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100
        # gate: metal1 up (down when flipped) from its contact to its line
        set yg [expr {$s*$G($gate)}]
        br_v metal1 $x [expr {$y+$s*$yp}] [expr {$yg+$s*0.16}] 0.29 ; br_v1 $x $yg
        # tap ring (its metal1 left side) to its supply line
        set yr [expr {$s*$G($ring)}]
        br_v metal1 [expr {$x-0.79}] $y [expr {$yr+$s*0.16}] 0.23 ; br_v1 [expr {$x-0.79}] $yr
    }
    # switch terminals: right strip to C / D, left strip to CS / DS
    foreach {s sig sense} {1 C CS -1 D DS} {
        set yc [expr {$s*0.9}] ; set ys [expr {$s*1.5}] ; set y [expr {$s*$Ys}]
        foreach x [list $Xp $Xn] {
            br_v metal1 [expr {$x+0.22}] $y [expr {$yc-$s*0.16}] 0.23 ; br_v1 [expr {$x+0.22}] $yc
            br_v metal1 [expr {$x-0.22}] $y [expr {$ys-$s*0.16}] 0.23 ; br_v1 [expr {$x-0.22}] $ys
        }
        br_h metal2 $ys $xl [expr {$Xp-0.06}] 0.3
        pin $sense metal2 $xl [expr {$ys-0.15}] [expr {$xl+0.3}] [expr {$ys+0.15}]
        # the port C / D: metal2 from its track to the top / bottom edge, in
        # the gap between the switches and the array
        br_v metal2 -18.4 $yc [expr {$s*$ytop}] 0.3
        pin $sig metal2 -18.55 [expr {$s>0 ? $ytop-0.3 : -$ytop}] -18.25 [expr {$s>0 ? $ytop : -$ytop+0.3}]
    }
    # inverter: sources on their rings (VDD, VSS), drains joined (NPH)
    foreach {f} {0 1} {
        set s [expr {$f ? -1 : 1}]
        br_loc locali $Xi [expr {$s*$Ys}] $f -0.875 -0.24 -0.135 -0.07
    }
    br_v metal1 [expr {$Xi+0.22}] -$Ys $Ys 0.23
    br_h metal1 0 $V(NPH) [expr {$Xi+0.22}] 0.3
    # lines along the outer edges, joined at the far left by metal1 verticals
    set xr(NULLPH) -22.84 ; set xr(NPH) -19.84 ; set xr(VSS) -23.63 ; set xr(VDD) -20.63
    foreach net {NPH NULLPH VSS VDD} {
        foreach s {1 -1} {
            br_h metal2 [expr {$s*$G($net)}] [expr {$V($net)-0.16}] $xr($net) 0.3
            br_v1 $V($net) [expr {$s*$G($net)}]
        }
        br_v metal1 $V($net) -$G($net) $G($net) 0.3
    }
    # ports NULLPH, VDD, VSS: metal2 stubs from their verticals to the left edge
    foreach {net y} {VDD 0.6 NULLPH 0 VSS -0.6} {
        br_v1 $V($net) $y ; br_h metal2 $y $xl $V($net) 0.3
        pin $net metal2 $xl [expr {$y-0.15}] [expr {$xl+0.3}] [expr {$y+0.15}]
    }
}

# --- the output conveyor --------------------------------------------------------
proc draw_ccii_out {} {
    # (first cut to come)
}

foreach cell {bridge ccii_out} {
    load $cell
    draw_$cell
    select top cell
    gds write $out/$cell.gds
}
quit -noprompt
