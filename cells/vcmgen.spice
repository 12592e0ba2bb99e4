* vcmgen: the common-mode reference of CHOLA, a VLPT "diode": one side of a VLPT cell whose input stack's gate is
* its own output, fed from below by a fixed sink. Two copies: vcml, the ladder's own reference (every cell's quiet
* input, never a pin), and the VCM pin, which the sensor and V_REF return to (R22: the pin does not carry the ladder's
* reference node, so a common-mode current into the pin does not move the cells' reference).
* The bias law (R19, R20). The stack (k_c = 2 gm_u: 13 x 0.42 x 18.85 um, the cells' width and unit) has its drain
* held at VDD - V_TUNE by the cells' own booster (gates on vc, vb, vcas), so it is a slave of the servo like every
* cell: its gm is 2 gm_u and its current k_c gm_u (V_ov - V_TUNE / 2) (triode). M4 passes that current less I_B into
* vcm, and the sink takes 6.5 u (u = I_REF / 10) out: vcm settles where
*     k_c gm_u (V_ov - V_TUNE / 2) = 7.5 u,  V_ov - V_TUNE / 2 = V_S = 7.5 u / (2 gm_u) = 0.25 V / t
* (gm_u = t x 0.3 I_REF / V_REF, t the trim's factor, 0.9 to 1.1 over the corners). Every cell's quiescent current is
* then k gm_u V_S = 0.75 k x u / t: a fixed multiple of I_REF at every scale and corner, so each cell's linear range
* against its I_B = u (I1 - v k gm_u >= I_B) is the same at 1 and 8 nA; the old law (VCM = VDD - V_SG of a pfet fed from
* I_REF / 2) gave V_ov ~ sqrt(I_REF): 0.21 V at 1 nA (THD -37.8 dB) and ~0.53 V at 8 nA (VCM 0.10 V at ss_cold, every
* output cascode in triode). Here V_ov = V_S + V_TUNE / 2 grows only by V_TUNE / 2 over the scales, so the input
* devices stay in triode (V_ov - V_TUNE = V_S - V_TUNE / 2 > 0.1 V at 8 nA) and vcm keeps ~0.35 V at 1.62 V, 0 C, 8 nA.
* V_S trades the states' headroom under the input stacks' ceiling VDD - |V_T| - V_TUNE (THD at 1.62 V, 0 C) against
* the cells' current: 7 u gave THD -39.9 dB at 2 nA, ss_cold; 7.5 u -40.9 dB and 155.3 nW at tt (docs/failures.md 45).
* Loop: vcm up -> V_SG down -> less current through M4 -> vcm down; its one slow node is vcm (MIM to VDD and the
* cells' gates), a pole at k_c gm_u / C ~ 40 Hz at 2 nA; the booster inside is the cells' (its margin: cell_loop).
* Supply: vcm follows VDD through the stack's V_SG (DC) and its MIM to VDD (AC), as the state MIMs do (R21).
* pd high: vb and vcas are 0 and vc sits at VDD (servo), MP parks y at VSS: no current; vcm holds on its MIM.
* At the release the sink waits for rdy (cells/vcboost.spice, high once vc is down): before it, M2 is off, the
* stack cannot source, and the 6 u sink alone pulled vcm from 0.66 V to 0 in ~35 ms at 1 nA (docs/failures.md 39).
* Supply current at 2 nA, tt: 7.5 u = 1.5 nA.
.subckt vcmgen vcm vc vb vcas pd rdy vdd vss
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
* the sink: 6.5 u from six and a half vb units (the IREF diode's 2/20), cascoded at vcas so that vcm's level does not move it
XS0 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; vb unit, u
XS1 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5 s vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH s vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a unit: V_S 7.5 u / (2 gm_u), vcm ~17 mV lower for the states' headroom at 1.62 V, 0 C (THD at 2 nA, ss_cold, -39.9 dB with six units; docs/failures.md 45)
XSC vcm vcas sc vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; cascode: near the cells' M8 density at 6.5 u
XSW sc rdy s vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the sink waits for rdy (cells/vcboost.spice): at a release vcm holds until vc lets the stack source
XC vcm vdd sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 ; 10 pF to VDD: vcm's loop pole and its VDD tracking at AC (R21); bottom plate on VDD
.ends vcmgen
