* vcboost: start-up help for vc, the gate of every cell's common-gate sense M2 (the servo's output).
* In power-down the servo parks vc at VDD (every M2 off); at the release the servo's OTA alone slews vc down by
* ~0.7 V on its ~12 pF at its tail current (I_T, ~0.3 I_REF): ~45 ms at the 1 nA scale, and until M2 conducts no
* cell, no vcmgen and no replica works, so the whole release scaled as 1 / I_REF (docs/failures.md 39).
* Detector: XP1 is M2's kind (L = 20) at twice its width, fed by a unit u (I_REF / 10, M2's own current): it
* carries u when V_SG = V_SG2 - n U_T ln 2 (~25 mV below where M2 carries I_B with its drain at VDD); at the
* operating point V_SG(XP1) = VDD - vc = V_SG2 + V_TUNE (+ M2's body effect), so XP1 then carries 4u to 10u
* over the scales and its drain d sits at VDD.
* Boost: while XP1 carries less than u, the diode XPD takes the rest, u - I(XP1), and XPM/XNF/XNB copy it x128
* into vc (~53 pF: 62 M2 and M3 gates and the servo's 6 pF): 12.8 nA at 1 nA brings vc down in ~3 ms (x32 took
* 16 ms, docs/failures.md 39); the boost fades as XP1 takes over (time constant C n U_T / 128 u, ~0.15 ms at 1 nA)
* and is off ~25 mV before M2 conducts, leaving the servo's OTA the last ~25 mV + V_TUNE. No boost without vb
* (power-down, no I_REF). Any DC current into vc is an offset of the servo's OTA (~10 pA is ~3% of gm at 2 nA):
* on bfe1a88 XPM's off current at V_SG ~ 0 (8 um, ff, 70 C), x16 in a single 16/4 XNB, made fc 36.8 Hz at ff_hot
* (ac bench); XNK now takes the first u of the copy, and XNB is a 4/4 pair in series (stacked, its off current
* falls by far more than its width): V_TUNE at ff_hot within ~0.5 mV of the circuit without vcboost.
* rdy: a second detector (XP1R, XNSR): high once XP1R carries more than u, i.e. once vc has come down; vcmgen's
* sinks wait for it, so that vcm is not pulled down while its stack cannot yet source (vc high, M2 off).
* Supply current at the operating point: 2u (0.4 nA at 2 nA).
.subckt vcboost vc vb pd rdy vdd vss
XNS d vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; u, the vb unit
XP1 d vc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; detector: M2's length, twice its width
XPD d d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes u - I(XP1) while vc is high
XPM f d vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; x32 copy
XNF f f vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode of the copy
XNK f vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the first u of the copy: XPM's off current (V_SG ~ 0, 8 um at 70 C on ff) never reaches XNB
XNB vc f nb vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; x4 of XNF (4/8 as a stack of two): 128 (u - I(XP1)) out of vc
XNB2 nb f vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the stack's foot: off, two in series leak far less than one (vc's only DC load besides the OTA)
XNSR rdy vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; u
XP1R rdy vc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XP1: rdy rises to VDD once it carries more than u
XPDR rdy pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pd: rdy low (vb is 0 there, XP1R off)
.ends vcboost
