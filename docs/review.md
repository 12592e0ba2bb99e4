# The review findings (R1 to R18) and what covers each

R1 to R12 are the findings of the design review of the plan; R13 to R18 those of the review of the first whole
circuit (table at the end). For each: what was built, the
bench or run that covers it, and what that shows today. Every figure is from the schematic (the netlists of
cells/, with junction areas and estimated wire loads; gm_in and the servo extracted from their layouts) in the CI
run of d7c75f7 on a clean clone (the run the README's table comes from), unless the row names another run.

| id | finding | as built | covered by | shows today |
|---|---|---|---|---|
| R1 | input gates load each state node; unequal nodes | C_node = 20 pF on every node = MIM + input gates + dummies + wiring + the writing cells' loop-induced output capacitance at 30 Hz (OUT_LOAD, measured: docs/failures.md 19, 30); MIMs computed in tools/gen_cells.py | nodes (node_c1_pf .. node_c6_pf, row node_match); ac (shape, fc) | 20.000 to 20.001 pF at tt, 27 C (20.08 to 20.31 at 0 C, 19.66 to 19.90 at 70 C); 21.94 to 22.11 pF at ss_cold and 17.84 to 18.06 pF at ff_hot with the MIMs' cap corners, which the trim takes up; node_match 0.72 / 1.13 / 1.21% (0.5%, own: pending); shape 0.08 dB at tt (row shape, 1 dB) |
| R2 | servo with two high-impedance poles | replica current and I_T into matched diode loads, copied to pfet diodes; the OTA's output vc is the one slow node (6 pF MIM to VDD plus the cells' gates) | servo_loop (Tian's method at the OTA output, whole chip) | PM 50.9 deg worst (ff_hot, 1 nA), 56.9 at tt, 68.1 at ss_cold (row servo_stability, 45 deg) |
| R3 | node loss from finite Rout; buffer gain | cells' booster with cascodes; the output side's lead cut in the positive cells and gm_in; MP 16 um (docs/failures.md 34); outbuf pfet follower 40/2 in its own well | cell_gm gm_rout (own row gm_rout); benches/blocks/outpath_tb.sp | gm/Re(Y_out) 1051 at tt, 1031 at ff_hot (met), 20 at ss_cold (8 nA only: the mirror's output cascode has no headroom at VCM ~0.1 V), after three recorded attempts: signoff/pending; buffer gain 0.988 at tt (hand run of outpath_tb.sp) |
| R4 | M3's gate and the mirror's cascode need biases | vcas from biasgen; M3 shares V_C (vdc = vc) and is 75x M2's W/L, so V_SD2 ~ 140 mV at any V_TUNE | cell_gm margins (in the trimmed chip at 2 nA) | least over all cells: V_SD2 139 / 133 / 152 mV, V_SD3 444 / 408 / 404 mV, V_DS6 152 / 138 / 171 mV, V_DS7 186 / 173 / 207 mV (tt / ss_cold / ff_hot) |
| R5 | replica mismatch and small signal | V_REF = 200 mV applied as VCM +-100 mV (second review, case 3); replica at the cells' current density; OTA with cascoded mirror | ac with 20 mismatch samples at each corner (row fc_mismatch) | fc 29.76 to 30.37 / 29.15 to 29.93 / 29.93 to 31.23 Hz (tt / ss_cold / ff_hot, 20 samples each), codes 3 to 22; the first CI run (f6108a5) ran out of trim at ss_cold, and the range was widened (docs/failures.md 20) |
| R6 | an opened IREF pin charges up in power-down | PD diverts I_REF to VSS through an nfet in biasgen | startup (own row iref_powerdown, 0.2 V) | 66 / 75 / 64 uV (tt / ss_cold / ff_hot); start-up 79.3 / 75.5 / 80.3 ms (row startup, 100 ms) |
| R7 | pA trim branches leak at 70 C | bits of u = I_REF/10 steered by lvt pfet switches between a summing diode and a dump, then a fixed 5/9 divide | ac at 70 C on every process (row fc); benches/blocks/servo_op.sp | fc 30.68 / 30.33 / 31.03 Hz at 70 C (tt / ss_cold / ff_hot); off-switch leakage below 1e-8 % of I_T at tt (hand run of servo_op.sp). LSB 2.1% on average, above the plan's 1.6%: five bits cannot give both, and the range was needed (docs/failures.md 20) |
| R8 | headroom at ss, 0 C, 1.62 V | VCM = VDD - V_SG of a long 0.42 um pfet fed from I_REF; states' DC and swing printed | thd (row thd; x1_min_v .. y_max_v) | THD -52.70 / -45.29 / -52.60 dB (tt / ss_cold / ff_hot); at ss_cold the states sit at 0.40 V and swing 0.28 to 0.52 V |
| R9 | negative taps add distortion | taps positive, sign of B moved into gm_in (inputs swapped) | thd | row thd_stretch (-46 dB) met at tt and ff_hot, missed at ss_cold by 0.7 dB (stretch: signoff/pending) |
| R10 | mobility law depends on width | W = 0.42 um for every input device, dummy and the replica; coefficients by series length (units 15 to 20 um); the replica 0.685% shorter for its large-signal curvature (REP_SHORT) and the units corrected for their effective-length offset (DELTA_L); the replica's cascode M3 drawn as the slaves' one 12/0.8 device (a 4/0.8 finger is another W bin of the model) | cell_gm gm_err_pct (own row gm_ratio, 0.5%); ac at 0 and 70 C | 0.34 / 0.36 / 0.31% (tt / ss_cold / ff_hot), met at the third attempt (docs/failures.md 25); fc at 0 / 70 C in the README's table |
| R11 | loops shown only at 2 nA | servo_loop and cell_loop take the worst over 1, 2, 4, 8 nA; scales runs a transient of V_TUNE through each step | servo_loop, cell_loop, scales | servo 50.9 deg (ff_hot, 1 nA), cells 51.9 deg (gm_a1p side a at 8 nA, ff_hot); V_TUNE settles in 5.0 to 6.2 ms per step at tt |
| R12 | gm sum miscounted; regulation unbudgeted | 49.48 gm_u in 15 cells (LOAD 8 since R16; 40.73 before); per-block current from the power bench | power (row power) | 161.8 nW at tt (138 nW with LOAD 4) |

Open from this table: gm x Rout of R3 at ss_cold and the nodes' match of R1 and R16 miss the project's budgets
after three recorded attempts each (signoff/pending); the trim's LSB is above the plan's budget by choice (R7).

## The review of the first whole circuit (R13 to R18)

Figures from the CI run of d7c75f7 on a clean clone (gm_in and the servo extracted), unless the row names another
run; the CI run of c94d3c7, whose figures the README's table has, gave the same figures for these rows but the start-up's
(its window now 110 ms: 79.4 / 75.5 / 80.4 ms).

| id | finding | as built | covered by | shows |
|---|---|---|---|---|
| R13 | cell_loop ran at a fixed code 11 | every whole-chip bench trims first and prints trim_code; cell_loop and cell_gm (which took over gm, gm*Rout, the lag and the margins) among them | cell_loop (row cell_stability), cell_gm (rows gm_ratio, gm_rout, cgd_lag) | codes 11 / 15 / 7 (tt / ss_cold / ff_hot) |
| R14 | loops measured on ideal surroundings; gm ratio against a copied replica | Tian breaks at M4's gate in the trimmed chip: gm_c2, gm_c4, gm_load and gm_a1p, both sides, at 1, 2, 4 and 8 nA, and the other ten schematic ladder cells at 8 nA (104 .ac; each scale's operating point pinned after its first .ac, Chip.pin_op); gm_u is the servo's own replica current over V_REF | cell_loop pm_deg (row cell_stability); cell_gm gm_err_pct (row gm_ratio) | worst 54.9 / 57.3 / 51.9 deg (gm_a1p side a, 8 nA); gm_c4 64.6 deg and gm_d 61.6 deg at ff_hot; gm_in (drawn) and the replica are not broken in place (their extracted devices carry the layout's names); gm_ratio 0.34 / 0.36 / 0.31% |
| R15 | nodes floating in power-down; start-up shown only from 0 V with a 1 ms ramp | a level for every named node in PD (docs/failures.md 22); startup adds a settled chip held 100 ms in PD and released, in a second process; TRIM bits ramp with VDD; `make slow-ramp` runs a 10 ms ramp once at tt | startup (rows startup, iref_powerdown) | 79.3 / 75.5 / 80.3 ms from 0 V (tt / ss_cold / ff_hot), after the 100 ms power-down 54.7 / 58.8 / 48.7 ms, IREF pin 66 / 75 / 64 uV; 10 ms ramp 86.4 ms at tt (hand run on an earlier circuit, schematic servo) |
| R16 | node capacitance moves with the loops; y's pole near 9 fc | nodes bench: the nodes' admittance matrix at 30 Hz at the corner, 0 C and 70 C; ac prints the phase error at fc and 2 fc and y's lag and pole; the MIMs sized from the shares at 30 Hz; the leads of the sides that drive y cut as far as their loops allow, LOAD 8; x6's writers' and the positive cells' output leads cut (docs/failures.md 29, 30, 34) | nodes (row node_match, 0.5%); ac (row y_pole, 600 Hz) | y's pole 610 / 620 / 628 Hz, met; node_match 0.72 / 1.13 / 1.21% (1.49 / 2.23 / 2.68% in the CI run of 1afce70), unmet after three recorded attempts |
| R17 | default tolerances not shown to resolve the figures | a tolerance study | docs/tolerance.md, make tolerance | make tolerance at ae5ecec (2026-12-23), and startup, cell_loop and cell_gm at tt on the working tree after c5377f6: every movement is below 5e-3 of its row's margin and no verdict changes |
| R18 | sign-off takes 81 to 111 min | chip starts from its operating point; one power-up a corner (startup), its power-down case in a second process; vntol 1e-5 and itl2 15 (docs/tolerance.md); the trim search asks two or three codes (measure.nearest_code, from the process's typical code) instead of six; cell_loop and nodes pin each operating point after its first .ac (Chip.pin_op); gm, gm*Rout and the lag in a short bench of their own (cell_gm), which the planted fault runs; every bench's limit 10 min | the CI run's wall time (README) | the CI run of c85afc5 on a clean clone: 29.7 minutes on 8 cores (32.7 for d7c75f7, 36.0 for 1afce70); that of c94d3c7, which adds the model bench at every corner, the logic bench and two planted faults, 35.1 minutes: not yet shown under 30 minutes with the model (signoff/pending, ci_time) |

## The review of the signed-off circuit (R19 to R25)

The review of fcdde58 ran the project's benches off the points the specification judges (other scales, other
corners, the supply and the common mode). Figures below are from the CI run of 2dada17 on a clean clone (2026-12-24, 18:50 to 19:16 UTC),
unless the row names another run; docs/failures.md 39 to 53 has each change and its attempts. Where this table
changes an earlier row's "as built": R8's VCM is now cells/vcmgen.spice (R19).

| id | finding | as built | covered by | shows |
|---|---|---|---|---|
| R19 | 8 nA at ss_cold: fc 99.3 Hz; VCM ~0.1 V, every output cascode in triode | cells/vcmgen.spice: a VLPT diode, slave of V_C, V_ov = V_S + V_TUNE / 2, V_S set by a sink that follows the trim code (R26); biasgen keeps vb and vcas only (failures 45); the cells' leads raised for the loops at 8 nA under that law (51) | own rows scale_15/30/60/120_corners and scale_shape_15/30/60/120 at tt, ss_cold, ff_hot (scales bench, shape1_db .. shape8_db); cell_loop; cell_gm | fc at 1, 2, 4, 8 nA: tt 14.33, 29.93, 61.47, 125.38; ss_cold 14.16, 29.48, 60.39, 122.98; ff_hot 15.33, 31.69, 64.73, 131.56 Hz; shape at 8 nA 1.10 / 0.70 / 2.47 dB (tt / ss_cold / ff_hot); V_TUNE at 8 nA 190.9 / 228.7 / 181.5 mV; gm_rout 267 / 321 / 254; cell_loop 49.2 / 50.0 / 47.0 deg; open rows in signoff/pending |
| R20 | THD at 1 nA -37.8 dB (tt): V_ov ~ sqrt(I_REF) against I_B = I_REF / 10 | each cell's quiescent current a fixed multiple of I_REF (R19's law), its linear range the same at every scale | own rows thd_scale_15/60/120 (benches thd1, thd4, thd8: thd.py --iref) at every corner; the input range for -40 dB per scale (make thd-range, docs/records.md) | THD at 100 mV at 1, 2, 4, 8 nA: tt -51.6, -46.3, -43.6, -40.4; ss_cold -43.3, -40.5, -38.8, -36.5; ff_hot -53.1, -48.8, -46.0, -42.6 dB; power at tt 155.3 nW |
| R21 | supply to OUT +9.6 dB at fc: VCM and the sources follow VDD, the state MIMs sat on VSS | state MIMs on VDD (tools/gen_cells.py); CK_b, a MIM from side b's sink cascode to VDD in every signal cell and in the drawn gm_in, nulls the leads' ripple current at the mirror (failures 40 to 42, 44) | own row psr (rejection bench: OUT against the VCM pin over the signal, 0.5 to 2 fc; psr1_db and psr8_db printed) | psr (2 nA) -25.0 / -23.7 / -30.8 dB; at 1 nA -10.6 / -11.2 / -12.2, at 8 nA -24.3 / -22.5 / -25.4 (not rows) |
| R22 | common-mode rejection 20 dB: the sensor returns to the ladder's own reference node | two vcmgen copies: vcml for the cells, another for the VCM pin, so the pin's common-mode current moves the pin alone | own row cmrr (rejection bench, Vscm between the VCM pin and the sensor) | cmrr (2 nA) -34.9 / -36.7 / -33.5 dB; at 1 nA -29.3 / -30.9 / -27.7, at 8 nA -46.1 / -48.0 / -45.1 |
| R23 | release at 1 nA 103.8 ms: vc slews from VDD, VCM recharges, the states ring | cells/vcboost.spice pulls vc down at the release (x128 of a detector's deficit) and flags rdy; vcmgen's sink waits for rdy; the states and vcm hold on their MIMs in power-down; the bench checks each case's final against the operating point (failures 39) | own row startup_15 (bench startup1: startup.py --iref 1) | 1 nA: power-up 110.0 / 110.0 / 110.0 ms (110 = not settled in the window), after power-down 105.4 / 97.4 / 110.0 ms; 2 nA: 84.5 / 94.1 / 73.0 and 45.4 / 48.3 / 56.1 ms |
| R24 | shape over mismatch: 11 of 60 samples over 1 dB | not this issue's: the next (a mismatch budget) | - | open, as before |
| R25 | y's pole 573 / 539 Hz at 0 C; pending filed built parts as not built; CI time machine-dependent | y_pole judged at 0 C and 70 C as the fc row runs (at = {temp = [0, 70]}); signoff/pending's built items under their own heading; CI time quoted with cores and the benches' summed time (README) | y_pole; signoff/pending; README "Commands" | tt: 593 / 660 / 762 ; ss_cold: 758 / 758 / 943 ; ff_hot: 506 / 667 / 667 Hz (0 C / corner / 70 C) |
| R26 | THD -37.8 dB on slow transistors at 70 C | vcmgen's sink follows the trim code (failures 58) | own row thd_slow_hot; make thd-crossings | -43.52 dB worst (CI run of d92f03a); crossings -42.96 dB |
| - | servo_loop read the loop through a second way from vc (the VCM pin's vcmgen) | the pin's vcmgen on the replica's side of the break (failures 52) | servo_loop (row servo_stability) | servo_loop 70.8 / 77.9 / 70.4 deg |

