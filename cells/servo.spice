* servo: master-slave V_TUNE servo of CHOLA (R2, R5, R7, R11)
* A replica VLPT cell (gm_rep, one gm_u) has V_REF = 200 mV across its inputs; its output current I_rep and
* the trimmed reference I_T = I_REF x 5 (32 + code) / 720 each go into a matched nfet diode load.
* Each diode is copied at 1:2 into a matched pfet diode at VDD (VDD-referred, so that the pfet-input OTA's
* output reaches the 1.27 V that vc needs at ff_hot; see the note at the OTA). A pfet-input single-stage
* OTA (five-transistor, its nfet mirror cascoded) compares the two pfet diodes and drives vc, the loop's
* one slow node (MIM to VDD).
* More I_rep than I_T raises vc, which lowers V_TUNE and gm. In lock gm_u = I_T / V_REF.
* Trim (R7): nfet legs matched to the IREF diode (2/20 at vb), weighted 2u..u/8 (u = I_REF/10), steered by
* pfet switches between the summing diode and a dump diode of the same kind (never switched off), then a
* fixed 5/9 pfet divide to I_T. Sum = 4u + code x u/8; I_T = 0.3 I_REF at code 11.2, the tt centre.
* LSB = u/8 x 5/9 (2.3% of I_T at code 11); range 0.74 to 1.46 of it. The range is set by the ac bench's 20
* mismatch samples: with 6u + code x u/8 (range +-24%) a sample at ss_cold needed 32% above mid and ran out
* at code 31 (docs/failures.md, 20); the centre sits low because ss needs +9% and ff -6%.
* pd high: vc is parked at VDD (every M2 off); the OTA's tail (a copy of the summing diode) dies with vb; the
* replica's booster outputs are parked at VSS inside gm_rep, so no current reaches the diode strings, which
* then sit at VSS through their own channels; the OTA's tail node is held at VDD and its mirror's output
* source at VSS. Every node has a level in pd (the review of the first circuit found sd and rep floating).
* vtune_mon is the replica's own input-pair drain (gm_rep's port xa): V_TUNE = VDD - V(vtune_mon); the test
* buffer's gate is its only load.
* servo_core splits vc into the OTA output (vco) and the replica's gate (vcr), so that a bench can break the
* loop there; servo ties them.
* Supply current at 2 nA, tt, code 11: 5.0 nA; in pd 0.1 nA (benches/blocks/servo_op.sp, hand run at tt).
.subckt servo vrefp vrefn trim0 trim1 trim2 trim3 trim4 pd vb vcas vc vtune_mon vdd vss
xcore vrefp vrefn trim0 trim1 trim2 trim3 trim4 pd vb vcas vc vc vtune_mon vdd vss servo_core
.ends servo

.subckt servo_core vrefp vrefn trim0 trim1 trim2 trim3 trim4 pd vb vcas vco vcr vtune_mon vdd vss
* ---- replica: one gm_u at V_REF; vdc tied to vc as in the filter
xrep vrefp vrefn rep vcr vb vcr vcas pd vdd vss vtune_mon gm_rep
* ---- matched nfet diode loads (two strings of 1/20 x 4 each: 80 um2 a string; V_GS ~0.44 V at tt keeps the
*      replica's output cascode M5b saturated at ff_hot and its M4b/M3b in range at ss_cold)
XNDR0_0 rep rep NDR0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load of I_rep, string 1 of 2
XNDR0_1 NDR0_1 rep NDR0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDR0_2 NDR0_2 rep NDR0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDR0_3 NDR0_3 rep vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDR1_0 rep rep NDR1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDR1_1 NDR1_1 rep NDR1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDR1_2 NDR1_2 rep NDR1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDR1_3 NDR1_3 rep vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDT0_0 itn itn NDT0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load of I_T, string 1 of 2
XNDT0_1 NDT0_1 itn NDT0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDT0_2 NDT0_2 itn NDT0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDT0_3 NDT0_3 itn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDT1_0 itn itn NDT1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDT1_1 NDT1_1 itn NDT1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDT1_2 NDT1_2 itn NDT1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDT1_3 NDT1_3 itn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- 1:2 copies into matched pfet diodes at VDD (one string each, 300 pA at 2 nA)
XMNR_0 pr rep MNR_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies half of I_rep into pr
XMNR_1 MNR_1 rep MNR_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR_2 MNR_2 rep MNR_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR_3 MNR_3 rep vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT_0 pt itn MNT_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies half of I_T into pt
XMNT_1 MNT_1 itn MNT_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT_2 MNT_2 itn MNT_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT_3 MNT_3 itn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR_0 vdd pr PDR_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet diode 1/80: V_SG 0.72-0.91 V, ~0.17 V above the OTA inputs', so the OTA tail stays saturated
XPDR_1 PDR_1 pr PDR_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR_2 PDR_2 pr PDR_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR_3 PDR_3 pr pr vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDT_0 vdd pt PDT_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to PDR
XPDT_1 PDT_1 pt PDT_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDT_2 PDT_2 pt PDT_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDT_3 PDT_3 pt pt vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- OTA: pfet input pair in its own n-well (bulk on the tail node: no body effect, lower V_SG)
*      The output can rise to VDD - V_SG(PD) + V_SG(in) - 0.1 V ~ VDD - 0.3 V; from nfet diodes at
*      ~0.4 V it could not pass ~1.0 V, and vc must reach 1.27 V at ff_hot (1.98 V, 70 C).
XMT0 cs sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail: 5 units of the 9-unit summing diode, = I_T, ~0.6 nA at 2 nA; tracks I_T so the loop's crossover is the same at every code; sized for start-up, where vc slews 0.8 V from its parked VDD (92 ms at ss_cold with 2/3 of this current)
XMT1 cs sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 cs sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 cs sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 cs sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIA oa pt cs cs sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input on pt: more I_T pulls pt down, oa up, the mirror sinks more: vc falls
XMIB vco pr cs cs sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input on pr: more I_rep pulls pr down, this side sources more: vc rises; 8/4 drifts least with V_SD (wider bins drift 3x more)
*      nfet mirror cascoded (diode stack XLA/XKA, output XKB over XLB): without it, vc moving 0.7-1.3 V over the
*      corners moved the OTA's offset by 2.6 mV/V, ~7%/V of gm; with it, under 1 mV/V
XKA oa oa ga vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode diode
XLA ga ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror diode
XKB vco oa gb vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output cascode: holds XLB's drain at XLA's
XLB gb ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror output
XCC vco vdd sky130_fd_pr__cap_mim_m3_1 w=54.622 l=54.622 ; 6 pF to VDD: the loop's dominant pole (with the cells' M2/M3 gates, ~6 pF more); bottom plate on VDD
* ---- power-down
xipd pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
XPCS cs pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pd: holds the OTA's tail node at VDD (else it floats between the off tail and the input pair); L=4: off leakage far below the tail's 0.6 nA
XPGB gb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pd: holds the mirror's output source at VSS (else between two off nfets); L=4: fA off
XPARK vco pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pd: parks vc at VDD; L=4 keeps its off leakage far below the OTA's current
* ---- trim: legs at vb (u = I_REF/10 per 2/20 unit), steered between sum and dump
XLF0 lf vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fixed part: 4u (4 units in parallel)
XLF1 lf vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 lf vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF3 lf vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF sum vcas lf vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; cascode at vcas (as the cells' M8): legs keep V_DS ~0.2 V whatever VDD; uncascoded, a 2/20 leg gains 1%/100 mV
XLB4_0 q4 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit 4: 2u (two units)
XLB4_1 q4 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB4 l4 vcas q4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at vcas
XLB3 q3 vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit 3: u
XCB3 l3 vcas q3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at vcas
* bits 2..0: one unit u split eight ways by identical cascodes on a common source (exact by symmetry;
* stacked units are not: 2, 4 and 8 in series gave 0.556, 0.296 and 0.155 u, so code 15 = code 16)
XLFR fr vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; u for bits 2..0 and the dump's keep-alive
XSP0 l2 vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 of 8: bit 2, u/2
XSP1 l2 vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 l2 vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 l2 vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 l1 vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 of 8: bit 1, u/4
XSP5 l1 vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP6 l0 vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 of 8: bit 0, u/8 (LSB)
XSP7 dump vcas fr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 of 8: keep-alive into dump, so at code 31 the dump diode still sits near sum and no off switch sees V_SG ~ 0
xib4 trim4 vss vss vdd vdd trimb4 sky130_fd_sc_hd__inv_1
XSS4 l4 trimb4 sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to sum when trim4 is high; low-Vt: the sum node sits only 0.78 V above VSS at ss_cold, where a standard pfet with its gate at 0 V stays off
XSD4 l4 trim4 dump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when trim4 is low; off, its gate sits >0.6 V above both ends
xib3 trim3 vss vss vdd vdd trimb3 sky130_fd_sc_hd__inv_1
XSS3 l3 trimb3 sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD3 l3 trim3 dump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2 trim2 vss vss vdd vdd trimb2 sky130_fd_sc_hd__inv_1
XSS2 l2 trimb2 sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 l2 trim2 dump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1 trim1 vss vss vdd vdd trimb1 sky130_fd_sc_hd__inv_1
XSS1 l1 trimb1 sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 l1 trim1 dump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib0 trim0 vss vss vdd vdd trimb0 sky130_fd_sc_hd__inv_1
XSS0 l0 trimb0 sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD0 l0 trim0 dump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS0 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; summing diode: 9 units of 2/20 (4u + code x u/8, ~120 pA a unit at code 11)
XPS1 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS3 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS4 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS5 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS6 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS7 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS8 sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD0 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dump diode: 4 units, about the summing diode's voltage
XPD1 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO0 itn sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fixed divide: 5 units against the summing diode's 9, I_T = 5/9 of the sum
XPO1 itn sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 itn sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO3 itn sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO4 itn sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends servo_core
