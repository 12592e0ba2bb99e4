* biasgen: bias generator of CHOLA. Every current is a copy of the bench's I_REF (no self-biased reference).
*   vb   : the IREF pin itself; ten nfet 2/20 diodes, each matched to a cell's M7, so every M7 sinks I_REF/10 (= u).
*   vcas : low-voltage cascode gate of the cells' M5/M8; a self-cascode (Sooch) stack fed with u, so the
*          sink nodes k and the mirror nodes pa sit ~0.13 to 0.22 V above VSS at every corner and scale.
*   The common-mode references (the ladder's vcml and the VCM pin) are cells/vcmgen.spice, slaves of the servo
*   (R19, R20); the first circuit's vcm (VDD - V_SG of a pfet fed from I_REF / 2) was here.
*   pd high: I_REF is diverted to VSS (pin < 1 mV, never floats, R6); vb and vcas go to 0, and the self-cascode
*          stack's top node m to VSS.
* Supply current at 2 nA, tt: u (vcas mirror) + u (vcas stack) = 0.4 nA.
.subckt biasgen iref pd vb vcas vdd vss
* ---- IREF diode: vb = iref
XD0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of ten units matched to the cells' M7 (2/20): each M7 sinks I_REF/10
XD1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD8 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD9 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rvb iref vb sky130_fd_pr__res_generic_m1 w=0.5 l=0.5 ; vb is the pin node itself: a metal-1 strap (~0.1 Ohm) joins the two port names
XMPD iref pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pd: diverts up to 8 nA at ~0.2 mV drop; L=4 keeps its off leakage at gmin level
* ---- vcas: pfet mirror of u into a self-cascode stack
XN1 pb1 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; u = I_REF/10, same unit as the IREF diode
XP1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror diode; 2/20 for matching
XP2 vcas pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sources u into the stack
XMB vcas vcas m vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to M8 (2/4 at u): k = vcas - V_GS(M8) ~ V(m)
XMA0 m vcas ma1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; self-cascode bottom: 24 x 0.5/20 in series (~1/500 of M8's W/L) puts m ~0.15-0.2 V (n U_T ln ratio); W=0.42 nfet stacks fail to converge at ss
XMA1 ma1 vcas ma2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2 ma2 vcas ma3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA3 ma3 vcas ma4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA4 ma4 vcas ma5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA5 ma5 vcas ma6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA6 ma6 vcas ma7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA7 ma7 vcas ma8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA8 ma8 vcas ma9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA9 ma9 vcas ma10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA10 ma10 vcas ma11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA11 ma11 vcas ma12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA12 ma12 vcas ma13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA13 ma13 vcas ma14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA14 ma14 vcas ma15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA15 ma15 vcas ma16 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA16 ma16 vcas ma17 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA17 ma17 vcas ma18 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA18 ma18 vcas ma19 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA19 ma19 vcas ma20 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA20 ma20 vcas ma21 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA21 ma21 vcas ma22 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA22 ma22 vcas ma23 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA23 ma23 vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPDc vcas pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pd: vcas to 0
XMPDs m pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pd: the stack's top node to 0, so no inner node floats between the off devices
.ends biasgen
