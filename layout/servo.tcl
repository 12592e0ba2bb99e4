# layout/servo.tcl: the master-slave V_TUNE servo of CHOLA (cells/servo.spice), its replica gm_rep inside.
# Run from the project's root (mk/layout.mk):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/servo.tcl
# writes build/layout/servo.gds and build/layout/servo.mag (and one .mag per generated device beside it).
#
# Devices come from the kit's generators (sky130::*_draw of sky130A.tcl), one subcell per size, placed at
# hand-chosen rows; wires are plain boxes. Every transistor lies with its channel along x; its source and drain
# strips (metal1, one per diffusion contact) take a via1 at mid height and go down on metal2 to the channel
# below the row; its gate (top poly contacts, joined by one metal1 bar) goes up on metal2 to the channel above.
# A channel holds metal3 tracks, one per net; the tracks run right to a spine of metal4 columns, one per net,
# where the ports are labelled. The three MIM caps sit right of the spine and reach it on metal3.
# Series stacks share diffusion: a string of k units is one generator device of nf = k whose inner contacts
# are left open (each inner diffusion is the node between two units), so LVS sees the schematic's series units.
#
# Matching:
# - Replica input stacks M1a (inp = vrefp) and M1b (inn = vrefn), 25 units of 0.42 x 19.465 each (the units of
#   cells/gm_rep.spice: 0.685% shorter than the slaves' L_UNIT, tools/gen_cells.py REP_SHORT): five segments of five units a
#   side, rows P1..P5 cross-coupled A B / B A / A B / B A / A B. Interleaved so that a gradient along y moves
#   both sides alike (row centroids equal, both at row P3); along x the odd count of segments leaves A's
#   centroid a fifth of a segment left of B's (about 20 um over a 200 um row), the best five segments allow.
# - OTA pair XMIA/XMIB (8/4 each): two 4/4 halves a side, A B B A in one row in their own n-well (bulk cs):
#   common centroid along x, one row, so y gradients cancel too.
# - Diode strings: NDR0/NDT0 over MNR/MNT over NDT1/NDR1 (rows N14..N16): NDR and NDT cross-coupled, centroid
#   of both at the middle of N15; MNR and MNT split in 2-unit halves A B B A in N15 (same centroid); PDR and PDT
#   split the same way in P7 (A B B A). The copies thus match their diodes and each other to first order.
# - Trim legs share one vb diffusion row (N18) with the fixed legs, all 2/20 units, so their ratios hold.
#
# Taps: every transistor row has its own tap strip along its top (n-tap in the row's n-well for pfets, p-tap
# for nfets) tied to the row's bulk net; rows sit in separate wells 1.9 um or more apart.

set ROOT [pwd]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
file mkdir build/layout
set OUT $ROOT/build/layout
cd $OUT
# start clean: a servo.mag left by an earlier run would be loaded and drawn over
foreach f [glob -nocomplain srv_*.mag servo.mag servo.gds] { file delete $f }

proc R {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [R $x1]um [R $y1]um [R $x2]um [R $y2]um
    paint $layer
}
# via1 (drawn 0.26) with metal1 and metal2 pads 0.32 square
proc via1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 (drawn 0.28) with metal2 and metal3 pads 0.38
proc via2 {x y} {
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3 (drawn 0.32) with metal3 and metal4 pads 0.4
proc via3 {x y} {
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ---------------------------------------------------------------- device cells from the kit's generators
set made {}
proc devcell {kind W L nf} {
    global made OUT
    set name [string map {. p} "srv_${kind}_w${W}_l${L}_nf${nf}"]
    if {[lsearch $made $name] >= 0} { return $name }
    load $name
    box values 0 0 0 0
    switch $kind {
        n    { set p [sky130::sky130_fd_pr__nfet_01v8_defaults]; set gen sky130::sky130_fd_pr__nfet_01v8_draw }
        p    { set p [sky130::sky130_fd_pr__pfet_01v8_defaults]; set gen sky130::sky130_fd_pr__pfet_01v8_draw }
        plvt { set p [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]; set gen sky130::sky130_fd_pr__pfet_01v8_lvt_draw }
    }
    # no guard ring (the rows get tap strips); poly contacts on both ends, sources and drains with contacts
    set p [dict merge $p [list w $W l $L nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1]]
    $gen $p
    save $name
    lappend made $name
    return $name
}
proc capcell {W L} {
    global made OUT
    set name [string map {. p} "srv_mim_w${W}_l${L}"]
    if {[lsearch $made $name] >= 0} { return $name }
    load $name
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $W l $L nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $name
    lappend made $name
    return $name
}

# ---------------------------------------------------------------- the rows (top to bottom)
# A device: name kind W L nf gate {nets of the nf+1 source/drain strips, left to right; "-" = inner node}
# A row: kind (p: n-well, tap net given; n: p-tap to vss; std: the kit's inverters)
# (No comments inside the list below: Tcl would read their words as rows.)
# Row P6: each M3 is one 12/0.8 finger, as in every slave cell (cells/gm_*.spice, layout/gm_in.tcl); three 4/0.8
# fingers fall in another W bin of the kit's model and set the replica's drain 0.16% of V_TUNE off the slaves'
# (-0.16% at tt and ss_cold, +0.27% at ff_hot), which the slaves' gm followed (docs/failures.md 25, attempt 3).
set rows {
  {P1 p vdd {
     {M1a0 p 0.42 19.465 5 vrefp {vdd - - - - a1}}
     {M1b0 p 0.42 19.465 5 vrefn {vdd - - - - b1}} }}
  {P2 p vdd {
     {M1b1 p 0.42 19.465 5 vrefn {b1 - - - - b2}}
     {M1a1 p 0.42 19.465 5 vrefp {a1 - - - - a2}} }}
  {P3 p vdd {
     {M1a2 p 0.42 19.465 5 vrefp {a2 - - - - a3}}
     {M1b2 p 0.42 19.465 5 vrefn {b2 - - - - b3}} }}
  {P4 p vdd {
     {M1b3 p 0.42 19.465 5 vrefn {b3 - - - - b4}}
     {M1a3 p 0.42 19.465 5 vrefp {a3 - - - - a4}} }}
  {P5 p vdd {
     {M1a4 p 0.42 19.465 5 vrefp {a4 - - - - vtune_mon}}
     {M1b4 p 0.42 19.465 5 vrefn {b4 - - - - xb}} }}
  {P6 p vdd {
     {M2a p 4 20 1 vc {vtune_mon wa}}
     {M3a p 12 0.8 1 vc {wa ya}}
     {M3b p 12 0.8 1 vc {wb yb}}
     {M2b p 4 20 1 vc {xb wb}} }}
  {P7 p vdd {
     {PDRa p 1 20 2 pr {vdd - pdr2}}
     {PDTa p 1 20 2 pt {vdd - pdt2}}
     {PDTb p 1 20 2 pt {pdt2 - pt}}
     {PDRb p 1 20 2 pr {pdr2 - pr}} }}
  {P8 p vdd {
     {XPS p 2 20 9 sum {vdd sum vdd sum vdd sum vdd sum vdd sum}} }}
  {P9 p vdd {
     {XPO p 2 20 5 sum {vdd itn vdd itn vdd itn}}
     {XPD p 2 20 4 dump {vdd dump vdd dump vdd}} }}
  {P10 p vdd {
     {XMT p 2 20 5 sum {vdd cs vdd cs vdd cs}}
     {XPCS p 0.5 4 1 pdb {cs vdd}}
     {XPARK p 0.5 4 1 pdb {vc vdd}} }}
  {P11 p cs {
     {MIA1 p 4 4 1 pt {oa cs}}
     {MIB1 p 4 4 1 pr {cs vc}}
     {MIB2 p 4 4 1 pr {vc cs}}
     {MIA2 p 4 4 1 pt {cs oa}} }}
  {P12 p vdd {
     {SS4 plvt 1 0.5 1 trimb4 {l4 sum}} {SD4 plvt 1 0.5 1 trim4 {l4 dump}}
     {SS3 plvt 1 0.5 1 trimb3 {l3 sum}} {SD3 plvt 1 0.5 1 trim3 {l3 dump}}
     {SS2 plvt 1 0.5 1 trimb2 {l2 sum}} {SD2 plvt 1 0.5 1 trim2 {l2 dump}}
     {SS1 plvt 1 0.5 1 trimb1 {l1 sum}} {SD1 plvt 1 0.5 1 trim1 {l1 dump}}
     {SS0 plvt 1 0.5 1 trimb0 {l0 sum}} {SD0 plvt 1 0.5 1 trim0 {l0 dump}} }}
  {S13 std vdd {
     {ipd pd pdb} {ib0 trim0 trimb0} {ib1 trim1 trimb1} {ib2 trim2 trimb2} {ib3 trim3 trimb3} {ib4 trim4 trimb4} }}
  {N14 n vss {
     {NDR0 n 1 20 4 rep {rep - - - vss}}
     {NDT0 n 1 20 4 itn {itn - - - vss}} }}
  {N15 n vss {
     {MNRa n 1 20 2 rep {pr - mnr2}}
     {MNTa n 1 20 2 itn {pt - mnt2}}
     {MNTb n 1 20 2 itn {mnt2 - vss}}
     {MNRb n 1 20 2 rep {mnr2 - vss}} }}
  {N16 n vss {
     {NDT1 n 1 20 4 itn {itn - - - vss}}
     {NDR1 n 1 20 4 rep {rep - - - vss}} }}
  {N17 n vss {
     {XKA n 2 20 1 oa {oa ga}}
     {XLA n 2 20 1 ga {ga vss}}
     {XLB n 2 20 1 ga {vss gb}}
     {XKB n 2 20 1 oa {gb vc}}
     {M7a n 2 20 1 vb {ka vss}}
     {M7b n 2 20 1 vb {vss kb}} }}
  {N18 n vss {
     {XLFB4 n 2 20 6 vb {vss lf vss lf vss q4 vss}}
     {XLFR3 n 2 20 2 vb {fr vss q3}} }}
  {N19 n vss {
     {XCF n 4 4 3 vcas {sum lf sum lf}}
     {XCB4 n 4 4 1 vcas {l4 q4}}
     {XCB3 n 2 4 1 vcas {l3 q3}}
     {XSP2 n 2 4 4 vcas {l2 fr l2 fr l2}}
     {XSP1 n 2 4 2 vcas {l1 fr l1}}
     {XSP0 n 2 4 2 vcas {l0 fr dump}}
     {M8a n 2 4 1 vcas {ya ka}}
     {M8b n 2 4 1 vcas {yb kb}}
     {M5a n 2 4 1 vcas {za pa}}
     {M5b n 2 4 1 vcas {rep pb}} }}
  {N20 n vss {
     {M6a n 2 10 1 za {pa vss}}
     {M6b n 2 10 1 za {vss pb}}
     {M4a n 1 2 1 ya {vtune_mon za}}
     {M4b n 1 2 1 yb {xb rep}}
     {MPa n 0.42 16 1 pd {ya vss}}
     {MPb n 0.42 16 1 pd {vss yb}}
     {XPGB n 0.42 4 1 pd {gb vss}} }}
}
# MIM caps: name W L top bottom (XCC 6 pF to VDD; the replica's two leads)
set caps {
  {XCC 54.62 54.62 vc vdd}
  {CFa 11.03 11.03 ya vtune_mon}
  {CFb 11.03 11.03 yb xb}
}

# ---------------------------------------------------------------- placement along x, terminals
# For a generator device centred at (0,0): strip i of nf+1 at x = (i - nf/2)(L + 0.29), metal1 0.23 wide over
# the diffusion's height W; the top poly contacts at W/2 + 0.16 .. 0.5 (joined here by one metal1 bar).
set X0 4.0
set GAP 1.2
set PITCH 0.8
foreach row $rows {
    lassign $row rname rkind rnet devs
    set x $X0
    set hmax 0
    set placed {}
    if {$rkind eq "std"} {
        # tap cell first, then inverters abutted (unithd 0.46 um)
        set x [expr {$X0 + 0.46}]
        foreach d $devs {
            lappend placed [list $d $x]
            set x [expr {$x + 1.38}]
        }
        set hmax 1.36
    } else {
        foreach d $devs {
            lassign $d dn kind W L nf g sd
            set p [expr {$L + 0.29}]
            set half [expr {$nf * $p / 2.0 + 0.145}]
            set xc [R [expr {$x + $half}]]
            lappend placed [list $d $xc]
            set x [expr {$xc + $half + $GAP}]
            if {$W / 2.0 > $hmax} { set hmax [expr {$W / 2.0}] }
        }
    }
    dict set RX $rname [list $placed [expr {$x - $GAP}] $hmax]
}

# terminals: for each row, "up" terminals (gates, tap) and "down" terminals (sources, drains):
# {net x y_start} with y relative to the row's centre line
foreach row $rows {
    lassign $row rname rkind rnet devs
    lassign [dict get $RX $rname] placed xend hmax
    set up {}
    set dn {}
    if {$rkind eq "std"} {
        # VPWR up at the tap cell, VGND down at the tap cell (the rails are metal1)
        lappend up [list vdd [expr {$X0 + 0.23}] 1.24 rail]
        lappend dn [list vss [expr {$X0 + 0.23}] -1.24 rail]
        foreach pd $placed {
            lassign $pd d x
            lassign $d iname a y
            lappend up [list $a [expr {$x + 0.445}] [expr {1.19 - 1.36}] pinA]
            lappend up [list $y [expr {$x + 0.905}] [expr {1.36 - 1.36}] pinY]
        }
    } else {
        lappend up [list $rnet [expr {$X0 - 1.2}] [expr {$hmax + 1.15}] tap]
        foreach pd $placed {
            lassign $pd d xc
            lassign $d dn_ kind W L nf g sd
            set p [expr {$L + 0.29}]
            lappend up [list $g [expr {$xc + (0.5 - $nf / 2.0) * $p}] [expr {$W / 2.0 + 0.33}] gate]
            for {set i 0} {$i <= $nf} {incr i} {
                set net [lindex $sd $i]
                if {$net ne "-"} {
                    lappend dn [list $net [expr {$xc + ($i - $nf / 2.0) * $p}] 0 sd]
                }
            }
        }
    }
    dict set TERM $rname [list $up $dn]
}

# ---------------------------------------------------------------- vertical positions and tracks
proc uniqnets {terms} {
    set l {}
    foreach t $terms { set n [lindex $t 0]; if {[lsearch $l $n] < 0} { lappend l $n } }
    return $l
}
set y 0.0
set prev ""
set rowy {}
foreach row $rows {
    lassign $row rname rkind rnet devs
    lassign [dict get $RX $rname] placed xend hmax
    lassign [dict get $TERM $rname] up dn
    set gnets [uniqnets $up]
    set ng [llength $gnets]
    if {$prev eq ""} {
        # top channel: gate tracks of the first row only
        set ytop 0.0
        set yc [expr {$ytop - 2.3 - ($ng - 1) * $PITCH - $hmax}]
    } else {
        lassign $prev pname pyc ph pnd
        set ysd_last [expr {$pyc - $ph - 1.3 - ($pnd - 1) * $PITCH}]
        set yc [expr {$ysd_last - $PITCH - 0.4 - ($ng - 1) * $PITCH - 2.3 - $hmax}]
    }
    set yc [R $yc]
    # gate tracks, bottom-up from the row's top
    set k 0
    foreach n $gnets {
        dict set TRK $rname,up,$n [R [expr {$yc + $hmax + 2.3 + $k * $PITCH}]]
        incr k
    }
    set snets [uniqnets $dn]
    set k 0
    foreach n $snets {
        dict set TRK $rname,dn,$n [R [expr {$yc - $hmax - 1.3 - $k * $PITCH}]]
        incr k
    }
    dict set ROWY $rname $yc
    set prev [list $rname $yc $hmax [llength $snets]]
}

# ---------------------------------------------------------------- the spine: one metal4 column per net
set xmax 0
foreach row $rows {
    lassign [dict get $RX [lindex $row 0]] placed xend hmax
    if {$xend > $xmax} { set xmax $xend }
}
set SPX [R [expr {$xmax + 3.0}]]
set nets {}
foreach row $rows {
    lassign [dict get $TERM [lindex $row 0]] up dn
    foreach t [concat $up $dn] { set n [lindex $t 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
}
foreach c $caps { foreach n [lrange $c 3 4] { if {[lsearch $nets $n] < 0} { lappend nets $n } } }
set k 0
foreach n $nets { dict set COL $n [R [expr {$SPX + $k * 1.0}]]; incr k }
set SPXEND [expr {$SPX + ($k - 1) * 1.0}]

# ---------------------------------------------------------------- draw
load servo
select top cell
foreach row $rows {
    lassign $row rname rkind rnet devs
    lassign [dict get $RX $rname] placed xend hmax
    set yc [dict get $ROWY $rname]
    if {$rkind eq "std"} {
        # the kit's cells, origin at their lower left; rails at yc -/+ 1.36
        set ybot [expr {$yc - 1.36}]
        box values [R $X0]um [R $ybot]um [R $X0]um [R $ybot]um
        getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
        foreach pd $placed {
            lassign $pd d x
            box values [R $x]um [R $ybot]um [R $x]um [R $ybot]um
            getcell sky130_fd_sc_hd__inv_1 child 0 0
        }
    } else {
        foreach pd $placed {
            lassign $pd d xc
            lassign $d dn_ kind W L nf g sd
            set cell [devcell $kind $W $L $nf]
            load servo
            box values [R $xc]um [R $yc]um [R $xc]um [R $yc]um
            getcell $cell child 0 0
            # gate bar over every finger's top poly contact
            set p [expr {$L + 0.29}]
            set xl [expr {$xc - $nf * $p / 2.0 + 0.2}]
            set xr [expr {$xc + $nf * $p / 2.0 - 0.2}]
            rect m1 $xl [expr {$yc + $W / 2.0 + 0.16}] $xr [expr {$yc + $W / 2.0 + 0.5}]
        }
        # tap strip along the top of the row
        set tx0 [expr {$X0 - 1.5}]
        set tx1 [expr {$xend + 0.5}]
        set ty0 [expr {$yc + $hmax + 0.95}]
        if {$rkind eq "p"} { set sd nsd; set sc nsc } else { set sd psd; set sc psc }
        rect $sd $tx0 $ty0 $tx1 [expr {$ty0 + 0.41}]
        rect $sc [expr {$tx0 + 0.12}] [expr {$ty0 + 0.12}] [expr {$tx1 - 0.12}] [expr {$ty0 + 0.29}]
        rect li [expr {$tx0 + 0.04}] [expr {$ty0 + 0.12}] [expr {$tx1 - 0.04}] [expr {$ty0 + 0.29}]
        set tcx [expr {$X0 - 1.2}]
        rect mcon [expr {$tcx - 0.085}] [expr {$ty0 + 0.12}] [expr {$tcx + 0.085}] [expr {$ty0 + 0.29}]
        rect m1 [expr {$tcx - 0.16}] [expr {$ty0 + 0.045}] [expr {$tcx + 0.16}] [expr {$ty0 + 0.365}]
        if {$rkind eq "p"} {
            rect nwell [expr {$tx0 - 0.4}] [expr {$yc - $hmax - 0.8}] [expr {$tx1 + 0.4}] [expr {$ty0 + 0.8}]
        }
    }
}

# stubs: metal2 from each terminal to its track, via2 onto the metal3 track
foreach row $rows {
    lassign $row rname rkind rnet devs
    set yc [dict get $ROWY $rname]
    lassign [dict get $TERM $rname] up dn
    foreach t $up {
        lassign $t net x yr what
        set x [R $x]
        set ys [R [expr {$yc + $yr}]]
        if {$what eq "pinA" || $what eq "pinY"} {
            # the cell's pin on li: mcon, metal1 pad, via1
            rect mcon [expr {$x - 0.085}] [expr {$ys - 0.085}] [expr {$x + 0.085}] [expr {$ys + 0.085}]
            rect m1 [expr {$x - 0.13}] [expr {$ys - 0.16}] [expr {$x + 0.13}] [expr {$ys + 0.16}]
            rect m2 [expr {$x - 0.13}] [expr {$ys - 0.16}] [expr {$x + 0.13}] [expr {$ys + 0.16}]
            rect via1 [expr {$x - 0.13}] [expr {$ys - 0.13}] [expr {$x + 0.13}] [expr {$ys + 0.13}]
        } else {
            via1 $x $ys
        }
        set yt [dict get $TRK $rname,up,$net]
        rect m2 [expr {$x - 0.13}] $ys [expr {$x + 0.13}] $yt
        via2 $x $yt
        lappend TX($net,$yt) $x
    }
    foreach t $dn {
        lassign $t net x yr what
        set x [R $x]
        set ys [R [expr {$yc + $yr}]]
        via1 $x $ys
        set yt [dict get $TRK $rname,dn,$net]
        rect m2 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] $ys
        via2 $x $yt
        lappend TX($net,$yt) $x
    }
}
# tracks: metal3 from the leftmost stub to the net's column, via3 onto the column
foreach key [array names TX] {
    lassign [split $key ,] net yt
    set xs [lsort -real $TX($key)]
    set xc [dict get $COL $net]
    rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$yt - 0.17}] [expr {$xc + 0.2}] [expr {$yt + 0.17}]
    via3 $xc $yt
    lappend CY($net) $yt
}

# MIM caps right of the spine, stacked upward from the top row's level
set cx [R [expr {$SPXEND + 4.0}]]
set cy 2.0
foreach c $caps {
    lassign $c cn W L top bot
    set cell [capcell $W $L]
    load servo
    # generator: capm from -W/2-0.6 .. W/2-0.6 (x), +-L/2 (y) about its origin; bottom plate metal3 0.2 beyond
    set ox [R [expr {$cx + $W / 2.0 + 1.0}]]
    set oy [R [expr {$cy + $L / 2.0 + 0.5}]]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0
    # bottom plate: metal3 strap left from the plate's lower part to the column
    set yb [R [expr {$oy - $L / 2.0 + 0.5}]]
    set xcb [dict get $COL $bot]
    rect m3 [expr {$xcb - 0.2}] [expr {$yb - 0.2}] [expr {$ox - $W / 2.0 - 0.6}] [expr {$yb + 0.2}]
    via3 $xcb $yb
    lappend CY($bot) $yb
    # top plate: metal4 out to the left beyond the plate, via3 down 2.3 um clear of the plate (capm.11: 1.34 um
    # from the MIM to any other metal3), metal3 strap to the column
    set yt [R [expr {$oy + $L / 2.0 - 1.0}]]
    set xv [R [expr {$ox - $W / 2.0 - 3.0}]]
    rect m4 [expr {$xv - 0.2}] [expr {$yt - 0.2}] [expr {$ox - $W / 2.0}] [expr {$yt + 0.2}]
    via3 $xv $yt
    set xct [dict get $COL $top]
    rect m3 [expr {$xct - 0.2}] [expr {$yt - 0.2}] $xv [expr {$yt + 0.2}]
    via3 $xct $yt
    lappend CY($top) $yt
    set cy [expr {$cy + $L + 3.0}]
}

# columns: metal4 from the net's lowest to its highest via
foreach net $nets {
    if {![info exists CY($net)]} { continue }
    set ys [lsort -real $CY($net)]
    set xc [dict get $COL $net]
    rect m4 [expr {$xc - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$xc + 0.2}] [expr {[lindex $ys end] + 0.4}]
    dict set CTOP $net [lindex $ys end]
}

# ports: labelled on their metal4 column, at its top
set ports {vrefp vrefn trim0 trim1 trim2 trim3 trim4 pd vb vcas vc vtune_mon vdd vss}
set pi 1
foreach n $ports {
    set xc [dict get $COL $n]
    set yt [dict get $CTOP $n]
    box values [R [expr {$xc - 0.2}]]um [R [expr {$yt - 0.2}]]um [R [expr {$xc + 0.2}]]um [R [expr {$yt + 0.2}]]um
    label $n c metal4
    port make $pi
    incr pi
}

select top cell
puts "servo bbox (um): [box values]"
save servo
gds write servo.gds
quit -noprompt
