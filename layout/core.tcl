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

# br_tap DIR c a b ?M1?: a straight substrate tap (p-tap on the substrate,
# VSS), its centre line at y = c (DIR h) or x = c (DIR v) between a and b:
# p+ diffusion 0.41 wide with a contact line (licon, 0.17, 0.12 inside the
# tap) and local interconnect over it, and, unless M1 is 0, an mcon line
# and a metal1 strap. The tap, li and metal1 run past a and b by half
# their width, so that two taps meeting at a corner or a T join; the
# contact lines stop 0.3 short of it.
proc br_tap {dir c a b {m1 1}} {
    set layers {psubdiff 0.205 0.205  locali 0.085 0.085  psubdiffcont 0.085 -0.3}
    if {$m1} { lappend layers mcon 0.085 -0.3  metal1 0.115 0.115 }
    foreach {layer h e} $layers {
        if {$dir eq "h"} {
            rect $layer [expr {$a-$e}] [expr {$c-$h}] [expr {$b+$e}] [expr {$c+$h}]
        } else {
            rect $layer [expr {$c-$h}] [expr {$a-$e}] [expr {$c+$h}] [expr {$b+$e}]
        }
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

    # ---- substrate taps: a p-tap ring on VSS round the array and CB ----------
    # The diode wells (x +-17.355, y +-2.18..+-7.02) had no substrate tap of
    # their own; the switch rings were over 20 um away. One ring, symmetric
    # about y = 0 (and over the array about x = 0): sides at x = -17.8 and
    # +17.8 (0.24 um of tap-to-well space), strips along y = +-8.27 (1.05
    # um above the wells, as far out as the cell's edge allows) and a side
    # at x = 39.4 round CB, clear of its plates. The bar at x = +17.8 parts
    # array and capacitor; every well edge has tap within 6 um, and the
    # substrate under CB's bottom plate is tied down too. Only metal2 and
    # metal3/4 cross the ring. Its left side runs beside the C and D port
    # lines (x = -18.4): there it is tap and local interconnect only, no
    # metal1 strap, which halves what the ring adds to C and D (0.20 fF
    # each instead of 0.41); C and D cross it once each (Chi, Dlo at
    # y = +-0.9) and are mirror images throughout.
    set xa -17.8 ; set xb 17.8 ; set xc 39.4 ; set yt 8.27
    br_tap h  $yt $xa $xc
    br_tap h -$yt $xa $xc
    foreach x [list $xb $xc] { br_tap v $x -$yt $yt }
    br_tap v $xa -$yt $yt 0
    # tied to VSS: the switches' VSS lines (y = +-6.1) run on to x = -19,
    # then metal1 under the C / D port line (x = -18.4) to the ring
    foreach s {1 -1} {
        set y [expr {$s*$G(VSS)}]
        br_h metal2 $y $xr(VSS) -19.0 0.3 ; br_v1 -19.0 $y
        br_h metal1 $y -19.0 [expr {$xa+0.15}] 0.23
        br_sq mcon $xa $y 0.085
    }
}

# --- the output conveyor: helpers -----------------------------------------------
# One plan, drawn in three steps: two rows of devices face a channel of
# horizontal metal3 tracks, one track a net; every terminal drops to its
# track on a vertical metal2 line (via1 at the terminal, via2 on the track).
# Top row: the PMOS (X stage array, mirror loads, bias diodes, foot loads)
# and the two MIM capacitors; bottom row: the cascode array (PMOS, own
# well), the NMOS and the two high-po resistors.
# Geometry of the kit's generators (guard 1, full_metal 1), um from a
# device's centre, as the generated cells show it:
#   MOS: finger pitch p = L + 0.29; source/drain metal1 strips (0.23 wide)
#     at x = (i - nf/2) p, i = 0..nf (even i source, odd i drain), over
#     +-W/2 (W a finger); gate contact strips (metal1, 0.23 high) over each
#     finger at y = +-(W/2 + 0.275) (nfet) or +-(W/2 + 0.32) (pfet); guard
#     ring centred on the box +-(nf p/2 + 0.57) x +-(W/2 + 0.785 | 0.83),
#     with metal1 on the side that faces the channel (viagt or viagb).
#   res_high_po, w 1: strips at x = (i - (nx-1)/2) 1.48, end contacts
#     (metal1, 0.9 x 2) centred at y = +-(l/2 + 1.0); ring centred on
#     +-((nx-1)/2 1.48 + 1.065) x +-(l/2 + 2.645).
#   cap_mim_m3_1, 20 x 20: metal3 bottom plate +-10.93 x +-10.2, metal4 top
#     plate -10.535..9.075 x +-9.805.

set co_defs [dict create]
# co_r: a coordinate (um) on the 5 nm grid, as text
proc co_r {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
# co_rect LAYER x1 y1 x2 y2 with any corner order (um)
proc co_rect {layer x1 y1 x2 y2} {
    set xa [co_r [expr {min($x1,$x2)}]]; set xb [co_r [expr {max($x1,$x2)}]]
    set ya [co_r [expr {min($y1,$y2)}]]; set yb [co_r [expr {max($y1,$y2)}]]
    rect $layer $xa $ya $xb $yb
}
# co_gen NAME DEVICE PARAMS cx cy: one instance of a kit generator, its
# origin (the device's centre) at (cx, cy); one cell per parameter set.
proc co_gen {name device params cx cy} {
    global co_defs
    set key "$device $params"
    if {![dict exists $co_defs $key]} {
        box 0 0 0 0
        magic::gencell sky130::$device $name {*}$params
        select cell $name
        dict set co_defs $key [instance list celldef]
        delete
    }
    getcell [dict get $co_defs $key] child 0 0 parent [co_r $cx]um [co_r $cy]um
    identify $name
    select clear
}
# co_size ITEM: half width and half height of an item's box (um)
proc co_size {it} {
    switch [dict get $it kind] {
        mos {
            set p [expr {[dict get $it l] + 0.29}]
            set hw [expr {[dict get $it nf] * $p / 2.0 + 0.57}]
            set e [expr {[string match n* [dict get $it type]] ? 0.785 : 0.83}]
            return [list $hw [expr {[dict get $it w] / 2.0 + $e}]]
        }
        res { return [list [expr {([dict get $it nx] - 1) / 2.0 * 1.48 + 1.065}] \
                          [expr {[dict get $it l] / 2.0 + 2.645}]] }
        cap { set h [expr {[dict get $it w] / 2.0}]
              return [list [expr {$h + 0.93}] [expr {$h + 2.6}]] }
    }
}
# co_terms ITEM cx cy s: the item's terminals {x y net kind}; s = +1 when the
# channel is above the item (bottom row), -1 when below (top row).
proc co_terms {it cx cy s} {
    lassign [co_size $it] hw hh
    set t {}
    switch [dict get $it kind] {
        mos {
            set w [dict get $it w]; set l [dict get $it l]; set nf [dict get $it nf]
            set p [expr {$l + 0.29}]
            set yv [expr {$cy + $s * ($w / 2.0 - 0.13)}]
            for {set i 0} {$i <= $nf && ![dict exists $it dummy]} {incr i} {
                set net [dict get $it [expr {$i % 2 ? "D" : "S"}]]
                lappend t [list [expr {$cx + ($i - $nf / 2.0) * $p}] $yv $net sd]
            }
            set e [expr {[string match n* [dict get $it type]] ? 0.275 : 0.32}]
            set yg [expr {$cy + $s * ($w / 2.0 + $e + 0.015)}]
            if {![dict exists $it dummy]} {
                lappend t [list [expr {$cx - ($nf - 1) / 2.0 * $p}] $yg [dict get $it G] gate]
            }
            if {[dict get $it ring] ne ""} {
                set k [expr {[dict exists $it grp] ? "ringopt" : "ring"}]
                foreach sx [dict get $it sides] {
                    lappend t [list [expr {$cx + $sx * ($hw - 0.1)}] [expr {$cy + $s * $hh}] \
                                   [dict get $it ring] $k]
                }
                # a group's shared ring may also drop at a unit's left edge;
                # such optional drops are kept only where they clash with none
                if {[dict get $it sides] ne {-1 1} && [dict get $it sides] ne {-1}} {
                    lappend t [list [expr {$cx - $hw}] [expr {$cy + $s * $hh}] \
                                   [dict get $it ring] ringopt]
                }
            }
        }
        res {
            set nx [dict get $it nx]; set l [dict get $it l]
            set ye [expr {$cy + $s * ($l / 2.0 + 1.0)}]
            lappend t [list [expr {$cx - ($nx - 1) / 2.0 * 1.48}] $ye [dict get $it A] pad]
            lappend t [list [expr {$cx + ($nx - 1) / 2.0 * 1.48}] $ye [dict get $it B] pad]
            foreach sx {-1 1} {
                lappend t [list [expr {$cx + $sx * ($hw - 0.1)}] [expr {$cy + $s * $hh}] VSS ring]
            }
        }
        cap {
            set h [expr {[dict get $it w] / 2.0}]
            lappend t [list [expr {$cx + $h - 0.1}] [expr {$cy + $s * ($h + 0.2 - 0.3)}] [dict get $it bot] m3]
            lappend t [list [expr {$cx - 6.0}] [expr {$cy + $s * ($h + 0.2 + 1.6)}] [dict get $it top] m4]
        }
    }
    return $t
}
# co_draw ITEM cx cy s: the instance and its own wires (gate strips,
# resistor links, the capacitor's top-plate tab)
proc co_draw {it cx cy s} {
    set name [dict get $it name]
    switch [dict get $it kind] {
        mos {
            set w [dict get $it w]; set l [dict get $it l]; set nf [dict get $it nf]
            set vg [expr {$s > 0 ? "viagt 100" : "viagb 100"}]
            co_gen $name sky130_fd_pr__[dict get $it type] \
                "w $w l $l nf $nf guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 $vg" $cx $cy
            # the gate contacts facing the channel, joined on metal1
            set p [expr {$l + 0.29}]
            set e [expr {[string match n* [dict get $it type]] ? 0.275 : 0.32}]
            set yg [expr {$cy + $s * ($w / 2.0 + $e)}]
            set xg [expr {($nf - 1) / 2.0 * $p + $l / 2.0 - 0.08}]
            co_rect metal1 [expr {$cx - $xg}] [expr {$yg - 0.115}] [expr {$cx + $xg}] [expr {$yg + 0.115}]
            # abutted units: their ring metal1 made one strip (the generator
            # stops it 0.055 short of the box, which leaves 0.11 gaps)
            if {[dict exists $it grp]} {
                lassign [co_size $it] hw hh
                set yr [expr {$cy + $s * $hh}]
                co_rect metal1 [expr {$cx - $hw}] [expr {$yr - 0.115}] [expr {$cx + $hw}] [expr {$yr + 0.115}]
            }
            # a dummy: one metal1 plate over its channel-side end joins its
            # source and drain strips, its gate contacts and the ring (the
            # well's or substrate's supply), so that it stays off
            if {[dict exists $it dummy]} {
                set xd [expr {$nf * $p / 2.0 + 0.115}]
                co_rect metal1 [expr {$cx - $xd}] [expr {$cy + $s * ($w / 2.0 - 0.3)}] \
                               [expr {$cx + $xd}] [expr {$cy + $s * $hh}]
            }
        }
        res {
            set nx [dict get $it nx]; set l [dict get $it l]
            co_gen $name sky130_fd_pr__res_high_po_0p69 \
                "w 1.0 wmax 1.0 l $l nx $nx snake 0 guard 1 [expr {$s > 0 ? "viagt 100" : "viagb 100"}]" $cx $cy
            # the strips in series: metal1 links between neighbouring end
            # contacts, alternately at the far and the near end
            for {set i 0} {$i < $nx - 1} {incr i} {
                set x0 [expr {$cx + ($i - ($nx - 1) / 2.0) * 1.48}]
                set f [expr {$i % 2 ? $s : -$s}]
                set ye [expr {$cy + $f * ($l / 2.0 + 1.0)}]
                co_rect metal1 [expr {$x0 - 0.3}] [expr {$ye - 0.6}] [expr {$x0 + 1.78}] [expr {$ye + 0.6}]
            }
        }
        cap {
            set cw [dict get $it w]; set h [expr {$cw / 2.0}]
            co_gen $name sky130_fd_pr__cap_mim_m3_1 "w $cw l $cw" $cx $cy
            # the top plate out on a metal4 tab, down to metal3 1.3 um beyond
            # the bottom plate (capm.2b, capm.11)
            set x [expr {$cx - 6.0}]
            set y0 [expr {$cy + $s * ($h - 0.5)}]
            set y1 [expr {$cy + $s * ($h + 0.2 + 1.6)}]
            co_rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y1 + $s * 0.2}]
            co_rect metal3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]
            co_rect via3 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y1 + 0.16}]
        }
    }
}
# co_mos NAME TYPE W L NF S D G RING: one MOS item (W a finger)
proc co_mos {name type w l nf s d g ring} {
    return [dict create kind mos name $name type $type w $w l $l nf $nf S $s D $d G $g \
                ring $ring sides {-1 1}]
}
# co_pack ROW x0: centres along a row; ROW is {gap item gap item ...}
proc co_pack {row x0} {
    set x $x0; set out {}
    foreach {gap it} $row {
        lassign [co_size $it] hw hh
        set x [expr {$x + $gap + $hw}]
        lappend out [list $it $x $hh]
        set x [expr {$x + $hw}]
    }
    return $out
}
# co_units PATTERN A B: abutted units of A and B in the order of PATTERN;
# their guard rings merge, so only the ends of the group drop to the track
proc co_units {pattern a b} {
    set out {}; set ia 0; set ib 0; set n [string length $pattern]; set k 0
    foreach c [split $pattern ""] {
        if {$c eq "A"} {
            set it $a; dict set it name "[dict get $a name]_[incr ia]"
        } else {
            set it $b; dict set it name "[dict get $b name]_[incr ib]"
        }
        dict set it sides [expr {$k == 0 ? -1 : ($k == $n - 1 ? 1 : "")}]
        dict set it grp 1
        incr k
        lappend out $it
    }
    return $out
}

# co_ends UNITS DUMMY: a matched group with one dummy unit abutted at each
# end, in the group's shared ring; the dummies become the group's ends
# (their ring drops to the track), the former end units inner ones. A
# dummy's terminals are tied to that ring in the unit itself (co_draw), so
# that it adds no drop to the channel.
proc co_ends {units dummy} {
    dict set dummy grp 1
    dict set dummy dummy 1
    set l $dummy; dict set l name "[dict get $dummy name]_1"; dict set l sides -1
    set r $dummy; dict set r name "[dict get $dummy name]_2"; dict set r sides 1
    return [list $l {*}[lmap u $units {dict set u sides ""}] $r]
}

# co_drops TERMS s TRACKS: the metal2 drops {xl xh yl yh net} of a row
proc co_drops {terms s ytr} {
    set d {}
    foreach t $terms {
        lassign $t x y net kind
        set yt [dict get $ytr $net]
        if {$s < 0} {
            lappend d [list [expr {$x - 0.16}] [expr {$x + 0.16}] [expr {$yt - 0.19}] [expr {$y + 0.14}] $net $kind]
        } else {
            lappend d [list [expr {$x - 0.16}] [expr {$x + 0.16}] [expr {$y - 0.14}] [expr {$yt + 0.19}] $net $kind]
        }
    }
    return $d
}
# co_clash D1 D2: the pairs of drops of different nets closer than 0.14 um
proc co_clash {d1 d2 {opt 0}} {
    set n 0; set list {}
    foreach a $d1 {
        lassign $a xl xh yl yh na ka
        if {!$opt && $ka eq "ringopt"} continue
        foreach b $d2 {
            lassign $b bl bh byl byh nb kb
            if {$na eq $nb} continue
            if {!$opt && $kb eq "ringopt"} continue
            if {$bl - $xh < 0.14 && $xl - $bh < 0.14 && $byl - $yh < 0.14 && $yl - $byh < 0.14} {
                incr n; lappend list [list $a $b]
            }
        }
    }
    return [list $n $list]
}

# --- the output conveyor ----------------------------------------------------------
proc draw_ccii_out {} {
    # Gaps (um) between items: 0 = abutted units of one matched group, their
    # guard rings shared; 0.8 between devices; 2.5 where the well changes.
    set dv 0.8
    set wl 2.5
    # The X stage and its Z copy (MX, MZ: W/L 140/1.4 = 10 fingers of
    # 14/1.4 each): twenty one-finger units ABBA ABBA ABBA ABBA ABBA, A = MX,
    # B = MZ: the two centroids coincide, so linear gradients of Vt and
    # mobility cancel in the copy gain Z/X, the block's main budget.
    # Every unit has the same orientation (source left, drain right).
    set mx [co_mos MX pfet_01v8_lvt 14 1.4 1 VDD NX G VDD]
    set mz [co_mos MZ pfet_01v8_lvt 14 1.4 1 VDD NZ G VDD]
    set xz [co_units [string repeat ABBA 5] $mx $mz]
    # Their cascodes (15 fingers of 12 each): thirty one-finger units,
    # ABBA x 7 then AB; an odd count has no exact common centroid in a row,
    # this one is off by 1/30 of a unit pitch (0.1 um); the cascodes add
    # little to the copy error.
    set mxc [co_mos MXC pfet_01v8 12 1.5 1 NX X VC VDD]
    set mzc [co_mos MZC pfet_01v8 12 1.5 1 NZ Z VC VDD]
    set xzc [co_units "[string repeat ABBA 7]AB" $mxc $mzc]
    # The error amplifier's mirror loads M3/M4 (4 fingers of 6) and input
    # pair M1/M2 (4 fingers of 10): two-finger units ABBA, common centroid.
    set lo [co_units ABBA [co_mos M3 pfet_01v8_lvt 6 3 2 VDD N1 N1 VDD] \
                          [co_mos M4 pfet_01v8_lvt 6 3 2 VDD G N1 VDD]]
    set in [co_units ABBA [co_mos M1 nfet_01v8 10 2 2 TAIL N1 XS VSS] \
                          [co_mos M2 nfet_01v8 10 2 2 TAIL G Y VSS]]
    # The foot driver's pair MF1/MF2 (W 8): one-finger units of 4, ABBA.
    set fp [co_units ABBA [co_mos MF1 nfet_01v8 4 2 1 FTAIL FA FS VSS] \
                          [co_mos MF2 nfet_01v8 4 2 1 FTAIL FB TR VSS]]

    # top row (channel below): PMOS, then the capacitors
    set top {}
    set g 0.5
    # One dummy unit at each end of every matched group (the same device,
    # all terminals and the body on its well or substrate supply: off, and
    # dropped by LVS as shorted), so that the end units see the same
    # neighbours as the inner ones. M1/M2 and M3/M4 get one-finger dummies
    # of their finger's W/L: the neighbour that matters, at less area.
    set xz [co_ends $xz [co_mos MXZD pfet_01v8_lvt 14 1.4 1 VDD VDD VDD VDD]]
    foreach u $xz { lappend top $g $u; set g 0 }
    set g $dv
    set lo [co_ends $lo [co_mos M34D pfet_01v8_lvt 6 3 1 VDD VDD VDD VDD]]
    foreach u $lo { lappend top $g $u; set g 0 }
    # bias diodes, plain, beside the loads and the X stage they bias
    lappend top $dv [co_mos MBC pfet_01v8 1 6 1 VDD VC VC VDD]
    lappend top $dv [co_mos MB0 pfet_01v8_lvt 1 2 2 VDD IBIAS IBIAS VDD]
    lappend top $dv [co_mos MB1 pfet_01v8_lvt 1 2 1 VDD NB IBIAS VDD]
    # foot mirrors MF3..MF6, abutted and symmetric: the diode loads MF3/MF4
    # in the middle, their copies MF5/MF6 on the outside
    lappend top $dv [co_mos MF5 pfet_01v8_lvt 4 4 1 VDD FG FA VDD]
    lappend top 0 [co_mos MF3 pfet_01v8_lvt 4 4 1 VDD FA FA VDD]
    lappend top 0 [co_mos MF4 pfet_01v8_lvt 4 4 1 VDD FB FB VDD]
    lappend top 0 [co_mos MF6 pfet_01v8_lvt 4 4 1 VDD FM FB VDD]
    lappend top $wl [dict create kind cap name CC w 20 top NCC bot X]
    lappend top 3.0 [dict create kind cap name CF w 20 top NCF bot BT]

    # bottom row (channel above): the cascode array, then the NMOS
    set bot {}
    set g 0.5
    set xzc [co_ends $xzc [co_mos MXZCD pfet_01v8 12 1.5 1 VDD VDD VDD VDD]]
    foreach u $xzc { lappend bot $g $u; set g 0 }
    lappend bot $wl [co_mos MN1 nfet_01v8 4 2 1 VSS VC NB VSS]
    lappend bot $dv [co_mos MN0 nfet_01v8 4 2 1 VSS NB NB VSS]
    lappend bot $dv [co_mos MNT nfet_01v8 4 2 2 VSS TAIL NB VSS]
    set g $dv
    set in [co_ends $in [co_mos M12D nfet_01v8 10 2 1 VSS VSS VSS VSS]]
    foreach u $in { lappend bot $g $u; set g 0 }
    lappend bot $dv [co_mos MFT nfet_01v8 4 2 2 VSS FTAIL NB VSS]
    set g $dv
    foreach u $fp { lappend bot $g $u; set g 0 }
    # foot mirror MF7/MF8, abutted
    lappend bot $dv [co_mos MF7 nfet_01v8 4 4 1 VSS FM FM VSS]
    lappend bot 0 [co_mos MF8 nfet_01v8 4 4 1 VSS FG FM VSS]
    lappend bot $dv [co_mos MNF nfet_01v8 10 1 4 VSS BT FG VSS]
    # RZ 108 um as six strips of 18 in series, RF 30 as two of 15: both
    # ends of each resistor face the channel
    lappend bot $dv [dict create kind res name RF nx 2 l 15 A NCF B FG]
    lappend bot $dv [dict create kind res name RZ nx 6 l 18.0 A G B NCC]

    # ports: on the left edge (towards the bridge cell) or the right
    set left {VDD VSS X XS Y BT TR FS}
    set right {Z IBIAS}

    # --- terminals, tracks, and the bottom row's shift ------------------------
    set ptop [co_pack $top 0]
    set tterms {}
    foreach e $ptop {
        lassign $e it cx hh
        foreach t [co_terms $it $cx 0 -1] { lappend tterms $t }
    }
    # nets in the channel, ordered bottom to top by the share of their
    # terminals in the top row, so that most drops stay short
    set ordbot {}
    set pbot0 [co_pack $bot 0]
    foreach e $pbot0 {
        lassign $e it cx hh
        foreach t [co_terms $it $cx 0 1] { lappend ordbot $t }
    }
    set nt [dict create]; set nb [dict create]
    foreach t $tterms { dict incr nt [lindex $t 2]; dict incr nb [lindex $t 2] 0 }
    foreach t $ordbot { dict incr nb [lindex $t 2]; dict incr nt [lindex $t 2] 0 }
    set score {}
    dict for {n c} $nt {
        lappend score [list $n [expr {double($c) / ($c + [dict get $nb $n])}]]
    }
    set nets [lmap e [lsort -real -index 1 $score] {lindex $e 0}]
    set ytr [dict create]; set wtr [dict create]
    set y 0.0
    foreach n $nets {
        set w [expr {$n in {VDD VSS} ? 1.0 : 0.4}]
        dict set ytr $n [expr {$y + $w / 2.0}]
        dict set wtr $n $w
        set y [expr {$y + $w + 0.32}]
    }
    set hch [expr {$y - 0.32}]
    set gy 1.2
    # top row: boxes from hch + gy up; bottom row: boxes from -gy down.
    # The bottom row slides along the channel (steps of 25 nm, up to 6 um)
    # until no drop of its cascode array comes within 0.14 um of a drop of
    # another net from the top row; then the rest of the bottom row (after
    # the well gap) slides on its own in the same way (up to 12 um), until
    # no drop of either row clashes. The matched groups move as wholes, so
    # their arrangement is untouched. (Two steps: with the dummies, no single
    # shift under 18 um clears both parts at once.)
    set ttop {}
    foreach e $ptop {
        lassign $e it cx hh
        foreach t [co_terms $it $cx [expr {$hch + $gy + $hh}] -1] { lappend ttop $t }
    }
    set dtop [co_drops $ttop -1 $ytr]
    set ig [expr {2 * [llength $xzc]}]
    foreach step {1 2} {
        set best {}
        for {set k 0} {$k <= ($step == 1 ? 240 : 480)} {incr k} {
            if {$step == 1} {
                set sh [expr {$k * 0.025}]
            } else {
                lset bot $ig [expr {$wl + $k * 0.025}]
            }
            set tb {}
            foreach e [lrange [co_pack $bot $sh] 0 [expr {$step == 1 ? $ig / 2 - 1 : "end"}]] {
                lassign $e it cx hh
                foreach t [co_terms $it $cx [expr {-$gy - $hh}] 1] { lappend tb $t }
            }
            set db [co_drops $tb 1 $ytr]
            lassign [co_clash $dtop $db] n cl
            if {$best eq "" || $n < [lindex $best 1]} { set best [list $sh $n $cl $k] }
            if {$n == 0} break
        }
        set sh [lindex $best 0]
        if {$step == 2} { lset bot $ig [expr {$wl + [lindex $best 3] * 0.025}] }
    }
    puts "ccii_out: well gap after the cascode array [co_r [lindex $bot $ig]] um"
    lassign $best shift nclash clashes
    puts "ccii_out: channel [co_r $hch] um, [llength $nets] tracks, bottom row shifted [co_r $shift] um, $nclash drop clashes"
    if {$nclash > 0} { puts "ccii_out: WARNING: drops of different nets clash (shorts)" }
    foreach c $clashes { puts "ccii_out: clash $c" }
    set pbot [co_pack $bot $shift]
    set tbot {}
    foreach e $pbot {
        lassign $e it cx hh
        foreach t [co_terms $it $cx [expr {-$gy - $hh}] 1] { lappend tbot $t }
    }
    set dbot [co_drops $tbot 1 $ytr]
    # keep the optional ring drops that clash with nothing in the other row
    set keep {}
    foreach {terms s other} [list $ttop -1 $dbot $tbot 1 $dtop] {
        set k {}
        foreach t $terms {
            if {[lindex $t 3] eq "ringopt" && \
                [lindex [co_clash [co_drops [list $t] $s $ytr] $other 1] 0] > 0} continue
            lappend k $t
        }
        lappend keep $k
    }
    lassign $keep ttop tbot
    set dtop [co_drops $ttop -1 $ytr]; set dbot [co_drops $tbot 1 $ytr]
    lassign [co_clash $dtop $dbot 1] n0
    set no [llength [lsearch -all -index 3 $ttop ringopt]]
    set nb [llength [lsearch -all -index 3 $tbot ringopt]]
    puts "ccii_out: clashes between the rows after the optional drops: $n0 (kept $no top, $nb bottom)"
    lassign [co_clash $dtop $dtop 1] n1; lassign [co_clash $dbot $dbot 1] n2
    puts "ccii_out: clashes within the rows: $n1 top, $n2 bottom"

    # --- devices ---------------------------------------------------------------
    set xmax 0; set xmin 0
    foreach {rows s} [list $ptop -1 $pbot 1] {
        set nx0 ""; set nx1 ""; set ny0 ""; set ny1 ""
        foreach e $rows {
            lassign $e it cx hh
            set cy [expr {$s < 0 ? $hch + $gy + $hh : -$gy - $hh}]
            co_draw $it $cx $cy $s
            lassign [co_size $it] hw
            set xmax [expr {max($xmax, $cx + $hw)}]
            if {[dict get $it kind] eq "mos" && [string match p* [dict get $it type]]} {
                set a [expr {$cx - $hw}]; set b [expr {$cx + $hw}]
                if {$nx0 eq "" || $a < $nx0} { set nx0 $a }
                if {$nx1 eq "" || $b > $nx1} { set nx1 $b }
                set c [expr {$cy - $hh}]; set d [expr {$cy + $hh}]
                if {$ny0 eq "" || $c < $ny0} { set ny0 $c }
                if {$ny1 eq "" || $d > $ny1} { set ny1 $d }
            }
        }
        # one n-well over each row's PMOS (all at VDD), so that no two wells
        # stand closer than their spacing
        if {$nx0 ne ""} {
            co_rect nwell [expr {$nx0 - 0.3}] [expr {$ny0 - 0.3}] [expr {$nx1 + 0.3}] [expr {$ny1 + 0.3}]
        }
    }
    set xr [expr {$xmax + 0.5}]

    # --- terminals and drops ------------------------------------------------------
    set xs [dict create]
    foreach {terms s} [list $ttop -1 $tbot 1] {
        foreach t $terms {
            lassign $t x y net kind
            set yt [dict get $ytr $net]
            switch $kind {
                m3 {
                    co_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                    co_rect metal2 [expr {$x - 0.16}] [expr {$y - $s * 0.19}] [expr {$x + 0.16}] [expr {$yt + $s * 0.19}]
                }
                m4 {
                    co_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                    co_rect metal2 [expr {$x - 0.16}] [expr {$y - $s * 0.19}] [expr {$x + 0.16}] [expr {$yt + $s * 0.19}]
                }
                default {
                    co_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                    co_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                    co_rect metal2 [expr {$x - 0.16}] [expr {$y - $s * 0.16}] [expr {$x + 0.16}] [expr {$yt + $s * 0.19}]
                }
            }
            co_rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
            dict lappend xs $net $x
        }
    }

    # same-net drops from the two rows that meet a track side by side: one
    # piece of metal2 and via2 there, so that no notch or via gap remains
    foreach a [co_drops $ttop -1 $ytr] {
        lassign $a xl xh yl yh na
        foreach b [co_drops $tbot 1 $ytr] {
            lassign $b bl bh byl byh nb
            if {$na ne $nb || abs($xl - $bl) < 0.004 || abs($xl - $bl) > 0.6} continue
            set yt [dict get $ytr $na]
            set x0 [expr {min($xl, $bl)}]; set x1 [expr {max($xh, $bh)}]
            co_rect metal2 $x0 [expr {$yt - 0.19}] $x1 [expr {$yt + 0.19}]
            co_rect via2 [expr {$x0 + 0.02}] [expr {$yt - 0.14}] [expr {$x1 - 0.02}] [expr {$yt + 0.14}]
        }
    }

    # --- tracks and ports -------------------------------------------------------------
    foreach n $nets {
        set yt [dict get $ytr $n]; set w [dict get $wtr $n]
        set a [expr {[tcl::mathfunc::min {*}[dict get $xs $n]] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}[dict get $xs $n]] + 0.3}]
        if {$n in $left} { set a 0 }
        if {$n in $right} { set b $xr }
        co_rect metal3 $a [expr {$yt - $w / 2.0}] $b [expr {$yt + $w / 2.0}]
        if {$n in $left} {
            pin $n metal3 0 [co_r [expr {$yt - $w / 2.0}]] 1 [co_r [expr {$yt + $w / 2.0}]]
        }
        if {$n in $right} {
            pin $n metal3 [co_r [expr {$xr - 1}]] [co_r [expr {$yt - $w / 2.0}]] [co_r $xr] [co_r [expr {$yt + $w / 2.0}]]
        }
    }
}

foreach cell {bridge ccii_out} {
    load $cell
    draw_$cell
    select top cell
    gds write $out/$cell.gds
}
quit -noprompt
