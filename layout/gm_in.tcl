# gm_in: the filter's input transconductor (cells/gm_in.spice), drawn from the kit's device generators.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_in.tcl
# Writes build/layout/gm_in.gds and build/layout/gm_in.mag (with its device cells gm_in_*.mag).
#
# Floorplan (um, origin at the first input pair's row; 294.0 x 41.5 overall):
#   y  -4.6 .. 13.3   one n-well ringed by an n-tap guard ring on vdd: the matched input array (two rows of
#                     six pairs and an end dummy at each row end, gate buses below each row, x and chain
#                     tracks above)
#   y -15.0 ..  -5.8  routing channel: one met3 track a net, met2 drops to it
#   y -27.9 .. -15.9  from the left: M2a M2b with M3a M3b above them in their own n-well and n-tap ring,
#                     the two lead MIMs, then the nfets in one row inside a p-tap guard ring on vss
# Series stacks: the input units are drawn as pairs (nf 2): two gates on one strip whose middle diffusion is
# the series node. Magic extracts each finger as its own 0.42/17.83 device with that node between them, as
# in the schematic, so LVS needs no series merging; the pairs are joined into stacks in metal.
# Layers: met1 at the devices and in the array's gaps, met2 vertical, met3 horizontal tracks, met4 to the MIMs.

set out build/layout
file mkdir $out
units internal
snap internal

# ---- primitives: all coordinates in um on the 5 nm grid -------------------------------------------
proc g5 {v} { format %.3f [expr {round($v*200.0)/200.0}] }
proc r {layer x1 y1 x2 y2} { box [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um; paint $layer }
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq m1 $x $y 0.2; sq m2 $x $y 0.2; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.25; sq m3 $x $y 0.25; sq via2 $x $y 0.15 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.3; sq via3 $x $y 0.16 }
proc v13 {x y} { v1 $x $y; v2 $x $y }
# a met1 wire from (x1,y1) to (x2,y2), horizontal or vertical, 0.3 wide
proc w1 {x1 y1 x2 y2} { wire_ m1 $x1 $y1 $x2 $y2 0.15 }
proc w2 {x1 y1 x2 y2} { wire_ m2 $x1 $y1 $x2 $y2 0.15 }
proc w4 {x1 y1 x2 y2} { wire_ m4 $x1 $y1 $x2 $y2 0.3 }
proc wire_ {l x1 y1 x2 y2 h} {
    r $l [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
# a tap strip 0.5 wide (diffusion, licon, li, mcon, met1); ty = n or p
proc tap {ty x1 y1 x2 y2} {
    r ${ty}sd $x1 $y1 $x2 $y2
    set c [expr {$x2-$x1 < $y2-$y1}]
    if {$c} { set a 0.165; set b 0.3 } else { set a 0.3; set b 0.165 }
    r ${ty}sc [expr {$x1+$a}] [expr {$y1+$b}] [expr {$x2-$a}] [expr {$y2-$b}]
    if {$c} { set a 0.085; set b 0.2 } else { set a 0.2; set b 0.085 }
    r li [expr {$x1+$a}] [expr {$y1+$b}] [expr {$x2-$a}] [expr {$y2-$b}]
    if {$c} { set a 0.165; set b 0.3 } else { set a 0.3; set b 0.165 }
    r mcon [expr {$x1+$a}] [expr {$y1+$b}] [expr {$x2-$a}] [expr {$y2-$b}]
    r m1 $x1 $y1 $x2 $y2
}
proc ring {ty x1 y1 x2 y2} {
    tap $ty $x1 $y1 $x2 [expr {$y1+0.5}]; tap $ty $x1 [expr {$y2-0.5}] $x2 $y2
    tap $ty $x1 $y1 [expr {$x1+0.5}] $y2; tap $ty [expr {$x2-0.5}] $y1 $x2 $y2
}

# ---- device cells: one per size, each drawn by the kit's generator at its origin --------------------
proc dev {name kind params} {
    set p [dict merge [sky130::${kind}_defaults] $params]
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sky130::${kind}_draw $p
    popstack
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}
set P sky130_fd_pr__pfet_01v8
set N sky130_fd_pr__nfet_01v8
# input and dummy units, 0.42 x 17.83: two in series on one strip (nf 2, middle diffusion shared); poly
# contact only below (topc 0), so every diffusion can be reached from above (the dummies' middle node)
dev gm_in_pair $P {w 0.42 l 17.83 nf 2 guard 0 topc 0 botc 1}
# the end dummy of each row: one unit, same strip and pitch, all terminals on vdd (dropped by LVS)
dev gm_in_end  $P {w 0.42 l 17.83 nf 1 guard 0 topc 0 botc 1}
dev gm_in_m2 $P {w 4 l 20 guard 0}
dev gm_in_m3 $P {w 12 l 0.8 guard 0}
foreach {n w l} {m7 2 20  m8 2 4  m4 1 2  mp 0.42 16  m5 8.5 4  m6 8.5 10} {
    dev gm_in_$n $N [list w $w l $l guard 0]
}
# side a's lead 130 fF (CF_IN_A); side b's, the side that drives out, 250 fF (tools/gen_cells.py QUIET_LEAD)
dev gm_in_cfa sky130_fd_pr__cap_mim_m3_1 {w 7.912 l 7.912}
dev gm_in_cfb sky130_fd_pr__cap_mim_m3_1 {w 11.03 l 11.03}
# the supply's MIM (tools/gen_cells.py SUPPLY_TRIM): CKb from kb to vdd, 220 fF
dev gm_in_ckb sky130_fd_pr__cap_mim_m3_1 {w 10.338 l 10.338}

cellname create gm_in
load gm_in

# ---- the matched array ------------------------------------------------------------------------------
# Pattern: each row holds six pairs, A B Da Db B A in row 0 and B A Db Da A B in row 1 (A: M1a on inp,
# B: M1b on inn, Da: dummy on inn over xa, Db: dummy on inp over xb). Each of A, B, Da and Db has its
# centroid at the array's centre in x and y, so linear gradients of V_T and of the sheet resistance
# cancel between the two stacks and between the two dummies; every pair sees the same neighbours'
# pitch, and a one-unit end dummy (gate, source and drain on vdd) closes each row.
# Slot k is centred at x = 20 + 40k; gap j (between slots j-1 and j) at x = 40j; rows at y = 0 and 8.
# Chains: A = r0k0 - r1k1 - r1k4 - r0k5 (xa at r0k0's left, vdd at r0k5's right);
#         B = r1k0 - r0k1 - r0k4 - r1k5 (vdd at r1k0's left, xb at r1k5's right).
set Y1 8.0
set pat {{A B Da Db B A} {B A Db Da A B}}
set gate {A inp B inn Da inn Db inp}
foreach row {0 1} y0 [list 0 $Y1] {
    foreach kind [lindex $pat $row] k {0 1 2 3 4 5} {
        set xc [expr {20 + 40*$k}]
        place gm_in_pair $xc $y0
        # gate: a met1 tab from each finger's poly contact down to its bus (met3, inp at y0-2, inn at y0-3)
        set by [expr {[dict get $gate $kind] eq "inp" ? $y0-2.0 : $y0-3.0}]
        foreach fx [list [expr {$xc-9.06}] [expr {$xc+9.06}]] {
            r m1 [expr {$fx-0.2}] $by [expr {$fx+0.2}] [expr {$y0-0.3}]
            v13 $fx $by
        }
        if {$kind eq "Da" || $kind eq "Db"} {
            # dummy: source, middle and drain strapped above the row, then up to its x track
            foreach px [list [expr {$xc-18.12}] $xc [expr {$xc+18.12}]] {
                r m1 [expr {$px-0.115}] [expr {$y0+0.3}] [expr {$px+0.115}] [expr {$y0+1.3}]
            }
            r m1 [expr {$xc-18.235}] [expr {$y0+1.0}] [expr {$xc+18.235}] [expr {$y0+1.3}]
            set ty [expr {$kind eq "Da" ? $y0+2.9 : $y0+3.8}]
            w1 $xc [expr {$y0+1.15}] $xc $ty
            v13 $xc $ty
        }
    }
    # end dummies: source, gate and drain joined in met1 (all on vdd)
    foreach xc {-10.94 250.94} {
        place gm_in_end $xc $y0
        foreach s {-1 1} {
            set px [expr {$xc + $s*9.06}]
            r m1 [expr {min($px, $px-$s*0.3)-0.115}] [expr {$y0-0.465}] [expr {max($px, $px-$s*0.3)+0.115}] [expr {$y0-0.235}]
            r m1 [expr {$px-0.115}] [expr {$y0-0.465}] [expr {$px+0.115}] [expr {$y0+0.39}]
        }
    }
}
# pad centre of gap j's left (L) or right (R) diffusion, at row y0
proc pad {j side} { expr {$side eq "L" ? 40*$j-1.88 : 40*$j+1.88} }
set py0 0.18
set py1 [expr {$Y1+0.18}]
# gaps 1 and 5: two diagonals cross. r0-left to r1-right in met1 through the gap's middle;
# r1-left to r0-right in met2 (gap 1: A1-A2 and B2-B1; gap 5: B4-B3 and A3-A4)
foreach j {1 5} {
    set xm [expr {40*$j}]
    w1 [pad $j L] $py0 $xm $py0; w1 $xm $py0 $xm $py1; w1 $xm $py1 [pad $j R] $py1
    w1 [pad $j L] $py1 [expr {$xm-1.0}] $py1; v1 [expr {$xm-1.0}] $py1
    w1 [pad $j R] $py0 [expr {$xm+1.0}] $py0; v1 [expr {$xm+1.0}] $py0
    w2 [expr {$xm-1.0}] $py1 [expr {$xm-1.0}] $py0; w2 [expr {$xm-1.0}] $py0 [expr {$xm+1.0}] $py0
}
# gaps 2 and 4: the chains' long links on track t1 (met3, 2.0 above each row): B1-B4 in row 0, A2-A3 in row 1
foreach y0 [list 0 $Y1] {
    set py [expr {$y0+0.18}]; set ty [expr {$y0+2.0}]
    w1 [pad 2 L] $py 79.0 $py; w1 79.0 $py 79.0 $ty; v13 79.0 $ty
    w1 [pad 4 R] $py 161.0 $py; w1 161.0 $py 161.0 $ty; v13 161.0 $ty
    r m3 78.75 [expr {$ty-0.2}] 161.25 [expr {$ty+0.2}]
}
# gap 0: xa from A1 (row 0) up to track t2; B2's vdd end (row 1) joined to the end dummy
w1 [pad 0 R] $py0 1.0 $py0; w1 1.0 $py0 1.0 2.9; v13 1.0 2.9
w1 [pad 0 L] $py1 [pad 0 R] $py1
# gap 6: A4's vdd end (row 0) joined to the end dummy; xb from B3 (row 1) up to track t3
w1 [pad 6 L] $py0 [pad 6 R] $py0
w1 [pad 6 L] $py1 239.0 $py1; w1 239.0 $py1 239.0 [expr {$Y1+3.8}]; v13 239.0 [expr {$Y1+3.8}]
# x tracks (met3): xa on t2 (y0+2.9) from the left tie to its dummy, xb on t3 (y0+3.8) from its dummy to
# the right tie; row 0's Da is at slot 2, row 1's at slot 3
r m3 -25.25 2.7 100.25 3.1
r m3 -25.25 [expr {$Y1+2.7}] 140.25 [expr {$Y1+3.1}]
r m3 139.75 3.6 265.25 4.0
r m3 99.75 [expr {$Y1+3.6}] 265.25 [expr {$Y1+4.0}]
# gate buses (met3), the full width of each row; the rows' buses are tied at the left end in met2
foreach y0 [list 0 $Y1] {
    r m3 -23.5 [expr {$y0-2.25}] 243.0 [expr {$y0-1.75}]
    r m3 -23.5 [expr {$y0-3.25}] 243.0 [expr {$y0-2.75}]
}
v2 -23.0 -2.0; v2 -23.0 [expr {$Y1-2.0}]; w2 -23.0 -2.0 -23.0 [expr {$Y1-2.0}]
v2 -22.0 -3.0; v2 -22.0 [expr {$Y1-3.0}]; w2 -22.0 -3.0 -22.0 [expr {$Y1-3.0}]
# end dummies to vdd: met1 from their outer pads to the top of the n-tap ring
foreach x {-21.0 261.0} px {-20.0 260.0} {
    w1 $px $py0 $x $py0; w1 $px $py1 $x $py1; w1 $x $py0 $x 12.8
}

# ---- array ends: x ties and the n-well ----------------------------------------------------------------
# y tracks (the boosters' outputs, where every fF costs phase: 20 fF ~ 0.06 deg at 30 Hz) lie at the top with
# 0.8 um to their neighbours; the rest at 0.8 um pitch
set track {ya -6.0 yb -7.2 xa -8.4 xb -9.2 vc -10.0 vdc -10.8 vcas -11.6 vb -12.4 pd -13.2 za -14.0 out -14.8}
set span {}
proc drop {net x y {via 1}} {
    # met2 from (x, y) to the net's track, via2 on the track; via1 at the start unless via = 0
    global track span
    set ty [dict get $track $net]
    if {$via} { v1 $x $y }
    w2 $x $y $x $ty; v2 $x $ty
    dict lappend span $net $x
}
# the rows' x tracks tied in met2 at each end (xa at x = -25, xb at 265) and dropped to the channel
foreach side {a b} xt {-25.0 265.0} xy {2.9 3.8} {
    v2 $xt $xy; v2 $xt [expr {$Y1+$xy}]; w2 $xt [expr {$Y1+$xy}] $xt $xy
    drop x$side $xt $xy 0
}
r nwell -27.0 -4.6 267.0 13.3
ring n -26.8 -4.4 266.8 13.1

# ---- M2 and M3 of both sides, side by side in their own n-well left of the nfet row ------------------
# M2a and M2b (4/20, the V_SG2 that sets V_TUNE) abut across 5 um, mirrored, so a gradient moves both
# alike; each M3 (12/0.8) lies turned by 90 degrees above its M2, its lower pad (w) on M2's inner pad
set ca 0.0; set cb 26.0; set ym2 -23.2; set ym3 -18.7
foreach side {a b} c [list $ca $cb] s {1 -1} {
    place gm_in_m2 $c $ym2
    place gm_in_m3 [expr {$c + $s*6.0}] $ym3 90
    # w: M2's inner pad out 0.75 um, up to M3's lower pad
    set px [expr {$c + $s*10.145}]; set wx [expr {$c + $s*10.9}]
    w1 $px $ym2 $wx $ym2; w1 $wx $ym2 $wx [expr {$ym3 - 0.545}]
    # x: M2's outer pad, up to its track
    set px [expr {$c - $s*10.145}]; set xx [expr {$c - $s*10.9}]
    w1 $px $ym2 $xx $ym2; drop x$side $xx $ym2
    # y: M3's upper pad; gates: M2's upper poly contact (vc), M3's inner one (vdc)
    drop y$side [expr {$c + $s*8.0}] [expr {$ym3 + 0.545}]
    drop vc $c [expr {$ym2 + 2.32}]
    drop vdc [expr {$c + $s*12.32}] $ym3
}
r nwell [expr {$ca-13.0}] -27.2 [expr {$cb+13.0}] -16.0
ring n [expr {$ca-12.8}] -27.0 [expr {$cb+12.8}] -16.2
# this ring's vdd: met2 up to the array's ring
v1 [expr {$ca-12.55}] -16.45; v1 [expr {$ca-12.55}] -4.15; w2 [expr {$ca-12.55}] -16.45 [expr {$ca-12.55}] -4.15

# ---- the nfet row ------------------------------------------------------------------------------------
# name cell w l left-pad right-pad gate; placed left to right with 3 um between bounding boxes, so that
# pads of one net face each other (joined in met1) and every drop has its own column. Matched pairs sit
# together: M4a beside M4b, the I_B sinks as MPa M8a M7a M7b M8b MPb (M7a and M7b abut: their ~1.5%
# mismatch is V_TUNE's spread between sides), the mirror as M5b M6b M6a M5a (symmetric about its middle);
# the y devices (M4's gates, MP, M8) come first, nearest M3 and the MIMs, to keep the y wires short
set yn -21.7
set row {
    M4a m4 1 2 za xa ya      M4b m4 1 2 xb out yb     MPa mp 0.42 16 vss ya pd   M8a m8 2 4 ya ka vcas
    M7a m7 2 20 ka vss vb    M7b m7 2 20 vss kb vb    M8b m8 2 4 kb yb vcas     MPb mp 0.42 16 yb vss pd
    M5b m5 8.5 4 out pb vcas M6b m6 8.5 10 pb vss za  M6a m6 8.5 10 vss pa za   M5a m5 8.5 4 pa za vcas
}
proc padout {net px s} {
    # a lone pad: met1 stub 0.8 outwards, then to the p-tap ring (vss) or up to the net's track
    global yn
    set sx [expr {$px + $s*0.8}]
    w1 $px $yn $sx $yn
    if {$net eq "vss"} { w1 $sx $yn $sx -27.1 } else { drop $net $sx $yn }
}
set x 73.0
set prev {}
foreach {name cell w l ln rn g} $row {
    set hw [expr {$l/2.0 + 0.29}]
    set xc [expr {$x + $hw}]
    place gm_in_$cell $xc $yn
    set pl [expr {$xc - $l/2.0 - 0.145}]; set pr [expr {$xc + $l/2.0 + 0.145}]
    # gate: via on the upper poly contact, straight up to its track
    drop $g $xc [expr {$yn + $w/2.0 + 0.275}]
    # left pad: joined to the previous device's right pad when the nets agree
    if {$prev ne "" && [lindex $prev 0] eq $ln} {
        set xm [expr {([lindex $prev 1] + $pl)/2.0}]
        w1 [lindex $prev 1] $yn $pl $yn
        if {$ln eq "vss"} { w1 $xm $yn $xm -27.1 } elseif {$ln ni {ka kb pa pb}} { drop $ln $xm $yn }
        if {$ln eq "kb"} { set kbx $xm }
    } else {
        if {$prev ne ""} { padout {*}$prev 1 }
        padout $ln $pl -1
    }
    set prev [list $rn $pr]
    set x [expr {$xc + $hw + 3.0}]
}
padout {*}$prev 1
set xend $x
# the p-tap guard ring (vss)
ring p 70.0 -27.4 $xend -15.9

# ---- lead capacitors (MIM, top plate y, bottom plate x), between the M2/M3 well and the nfets, near M3 --
# each MIM is centred on its cell's origin; h is half its side: the bottom plate's contact strip is 0.67 um
# beyond the top plate's edge
foreach side {a b} xc {47.0 61.4} h {3.956 5.515} {
    place gm_in_cf$side $xc $yn
    # top plate: met4 up from its upper edge to the y track; bottom plate: met4 up from its contact strip
    set tx [expr {$xc - 2.0}]; set bx [expr {$xc + $h + 0.67}]
    foreach {net px y0} [list y$side $tx [expr {$yn+$h-0.515}] x$side $bx [expr {$yn+$h-0.015}]] {
        set ty [dict get $track $net]
        w4 $px $y0 $px $ty; v3 $px $ty
        dict lappend span $net $px
    }
}

# ---- the supply's MIM, over the nfet row -----------------------------------------------------------------
# centred 1.1 um below the row so that its bottom plate's met3 keeps 1.25 um or more from the out track
# (capm.2b) and its top plate 1.45 um (capm.11)
set yw [expr {$yn - 1.1}]
# CKb (top plate kb, bottom plate vdd): kb (met1 between M7b and M8b) up to met4, down below the block, across
# and up into the top plate; the bottom plate's met4 strip up across the channel to the array's n-tap ring
set xc 106.0; set h 5.169
place gm_in_ckb $xc $yw
set tx [expr {$xc - 2.0}]
v1 $kbx $yn; v2 $kbx $yn; v3 $kbx $yn
w4 $kbx $yn $kbx -30.5; w4 $kbx -30.5 $tx -30.5; w4 $tx -30.5 $tx [expr {$yw-$h+0.5}]
set bx [expr {$xc + $h + 0.67}]
w4 $bx [expr {$yw+$h-0.015}] $bx -4.15; v3 $bx -4.15; v2 $bx -4.15; v1 $bx -4.15

# ---- channel tracks (met3), each from its leftmost to its rightmost drop ------------------------------
dict for {net xs} $span {
    set ty [dict get $track $net]
    r m3 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$ty-0.2}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$ty+0.2}]
}

# ---- ports: labels on metal in the top cell, in the schematic's order -------------------------------
# the channel's port tracks run 2 um past their first drop, where the label sits clear of any via;
# vdd and vss sit on met1 tabs outside their guard rings
set labels [list inp m3 -23.4 -2.0  inn m3 -23.4 -3.0]
foreach net {out vc vb vdc vcas pd} {
    set ty [dict get $track $net]
    set x0 [expr {[tcl::mathfunc::min {*}[dict get $span $net]] - 2.0}]
    r m3 $x0 [expr {$ty-0.2}] [expr {$x0+2.0}] [expr {$ty+0.2}]
    lappend labels $net m3 [expr {$x0+0.3}] $ty
}
r m1 0.0 13.1 1.0 13.6
r m1 80.0 -27.9 81.0 -27.4
lappend labels vdd m1 0.5 13.35 vss m1 80.5 -27.65
set i 0
foreach {name layer x y} $labels {
    box [g5 $x]um [g5 $y]um [g5 $x]um [g5 $y]um
    label $name c $layer
    port make [incr i]
}

# ---- write ------------------------------------------------------------------------------------------
select top cell
puts "gm_in: bounding box [box values] (internal units of 5 nm)"
gds write $out/gm_in.gds
# the block and its device cells (gm_in_*.mag) beside the GDS
cd $out
writeall force
quit -noprompt
