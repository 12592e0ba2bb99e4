# Solver tolerances (review finding R17)

The options every sign-off simulation uses are in signoff/chola.toml, [spice]: `gmin=1e-15 vntol=1e-5 itl2=15`
with ngspice's defaults otherwise (reltol 1e-3, abstol 1 pA). This page records how far the figures move when the
tolerances are tightened, and so why that set is kept. `make tolerance` runs every bench at tt twice, with these
options and with reltol, abstol and vntol ten times tighter (reltol 1e-4, abstol 1e-13, vntol 1e-6), and keeps
each printout in build/tolerance/; its first whole run is the last section below. Before it, these were run by
hand, on the circuit of that change (benches run as signoff runs them, with its header and start-up file, 2026-12-23):

| bench, corner | options compared | figures and how far they moved |
|---|---|---|
| ac, tt | CI's set against reltol 1e-4, abstol 1e-13, vntol 1e-6 | trim code 11 both; fc 30.0214 Hz, shape 0.306724 dB, phase error at 2 fc -14.349 deg, y's pole 271.506 Hz, V_TUNE 47.0112 mV, VCM 0.603468 V: the same to every printed digit but the sixth of the phase error (-14.3492 against -14.3493) |
| ac, ss_cold | itl2 = 15 against the default 50 (vntol default in both) | trim code 15 both; fc 29.2626 Hz both; shape 0.882702 against 0.882696 dB; phase error at fc -9.37198 against -9.37194 deg; V_TUNE 54.8313 mV both. Run time 58 s against 91 s |
| startup, tt | vntol 1e-5 against the default 1e-6 | settle_ms 77.7575 against 77.7622 (0.005 ms); V_TUNE's final value 47.0111 mV both; iref_pd_v 65.9106 uV both; after the 100 ms power-down 51.947 against 51.943 ms. The 330 ms transient took 323 s against 1631 s |
| startup, ff_hot | vntol 1e-5 against the default 1e-6 | settle_ms 129.717 against 126.373 (3.3 ms, OUT still creeping at the window's end: docs/failures.md 23); V_TUNE's final value 44.2832 against 44.2843 mV; iref_pd_v 63.7962 against 63.7963 uV. 2412 s against 4273 s |
| startup, tt | the bench's own vntol 1e-3 against 1e-4 (hand runs on c94d3c7 side by side, 2026-12-24) | ramp settle 79.345 against 79.375 ms, after the power-down 54.66 against 54.75 ms; V_TUNE's finals 46.68 mV and OUT's 1.311 / 1.3109 V both; iref_pd_v 65.91 uV both. 316 s against 397 s for the bench |
| startup, ff_hot | the same, against the CI run of c94d3c7 | ramp settle 80.438 against 80.374 ms, after the power-down 48.658 against 48.678 ms; V_TUNE's final 43.84 mV, OUT's 1.4433 V and iref_pd_v 63.80 uV as printed there. 346 s for the bench (551 s at tt in that CI run, of its 600) |

The bench's vntol 1e-3 is held to the bound stated below: every move is below 0.1 ms, and the finals and iref_pd_v do not
move at their printed digits.

Stated bound for adopting vntol = 1e-5 (the review asked for one): settle_ms within 5 ms, V_TUNE's final value
within 0.1 mV and iref_pd_v within 1 uV at tt and ff_hot. Both corners are inside it; at tt by three orders of
magnitude. The largest move, ff_hot's settle time, comes from a waveform that has not settled (docs/failures.md 23).

What the defaults resolve: reltol bounds Newton's last step, not the answer's error, which converges
quadratically; the tightened ac run above shows V_TUNE (the difference of two nodes near 1.75 V) unchanged to
0.1 uV, not the 1.8 mV that reltol x 1.75 V would allow. abstol 1 pA is 4% of the trim's smallest leg, but the
trim's fc steps read the same at both settings.

itl2 = 15: every operating point of the whole chip needs ngspice's dynamic gmin stepping (from 1e-3 S down to
gmin = 1e-15 S; plain Newton does not converge from zero with nodes of 1e11 to 1e14 Ohm). Each gmin step is cut
off after itl2 iterations; at 50 (the default) most of the iterations were spent in steps that failed and were
retried: 7351 iterations for one op at tt against 3708 at 15 (3578 at 12, 4193 at 20, 8256 at 10), the operating
point the same to 1e-9 V (scratch runs of the ac deck at tt). Other options tried and of no help: itl1 = 500,
rshunt = 1e15, gminsteps 0, 4 or 8 (these found another operating point, V_TUNE's node at 0.83 V), nodesets on
eleven bias and state nodes, noopiter, gminfactor 3 or 100.

## make tolerance at ae5ecec (2026-12-23)

What was run: the equivalent of `make tolerance` on commit ae5ecec, after `make build`: for each bench, `signoff sim
signoff/chola.toml BENCH --corner tt -j 1` (CI's set: `gmin=1e-15 vntol=1e-5 itl2=15`) and the same with `-D
"tol=reltol=1e-4 abstol=1e-13 vntol=1e-6"`, each printout kept as build/tolerance/BENCH.ci.txt and BENCH.tight.txt
(not committed). Two shell loops over disjoint halves of the list ran at once, so two ngspice runs at a time,
on an 8-core machine that other work shared (load average 1 to 14 over the runs); wall times are therefore
indicative only, and the time-outs below happened under that load. As in every bench, gm_in and the servo were
simulated as extracted from build/layout, the other 19 cells as schematics. Every bench's limit is 10 minutes;
ac runs 23 times (tt, tt at 0 C and at 70 C, 20 mismatch samples, fixed seeds), the others once.

Two runs differ from the plain list. (1) The first ac run with CI's set used signoff's default job count (8 runs
at once, 641 s) and overlapped the first tightened servo_loop run; it was then repeated with -j 1, and the two
printouts are the same to every digit. (2) Three runs that reached the 10-minute limit were run a second time,
one at a time: servo_loop tightened and cell_loop with CI's set finished then; startup with CI's set reached the
limit again. Both attempts are in the table of times.

| row (limit) | figure | CI's set | tightened | movement | margin (CI's set) |
|---|---|---|---|---|---|
| shape (at most 1 dB) | ac.shape_err_db | 0.362226 | 0.362243 | +1.7e-5 dB | 0.638 dB |
| fc (27.6 to 32.4 Hz, 0 and 70 C) | ac.fc_hz | 29.41 to 30.8595 | 29.41 to 30.8595 | none printed | 1.54 Hz |
| fc_mismatch (27.6 to 32.4 Hz, 20 samples) | ac.fc_hz | 29.644 to 30.4211 | 29.644 to 30.4210 | -1e-4 Hz | 1.98 Hz |
| y_pole (at least 600 Hz) | ac.y_pole_hz | 270.854 | 270.854 | none printed | missed by 329 Hz (pending) |
| node_match (at most 0.5 %) | nodes.c_err_pct | 5.59762 | 5.59763 | +1e-5 % | missed by 5.10 % (pending) |
| scale_15 (13.8 to 16.2 Hz) | scales.fc1_hz | 15.0364 | 15.0364 | none printed | 1.16 Hz |
| scale_30 (27.6 to 32.4 Hz) | scales.fc2_hz | 29.957 | 29.957 | none printed | 2.36 Hz |
| scale_60 (55.2 to 64.8 Hz) | scales.fc4_hz | 60.3823 | 60.3823 | none printed | 4.42 Hz |
| scale_120 (110.4 to 129.6 Hz) | scales.fc8_hz | 122.173 | 122.173 | none printed | 7.43 Hz |
| vtune_low (at least 20 mV) | scales.vtune_min_mv | 25.1757 | 25.1758 | +1e-4 mV | 5.18 mV |
| vtune_high (at most 200 mV) | scales.vtune_max_mv | 176.908 | 176.908 | none printed | 23.1 mV |
| thd (at most -40 dB); thd_stretch (-46) | thd.thd_db | -52.956 | -52.9551 | +0.0009 dB | 12.96 dB; 6.96 dB |
| noise (at most 2 mV) | noise.in_noise_mv | 0.61805 | 0.61805 | none printed | 1.38 mV |
| power (at most 250 nW); power_stretch (120) | power.power_nw | 137.8 | 137.8 | none printed | 112.2 nW; stretch missed by 17.8 nW |
| startup (at most 100 ms) | startup.settle_ms | time-out (twice) | 78.7658 | not compared | 21.2 ms (tightened) |
| iref_powerdown (at most 0.2 V) | startup.iref_pd_v | time-out (twice) | 65.9102 uV | not compared | 0.2 V |
| servo_stability (at least 45 deg) | servo_loop.pm_deg | 57.0823 | 57.0823 | none printed | 12.08 deg |
| cell_stability (at least 45 deg) | cell_loop.pm_deg | 51.9858 | time-out | not compared | 6.99 deg |
| cgd_lag (at most 1 deg) | cell_loop.lag_deg | 0.611473 | time-out | not compared | 0.389 deg |
| gm_ratio (at most 0.5 %) | cell_loop.gm_err_pct | 0.619135 | time-out | not compared | missed by 0.119 % (pending) |
| gm_rout (at least 1000) | cell_loop.gm_rout | 386.272 | time-out | not compared | missed by 614 (pending) |
| main_typical (at least 0.95) | chip.wavelet_corr | 0.984067 | 0.984086 | +1.9e-5 | 0.034 |
| main_corners (at most 1 dB) | chip.gain_err_db | 0.00170164 | 0.00218748 | +0.00049 dB | 0.998 dB |
| vtune_monitor (0.9 to 1.1) | chip.vtune_track | 0.984421 | 0.984421 | none printed | 0.084 |

"none printed": the same to the six significant digits that the row prints. The trim code was 11 in every run.
Figures that no row judges moved as little: ac's phase error at fc -7.0721 against -7.0722 deg, V_TUNE 47.001 mV
in both; servo_loop's margins at 1, 2, 4 and 8 nA the same at the printed digits; scales' V_TUNE settling at 2 nA 6.0845
against 6.0488 ms (not a row; read from a transient's crossing, so it moves by about a time step).

| bench | CI's set (s) | tightened (s) |
|---|---|---|
| ac (23 runs, -j 1) | 2263 (the 8-job run: 641) | 1673 |
| nodes | 246 | 314 |
| scales | 213 | 337 |
| thd | 121 | 129 |
| noise | 188 | 217 |
| power | 113 | 106 |
| startup | time-out at 606, again at 610 | 464 |
| servo_loop | 434 | time-out at 615 (beside the 8-job ac run), then 405 |
| cell_loop | time-out at 622, then 436 | time-out at 610 |
| chip | 174 | 188 |

Wall time of each `signoff sim`, extraction of gm_in and the servo included.

What failed or was not compared:
- startup with CI's set did not finish within the 10-minute limit, twice (606 s and 610 s); the second time it had
  printed only the trim code, so the 330 ms transient itself was unfinished (the first attempt's log was
  overwritten by the next run of the bench). With the tightened set the same
  bench finished in 464 s. startup and iref_powerdown therefore have no movement from this run; the hand
  comparison above (settle_ms 0.005 ms apart at tt, on the bench before ae5ecec widened its steps to 0.2 ms)
  is still the only one. Cause of the slower CI-set run not traced (docs/failures.md 31).
- cell_loop with the tightened set did not finish within the limit (610 s): each operating point takes several
  times longer (the trim's five .ac 146 s against 70 s; the first loop's four .ac 370 s against 48 s), so its 24
  loop .ac cannot fit 10 minutes. Only the first loop was measured by both: gm_c4 at 1 nA, phase margin 83.65 and
  87.04 deg (sides a and b) in both sets. cell_stability, cgd_lag, gm_ratio and gm_rout are not compared.
- Not run: any corner other than tt, and the other configurations in signoff/ (gm_in, servo).

Conclusion: for every row that both sets measured (20 of the 26 rows), the largest movement against its row's
margin is 5.6e-4 of it (main_typical, +1.9e-5 against 0.034), then 4.9e-4 (main_corners, 0.00049 dB against
0.998 dB) and 1.3e-4 (thd_stretch); every other movement is below 1e-4 of its margin or nothing at the printed
digits. The rows not met (y_pole, node_match, power_stretch) are missed by
margins four or more orders of magnitude above their movement. So CI's option set keeps every movement that was
measured well inside each row's margin, and no verdict changes. That is not shown by this run for startup's two
rows and cell_loop's four, where one of the two sets ran past the 10-minute limit.

The startup bench alone adds vntol 100 uV to these options (2026-12-23, after the R16 changes; docs/failures.md 32):
by hand at ff_hot its power-up and power-down cases read settle_ms 81.0216 and 48.5722 ms against 81.0863 and
48.5868 ms at CI's 10 uV, V_TUNE's final 43.8469 mV and OUT's 1.44323 V in both, iref_pd_v 63.796 uV in both;
505 s against 635 s. That is 0.07 ms against the row's 19 ms of margin.


## The six rows not compared at ae5ecec (working tree after c5377f6, 2026-12-23)

What was run: `signoff sim signoff/chola.toml BENCH --corner tt --samples 0 -j 1` for startup, cell_loop and
cell_gm (which now prints cgd_lag, gm_ratio and gm_rout, moved out of cell_loop), with CI's set and with `-D
"tol=reltol=1e-4 abstol=1e-13 vntol=1e-6"`, on the working tree after c5377f6 (the circuit of 1afce70; the trim
search of f820c12; cell_loop pinning each scale's operating point and running R14's whole set), two runs at a
time beside other simulations. Every run finished within its limit: startup 5.5 min (CI's set) and 7.1 min
(tightened); cell_loop about 3 min each; cell_gm about 3 min each. The startup bench adds vntol 100 uV to both sets
(its own option, above), so its tightened run differs from CI's in reltol and abstol and in nothing else.

| row (limit) | figure | CI's set | tightened | movement | margin (CI's set) |
|---|---|---|---|---|---|
| startup (at most 100 ms) | startup.settle_ms | 80.2225 | 80.3138 | +0.091 ms | 19.8 ms |
| iref_powerdown (at most 0.2 V) | startup.iref_pd_v | 65.9102 uV | 65.9102 uV | none printed | 0.2 V |
| cell_stability (at least 45 deg) | cell_loop.pm_deg | 54.8738 | 54.8738 | none printed | 9.87 deg |
| cgd_lag (at most 1 deg) | cell_gm.lag_deg | 0.615426 | 0.615425 | -1e-6 deg | 0.385 deg |
| gm_ratio (at most 0.5 %) | cell_gm.gm_err_pct | 0.508442 | 0.508385 | -5.7e-5 % | missed by 0.008 % (pending) |
| gm_rout (at least 1000) | cell_gm.gm_rout | 380.227 | 380.227 | none printed | missed by 620 (pending) |

startup's V_TUNE finals (46.68 mV) and OUT's (1.3109 V) are the same in both; its power-down case read 53.407
against 53.319 ms. cell_loop printed every one of its 32 margins the same in both sets to the printed digits.

So the study is now whole at tt: the largest movement against its row's margin is startup's, 0.091 ms of 19.8 ms
(4.6e-3 of it); gm_ratio, missed by 0.008 %, moves by 5.7e-5 %, a seventh of its miss, and its verdict does not
change. CI's set is kept. Not run: any corner other than tt for these six rows.
