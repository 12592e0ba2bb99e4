* vcmgen: the common-mode reference of CHOLA, a VLPT "diode": one side of a VLPT cell whose input stack's gate is
* its own output, fed from below by a sink. Two copies: vcml, the ladder's own reference (every cell's quiet input,
* never a pin), and the VCM pin, which the sensor and V_REF return to (R22: the pin does not carry the ladder's
* reference node, so a common-mode current into the pin does not move the cells' reference).
* The bias law (R19, R20). The stack (k_c = 2 gm_u: 13 x 0.42 x 18.85 um, the cells' width and unit) has its drain
* held at VDD - V_TUNE by the cells' own booster (gates on vc, vb, vcas), so it is a slave of the servo like every
* cell: its gm is 2 gm_u and its current k_c gm_u (V_ov - V_TUNE / 2) (triode). M4 passes that current less I_B = u
* (u = I_REF / 10) into vcm, and the sink takes I_S out: 5.556 u fixed and, leg by leg, the trim code's
* weights (TRIM pins), so that I_S = 1.556 u + (4 u + code x u/8), the second term being the servo's trim sum,
* 9/5 I_T (gm_u = I_T / V_REF; cells/servo.spice). vcm settles where
*     k_c gm_u (V_ov - V_TUNE / 2) = u + I_S,  V_ov - V_TUNE / 2 = V_S = (2.556 u + 9/5 I_T) / (2 gm_u)
*                                                                   = 0.18 V + 0.085 V / t
* (I_T = 3 u t, t the trim's factor: 0.995 at tt, 1.088 at ss_cold, 0.926 at ff_hot; the stacked legs of bits 2 to 0
* carry ~10% over their weights, as the servo measured), so V_S is 0.268 / 0.262 / 0.272 V there. V_S is the states'
* headroom: a cell's input stays in triode while its gate is below VDD - |V_T| - V_TUNE, which sits V_ov - V_TUNE =
* V_S - V_TUNE / 2 above vcml, and the states peak ~0.14 V above vcml at 100 mV of input. A sink of a fixed 6.5 u gave
* V_S = 0.25 V / t: the trim raises gm_u where the capacitors are high and the servo raises V_TUNE where the mobility
* is low, so on slow transistors at 70 C (V_TUNE 70 mV at 2 nA) the margin fell to 0.19 V and THD to -37.8 dB; with
* the code's share the trim's factor moves V_S a third as much (docs/failures.md 58). The sink is all nfet units of
* vb, so the supply does not move it; a copy of I_T from the servo's summing diode did the same at DC but carried
* that diode's 0.12% lag behind VDD into vcml (psr -21.2 dB at tt against -25.4).
* Every cell's quiescent current is k gm_u V_S: a fixed multiple of I_REF at every scale, so each cell's linear range
* against its I_B = u (I1 - v k gm_u >= I_B) is the same at 1 and 8 nA; V_ov = V_S + V_TUNE / 2 grows only by
* V_TUNE / 2 over the scales, so the input devices stay in triode (V_S - V_TUNE / 2 > 0.1 V at 8 nA). The law before
* these (VCM = VDD - V_SG of a pfet fed from I_REF / 2) gave V_ov ~ sqrt(I_REF) (45).
* V_S trades that headroom against the cells' current, and the writers' loop capacitance (y's pole) grows with it:
* supply power at tt 165.4 nW (155.3 with 6.5 u), y's pole at tt 612 Hz (660) (docs/failures.md 58).
* Loop: vcm up -> V_SG down -> less current through M4 -> vcm down; its one slow node is vcm (MIM to VDD and the
* cells' gates), a pole at k_c gm_u / C ~ 40 Hz at 2 nA; the booster inside is the cells' (its margin: cell_loop).
* Supply: vcm follows VDD through the stack's V_SG (DC) and its MIM to VDD (AC), as the state MIMs do (R21).
* pd high: vb and vcas are 0 (the sink's legs are off) and vc sits at VDD (servo), MP parks y at VSS: no current;
* vcm holds on its MIM.
* At the release the sink waits for rdy (cells/vcboost.spice, high once vc is down): before it, M2 is off, the
* stack cannot source, and a 6 u sink alone pulled vcm from 0.66 V to 0 in ~35 ms at 1 nA (docs/failures.md 39).
* Supply current at 2 nA, tt, code 11: u + I_S = 8.0 u, 1.57 nA (power bench).
.subckt vcmgen vcm vc vb vcas trim0 trim1 trim2 trim3 trim4 pd rdy vdd vss
XM1_0 M1_1 vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input stack of 2 gm_u: the cells' 0.42 um width and unit (one mobility law, R10); gate on its own output
XM1_1 M1_2 vcm M1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_2 M1_3 vcm M1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_3 M1_4 vcm M1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_4 M1_5 vcm M1_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_5 M1_6 vcm M1_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_6 M1_7 vcm M1_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_7 M1_8 vcm M1_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_8 M1_9 vcm M1_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_9 M1_10 vcm M1_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_10 M1_11 vcm M1_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_11 M1_12 vcm M1_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_12 x vcm M1_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 w vc x vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the cells' common-gate sense: x = V_C + V_SG2, drain at VDD - V_TUNE
XM3 y vc w vdd sky130_fd_pr__pfet_01v8 w=12 l=0.8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the cells' cascode (vdc = vc)
XM8 y vcas k vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode of the I_B sink, as in the cells
XM7 k vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_B = u, as in the cells
XM4 x y vcm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regulating device: passes I1 - I_B into vcm
XMP y pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pd high: parks y at VSS (M4 off), as in the cells
XCF y x sky130_fd_pr__cap_mim_m3_1 w=9.850 l=9.850 ; 200 fF lead from x to the booster output (the cells' quiet-side value): no signal here
* the sink, at vb: I_S = 4u + code x u/8 (the servo's trim sum, 9/5 I_T) + 1.556 u, all nfet units of vb (VSS-referred:
* the supply does not move it), each bit's leg switched onto s by its TRIM pin (off, the leg carries nothing)
XS0 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fixed part: 5 units and a 2-stack = 5.556 u (the trim sum's 4 u, and 1.556 u)
XS1 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH_0 s vb SH_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2-stack: 0.556 u (stacked units, measured in the servo: 2, 4 and 8 give 0.556, 0.296, 0.155 u)
XSH_1 SH_1 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4_0 l4 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit 4: 2 u (the servo's 2 u)
XB4_1 l4 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 s trim4 l4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TRIM4 high: the leg joins the sink (pA: no drop)
XB3_0 l3 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit 3: u
XT3 s trim3 l3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TRIM3 high: the leg joins the sink (pA: no drop)
XB2_0 l2 vb B2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit 2: 0.556 u (the servo's u/2), a 2-stack
XB2_1 B2_1 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 s trim2 l2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TRIM2 high: the leg joins the sink (pA: no drop)
XB1_0 l1 vb B1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit 1: 0.296 u (u/4), a 4-stack
XB1_1 B1_1 vb B1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1_2 B1_2 vb B1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1_3 B1_3 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 s trim1 l1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TRIM1 high: the leg joins the sink (pA: no drop)
XB0_0 l0 vb B0_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit 0: 0.155 u (u/8), an 8-stack
XB0_1 B0_1 vb B0_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB0_2 B0_2 vb B0_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB0_3 B0_3 vb B0_4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB0_4 B0_4 vb B0_5 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB0_5 B0_5 vb B0_6 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB0_6 B0_6 vb B0_7 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB0_7 B0_7 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0 s trim0 l0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TRIM0 high: the leg joins the sink (pA: no drop)
XSC vcm vcas sc vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; cascode: near the cells' M8 density at ~7 u
XSW sc rdy s vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the sink waits for rdy (cells/vcboost.spice): at a release vcm holds until vc lets the stack source
XC vcm vdd sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 ; 10 pF to VDD: vcm's loop pole and its VDD tracking at AC (R21); bottom plate on VDD
.ends vcmgen
