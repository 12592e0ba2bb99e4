# Design failures, with cause and fix

Each entry: what failed, where it was seen (the run), why, and what changed. Runs named "scratch" were hand
decks outside CI; the benches are in benches/ and run under `signoff sim signoff/chola.toml BENCH`.

## gm cell and ladder

**1. The plan's gm_u = 1.5 nA/V (C_node 10 pF) leaves the drain-regulation loop too slow.**
Seen: scratch AC runs of a gm_u-sized cell (a1 = 1.18 gm_u, 42 units of 0.42 x 19.7 um), tt, 2 nA. With the
booster compensated by a capacitor at its output for 45 deg of phase margin, the cell's gm lags by 2.8 deg at
24 Hz; 65 deg of margin costs 8.3 deg. A ladder whose integrators all lag 0.04 rad is 1.4 dB off H(s) from
0.3 to 2 fc (Python ladder model, re-centred).
Cause: the loop's plant is M4 driving the input stack's drain, whose conductance and capacitance are both set by
the long triode channel: its pole scales as gm^2 / V_TUNE, and at 1.5 nA/V it sits near 1 kHz.
Fix: C_node = 20 pF, gm_u = 3 nA/V (pole ~4x higher), dummies on one side only (below) and a Y-to-X lead
capacitor (below). Cost: the pairs' current doubles; supply power is 146 nW at tt (power bench), within the
250 nW row and above the 120 nW stretch row.

**2. Cross-coupled dummies on both sides load the signal side's drain.**
Seen: scratch runs, gm_u = 3 nA/V: with the second review's symmetric dummies (case 1), the side that carries
the signal has the other input's dummy on its drain: C_X ~ 2.2 pF instead of ~1 pF, and the loop slows 2x.
Cause: a dummy whose gate sits on VCM (the cell's quiet input) is a capacitor from the signal side's drain to an
AC ground; it cancels nothing there.
Fix: one dummy per cell, gate on the signal input, channel on the quiet side's drain (tools/gen_cells.py);
gm_in, whose two inputs both carry signal, keeps both.

**3. Compensation at the booster output to ground costs in-band phase.**
Seen: scratch runs, gm_u = 3 nA/V, k = 1.18: 300 fF at Y gives 51 deg and 1.7 deg of lag at 24 Hz.
Fix: a MIM from Y to X (a lead through the booster): 100 fF on the signal side gives 52 to 67 deg over
1 to 8 nA and 0.45 deg at 24 Hz; the quiet side, which carries only the dummy's current, takes 250 fF
(70 fF left it at 19 deg at 8 nA). cell_loop prints every loop's margin.

**4. gm x Rout read ~250 (tt, 2 nA), 78 at worst, against the 1000 of R3.**
Seen: cell_loop, tt, first run; scratch DC sweeps of a cell's output.
Cause: not the circuit. ngspice puts gmin = 1e-12 S across every pn junction; the two drains on the booster's
output Y made it a 4e11 Ohm node (junction currents of 1.1 and 0.7 pA in .op, exactly gmin times their
reverse voltage), which capped the booster's gain at ~2400 and Rout at T / gm4.
Fix: [spice] options = "gmin=1e-15" in signoff/chola.toml; the kit's diode models carry the real leakage. The
figure is now read as gm / Re(Y_out) at the scale's centre frequency, the loss that R3 is about.

**5. THD first read -35 dB at tt (scratch), the real figure being -51 dB.**
Seen: a scratch Python DFT of a transient: the window held 2001 samples of a 2000-sample period grid, and the
0.6 V DC leaked into every harmonic; scaling the states by 0.6 then looked worse (-33 dB).
Fix: measure.thd_db resamples whole periods and takes harmonics of the window alone (tests/test_measure.py);
the ladder keeps its orthonormal scaling.

**34. gm / Re(Y_out) read 380 at tt, 20 at ss_cold and 341 at ff_hot against the 1000 of R3 (row gm_rout).**
Seen: signoff sim cell_gm at f820c12 (2026-12-23): at tt the negative cells 1166 to 1497, the positive ladder cells
476 to 602 and gm_in 380 (extracted); at ff_hot every ladder cell 928 to 954 at best and gm_in 341; at ss_cold
every cell 20 to 29, at 8 nA. Scratch side-by-side copies of cell_gm's circuit (the run's own netlist, the
output split into M4b's source and the mirror's drain, each held at VCM by its own 0 V source) named the parts.
Cause, three of them:
- tt, 1 nA (15 Hz): the quiet side b of the positive cells and of gm_in drives the output, and its 250 fF lead
  sets Re(Y_out). Past the booster's pole, x's conductance g_x reaches the output through the lead: a loss
  ~ w^2 Ct (CF g_x / gm2 - C_x) / gm2, nearly CF^2 (gm_a1p: M4b's share 2.75 pS against gm_a1n's 1.00 pS with
  100 fF, the mirror's 0.18 pS alike in both). At 8 nA the C_x term wins and the same side is a negative
  conductance that hides part of the mirror's.
- ff_hot, 1 nA: the booster's DC gain. y's conductance at 70 C was 0.22 pS: M3's cascode 0.058, M8's 0.056 and
  MP, the off 0.42/4 power-down switch, 0.106 pS by DIBL (gds in .op, gm_d side b); Re(Y_out) at 1 Hz ~
  (g_x + gm2) g_y / gm2 was 6.8 of gm_d's 8.7 pS. At tt MP's share is 0.006 pS.
- ss_cold, 8 nA: no headroom for the mirror's output cascode. VCM sits at 0.10 to 0.14 V (1.62 V less V_SG of the
  input pairs at V_ov ~0.5 V), and the outputs with it: M5b's V_DS 14.2 mV against V_dsat 38.5 mV (gm_a1p; 10.6 mV
  in gm_c2), M6b 121.5 mV; the cascode is in triode and the mirror's output conductance is 1.05 nS (gm_a1p),
  8.5 nS (gm_c2): gm / Re(Y_out) 11 to 15. At 1 and 4 nA M5b keeps 128 to 354 mV.
Attempt 1: side b's lead of gm_a1p to gm_a5p and gm_in cut (the loops side by side at 8 nA by Tian at M4's gate,
scratch). All at 100 fF: gm / Re(Y_out) at least 1190 at tt, but side b's margin at 8 nA fell to 32.0 deg
(gm_a1p) and 39.4 deg (gm_a2p) at tt. 170 / 140 / 120 / 110 / 80 / 80 fF: least 1186 at tt (gm_a1p, 1 nA), margins
51.2 deg at tt and 46.3 deg at ff_hot (gm_a1p). 200 / 150 / 130 / 120 / 90 / 90 fF: 52.0 deg at ff_hot, but gm_a1p
921 at tt. Kept: 185 / 150 / 130 / 120 / 90 / 90 fF (scratch: gm_a1p 1072 at tt, 49.3 deg at ff_hot; the small-k
cells, whose x pole is lowest, need the most). gm_in's side b MIM is redrawn (layout/gm_in.tcl, 6.558 um square);
signoff run signoff/gm_in.toml passed (LVS, DRC, lag 0.71 to 0.74 deg). The outputs' loop-induced capacitance
falls with the leads (gm_a1p 1.11 to 0.77 pF at 2 nA), so the state nodes read 17.80 to 19.75 pF (nodes, tt,
OUT_LOAD of f820c12); OUT_LOAD was re-measured from that run (x1 0.734 to x6 5.341 pF).
Attempt 2: MP 16 um long instead of 4 in every cell (QUIET_LEAD of attempt 1): at ff_hot, 1 nA (scratch), gm_d
960 to 1407, gm_a1n 989 to 1598. Kept, in the replica too: with the replica's MP left at 4 um the cells' gm read
0.2% higher at ff_hot (cell_gm, gm_a1p 0.49 to 0.68%), because MP's 0.65 pA off current passes the replica's M2
beside I_B and moves its V_SG2, and so V_TUNE; layout/servo.tcl follows.
Attempt 3 (scratch, not kept): the headroom at ss_cold, by VCM. The vcm stack's units at 0.42/10 instead of
0.42/20 (V_ov / sqrt(2)): VCM at 8 nA 0.259 V (0.136), M5b's V_DS 104.6 mV, gm / Re(Y_out) 1552 (gm_a1n) and 913
(gm_d) at 8 nA, 2218 to 2840 at 1 nA. It also cuts the pairs' current by a third (gm_a1p's M4 3.87 nA against
5.54 nA at 8 nA), raises V_TUNE at 8 nA to 216 mV and takes V_ov at 2 nA from ~0.3 to ~0.21 V: THD, noise, power,
the servo's range and every node move, and no bench was run on it. Open: VCM at high I_REF (a stack whose V_ov
grows less than sqrt(I_REF), or a mirror that fits in ~0.15 V), and M3's short cascode (12/0.8) on y for more DC
gain at 1 nA.
After attempts 1 and 2 (signoff sim at 97e69b6, 2026-12-23): gm_rout 1043.6 at tt and 1058.7 at ff_hot (gm_a1p,
1 nA; gm_in 1129.6 / 1106.8), 20.1 at ss_cold (gm_c2, 8 nA: the third cause is untouched); cell_stability 51.88 deg
at ff_hot and 57.27 deg at ss_cold (gm_a1p side a; its side b 54.98 / 63.68 deg in place), 54.86 deg at tt (at
00ef7bb, the replica's MP still 4 um; side b 60.04 deg); gm_ratio 0.508 / 0.523 / 0.527% (0.508 / 0.516 / 0.519%
at f820c12); node_match 1.18 / 1.77 / 1.71% (1.49 / 2.23 / 2.68% in the CI run of 1afce70); at tt shape 0.109 dB, fc 29.47 to 30.77 Hz at
0 and 70 C, y_pole 608.7 Hz, power 161.64 nW (unchanged). Only gm_a1p of the changed cells is in cell_loop's
in-place set; the other positive cells' and gm_in's side b loops are checked side by side only (scratch).

## Servo and bias generator

**6. A pfet-input OTA fed from the nfet diode loads cannot reach vc at ff_hot.**
Seen: benches/blocks/servo_op.sp at ff_hot: the diodes sit at ~0.4 V, and the OTA's output stops near 1.0 V,
where vc must be 1.27 V. Fix: each nfet diode is copied 1:2 into a matched pfet diode at VDD, and the OTA
compares those (VDD-referred inputs).

**7. The plain nfet mirror of the OTA gave a static error of ~7% of gm per volt of vc.**
Seen: servo_op over corners and scales (systematic offset 2.6 mV/V of vc). Fix: the mirror is cascoded
(seven transistors); the error is now +0.2 to -0.8%. Input devices of 10 um or more drifted 3x more with V_SD
than 8/4, so the pair is 8/4.

**8. Uncascoded trim legs moved I_T by +-3.7% over supply.**
Seen: servo_op, 1.62 to 1.98 V: a 2/20 leg gains ~1% per 100 mV of V_DS. Fix: every leg is cascoded at vcas.

**9. Binary weights by series stacks were not binary.**
Seen: servo_op: stacks of 2, 4 and 8 units gave 0.556, 0.296 and 0.155 of a unit, so code 15 equalled code 16.
Fix: bits 2..0 come from one unit split eight ways by identical cascodes on a common source.

**10. Regular pfet trim switches stay off at ss_cold.**
Seen: servo_op at ss_cold: the summing node sits only 0.78 V above VSS. Fix: pfet_01v8_lvt switches.

**11. Series stacks of W = 0.42 um nfet_01v8 fail at ss.**
Seen: a DC operating point of NaN at any temperature for 0.42 x 20 um nfet stacks at ss. Fix: nfet stack units
are 0.5 um wide.

**12. In power-down the replica's floating booster output let M4b pass ~0.5 nA into its diode load.**
Seen: servo_op with pd high: the servo drew 0.93 nA. Fix: an nfet foot switch under the six diode and
mirror strings; 0.09 nA now.

**13. A pfet current source cannot feed a node at VDD - V_TUNE.**
Seen: a first V_TUNE monitor as a source follower's input: with V_SD of 25 mV the source gave 0.63 of its
current. A regulated copy of a cell branch served first; the monitor is now the replica's own drain, a port
of gm_rep (tools/gen_cells.py), so no copy is needed.

## Output path and sequencer

**14. The first output follower (pfet 4/4) had gain 0.983 and thin headroom at ss_cold.**
Seen: benches/blocks/outpath_tb.sp. Cause: gm/I_D of 17/V and V_SG 0.83 V. Fix: 40/2 (24/V, V_SG 0.72 V): gain
0.988 at tt, 0.987 worst, against R3's 0.985.

**15. A regular-pfet transmission gate distorted at ss_cold.**
Seen: outpath_tb.sp at ss_cold: with V_T ~1.1 V against a 1.1 to 1.4 V signal the gate dropped 0.1 to 1 mV
nonlinearly under the 1 nA load (slope 1.02). Fix: low-V_T pfets at L = 1, which also cut off-state leakage
from 130 to 31 pA at ff_hot.

**16. adc_bridge with in_low < in_high counted one clock edge twice at ff_hot.**
Seen: benches/blocks/seq_cosim.sp at ff_hot: a time point inside the edge gives U, and Icarus takes 0 to X to
1 as two rising edges; sel rose 1 ms early. Fix: in_low = in_high = VDD/2.

**17. A flop reset from t = 0 never sees its reset edge.**
Seen: an Icarus run with RST_N low from the start: @(negedge rst_n) never fires, and flops released before a
clock edge stay X. Fix: sel is also gated by rst_n (RTL), and reset tests must make a real edge. Unknowns do
not reach ngspice (d_cosim reads an unreset flop as 0), so only the Icarus reset test can catch them.

**18. d_cosim after an .ac or .op of the same circuit has no ports.**
Seen: the chip bench's first run (tt): "mismatched XSPICE/co-simulator input counts: 4/0", and SEL never
moved in test mode; a scratch deck with the sequencer alone shows the same after `op` or `ac` (and `reset`
does not mend it), and none when the transient comes first. Fix: the chip bench finds the trim on the chip
with SEL held low by the bench, then loads the chip with its sequencer for the transient (benches/chip.py).

## Ladder nodes

**19. The state nodes carried 21 to 26 pF, not 20, and the shape was 0.77 dB off at tt.**
Seen: the ac bench's node probes (node_c1_pf .. node_c6_pf, tt): 21.1, 21.7, 22.1, 22.5, 23.7 and 25.9 pF,
with the MIMs sized as 20 pF less the input gates and wiring.
Cause: a cell's output, the source of M4b inside its regulation loop, looks like a capacitance of about
1.2 gm4 / w_loop at signal frequencies (6 pF for gm_d, whose M4 carries 4.7 nA); the writing cells were
left out of the count.
Fix: tools/gen_cells.py takes the measured excess from each node's MIM (OUT_LOAD). The same bench then reads
20.01 to 20.05 pF at tt (19.6 to 19.9 pF at 70 C), and the shape error is 0.24 dB at tt (was 0.77 dB).

**28. Booster current raised by wider devices moved V_TUNE by half in those cells.**
Seen: a scratch ac run with gm_c2 and gm_load at 4 I_B (M2 16/20, M3, M7 and M8 four times wider, same current
density): their x at 1.7753 V against the other cells' 1.7509 V (V_TUNE 24.7 against 49.1 mV), y's conductance
halved (G_y 6.3 against 11.9 nS) and the trim moved by two codes.
Cause: the kit's models are binned by width: a 16 um M2 is in another bin than the replica's 4 um, so the same
density does not give the same V_SG2, and x = V_C + V_SG2 sets every cell's V_TUNE.
Fix: nb parallel copies of the 4/20 device keep the bin (x then read the others' value); then abandoned (29).

**29. y's pole stayed at ~275 Hz, and more booster current on y's cells made their loops unstable.**
Seen: ac at tt: y lags 0.944 x2 + 0.245 x4 by 6.3 deg at fc, a pole at 271 Hz against the 600 Hz of row y_pole;
an ac current into y (scratch run) reads C_y 6.4 pF beside gm_load's 12 nS. With gm_c2 and gm_load at 4 I_B as
parallel copies C_y fell to 2.9 pF, but in place at 8 nA (cell_loop by hand, tt) gm_c2's side a read -7.8 deg and
gm_load's side b -30.1 deg of phase margin.
Cause: C_y is the outputs of the cells that drive it: each is ~gm4 / w_loop of the side whose M4 sits on y. More
I_B raises w_loop, but the copies of M2 (80 um2 each) load x, whose pole is the loop's second; at 8 nA the
crossing passed it.
Fix: no extra current. The leads of the sides that drive y are cut as far as each loop keeps its margin at 8 nA
(gm_c2 side b 250 to 60 fF, gm_c4 side b 250 to 100 fF, gm_load side b 100 to 70 fF; at 45 fF gm_c2 fell to
44.2 deg, and gm_load at 40 fF to 1.4 deg), and LOAD goes from 4 to 8 (taps and load doubled), so that the part of
C_y that does not scale with them (gm_load's gates, the buffer, wiring) weighs half. Scratch ac at tt: y's pole
667 Hz with gm_c2 at 45 fF; the circuit as committed is in the README's table.

**30. The state nodes' totals at 30 Hz were 19.9 to 21.4 pF, and drift apart with temperature (row node_match).**
Seen: the nodes bench (CI run of 26fae5c): at tt, 27 C, x1 19.89 to x6 21.37 pF (7.3% apart); 4.3 to 6.5% against
the nodes' mean over each corner, 0 C and 70 C.
Cause: the MIMs were sized from the loop-induced capacitance measured at 1 kHz (19); at 30 Hz it is larger, and
most so where it is largest (x6: 5.9 pF at 1 kHz, 7.3 pF at 30 Hz). Off 27 C the shares (1.0 pF on x1 to 7.3 pF on
x6) move by ~7% each way, which no MIM can follow.
Attempt 1: the MIMs sized from the shares at 30 Hz (OUT_LOAD): 0.45% apart at 27 C, c_err 1.72% at tt (nodes,
scratch run). Attempt 2: the quiet-side leads of gm_a1p to gm_a4p scaled up (to 1.16 pF on gm_a1p) so that x1 to
x4 carry x5's share: c_err 0.79% at tt, but gm_a1p's gm / Re(Y_out) fell from ~500 to 28 (the slower loop leaves
its output resistive), so it was not kept.
Attempt 3: the shares matched downward by faster output loops on x6's writers. A cell's share goes as its
output-side (side b) lead times k, ~3.4 fF per fF and unit of k, which a scratch nodes run bore out (gm_in 250 to
90, gm_d and gm_a5n 100 to 75 fF took 2.76 pF off x6; 2.71 pF predicted). First, on the circuit of f820c12, each lead
cut to its side-b loop's margin at 8 nA (a scratch copy of cell_loop breaking side b, every corner): gm_in 250 to
75 fF (drawn), gm_d 100 to 60, gm_a5n 100 to 65, gm_a5p 250 to 110 fF, MIMs re-sized: c_err 0.60 / 1.29 / 1.34%
(nodes, working tree after f820c12, branch nodes); margins at 8 nA at ff_hot 48.6 deg (gm_d) and 48.9 deg (gm_a5n),
the cliff steep (tt: gm_d 31.8 deg at 50 fF). The R3 changes (34) cut gm_in's and the positive cells' side-b leads
at the same time (gm_in 90 fF, gm_a5p 90 fF), so what was kept is those and gm_d 65 fF and gm_a5n 70 fF (5 fF above
the scratch margin), with OUT_LOAD re-measured (x1 0.73 to x6 4.24 pF; the shares were 0.98 to 7.18 pF). In place
at 8 nA (cell_loop, working tree after the merge of branch flow, 2026-12-23) gm_d reads 76.8 / 90.7 / 61.6 deg and
gm_a5n 71.1 / 76.4 / 58.7 deg at tt / ss_cold / ff_hot. Result (nodes, same tree): c_err 0.72% at tt, 1.13% at
ss_cold, 1.21% at ff_hot (1.49 / 2.23 / 2.68% in the CI run of 1afce70); at tt, 27 C the nodes read 20.000 to
20.001 pF. Kept; the row is still not met.
What is left at ss_cold and ff_hot is mostly the MIMs' own corner: cap_mim_m3_1 is +11.5% at cap high and -11% at
cap low, and the trim takes out only what the nodes share, so the nodes drift apart as far as their MIMs differ
(16.9 pF on x1 to 13.7 pF on x4 on the branch's circuit, because the input gates, 0.95 pF on x6 to 3.63 pF on x2,
and the shares differ); at tt the rest is the shares' temperature law (+-7% at 0 and 70 C). Open: the MIM, the
gates and the loop share each equal on every node, or so balanced that their corners and temperatures cancel (for
example dummy input-unit gates bringing every node to x2's 3.63 pF).
Also seen on the way: a `signoff sim` run after a merge that changed layout/gm_in.tcl, without `make build`,
simulated the old GDS (the 250 fF lead) and read x6 1.9 pF high; every figure here is from runs after `make build`.

## Trim range

**20. At ss_cold one mismatch sample of twenty ran out of trim: fc 27.44 Hz against 27.6.**
Seen: the CI run of f6108a5 on a clean clone (ac, fc_mismatch row, ss_cold sample 20): the search ended at code 31 with
28.43 Hz at 27 C (22.68 Hz at code 16), and 0 C took it to 27.44 Hz. Over the sixty samples the codes found
spanned 4 to 31 (tt 10 to 28, ss_cold 16 to 31, ff_hot 4 to 17): mismatch alone moves fc by about -17% to +9%
at code 16, and the ss process needs +9% more.
Cause: I_T = 3/8 (6u + code x u/8) gave a range of +-24% about mid-code, centred on tt.
Fix: a fixed part of 4u and a 5/9 divide (cells/servo.spice): I_T = 0.74 to 1.46 of its tt value, 2.1% a
code on average, the tt centre at code 11 (benches/blocks/servo_op.sp, tt: I_T 441, 593, 868 pA at codes
0, 11, 31; monotonic). The OTA tail became 5 units of the 9-unit summing diode, so its current stays I_T.

## Bench run time

**21. The power-up transients did not finish at ff_hot.**
Seen: the CI run of f6108a5: startup at ff_hot cut off at 30 min and chip at ff_hot at 60 min, where both finished at tt
and ss_cold. The CI run of f3bb83f, with Gear integration (a 30 ms power-up at tt: 3271 time points against 4969
with the trapezoidal rule) and time-outs of 60 and 90 min, again cut off startup at ff_hot at 60 min and chip
at ff_hot at 90 min, still in its first circuit's power-up; tt and ss_cold finished within 30 min each.
Cause, as far as traced: a scratch copy of benches/blocks/servo_start.sp at ff, 1.98 V, 70 C (biasgen, servo
and replica alone) takes 6763 time points in the first 250 us of the supply ramp, while every node is below
threshold, and 2268 in the 250 us after the PD release. None of the nine nodes saved there (vc, vb, vcas, VCM,
the summing node and the OTA's four) oscillates; which node forces the step is not yet known.
Fix, in part: the chip bench no longer powers up (it starts from its operating point; the power-up is the
startup bench's), and ran in 96 s at ff_hot (hand run of benches/chip.py, 2026-12-23: main_corners 0.061 dB,
vtune_monitor 0.983); the power-down nodes were given levels (22); vntol = 1e-5 (docs/tolerance.md). The startup
bench's 330 ms transient still took 2412 s at ff_hot (hand run, vntol 1e-5; 4273 s with the default vntol),
against 323 s at tt and 252 s at ss_cold; its first 0.8 to 5 ms alone ran past 10 minutes in scratch runs, so the
steps are lost in the supply ramp and the first PD release, as the review found. Which node forces the step is
still not traced. With gm_in and the servo simulated as extracted from their layouts, the same bench ran at
ff_hot in 8.6 minutes in the CI run of 26fae5c (and past its 10 minutes in that of 2e8d763, on a more loaded
machine); its steps were then widened to at most 0.2 ms (500 a 100 ms window) for margin. Why the extracted
netlists step faster is not traced either.

**31. At tt the startup bench ran past its 10 minutes with CI's options, and finished with tighter ones.**
Seen: make tolerance at ae5ecec (2026-12-23, docs/tolerance.md): `signoff sim ... startup --corner tt` reached the
10-minute limit twice (606 s, 610 s; the second printed only the trim code, the 330 ms transient unfinished), while the
same bench with reltol 1e-4, abstol 1e-13 and vntol 1e-6 finished in 464 s (settle_ms 78.77, within the row).
Both ran on a shared 8-core machine (load average 4 to 14). The CI run of 26fae5c met startup at tt with
steps of at most 0.1 ms; ae5ecec widened them to 0.2 ms, and no CI run of it is recorded yet.
Cause: not traced (a guess, not checked: with the looser tolerances the time step is cut by Newton failures
rather than set by truncation error). Fix: open; the next CI run shows whether
startup at tt fits its limit on an unshared machine.

**32. After the R16 changes the startup bench ran past its 10 minutes at ff_hot.**
Seen: signoff run of the working tree and signoff sim startup at ff_hot (2026-12-23): time-outs at 10 minutes. By hand,
alone on the machine, the bench of ae5ecec on its own CI netlist took 655 s and this circuit 635 s, so the circuit
did not slow it: the machine ran slower than the CI run of ae5ecec (6.6 min), and the margin was thin.
Cause: the power-up from 0 V: a scratch transient had not reached 3 ms after 6 minutes at ff_hot; the settled
chip's transients cost little (a PD pulse and 20 ms of release: 328 points, 49 s).
Fix: the power-down case runs in a second process from the operating point (a powered, settled chip), beside
the power-up; steps of at most 0.5 ms (200 a 100 ms window); vntol 100 uV for this bench alone. At ff_hot, alone:
505 s; settle_ms 81.02 against 81.09 ms at vntol 10 uV, the finals and iref_pd_v unchanged.

**33. In the CI run of 1afce70 cell_loop at ss_cold ran 4 s past its 10 minutes.**
Seen: .ci/run on a clean clone of 1afce70 (2026-12-23): its last step began at 595.6 s; tt took 502 s, ff_hot 440 s,
and a hand run at ss_cold beside two others 574 s. The whole-chip operating point at ss_cold takes up to 21 s, and each
of the 24 in-place .ac recomputes it. Fix: gm_a1p's loops at 1 nA (85 s at ss_cold; 87 to 134 deg in every run,
against 52 to 57 deg at 8 nA) leave the in-place set, which signoff/pending lists as cut.
Then (f820c12, c5377f6) the cause itself went: the trim search asks two or three codes instead of six
(measure.nearest_code), and after the first .ac at a scale the bench reloads the circuit with a .nodeset on every
node at that operating point (Chip.pin_op), so that the other .ac at that scale converge without gmin stepping
(4 .ac in 5 to 7 s against ~100 s). The whole R14 set, gm_c2, gm_c4, gm_load and gm_a1p at 1, 2, 4 and 8 nA, and the
other ten schematic ladder cells at 8 nA (104 .ac) ran in 319 s at ss_cold beside five other simulations
(signoff sim cell_loop --corner ss_cold, working tree after c5377f6), with the same margins as before where the
sets overlap.

**35. In the CI run of 1157776 startup at ff_hot ran past its 10 minutes.**
Seen: .ci/run on a clean clone of 1157776 (2026-12-24, 35.4 minutes, SIGNOFF FAIL): every other run of that
machine ran slower than in the CI run of d7c75f7 the hour before (thd 154 to 164 s against 105 to 136 s), and
startup at ff_hot, 552 s there, did not finish in 600 s. Its power-up from 0 V alone took 404 s at ff_hot (2513
time points, 550 rejected, 26.6 Newton iterations a point; hand run of the case, 2026-12-24), and it began only
after the trim search (load and two .ac, 60 to 80 s under CI's load). itl4 = 30 and trtol = 10 were tried on
the power-up (hand runs, same case): 444 and 496 s, no faster. The power-down case took 89 s.
Fix: the power-up starts at once in a process of its own at the code the trim search starts from (the process
corner's typical code, which the search found at tt, ss_cold and ff_hot in every CI run so far), beside the search
and the power-down case; where the search finds another code, the bench runs the power-up again at that code. The
bench then takes the power-up's own time.

## Power-down and start-up (review of the first circuit, R15)

**22. In power-down several nodes were held by nothing but off devices.**
Seen: the review's scratch run at ff_hot: every cell's booster output at 1.25 to 1.94 V in PD, the servo's string
foot sd at 1.11 V and its replica output at 1.52 V, the bias generator's vcm-stack inner nodes at -5.7 V and the
servo's diode-string inner nodes at +7.7 V at the release.
Cause: the cells' booster outputs sat between an off cascode and an off sink; the servo's strings hung from an
open foot switch; the vcm stack was cut at its top, so its inner nodes floated between off devices; the output
buffer's mirror source sat behind an open supply switch; the OTA's tail node and its mirror's output source sat
between off devices.
Fix: every cell has an nfet (0.42/4) parking its booster outputs at VSS in PD (a pd port from tools/gen_cells.py);
the servo's strings go to VSS directly (the replica's parked boosters pass no current), its OTA tail node is held
at VDD and the mirror's output source at VSS; the vcm stack is cut at its foot (an nfet on pdb), so in PD its
gates at 0 V hold every inner node at VDD with no current; the self-cascode stack's top node goes to VSS; the
output buffer's supply switch is gone (vb = 0 in PD stops it). Start-up at tt moved from 74.9 to 77.8 ms (hand run
of benches/startup.py, 2026-12-23), at ss_cold from 82.8 to 59.2 ms.

**23. At ff_hot OUT settles too late: 126 to 130 ms after the supply ramp.**
Seen: the startup bench, run by hand at ff_hot (2026-12-23, the 2412 s and 4273 s runs of 21): V_TUNE within 1% at
41 ms, OUT within 5 mV only at 126.4 ms (default vntol) and 129.7 ms (vntol 1e-5), against the 100 ms row; after
a 100 ms power-down, 90.6 and 98.2 ms. OUT's final value differs by 0.8 to 2.3 mV between the two cases, so OUT
is still creeping at the window's end.
Cause: not traced; the slow node is on the filter's DC path (the states or the output buffer), not the servo.
With gm_in and the servo extracted (the CI run of 26fae5c) OUT settled at 80.0 ms at ff_hot (48.6 ms after the
power-down), within the row; the schematic's late settling is not explained, and stays a note here.

## Benches

**24. servo_loop measured the servo's loop with the sensor's AC drive still on.**
Seen: reading benches/servo_loop.py beside the new in-place cell_loop, where the same slip made one loop read 428
deg. Cause: sources() gives the sensor ac 0.5, and Tian's two runs assume the break's sources are the only ones.
Fix: the bench turns the sensor's AC off after the trim; servo_stability is re-quoted from the CI run.

**25. Against the servo's own replica every cell's gm reads 0.4 to 1.2% high (row gm_ratio).**
Seen: the in-place cell_loop (signoff sim cell_loop at tt and ss_cold, 2026-12-23): gm_err_pct 0.785% at tt and
0.834% at ss_cold, worst gm_d; in the CI run of 26fae5c (servo extracted) 0.62 / 0.67 / 1.22% at tt / ss_cold /
ff_hot, every cell alike within ~0.1%. The earlier reference, a copy of gm_rep biased like the cells, read 0.167%.
Cause, shown by a scratch DC sweep of one 25-unit stack (0.42 x 19.6 um) at each corner's VCM and V_TUNE (from the
ac runs of that CI run): the servo sets the replica's current over V_REF, its gm averaged over VCM +- 100 mV, and the
stack's curvature puts that 0.59% (tt), 0.32% (ss_cold) and 0.82% (ff_hot) below the small-signal gm at VCM at which
the cells work. That accounts for the whole gap at tt and two thirds of it at ff_hot.
Attempt 1: the replica's units are 0.85% shorter than L_UNIT / 25 (tools/gen_cells.py REP_SHORT; 19.435 um in
cells/gm_rep.spice and layout/servo.tcl), so every slave's gm moves down alike. The cells then read -0.06 to -0.46%
at tt (cell_loop by hand on the schematic cells and the extracted servo, 2026-12-23); the corners are in the
README's table.
Attempt 2: REP_SHORT 0.685% and the slaves' units drawn DELTA_L (0.41 um) x (1 - L / L_rep) longer for a fitted
effective-length offset: 0.508 / 0.516 / 0.519% (tt / ss_cold / ff_hot, signoff sim cell_gm on f820c12,
2026-12-23); every cell still moved with the corner on its own (gm_a1p -0.52% at ss_cold, +0.49% at ff_hot).
Attempt 3 (branch ratio, 2026-12-23), measured before changing anything (scratch decks on the corners' netlists
of those runs, the same trim codes). (a) Bare stacks, drain at VDD - V_TUNE of the copies, gate at VCM, against the
replica's two stacks at VCM +- 100 mV: the curvature is +0.59 / +0.32 / +0.81%; gm_a1 (19.74 um units)
-0.11 / -0.40 / +0.12%, gm_load (15.4 um) -0.35 / -0.20 / -0.34%. Unit length spreads the cells at one corner
(0.24 / 0.19 / 0.46%), but gm_a1p, whose units are the replica's within 1.4%, drifts the most (1.01%): units of
exactly the replica's length would not have helped. (b) In the bench's copies, every cell's stack V_DS (VDD - x)
read -0.17 / -0.16 / +0.27% (side a) and -0.19 / -0.16 / +0.19% (side b) off the replica's (VDD - vtune_mon).
Cause: the replica's cascode M3 was drawn as three 4/0.8 fingers (layout/servo.tcl), the slaves' (and gm_in's,
drawn) as one 12/0.8 device; at L = 0.8 um W = 4 and W = 12 are different bins of the kit's pfet model
(pshort_model.21 and .5). M3 sets w = V_DC + V_SG3, so at the same I_B M2 sees another V_SD, takes another V_SG2,
and x = V_C + V_SG2 moves by ~0.1 mV, with the opposite sign at ff_hot. In the scratch deck, three 4/0.8 devices
in every schematic cell took the offsets to -0.00 / -0.00 / +0.11% (side a), and one 12/0.8 device in the replica
to -0.01 / -0.00 / -0.01% (side a), -0.03 / -0.00 / -0.09% (side b). (c) The chip's V_TUNE stays 0.12 / -0.01 /
0.28% above the copies' (each run's note line); not attributed.
Fix (attempt 3): the replica's M3a and M3b drawn as one 12/0.8 finger each (layout/servo.tcl row P6, 8 um taller:
the servo 326 x 333 um); the cells, gm_in and the generator's outputs are unchanged. signoff run signoff/servo.toml:
SIGNOFF PASS (DRC, LVS, pex, spec). gm_err_pct 0.343 / 0.359 / 0.341% (signoff sim cell_gm --samples 0 at tt /
ss_cold / ff_hot, branch ratio at 9fbce18, 2026-12-23), met at each corner. Per cell, tt / ss_cold / ff_hot (before:
attempt 2): a1p -0.061 -0.359 +0.216 (-0.227 -0.516 +0.493), a1n -0.100 -0.347 +0.126, a5p -0.155 -0.236 +0.008, a5n
-0.195 -0.227 -0.082, d -0.265 -0.226 -0.185 (-0.430 -0.383 +0.090), in +0.053 -0.077 +0.243 (-0.113 -0.235 +0.519),
c2 -0.269 -0.236 -0.159, c4 -0.097 -0.356 +0.160, load -0.343 -0.158 -0.341 (-0.508 -0.316 -0.066). Other rows, same
runs: cgd_lag 0.614 / 0.518 / 0.681 deg (0.615 / 0.519 / 0.678); gm_rout 382 / 20.4 / 334 (380 / 20.4 / 341, still
unmet; every cell's gm x Rout 1.5 to 2% lower at ff_hot, not attributed); ac at tt: fc 29.862 Hz, shape 0.176 dB
(29.812 Hz, 0.214 dB in the CI run of 1afce70); cell_loop at tt: cell_stability 54.87 deg, as at f820c12 (the same
bench on the old layout); servo_loop: 56.60 deg at tt (56.7 in the CI run of 1afce70), 50.68 deg at ff_hot (50.73 at
f820c12); startup at ff_hot: 81.15 ms (81.02 in the CI run of 1afce70). Not run: cell_gm with mismatch samples, ac
at ss_cold and ff_hot, cell_loop at ss_cold and ff_hot, servo_loop at ss_cold, nodes, scales, thd, noise, power,
chip. What is left is the curvature's spread (0.49%) and the unit-length spread at ff_hot; REP_SHORT was not
re-centred (the worst cells sit at -0.36% and +0.24%), which would move the replica's drawn units again.

**27. biasgen_op.sp and outpath_tb.sp ran at 27 C whatever the corner.**
Seen: signoff sim refused biasgen_op.sp at ss, 1.62 V, 0 C ("the deck ran at 27 C, not 0 C"), the first time it
was run as a bench (make crossings). Cause: it carried a `.temp 27` for hand runs, after the corner's own, and
outpath_tb.sp the same line. Fix: taken out of both; ngspice's default is 27 C, so a hand run is unchanged, and
under signoff the corner's temperature holds.

**38. The model's cells distorted far more than the transistors' (the model bench's large-signal law).**
Seen: THD at OUT on the model at tt, 100 mV peak at fc (model/chola_drive_tb.sv, scratch run), with the parameters
of hand runs of the model bench on 55c1dc3: -25.7 dB at tt and -26.0 dB at ss_cold, against -52.7 and -45.3 dB on
transistors (thd bench, CI run of d7c75f7). Cause, two faults in how benches/model.py made the cells' law: (a) the
copy of gm_a1p had its output held at VCM by a 0 V source, so its current (up to 1.8 nA) flowed into the bias
generator's VCM node, to which the copy's inn and the swept input are referred: in a scratch copy of that deck at
tt, which gives law.csv back within 1e-4, VCM moved from 0.395 V to 0.692 V over the sweep, and the law came out
limited at 0.136 V and 4.6% low at +0.1 V; held at a copy of VCM, it limits at 0.212 V and is 2.6% low at +0.1 V.
(b) The cells fed on their inn were given -F(-v), the law of a pair that sees only inp - inn, so they limited when
their input fell; each side of a VLPT cell is its own triode device and booster, and the side whose gate rises
loses current (down to I_B), so a cell fed on its inn limits when that input rises, as one fed on its inp does. A
scratch .dc of a copy of each of the 15 cells, wired as in cells/filter.spice and held at a copy of VCM, gave every
single-input cell gm_a1p's law within 0.002 from -0.5 to +0.2 V (in the model's i = s k r gm_u F), and gm_in, fed
differentially as the sensor drives it, an odd law (+-0.0999 at +-0.1 V): F(u/2) - F(-u/2). Fix: the copy's output
held at a copy of VCM (Evcm in benches/model.py); model.laws gives every single-input cell F and gm_in
F(u/2) - F(-u/2). With the fixed bench (hand runs of the model bench, 2026-12-24) the model reads -38.8 dB at tt and
-37.0 dB at ss_cold, and its states' second harmonics lie within 3 to 6 dB of the transistors' (docs/records.md,
THD against amplitude); the fc of the model moved +0.11% at tt (fc_err_pct 0.010 to 0.104%: the law's slope at 0
is now 0.9987 of the copy's gm at 1 Hz, against 0.9964), its gain at 30 Hz 0.009 dB nearer the transistors'. Left:
one law for every cell (in the scratch .dc the cells limit at 0.21 to 0.26 V, gm_a1p lowest: I_B is I_REF / 10 in
every cell, so the smaller cells reach it first), which from 200 mV lets y run away on the model, as gm_c2 and
gm_c4 (9.5 gm_u together) outrun gm_load (8 gm_u) at the one limit; with the 15 cells' own laws in the parameter
file a scratch run read -30.9 dB at 200 mV against -31.0 dB on transistors (scratch copy of the thd bench).
Sweeping the 15 copies in the bench (the scratch .dc of the 15 at 41 points took 163 s at tt) is not done. And what
the model does not carry (the nodes' nonlinear capacitance and conductance): at 100 mV it stays 8 to 14 dB above the
transistors (docs/records.md, THD against amplitude).

## Layout

**26. The first floorplans of gm_in cost phase through long booster-output wires.**
Seen: signoff run signoff/gm_in.toml, the gm row's lag 0.94 to 0.97 deg (schematic 0.74 to 0.78). Cause: the y
nets ran ~190 um beside other tracks (57 fF); 20 fF on y costs 0.06 deg at 30 Hz. Fix: the lead capacitors and
the y devices placed beside M3; y at 32 and 38 fF, lag 0.84 to 0.87 deg.

## The real-number model

**36. The model bench's first block circuit spent minutes on each sweep.**
Seen: benches/model.py at tt, hand run: the .dc of the cells' input on copies of all 15 cells took 166 s for 21
points, and a 64-point .dc of I_REF did not finish in minutes. Cause: ngspice's .dc solved every point with dynamic
gmin stepping (its log says so at each point), whatever the step (0.1 mV steps too) or itl2 (200 was slower): plain
Newton from the last point does not meet the tolerances on these nA circuits; the cost then grows with the circuit.
A slow transient ramp instead was not quasi-static: the copies' loops recovered for tens of ms after the input's
start at -0.5 V, and the law came out non-monotonic. Fix: one copy (gm_a1p) carries the law, a cell fed on its inn
takes -F(-v) (the same pfets, V_TUNE and V_ov in every cell), the servo's table is 6 operating points of I_REF, and
the output path's 9 + 4 points: the block part takes ~80 s at tt.

**37. The model's n cells had the p cells' law with its sign turned, not its input.**
Seen: the first full model bench at tt: the model's output ran to the end of the buffer's table; the model's own
equations, solved in the frequency domain, gave fc 11.8 Hz against 29.99 on transistors. Cause: the law of a cell
fed on its inn was built as -F(v) (an interpolation evaluated at -v of a grid already reversed), so every n cell
carried the wrong sign and the ladder was no longer lossless. Fix: model.laws builds F_n(v) = -F_p(-v), with a test
on a one-sided limiting law (tests/test_model.py, TestLaws); the bench then read fc 29.985 Hz against 29.988
(0.010%).

## Every scale at every corner (review of the signed-off circuit, R19 to R25)

**39. At the 1 nA scale the release took over 100 ms, and the start-up bench read a slow tail as settled.**
Seen: the startup bench with I_REF at 1 nA (bench startup1; the review of fcdde58: power-down case 103.8 ms at tt).
On 6e1eceb (the new references of 45, state MIMs on VDD), tt: power-down case 110 ms, not settled; a scratch
transient with the inner nodes saved showed vc parked at VDD at the release, sliding down at the servo's OTA tail
current (0.71 V in ~45 ms, ~53 pF: the 62 M2 and M3 gates and the servo's 6 pF), no cell, vcmgen or replica
working until M2 conducts, and meanwhile vcmgen's 6 u sink pulling vcml from 0.66 V to 0 in ~35 ms; the states
were then kicked 0.3 to 0.5 V and rang at 15 Hz to the window's end. The bench's own test passed a power-up whose
OUT ended 380 mV from the operating point, moving under 5 mV in the window's last 19 ms, as settled at 91 ms.
Cause: every release time constant was a charge moved by a current that scales with I_REF (vc by the OTA's tail,
vcm by its sink, the states by I_B); and settle() compared each case only with its own last point.
Fix, three recorded attempts:
1. cells/vcboost.spice: a detector (a pfet of M2's length at twice its width against a unit u) and a x32 copy of
   u - I(detector) pulling vc down until M2 is ~25 mV from conducting; vcmgen's sink waits for its flag rdy
   (a second detector), so vcm holds while its stack cannot source. startup1 at tt (signoff sim on the
   uncommitted tree): power-down case 96.6 ms (V_TUNE 49.9 ms), power-up not settled by 110 ms (V_TUNE).
2. The copy x128 (bfe1a88): vc reaches its level ~8 ms after the release instead of ~20. startup1 at tt:
   power-down case 96.6 ms (V_TUNE 40.0 ms), power-up not settled by 110 ms (V_TUNE 99.9 ms, OUT 195 mV off).
   startup at 2 nA: 88.3 / 49.9 ms at tt, 96.6 / 58.3 ms at ss_cold, 72.4 / 30.7 ms at ff_hot (power-up /
   power-down, against 79.3 / 54.7, 75.5 / 58.8 and 80.4 / 48.7 ms of the CI run of c94d3c7): the power-down case
   no longer scales as 1 / I_REF; the power-up got slower, as below.
3. A cold supply ramp (PD high) lifts vcml, the VCM pin and the states to ~1.77 V through their MIMs on VDD (R21)
   and the cells' gates; vcml then came down only at the 6 u sink and the states behind it. Tried on a scratch
   copy of bfe1a88: a transmission gate per state tying it to vcml while a flag go is low (in power-down, and
   until vcml is at its level), and in vcmgen a third M4 unit from its own diode whose copies against u gave go
   and a x128 pull-down of vcm while it stays under 5/6 of its current. startup1 at tt, scratch: vcml came down
   at ~27 mV/ms with the states tied (~4 nA on 150 pF), go rose at 0.713 V, 68 mV above vcml's level, and the
   freed states rang 0.48 to 0.92 V to the window's end (not settled by 110 ms); in the power-down case the third
   unit, fed from its own diode and not from the stack, pumped vcm up 0.2 V when the booster woke. Not kept.
A slip on the way: bfe1a88's x16 copy XNB (16/4) leaked into vc at ff_hot, 70 C (XPM's off current at V_SG ~ 0,
copied x16): any DC current into vc is an offset of the servo's OTA, and V_TUNE read 52.8 mV against 44.4 without
vcboost, fc 36.8 Hz (ac bench at ff_hot). 9436040: XNK takes the first u of the copy and XNB is a stacked pair
(44.7 mV; startup1 at tt: power-down case 93.1 ms, power-up not settled by 110 ms).
The start-up at 1 nA stays open (row startup_15, signoff/pending) with its best figure, the power-down case's
96.6 ms and the power-up's 110 ms (not settled). What it needs is a landing within a few mV of vcml's level for
~150 pF moved by ~1.1 V at a current that does not scale with I_REF. The bench now also requires each case's
final to lie within its band of the chip's operating point at the same conditions and code (the power-down case's
first point), else the case reads as its whole window (benches/startup.py).

**45. The common-mode reference's law collapsed the 120 Hz scale at 1.62 V, 0 C and cut the 15 Hz scale's range.**
Seen: the review of fcdde58 (R19, R20): scales at ss_cold, fc at 8 nA 99.3 Hz (window 110.4 to 129.6), VCM 0.10 to
0.14 V and every output cascode in triode (gm_rout 20); THD at 1 nA -37.8 dB at tt. Cause: VCM was VDD - V_SG of a
long pfet fed from I_REF / 2, so V_ov grew as sqrt(I_REF) (~0.21 V at 1 nA, ~0.53 V at 8 nA) against a limit
current I_B = I_REF / 10: at 1 nA the cells cut off near 0.14 V of input; at 8 nA, 1.62 V and 0 C, VCM fell to the
rail. Supply ripple and the sensor's common mode moved that node, the cells' own reference, too (R21, R22).
Fix (6e1eceb): cells/vcmgen.spice, a VLPT "diode" (a 2 gm_u stack of the cells' unit, gate on its own output, its
drain held at VDD - V_TUNE by the cells' booster, fed by a 6 u sink): V_ov = V_S + V_TUNE / 2, V_S = 7 u / (2 gm_u)
~0.233 V / t, so each cell's quiescent current is a fixed multiple of I_REF and its linear range the same at every
scale. Two copies: vcml for the ladder, the other for the VCM pin. Figures on 6e1eceb (signoff sim, one bench at a
corner): scales at ss_cold 14.19 / 29.27 / 59.62 / 121.14 Hz (V_TUNE 27.9 to 226.6 mV); thd1 at tt -48.4 dB; power
at tt 146.1 nW (was 161.8). Left: fc grew faster than I_REF (tt 14.35 / 29.72 / 60.63 / 123.27 Hz) and the shape
rows missed at ff_hot (1.52 and 1.96 dB at 4 and 8 nA), 46 to 50; thd8 at ss_cold -35.5 dB.
A trial on a scratch copy with V_S raised to ~0.3 V (eight sink units) made the scales' spread worse (tt 14.48 /
30.36 / 62.33 / 126.8 Hz) and the power 183.2 nW: the replica's lower side nearing saturation is not the cause.
With the leads of 51 the locked THD row missed at ss_cold: -39.93 dB at 2 nA (thd bench on 1ef981f; vcml 0.46 V, x2
peaking at 0.582 V under the input stacks' ceiling VDD - |V_T| - V_TUNE, 48). 38a7101: half a sink unit more, V_S =
7.5 u / (2 gm_u): -40.93 dB at ss_cold, power at tt 155.3 nW (thd and power benches).

## Supply and common-mode rejection

**40. psr read -3.9 dB at tt against the row's -20 dB (0.0 dB at 1 nA, -14.1 dB at 8 nA).**
Seen: rejection bench at tt, commit 6e1eceb: psr_db -3.93, psr_fc_db -5.89, psr1_db 0.03, psr8_db -14.06.
Where it was not: on scratch copies of the chip at code 10 (the bench's trim) with one element made ideal at a
time, a node made to follow VDD exactly at AC about its own DC: vcml, the VCM pin, both, or the output buffer
(ybuf = y + its DC shift), alone or all three, left psr at 1 nA between +1.3 and -0.2 dB and at 8 nA at -15.5
to -15.8 dB; the state wiring (CWx, 0.2 pF each) moved to VDD changed it by 0.2 dB. Moving the filter's own VSS
and its two VSS-referred biases (vb, vcas) with VDD, with the three ideal, gave -18.1 dB at 1 nA and -32.3 at
8 nA: the ladder cells' low rail is the path (the ladder cells alone -12.2 dB; gm_in or the output cells alone
< 2 dB). Cause: each cell's output, with every state, y and vcml held on VDD's ripple, draws a current of phase
+85 to +89 deg, as a capacitance to VSS of 0.9 pF (gm_a1p) to 11 pF (gm_load) at 1 nA, the same current at 8
times the frequency at 8 nA (scratch probe). Side a's booster output y_a is the mirror diode's V_GS above VSS
while x_a is V_TUNE below VDD, so the lead CF_a from x_a to y_a carries j w CF_a v_dd; the booster takes it off
M3, x_a moves by that over gm2 (5.5 mV per V at 15 Hz, gm_d, 1 nA) and the triode stack's drain conductance
(~ beta V_S, against the cell's gm = beta V_TUNE, V_TUNE ~ I_REF) passes it through the mirror: g_ds / gm2 ~ 1 /
I_REF times CF_a. Taking CF_a out of gm_d and gm_load (scratch, not a design) cut their currents from 760 and
1032 pA to 68 and 96 pA at 15 Hz. M4b's body effect (y_b moves 0.187 V per V against x_b) is the next term.
Fix (attempt 3, commit 8a4a7eb): CK_b, a MIM from side b's sink cascode source k_b to VDD, CF_a + 0.19 (CF_b +
60 fF) (gm_in, drawn, 310 fF, nulled by hand in the probe), in every signal cell (tools/gen_cells.py, the reason
beside it): side b's booster gives up the same current, x_b moves as x_a and the mirror cancels them. Rejection
at tt, 8a4a7eb: psr_db -23.50 (met), psr_fc_db -35.45, psr1_db -10.42, psr8_db -26.60; cmrr as before (-30.66).
cell_loop at tt reads 43.36 deg, as 6e1eceb's 43.37 (a copy of 6e1eceb run by hand): gm_a1n side a at 8 nA,
which CK_b does not touch; the row cell_stability (45 deg) was already missed before this change.

**41. Attempt 1: a MIM from M2a's drain to VSS cost the booster loops 20 deg.**
Seen: CW_a (w_a to VSS, CF_a + 0.19 (CF_b + 60 fF)) with CX_b (x_b to VSS, CF_a) in every signal cell and in the
drawn gm_in (330 fF each there), uncommitted tree: rejection at tt psr_db -24.89, psr1_db -14.35, psr8_db
-21.29, but cell_loop at tt pm8_deg 26.5 (gm_a1n). Cause: w_a is the cascode's source inside the booster; its
pole gm3 / C_W (~14 kHz at 8 nA) sits at the loops' crossings (6 to 70 kHz). Fix: the current taken off side b's
sink instead (40), outside the loop.

**42. Attempt 2: a MIM from x_b to VSS cost side b's loops 20 deg.**
Seen: CK_b (40) with CX_b (x_b to VSS, CF_a, meant to cancel the part of CF_a's current that leaves x_a outside
the loop), gm_in 310 and 280 fF, uncommitted tree: rejection at tt psr_db -24.24, psr1_db -12.72, psr8_db
-21.46; cell_loop at tt 29.5 deg (gm_d side b, 8 nA; gm_a5n side b 30.5, gm_a1n side b 36.1). Cause: x's
capacitance is the loop's plant pole (entry 1). Fix: CX_b left out; the states' wiring to VSS draws about the
same, and the scratch probe read psr 2 dB better at 8 nA without it.

**43. cmrr reads -30.7 dB at tt against the row's -40 dB (open, no attempt yet).**
Seen: rejection at tt, 8a4a7eb: cmrr_db -30.66, cmrr1_db -24.03, cmrr8_db -44.73 (ss_cold -33.75, ff_hot -29.48);
as at 6e1eceb (-30.50, -23.96, -44.66). Where it is: ideal vcml and VCM pin (scratch, as in 40) left it at -24.4
(1 nA) and -39.2 dB (8 nA); with every state, y and vcml held, the common mode (1 V on Vscm) makes only gm_in's
output move: 157 pA at 15 Hz and 305 pA at 30 Hz, phase +83 to +90 deg, against its 5.0 nA per V of signal at 1
nA, and < 20 pA from every other cell (scratch probe, tree of 8a4a7eb). Suspected cause, not yet tested: the
common mode moves both stacks' currents by gm v_cm; to pass them, M4a's gate moves by that over gm4 plus the
mirror diode's 1 / gm6, M4b's by it over gm4 alone, and the boosters charge leads of 250 fF (side a) and 90 fF
(side b) for it, so the two x move apart by j w C / gm2 and the stacks' g_ds (~1 / I_REF again) turns that into a
differential current. Scratch probe on the extracted gm_in of 8a4a7eb, not a design: CF_b 90 to 250 fF cut gm_in's
common-mode current at 15 Hz from 157 to 116 pA; CF_a 250 to 90 fF to 61 pA, and the chip's cmrr at 2 nA from
-30.7 to -34.2 dB (1 nA -24.0 to -28.4, 8 nA -44.7 to -44.8), with psr -24.0 to -20.6 dB as CK_b was not
re-nulled for it. So the lead imbalance is about half the path (in dB), not all. Next: leads in gm_in that balance
CF_a (1 / gm4 + 1 / gm6) against CF_b / gm4 within the loops' margins (gm_in is not broken in place by cell_loop),
then find the rest (61 pA) the same way, one element at a time.

**44. psr at 1 nA (psr1) reads -10.4 dB at tt (open; the row is judged at 2 nA).**
Seen: rejection at tt, 8a4a7eb: psr1_db -10.42 (ss_cold -11.09, ff_hot -11.99), worst at 2 fc (30 Hz), rising
with frequency (scratch probe: -22.8 dB at 0.5 fc, -17.4 at fc, -10.3 at 2 fc). What is known: with vcml, the
VCM pin and the output buffer ideal the probe still read -15.7 dB at 2 fc; the cells' residual currents after
CK_b are 1 to 25 pA at 15 Hz and grow as f^2 in the n cells (phase towards 180 deg at 30 Hz), gm_load's 19 to 83
pA at 15 to 30 Hz the largest; y has no MIM, so gm_load's, gm_c2's and gm_c4's residue lands on y unfiltered.

## The dyadic scales

**46. The state nodes' capacitance falls with I_REF, so fc rises faster than the scale (fc8 / fc2 = 4.15 at tt).**
Seen: scales at 6e1eceb, tt: fc 14.35 / 29.72 / 60.63 / 123.27 Hz at 1 / 2 / 4 / 8 nA (fc1 / fc2 0.483, fc8 / fc2
4.15), shape 1.30 / 0.23 / 0.34 / 0.78 dB; ff_hot shape up to 1.96 dB. Measured (a scratch copy of the nodes bench that
reads Y of the six state nodes at each scale's centre, 15 n Hz, with I_REF = n nA and the trim held; 6e1eceb, tt): the
unit gm in place is 1.4565 / 2.9024 / 5.786 / 11.561 nA/V, within 0.4% of proportional to I_REF, but the nodes' mean
capacitance is 21.37 / 19.68 / 18.72 / 18.11 pF, and x6's alone 22.85 / 19.42 / 17.51 / 16.43 pF; at ff_hot the same,
19.38 / 17.77 / 16.89 / 16.34 pF. So the gm law is right and the capacitance is not constant.
Cause: below its loop's crossover a cell's output (M4's source) is a capacitance C_loop = (CF + C_y)(1 + g_x / gm2),
the booster's lead and y's own capacitance times the loop gain that is left at the signal frequency. g_x, the input
stack's drain conductance, is k gm_u (V_S / V_TUNE - 1/2), and gm2 ~ I_B / (n U_T), so g_x / gm2 goes as 1 / I_REF
(the brief's hypothesis, now measured). The bias law cannot make it scale-free (that would need V_S proportional to
V_TUNE, ~2 V at 8 nA), nor I_B (the ratio stays).
Attempt (f4a9eff, ec995e8; not kept): cancel it. A MIM Cc from the output to w, the source of the side's cascode M3,
puts s Cc v_out into the booster's integrating node y without loading y (w is 1 / gm3); the output then reads
(CF + C_y - Cc)(1 + g_x / gm2) + Cc - CF, so Cc = CF + C_y nulls the scale law at every scale, corner and temperature.
(Cc from out to y does nothing: it loads y as much as it drives it.) Two scratch copies at tt, with every state writer
except the drawn gm_in given Cc = CF and CF + 15 fF (gm_d 60 fF more), measured the residue per node from 1 to 2 nA
(0.16 to 0.52 pF, then 0.11 to 0.28 pF; 0.0026 pF per fF of k x Cc) and fitted Cc = 1.236 CF + 8.6 fF, gm_d 87 fF more
for gm_in's share of x6, MIMs resized to what is left. At f4a9eff the nodes read 19.996 / 19.980 / 19.948 pF at 1 / 2 /
4 nA, every node within 0.1% of the mean (scratch per-scale nodes, tt), and with entry 47's residue (ec995e8) the
scales read, scales bench: tt 15.11 / 30.22 / 60.44 / 121.56 Hz, shape 0.13 / 0.16 / 0.14 / 0.23 dB; ss_cold 14.75 /
29.50 / 59.04 / 118.78 Hz, shape 0.53 / 0.45 / 0.42 / 0.29 dB; ff_hot 15.64 / 31.11 / 62.01 / 124.32 Hz, shape 0.75 /
0.77 / 0.71 / 0.76 dB: every scale within 0.6% of n/2 x fc2 at all three corners. Power at tt 146.19 nW (power,
f4a9eff); ac at tt (ec995e8): fc 30.22 Hz, shape 0.16 dB, y's pole 709.6 Hz (was ~610).
Why it was not kept: it costs the cells' loops their margin and THD. cell_loop at tt (ec995e8): least PM 28.9 deg at
8 nA (gm_a1p; gm_a1n 32.2, gm_a2p 29.1, gm_a5n and gm_d 37.9; 52.7 deg at 2 nA), against the row's 45 (51.9 deg worst
over the corners in the CI run of c94d3c7). thd at tt -40.50 dB (6e1eceb, same bench, scratch copy: -45.00 dB), and
at ss_cold -37.26 dB, over the row's -40. Cause: Cc hangs on w, whose only conductance is gm3 ~ I_B / (n U_T), and the
state node it goes to is an AC ground at the loops' crossover: a pole at gm3 / (2 pi Cc), ~25 kHz at 8 nA for 150 fF,
right where the loops cross (10 to 35 kHz at 8 nA). Any node of the booster that could take the current (w, or k
under M8) is set by the same I_B and gives the same pole; within a ~5 deg budget Cc could be ~35 fF, a sixth of what
the cancellation needs. What would keep it: an element in series with Cc that is ~0.3 GOhm (well below 1 / (w Cc) up
to 2 fc8, well above 1 / gm3 at the loops' crossover), a pseudo-resistor sized for it, not tried. Reverted to
6e1eceb's cells (the commit after ec995e8).

**47. With the loop capacitance nulled (entry 46), the 15 Hz scale still sat ~1% high against the 30 Hz scale.**
Seen: scales at f4a9eff: fc1 / fc2 = 0.507 (tt), 0.506 (ss_cold), 0.511 (ff_hot), fc8 / fc2 3.974 / 3.984 / 3.945;
shape1 at ff_hot 1.18 dB (fc1 15.91 Hz; the 2 nA scale itself is
3.8% high there: from 27 to 70 C at ff the unit gm in place rises 1.8% and the nodes fall 0.4%, scratch nodes at
ff_hot on f4a9eff, and the trim's step is 2.6%, codes 10 and 11 at 29.46 and 30.22 Hz in ac at tt on ec995e8). Cause, in part: the unit
gm in place is 0.36% above proportional at 1 nA and 0.4% below it at 4 and 8 nA (scratch per-scale nodes, tt); the
rest of fc1's ~1% over gm / C is not traced (the nodes' losses at 1 nA, 2 to 8 pS against 1.46 nA/V, are a
candidate). Attempt (ec995e8): leave a residue of loop capacitance on purpose, going as 1 / I_REF: every node's
writers give up 112 fF of k x Cc between them (0.0025 pF of C(1 nA) - C(2 nA) per fF of k x Cc, entry 46's runs),
0.28 pF at 2 nA on every node alike. Result: fc1 / fc2 0.500 / 0.500 / 0.503, fc8 / fc2 4.022 / 4.026 / 3.996 at tt,
ss_cold, ff_hot (figures in entry 46). Reverted with entry 46.

**48. THD at the 120 Hz scale at ss_cold stays above -40 dB: the input stacks' headroom.**
Seen: thd8 at ss_cold, -35.5 dB at 6e1eceb (-33.99 dB at ec995e8): y swings 0.228 to 0.505 V about vcml 0.369 V, x2
0.241 to 0.485 V. Analysis: a cell's input stays in triode while its gate is below VDD - |V_T| - V_TUNE, whatever
V_S is (the margin V_ov - V_TUNE = V_S - V_TUNE / 2 above vcml, and vcml = VDD - |V_T| - V_S - V_TUNE / 2); at 1.62 V,
0 C, 8 nA, V_TUNE is 227 to 234 mV and that ceiling sits ~0.11 V above vcml, under the ~0.14 V peaks of y and x2.
Measured by moving the ladder's reference alone (scratch copies of 6e1eceb, a source between vcml and the filter's
reference, thd8 at ss_cold): vcml 30 mV higher -31.72 dB, 30 mV lower -38.95 dB (fc 123.85 Hz, code 14). So the top
limits and the bottom (n mirrors, M4) has room; -40 dB wants vcml ~40 to 45 mV lower at 8 nA. Through V_S (vcmgen's
sink) that lowers it at every scale: +17% of V_S raises the cells' current, and the supply power at 2 nA from 146.1
to ~165 nW by estimate, not run (the filter draws 67.9 of the 81.2 nA at tt, power on f4a9eff; the 8-unit scratch
trial of 6e1eceb read 183 nW at +33%), over the 161.8 nW held. A law that keeps V_ov - V_TUNE
fixed (V_ov = V_S + V_TUNE, vcmgen's stack at a drain of VDD - 2 V_TUNE) would give it at 8 nA alone, but nothing in
the chip carries 2 V_TUNE or a V_TUNE-proportional level shift; holding vcmgen's drain a fixed delta lower (a wider
M2) gives V_S V_TUNE / (V_TUNE + delta) + delta / 2, which for +28 mV at 8 nA takes 30 mV from the 1 nA scale (V_S
0.203 V, where the first law's 0.20 V read -37.8 dB at 1 nA). Left open: best -35.5 dB (6e1eceb). What would close
it: LVT input stacks (|V_T| ~0.1 to 0.15 V lower raises the ceiling directly; every cell, the drawn replica and gm_in,
and R10's one-mobility rule then on the LVT device), or a lower V_TUNE at 8 nA (shorter stacks, bounded
by V_TUNE >= 20 mV at 1 nA, tt: 24 mV now).

**49. Entry 46's Cc behind a series pfet: the loops recover part of their margin, THD does not.**
Tried (scratch copy of ec995e8): each Cc reaches w through a pfet 1.35 / 0.8 um with its gate on vc, so it has M3's
V_SG and no DC current: a conductance I_B (W/L) / (15 U_T), ~1/9 of w's I_B / U_T at every scale, ~0.3 GOhm at 8 nA
(~0.1 rad of phase at 2 fc on the injection), which hides Cc from w at the loops' crossover. cell_loop at tt: least
PM 39.6 deg at 8 nA (gm_a1p side b; gm_a1n 43.0, gm_a2p 50.5, gm_d 113.7; 60.4 deg at 2 nA), against 28.9 without it
and the row's 45. thd at ss_cold: -37.27 dB, as without it (-37.26). So THD is not the loops' margin. Split (scratch
copies of ec995e8, thd at tt; 6e1eceb -45.00 dB, every writer with Cc -40.50 dB): Cc on the p cells' quiet sides
alone -43.24 dB, on the n cells' signal sides and gm_d alone -40.58 dB. Where the side carries the signal, its stack's
drain conductance g_x moves with the input and the loop capacitance (CF + C_y)(1 + g_x / gm2) with it; its product with
the output's slope is a second harmonic, which in the ladder (neighbouring states ~90 deg apart) lies on the stacks'
own; that it had been taking part of the stacks' distortion out is the likely reading, not shown. Not kept. Left open:
the scale rows at 6e1eceb's figures. What is left to try: the cancellation on the quiet sides alone (p cells; x6's
writers are all signal sides but gm_in), with each series pfet sized for 45 deg at 8 nA at ff_hot.

## Loops and y's pole under the new references

**51. The cells' loops lost ~10 deg at 8 nA under the new bias law: cell_loop 43.3 deg at tt, 37.5 at ff_hot.**
Seen: cell_loop on 9436040 (row cell_stability, 45 deg): 43.3 deg at tt (gm_a1n side a, 8 nA), 37.5 at ff_hot
(gm_d side b 37.5, gm_a5n side b 38.1, gm_a1p side b 41.3, gm_a1n side a 42.0, gm_a2p and gm_a3p side b 43.4 and
43.9); the CI run of c94d3c7 read 51.9 deg at ff_hot. Cause: a booster loop's plant pole is x's conductance over
its capacitance, g_x / C_x, with g_x = beta (V_ov - V_TUNE) the input stack's drain conductance. The old law's
V_ov grew as sqrt(I_REF), so g_x grew with the loops' crossings; with V_ov = V_S + V_TUNE / 2 (45) g_x = beta
(V_S - V_TUNE / 2) falls from 1 to 8 nA while the crossings rise with I_REF. Fix (e2fda39): the ladder's n cells'
side a (vcml on its gate, the dummy on its x, driving the mirror) 250 to 400 fF (gm_a1n side a 42.0 to 52.3 deg,
scratch copy, ff_hot), and the output sides' leads raised ~20%: gm_a1p 185 to 230 fF, gm_a2p 150 to 185, gm_a3p
130 to 160, gm_a4p 120 to 140, gm_a5p 90 to 105, gm_d 65 to 80, gm_a5n 70 to 85. cell_loop at ff_hot: 46.2 deg
(gm_a1n side b, 8 nA; gm_a1p side b 47.7, gm_a5n 58.7, gm_d 66.3). The leads add loop capacitance on the states:
OUT_LOAD was refitted from the nodes bench at tt (each node's shortfall from 20 pF), and the quiet leads' loss
Re(Y_out) grows as CF^2 (gm_rout, 34).

**52. servo_loop read the servo's loop as positive feedback (-6.6 at 0.01 Hz) and gave no margin.**
Seen: servo_loop at tt on 6e1eceb to 6a77be7 stopped with "T is not ~ +|T| at the lowest frequency"; a scratch
copy that printed T read |T| 6.6 to 8.0 at -180 deg at 0.01 Hz over the four scales. Cause: the bench breaks the
loop between the OTA's output vc and the replica's gates, but since 6e1eceb the VCM pin's reference (vcmgen) is a
slave of vc too, and the pin sets V_REF's common mode at the replica's inputs: a second way from vc back to the
OTA that bypassed the break. Fix (benches/servo_loop.py): the pin's vcmgen hangs on the load side of the break
with the replica (servo_lb gets a port vcr). servo_loop at tt then read 70.5 deg worst (1 nA, 92 Hz; 83.4, 87.8
and 90.1 deg at 2, 4, 8 nA).

**53. y's pole at 0 C: 519 Hz at ff_hot against the 600 Hz budget (R25).**
Seen: ac at ff_hot, 9436040: y_pole_hz 518.7 at 0 C, 684.2 at 70 C (the review of fcdde58: 573 Hz at tt, 0 C and
539 Hz at ff, 0 C). Cause: y's capacitance is mostly its writers' loop capacitance (CF + C_y)(1 + g_x / gm2)
(46), k times each lead; it grows at 0 C, where beta rises and U_T falls. Three recorded attempts, each on a
scratch copy of 9436040, ac at ff_hot:
1. gm_c2's and gm_load's I_B doubled (M2 8/20, M3 24/0.8, M7 4/20, M8 4/4, same densities): 407.8 Hz at 0 C,
   751.0 at 70 C, and the gain error at 0 C went to 1.33 dB. Not kept.
2. LOAD 8 to 10 (gm_load and both taps): 529.0 Hz at 0 C, 701.8 at 70 C: the loop capacitance scales with LOAD.
   Not kept.
3. 46's cancelling MIM (Cc = 1.236 CF + 8.6 fF, side b's output to w) on y's three writers alone: 2506 Hz at
   0 C and 2619 at 70 C, but those loops lost their margin (cell_loop at ff_hot: gm_c2 -310 deg, gm_load -614
   deg, gm_c4 -3.3 deg); at Cc = 0.5 CF gm_c4 kept 36.5 deg at 8 nA. Not kept.
y_pole stays open (signoff/pending) with its best figure, the one in the CI run.

## Common-mode rejection (cmrr, after entry 43)

The three attempts below started from 1ef981f (cmrr at tt -31.2 dB). Scratch probes named here ran on copies of
the attempt's tree, not designs: gm_in's output current read through a 0 V source in series with it (x6), and
gm_in's loops by Tian's break as benches/cell_loop.py does for the schematic cells (M4a's and M4b's gates in the
extracted gm_in moved to a break node), at tt, 1, 2 and 8 nA.

**54. Attempt 1: gm_in's leads balanced (CF_a 250 to 130 fF, CF_b 90 to 250 fF, CK_b 310 to 220 fF): -34.3 dB.**
Changed: tools/gen_cells.py (CF_IN_A, QUIET_LEAD gm_in, SUPPLY_TRIM gm_in 90 fF), layout/gm_in.tcl (the three MIMs
resized in place; DRC and LVS pass). The balance: side a's y moves by (1 / gm4 + 1 / gm6) per unit of stack current,
side b's by 1 / gm4, and each booster pays for its lead and y's own ~60 fF through M2; entry 43's three scratch points
fit side a's lead at ~2.3 times side b's per fF. CK_b kept CF_a + 90 fF (the hand null's 60 fF plus M4b's body term
on 150 fF more of CF_b). Rejection at tt, uncommitted tree (1ef981f + these): cmrr_db -34.33, cmrr1_db -28.71,
cmrr8_db -45.67, psr_db -24.02, psr1_db -10.71, psr8_db -23.08. gm_in's loops (scratch Tian, tt, 8 nA): side a 63.9
deg, side b 91.8 (1ef981f: side a 89.1, side b 48.1; 98 deg or more at 1 and 2 nA on both). Missed by 5.7 dB.
Measured then (scratch probe, this tree, 2 nA): gm_in's own common-mode current was 51.5 pA at 31.6 Hz (-87 deg),
-45.8 dB of its gm, but OUT read -36.0 dB: the rest did not come through gm_in's output. gm_in's bias pins (vc, vb,
vdc, vcas) on ideal copies: no change (-35.7 dB); the VCM pin's generator with its own vc, vb, vcas, or its own rdy:
no change. The VCM pin held by an ideal copy of its DC: OUT -45.5 dB at 31.6 Hz, equal to gm_in's own current.
Cause: the sensor's common-mode source returns to the VCM pin, so the current that drives INP's and INN's gate
capacitance (~0.5 pF, from the pin's motion over its 10 pF) comes out of the pin, whose impedance at 30 Hz is its 10 pF; the pin moved 48 mV per V at
31.6 Hz (-123 deg), and V_REF's two halves ride on it into the servo: vc moved 2.3 mV per V and vcml 6.5 mV per V,
which every cell and the output follow. Entry 43's ideal-pin probe likely missed it because gm_in's own current was
then 3 times larger. Not kept alone; kept with 55.

**55. Attempt 2: 54, and 20 pF more on the VCM pin (a MIM to VDD): -40.7 dB, met.**
Changed: cells/chola_core.spice, XCvcm (VCM to VDD, 99.85 um square, 20 pF), beside vcmgen's own 10 pF, bottom plate
on VDD as that one's (R21). A scratch probe first (54's tree with XCvcm): the pin moved 32 mV per V at 31.6 Hz, OUT
-40.9 dB at 31.6 Hz and -43.7 dB at 63 Hz (gm_in's own current -39.9 dB there, the two partly cancel). Rejection at
tt, the tree of 94a15de: cmrr_db -40.73, cmrr_fc_db -40.82, cmrr1_db -35.84, cmrr8_db -48.01, psr_db
-23.41, psr_fc_db -36.79, psr1_db -11.70, psr8_db -22.36. Noise at tt (94a15de): in_noise_mv 0.692 (row at most 2).
gm_in's loops as 54 (its netlist is 54's); cell_loop at tt 48.69 deg (gm_a1p, 8 nA; row cell_stability 45).
Kept. The margin is 0.7 dB, at fc, and the pin's path and gm_in's own current are of the same size there. At the other corners (rejection, 94a15de): ss_cold cmrr_db -41.14 (cmrr1
-37.90, cmrr8 -49.09), psr_db -22.92; ff_hot cmrr_db -39.56, missed by 0.44 dB (cmrr_fc_db -39.59, cmrr1 -34.33,
cmrr8 -46.66), psr_db -31.39 (psr1 -13.50, psr8 -24.44). Not run: start-up (the pin now charges 30 pF from the
generator's sink; start-up time is a row), vcmgen's own loop with the larger load, power.
What would add margin: a stiffer pin (its generator's gm, not more area), or V_REF not referred to the pin.
Not kept after all: startup on the merge of 94a15de (97bdf62) read the power-up at ss_cold not settled by 110 ms
(the locked row, 100 ms; 93.3 ms without XCvcm), 99.9 ms at ff_hot, and at tt the power-down case stopped the
transient ("timestep too small" at 103.3 ms, at the release, on the common-mode source's branch). A cold ramp lifts
the pin toward VDD through its MIMs and only the 6.5 u sink brings it down, now with 30 pF. XCvcm was taken out;
54's leads stay (cmrr at tt -34.3 dB by 54's run).

**56. Attempt 3: 55 with CF_a 100 fF and CK_b 190 fF: -40.8 dB, not kept.**
Changed from 55 (94a15de): CF_IN_A 100 fF, CK_b CF_a + 90 fF (DRC and LVS pass), to close the lead balance further.
Rejection at tt, uncommitted tree: cmrr_db -40.81, cmrr_fc_db -40.81, cmrr1_db -35.92, cmrr8_db -47.85, psr_db
-23.44, psr1_db -11.69, psr8_db -22.36. gm_in's loops (scratch Tian, tt): side a 52.6 deg at 8 nA (55's 63.9),
side b 91.4; 94 deg or more at 1 and 2 nA. Cause: after 55 the worst of the band is at fc, where the VCM pin's path
rules; a closer lead balance moved cmrr 0.08 dB for 11 deg of side a's margin. Reverted to 55's leads.

**57. The first CI run of this issue's circuit (4d02c71): the mismatch samples' fc at ff_hot, gm_ratio, x6.**
Seen: the CI run of 4d02c71 on a clean clone (27.9 min on 8 cores), besides the rows already open: fc_mismatch, 3 of
20 samples at ff_hot above 32.4 Hz (worst 32.55); gm_ratio 0.83% at ff_hot (gm_load -0.83%, gm_d and gm_c2 -0.67%;
0.23% at tt, 0.34% at ss_cold); node_match 9.7 / 5.4 / 14.3%, x6 at 22.03 pF at tt against 20.05 to 20.12 on the
others; the servo's own sign-off (signoff/servo.toml) could not run its deck.
Causes: fc's drift from 0 to 70 C at ff is 6.6% (29.73 to 31.69 Hz; 4.0% in the CI run of c94d3c7): the writers'
loop capacitance g_x / gm2 (46) has a temperature law of its own (beta against U_T), larger with V_S raised (45), and
the code found at 27 C (8 at ff_hot since 38a7101, 7 before) leaves 31.7 Hz at 70 C, so a sample's own offset
crosses 32.4. gm_ratio: not traced (the large-k cells low at ff_hot). x6: gm_in's side-b lead went from 90 to 250 fF
for the common mode (54), ~2 pF more of loop capacitance on x6, which OUT_LOAD did not carry. The servo's deck
(benches/blocks/servo_lay_vtune.sp) still gave biasgen its old VCM port.
Tried: OUT_LOAD refitted from that run's nodes figures at tt (x6 +2.03 pF; the others +0.05 to +0.12; 3d32110): the
nodes at tt read 20.000 pF each, and fc_mismatch (32.39 Hz worst at ff_hot), scale_shape_30 and scale_120_corners
were met (signoff sim on 3d32110); but in the CI run of 0abc3f2 the start-up bench's power-down case at tt stopped
("timestep too small" at the release, 101 ms), as with 55's 20 pF on the VCM pin: the release at tt is numerically
fragile, not traced. The refit was taken out, so those three rows and x6's share stay open. Fixed: the servo's
deck, servo_op.sp, servo_start.sp and biasgen_op.sp take VCM from vcmgen (signoff run signoff/servo.toml --only spec
on the working tree: PASS). fc_mismatch and gm_ratio stay open (signoff/pending) with no attempt under this issue:
what would close the first is the refit above once the release's transient is sound, or a temperature law of the loop capacitance that cancels (46's Cc did, at the loops'
cost), or a trim found nearer 30 Hz than a 2.6% step allows.

## The states' headroom where V_TUNE is highest

**58. THD at 100 mV missed -40 dB on slow transistors at 70 C: -38.15 dB at 1.62 V, -37.78 dB at 1.98 V.**
Seen: the thd bench on ss_cold's process (resistors and capacitors high) at 70 C, both supply ends, code 15 found at
27 C and 1.8 V and held (signoff sim on 13b1eec, now the row thd_slow_hot); no bench had run THD there: the thd rows
ran at tt, ss_cold and ff_hot alone, and the crossings record ran the ac bench alone. y carried the whole distortion
(-38.06 / -37.68 dB), x2 and y peaking 0.12 to 0.14 V above vcml.
Cause: a cell's input stays in triode while its gate is below VDD - |V_T| - V_TUNE, which sits V_S - V_TUNE / 2 above
vcml (48). With a fixed sink of 6.5 u (u = I_REF / 10), V_S = 7.5 u / (2 gm_u) = 0.25 V / t fell where the trim raises
gm_u (capacitors high: t 1.088 at code 15, V_S 0.230 V against 0.270 at ff_hot), and V_TUNE is highest where the
mobility is least (70.1 mV at 2 nA, slow, 70 C, against 45 at ff_hot, ac bench): margin 0.195 V against 0.247.
VDD cancels from it, so both supply ends miss alike.
Tried (signoff sim on the working tree, one bench at a corner; "slow hot" is the row's two runs, 1.62 / 1.98 V):
1. Sink 7 u (a half unit more): slow hot -40.17 / -39.75 dB (vcml 15 mV lower). Not enough.
2. Sink 7.5 u: slow hot -43.18 / -42.65 dB, but power at tt 173.8 nW, y's pole at ff_hot and 70 C 588 Hz (667 before:
   a row met there went under 600), start-up at ss_cold 98.5 ms. V_S rose at every corner, most at ff, where no
   headroom was wanted. Not kept.
3. Sink 7/3 I_T, from a pfet copy of the servo's summing diode (a new servo port) into an nfet mirror: V_S = 0.233 V +
   0.033 V / t, 0.267 / 0.264 / 0.269 V at tt / ss_cold / ff_hot. Slow hot -44.40 / -43.94 dB, thd4 and thd8 at
   ss_cold -41.61 / -41.96 dB, power at tt 166.0 nW; but psr -21.2 dB at tt and -20.5 at ss_cold (-25.0 and -23.7
   before). A probe of the chip's .ac with the supply driven: the summing diode's gate lags VDD by 0.12% at 30 Hz
   (its 30 nS against the drains' and gates' capacitance), and the copy's gm turns that into a sink ripple that the
   reference's 2 gm_u multiplies about 6.5 times into vcml. A cascode on the copy (lvt, gate on the diode) read
   -21.6 dB; an ideal copy -25.5 dB. Not kept (a 9/4 I_T variant: slow hot -43.03 / -42.64 dB, start-up at ss_cold
   99.85 ms).
Fix (6b10abf): the sink follows the trim code itself. Beside 5.556 u fixed, a leg of vb units per TRIM bit (2 u, u,
and 2-, 4- and 8-stacks for u/2, u/4, u/8, which run ~10% over, as the servo measured), each switched onto the sink by
its TRIM pin: I_S = 1.556 u + (4 u + code x u/8), the second term the servo's trim sum 9/5 I_T, so V_S = 0.18 V +
0.085 V / t, 0.268 / 0.262 / 0.272 V at tt / ss_cold / ff_hot. All the sink is nfet units of vb, so the supply does
not reach it. The servo and its layout are unchanged; gm_in's too. Figures (signoff sim on the working tree before
6b10abf): slow hot -44.11 / -43.52 dB; thd -50.27 / -43.52 dB at tt / ss_cold; thd4 -46.81 / -41.84, thd8 -43.69 /
-43.01 dB (the own rows thd_scale_60 and thd_scale_120, missed at ss_cold since 45, now met there); psr -25.4 / -24.9
dB at tt / ss_cold; power at tt 165.4 nW (155.3); y's pole at tt 612 Hz (660); start-up at ss_cold 98.97 ms (94.15);
scale 1 at ss_cold 13.81 Hz (14.16; its own row's floor is 13.8): where V_S rises fc falls, the writers' loop
capacitance (CF + C_y)(1 + g_x / gm2) growing with g_x ~ beta (V_S - V_TUNE / 2) (46). A fixed part of 5.296 u
instead (one 4-stack for the 2-stack) gave slow hot -42.76 / -42.24 dB, scale 1 at ss_cold 13.89 Hz, y's pole at tt
634 Hz, but start-up at ss_cold 99.87 ms; not kept. The start-up at ss_cold sits at 94 to 100 ms in every variant:
x1, lifted to VDD by its MIM in the ramp, is released last (still 1.16 V high at 50 ms), and the ladder rings out of
it; the settling time moves 1 to 5 ms with the ring's phase, not with V_S in one direction.
In the CI run of d92f03a on a clean clone (27.9 min on 8 cores): thd_slow_hot -44.11 / -43.52 dB; thd -50.27 / -43.52 /
-49.94 dB and thd_scale_60, thd_scale_120 met at tt / ss_cold / ff_hot; start-up at ss_cold 99.0 ms; scale 1 at ss_cold
13.81 Hz; y's pole at tt 612 Hz; psr -25.4 / -24.9 / -30.5 dB; fc_mismatch at ff_hot 1 of 20 samples over (3 before).
Left open: THD at 100 mV at the 120 Hz scale on slow transistors at 70 C, -39.10 / -36.77 dB (make thd-range on
dec7575; no row there), where V_TUNE at 8 nA makes V_S - V_TUNE / 2 least (signoff/pending, thd_120_slow_hot).
