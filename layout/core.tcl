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
# rect LAYER x1 y1 x2 y2: paint a rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# pin NAME LAYER x1 y1 x2 y2: a port of the top cell, labelled on metal
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# --- the bridge cell ------------------------------------------------------------
proc draw_bridge {} {
    # (first cut to come)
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
        cap { return {10.93 12.6} }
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
            for {set i 0} {$i <= $nf} {incr i} {
                set net [dict get $it [expr {$i % 2 ? "D" : "S"}]]
                lappend t [list [expr {$cx + ($i - $nf / 2.0) * $p}] $yv $net sd]
            }
            set e [expr {[string match n* [dict get $it type]] ? 0.275 : 0.32}]
            set yg [expr {$cy + $s * ($w / 2.0 + $e + 0.015)}]
            lappend t [list [expr {$cx - ($nf - 1) / 2.0 * $p}] $yg [dict get $it G] gate]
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
            lappend t [list [expr {$cx + 9.9}] [expr {$cy + $s * (10.2 - 0.3)}] [dict get $it bot] m3]
            lappend t [list [expr {$cx - 6.0}] [expr {$cy + $s * (10.2 + 1.6)}] [dict get $it top] m4]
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
            co_gen $name sky130_fd_pr__cap_mim_m3_1 "w 20 l 20" $cx $cy
            # the top plate out on a metal4 tab, down to metal3 1.3 um beyond
            # the bottom plate (capm.2b, capm.11)
            set x [expr {$cx - 6.0}]
            set y0 [expr {$cy + $s * 9.5}]
            set y1 [expr {$cy + $s * (10.2 + 1.6)}]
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
    # The X stage and its Z copy (MX, MZ: W 100 = 10 fingers of 10 each):
    # twenty one-finger units ABBA ABBA ABBA ABBA ABBA, A = MX, B = MZ: the
    # two centroids coincide, so linear gradients of Vt and mobility cancel
    # in the copy gain Z/X, the block's main budget (1.17 % sigma).
    # Every unit has the same orientation (source left, drain right).
    set mx [co_mos MX pfet_01v8_lvt 10 1 1 VDD NX G VDD]
    set mz [co_mos MZ pfet_01v8_lvt 10 1 1 VDD NZ G VDD]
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
    foreach u $xz { lappend top $g $u; set g 0 }
    set g $dv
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
    lappend top $wl [dict create kind cap name CC top NCC bot X]
    lappend top 3.0 [dict create kind cap name CF top NCF bot BT]

    # bottom row (channel above): the cascode array, then the NMOS
    set bot {}
    set g 0.5
    foreach u $xzc { lappend bot $g $u; set g 0 }
    lappend bot $wl [co_mos MN1 nfet_01v8 4 2 1 VSS VC NB VSS]
    lappend bot $dv [co_mos MN0 nfet_01v8 4 2 1 VSS NB NB VSS]
    lappend bot $dv [co_mos MNT nfet_01v8 4 2 2 VSS TAIL NB VSS]
    set g $dv
    foreach u $in { lappend bot $g $u; set g 0 }
    lappend bot $dv [co_mos MFT nfet_01v8 4 2 2 VSS FTAIL NB VSS]
    set g $dv
    foreach u $fp { lappend bot $g $u; set g 0 }
    # foot mirror MF7/MF8, abutted
    lappend bot $dv [co_mos MF7 nfet_01v8 4 4 1 VSS FM FM VSS]
    lappend bot 0 [co_mos MF8 nfet_01v8 4 4 1 VSS FG FM VSS]
    lappend bot $dv [co_mos MNF nfet_01v8 10 1 4 VSS BT FG VSS]
    # RZ 90 um as four strips of 22.5 in series, RF 30 as two of 15: both
    # ends of each resistor face the channel
    lappend bot $dv [dict create kind res name RF nx 2 l 15 A NCF B FG]
    lappend bot $dv [dict create kind res name RZ nx 4 l 22.5 A G B NCC]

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
    # until no drop of one row comes within 0.14 um of a drop of another net
    # from the other row; the matched groups move as wholes, so their
    # arrangement is untouched.
    set ttop {}
    foreach e $ptop {
        lassign $e it cx hh
        foreach t [co_terms $it $cx [expr {$hch + $gy + $hh}] -1] { lappend ttop $t }
    }
    set dtop [co_drops $ttop -1 $ytr]
    set best {}
    for {set k 0} {$k <= 240} {incr k} {
        set sh [expr {$k * 0.025}]
        set tb {}
        foreach e [co_pack $bot $sh] {
            lassign $e it cx hh
            foreach t [co_terms $it $cx [expr {-$gy - $hh}] 1] { lappend tb $t }
        }
        set db [co_drops $tb 1 $ytr]
        lassign [co_clash $dtop $db] n cl
        if {$best eq "" || $n < [lindex $best 1]} { set best [list $sh $n $cl] }
        if {$n == 0} break
    }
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
