* outbuf: output buffer of the filter output y. pfet source follower in its own n-well (bulk = source,
* so no body effect: gain gm / (gm + gds + g_load) = 0.987 into 1 GOhm || 10 pF through the mux, R3 asks
* >= 0.985). g_load = 1 nS of the pin's 1 GOhm against gm ~ 90 nS is most of the loss.
* Bias: one vb unit (200 pA at I_REF = 2 nA) mirrored 1:24 into the follower: 5.4 nA in all, tt
* (benches/blocks/outpath_tb.sp). It scales with I_REF: at the 1 nA scale the gain falls to ~0.97.
* out = y + V_SG ~1.32 V at tt; the pfet source keeps >= 0.29 V of V_SD at ss_cold, 1.62 V, y + 0.15 V.
* pd high: vb is 0 (biasgen), so the reference and the mirror carry nothing; out is parked at VSS. The mirror's
* source is VDD itself: a supply switch there left it floating in pd and added nothing (vb already stops it).
* Layout: XMF in an n-well of its own tied to out (nwell-psub junction, tens of fF on out, not modelled).
.subckt outbuf in out vb pd vdd vss
* reference: one nfet 2/20 at vb, the same unit as the biasgen's vb device: I_REF/10 = 200 pA
XMR pg vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; vb unit: 200 pA at I_REF = 2 nA, scales with I_REF
* pfet mirror 1:24, 4/8 units: 32 um2 each keeps the diode's V_T spread ~1 mV (3% of the bias)
XMD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror diode, 200 pA, weak inversion
XMS_0 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source unit; L = 8 for low gds (gain), V_SD,sat ~0.1 V
XMS_1 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_2 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_3 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_4 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_5 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_6 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_7 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_8 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_9 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_10 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_11 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_12 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_13 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_14 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_15 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_16 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_17 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_18 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_19 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_20 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_21 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_22 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS_23 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down: park device on out
XMK out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pd high: parks out at VSS; L = 1 keeps its off leakage at pA at ff, 70 C
* follower: drain to VSS, bulk = source (own n-well)
XMF vss in out out sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide and short: gm/I_D 24/V against 17/V for a 4/4 (gain), V_SG 0.15 V lower (headroom); bulk = source bootstraps Cgs and Cgb
.ends outbuf
