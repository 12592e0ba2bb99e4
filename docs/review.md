# The review findings (R1 to R18) and what covers each

R1 to R12 are the findings of the design review of the plan; R13 to R18 those of the review of the first whole
circuit (table at the end). For each: what was built, the
bench or run that covers it, and what that shows today. Every figure is from the schematic (the netlists of
cells/, with junction areas and estimated wire loads) in the CI run of f3bb83f on a clean clone (the run the
README's table comes from), unless the row names another run. Nothing here is drawn yet.

| id | finding | as built | covered by | shows today |
|---|---|---|---|---|
| R1 | input gates load each state node; unequal nodes | C_node = 20 pF on every node = MIM + input gates + dummies + wiring + the writing cells' output capacitance (measured, docs/failures.md 19); MIMs computed in tools/gen_cells.py | ac (node_c1_pf .. node_c6_pf, shape, fc) | 20.01 to 20.06 pF at tt (19.6 to 20.5 over 0 to 70 C); 21.3 to 22.1 pF at ss_cold and 17.9 to 18.8 pF at ff_hot with the MIMs' cap corners, which the trim takes up; shape 0.30 dB at tt (row shape, 1 dB) |
| R2 | servo with two high-impedance poles | replica current and I_T into matched diode loads, copied to pfet diodes; the OTA's output vc is the one slow node (6 pF MIM to VDD plus the cells' gates) | servo_loop (Tian's method at the OTA output, whole chip) | PM 66.1 deg worst (ff_hot, 1 nA), 67.4 at tt, 71.8 at ss_cold (row servo_stability, 45 deg) |
| R3 | node loss from finite Rout; buffer gain | cells' booster with cascodes, the quiet side b's lead cut in the positive cells and gm_in, MP 16 um; outbuf pfet follower 40/2 in its own well | cell_gm gm_rout (own row gm_rout); benches/blocks/outpath_tb.sp | gm/Re(Y_out) 1043.6 at tt, 1058.7 at ff_hot (met), 20.1 at ss_cold (8 nA only: the mirror's output cascode has no headroom at VCM ~0.1 V), signoff sim cell_gm at 97e69b6 after the quiet leads were cut and MP lengthened (docs/failures.md 34); ss_cold listed in signoff/pending; buffer gain 0.988 at tt (hand run of outpath_tb.sp) |
| R4 | M3's gate and the mirror's cascode need biases | vcas from biasgen; M3 shares V_C (vdc = vc) and is 75x M2's W/L, so V_SD2 ~ 140 mV at any V_TUNE | cell_loop margins | least over all cells at 2 nA: V_SD2 139 / 133 / 153 mV, V_SD3 457 / 468 / 411 mV, V_DS6 151 / 140 / 167 mV, V_DS7 186 / 173 / 208 mV (tt / ss_cold / ff_hot) |
| R5 | replica mismatch and small signal | V_REF = 200 mV applied as VCM +-100 mV (second review, case 3); replica at the cells' current density; OTA with cascoded mirror | ac with 20 mismatch samples at each corner (row fc_mismatch) | fc 29.71 to 30.36 / 28.90 to 29.75 / 30.47 to 31.70 Hz (tt / ss_cold / ff_hot, 20 samples each), codes 2 to 20; the first CI run (f6108a5) ran out of trim at ss_cold, and the range was widened (docs/failures.md 20) |
| R6 | an opened IREF pin charges up in power-down | PD diverts I_REF to VSS through an nfet in biasgen | startup (own row iref_powerdown, 0.2 V) | 66 uV at tt, 75 uV at ss_cold; not measured at ff_hot, where the startup run did not finish within its time-out (signoff/pending). Start-up 74.9 ms at tt, 82.8 ms at ss_cold (row startup, 100 ms) |
| R7 | pA trim branches leak at 70 C | bits of u = I_REF/10 steered by lvt pfet switches between a summing diode and a dump, then a fixed 5/9 divide | ac at 70 C on every process (row fc); benches/blocks/servo_op.sp | fc 30.84 / 30.63 / 31.08 Hz at 70 C (tt / ss / ff); off-switch leakage below 1e-8 % of I_T at tt (hand run of servo_op.sp). LSB 2.1% on average, above the plan's 1.6%: five bits cannot give both, and the range was needed (docs/failures.md 20) |
| R8 | headroom at ss, 0 C, 1.62 V | VCM = VDD - V_SG of a long 0.42 um pfet fed from I_REF; states' DC and swing printed | thd (row thd; x1_min_v .. y_max_v) | THD -53.3 / -45.4 / -52.9 dB (tt / ss_cold / ff_hot); at ss_cold the states sit at 0.40 V and y swings 0.26 to 0.53 V |
| R9 | negative taps add distortion | taps positive, sign of B moved into gm_in (inputs swapped) | thd | row thd_stretch (-46 dB) met at tt and ff_hot, missed at ss_cold by 0.6 dB (stretch: signoff/pending) |
| R10 | mobility law depends on width | W = 0.42 um for every input device, dummy and the replica; coefficients by series length (units 15 to 20 um); the replica 0.685% shorter for its large-signal curvature (REP_SHORT) and the units corrected for their effective-length offset (DELTA_L); the replica's cascode M3 drawn as the slaves' one 12/0.8 device (a 4/0.8 finger is another W bin of the model) | cell_loop gm_err_pct (own row gm_ratio, 0.5%); ac at 0 and 70 C | 0.343 / 0.359 / 0.341% (tt / ss_cold / ff_hot, signoff sim cell_gm --samples 0 on branch ratio, 2026-12-23; not yet a CI run), met at the third attempt (docs/failures.md 25); 0.509 / 0.516 / 0.519% before (CI run of 1afce70; ss_cold from the bench alone after it); fc at 0 / 70 C in the README's table |
| R11 | loops shown only at 2 nA | servo_loop and cell_loop take the worst over 1, 2, 4, 8 nA; scales runs a transient of V_TUNE through each step | servo_loop, cell_loop, scales | servo 66.1 deg, cells 49.1 deg (gm_c4 at 8 nA, ff_hot); V_TUNE settles in 4.1 to 4.8 ms per step at tt |
| R12 | gm sum miscounted; regulation unbudgeted | 49.48 gm_u in 15 cells (LOAD 8 since R16; 40.73 before); per-block current from the power bench | power (row power) | 161.6 nW at tt (CI run of 1afce70; 138 nW with LOAD 4) |

Open from this table: gm x Rout of R3 and the gm ratio of R10 at ss_cold miss the project's budgets
(signoff/pending); the trim's LSB is above the plan's budget by choice (R7); the start-up rows (R6) are
not measured at ff_hot (signoff/pending).

## The review of the first whole circuit (R13 to R18)

Figures from hand runs of the benches as signoff runs them (2026-12-23, the circuit of this change, schematic
unless the row says extracted), unless they name the CI run; the README's table has the CI run's figures.

| id | finding | as built | covered by | shows |
|---|---|---|---|---|
| R13 | cell_loop ran at a fixed code 11 | cell_loop trims first, as every bench, and prints trim_code | cell_loop (rows cell_stability, gm_ratio, gm_rout, cgd_lag) | codes 11 / 15 / 7 (tt / ss_cold / ff_hot); re-quoted in the README from the CI run |
| R14 | loops measured on ideal surroundings; gm ratio against a copied replica | Tian breaks at M4's gate in the trimmed chip: gm_c4 at 1 and 8 nA, gm_c2, gm_load and gm_a1p at 8 nA, both sides (20 .ac; gm_a1p at 1 nA dropped for run time, docs/failures.md 33); gm_u is the servo's own replica current over V_REF | cell_loop pm_deg (row cell_stability), gm_err_pct (row gm_ratio) | worst 52.0 / 54.4 / 49.3 deg (gm_c4, 8 nA); the other ten ladder cells, gm_rep and 2 and 4 nA are cut for the 10-minute limit (the full set is ~15 min); gm_ratio 0.62 / 0.67 / 1.22% (tt / ss_cold / ff_hot, CI run of 26fae5c) against 0.5% (docs/failures.md 25, signoff/pending) |
| R15 | nodes floating in power-down; start-up shown only from 0 V with a 1 ms ramp | a level for every named node in PD (docs/failures.md 22); startup adds a settled chip held 100 ms in PD and released; TRIM bits ramp with VDD; `make slow-ramp` runs a 10 ms ramp once at tt | startup (rows startup, iref_powerdown) | CI run of 26fae5c (gm_in and servo extracted): 78.8 / 73.1 / 80.0 ms (tt / ss_cold / ff_hot), after the 100 ms power-down 53.1 / 56.8 / 48.6 ms, IREF pin 66 / 75 / 64 uV; 10 ms ramp 86.4 ms at tt (hand run, schematic); on the schematic servo ff_hot took 41 minutes and read 129.7 ms (docs/failures.md 21, 23) |
| R16 | node capacitance moves with the loops; y's pole near 9 fc | nodes bench: the nodes' admittance matrix at 30 Hz at the corner, 0 C and 70 C; ac prints the phase error at fc and 2 fc and y's lag and pole; the MIMs sized from the shares at 30 Hz; the leads of the sides that drive y cut as far as their loops allow, LOAD 8 (docs/failures.md 29, 30) | nodes (row node_match, 0.5%); ac (row y_pole, 600 Hz) | y's pole 609 / 635 / 631 Hz, met; node_match 1.49 / 2.23 / 2.68% (was 5.6 / 4.3 / 6.5%), unmet after two recorded attempts (CI run of 1afce70 on a clean clone) |
| R17 | default tolerances not shown to resolve the figures | a tolerance study | docs/tolerance.md, make tolerance | make tolerance at ae5ecec (2026-12-23): every movement measured by both sets is below 6e-4 of its row's margin and no verdict changes; startup with CI's options and cell_loop with the tightened ones ran past the 10-minute limit, so those six rows are not compared (startup: the hand comparison, 0.005 ms at tt and 3.3 ms at ff_hot with vntol 1e-5; docs/failures.md 31) |
| R18 | sign-off takes 81 to 111 min | chip starts from its operating point; one power-up a corner (startup); vntol 1e-5 and itl2 15 (docs/tolerance.md); ac reads V_TUNE from its .ac's own operating point and reuses the trim's .ac at 27 C, 1.8 V; every bench's limit 10 min | the CI run's wall time (README) | startup at ff_hot 8.6 minutes in the CI run of 26fae5c, past 10 in that of 2e8d763; CI wall time 28.6 min in the CI run of 26fae5c (34.2 in that of 2e8d763), README |
