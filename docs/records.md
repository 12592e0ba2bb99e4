# Records

Runs too long for CI or outside its benches, each recorded with the run that made it. The other records have
pages of their own: the slow supply ramp (docs/review.md, R15), the solver tolerances (docs/tolerance.md) and the
crossings of the ranges (docs/crossings.md).

## Trim curve on transistors (tt)

fc of the whole chip at each of the 32 trim codes, on transistors, at tt, 27 C and 1.8 V (the trim's conditions),
I_REF 2 nA: one .ac a code in one ngspice run, through the bench harness (Chip, set_code, measure.fc_hz), with gm_in
and the servo extracted from their layouts as in CI and every other block its schematic netlist.

- Command: `make trim-curve` in /work/wt_curves at commit cb11a78 (branch curves), 2026-12-24, started 03:30:38 UTC,
  447 s (11 to 19 s a code) with -j 1, on an 8-core machine that another session's benches shared. It runs
  `signoff sim signoff/records/trim_curve.toml trim_curve --corner tt -j 1`: that configuration includes
  signoff/chola.toml and adds the bench benches/trim_curve.py, so the netlisting (SIGNOFF_HEADER, SIGNOFF_NETLIST)
  is the benches' own. CI never runs it: it runs signoff/*.toml only, and this configuration is in
  signoff/records/. (A [[bench]] in signoff/chola.toml that no row reads would not be run by `signoff run` either:
  signoff leaves it out with the note "not run, as no row uses them", checked on a scratch configuration with
  `signoff run --only spec`; it is kept out of chola.toml so that CI's printout stays as it is.)
- Its run folder, build/records/trim_curve/spec/trim_curve/tt/, keeps trim_curve.csv (code, fc_hz, vtune_mv,
  vcm_v), drawn by tools/plots.py as docs/img/fc_vs_code_tt.png (`make plots`).

The figures it printed (chola.curves.trim_figures; the mid code is 16):

| figure | value |
|---|---|
| monotonic (fc rises strictly with code) | 1 |
| fc at code 0 / 16 / 31 | 22.244 / 33.512 / 44.245 Hz |
| range about code 16 | -33.62% (code 0) to +32.03% (code 31) |
| largest step (LSB) | 3.180%, code 0 to 1 |
| smallest step (LSB) | 1.675%, code 30 to 31 |
| code nearest 30 Hz | 11 (29.988 Hz), the code the benches' trim search finds at tt |

fc follows the servo's law I_T = I_REF x 5 (32 + code) / 720 to within a few hundredths of an LSB: fc(31) / fc(0) is
1.989 against the law's 63 / 32 = 1.969, and each step is 1.3 to 3.8% larger than the law's 1 / (32 + c), except
the three steps where bit 3 turns on and the lower bits off (7 to 8, 15 to 16, 23 to 24), which are 3 to 5% of a
step smaller than the law's (-0.05, -0.03 and -0.03 LSB). VCM stayed at 0.60347 V at every code.

![fc against trim code at tt](img/fc_vs_code_tt.png)

| code | fc (Hz) | step to code + 1 (%) | law's step 1 / (32 + code) (%) | V_TUNE (mV) |
|---|---|---|---|---|
| 0 | 22.2439 | 3.179 | 3.125 | 34.635 |
| 1 | 22.9512 | 3.092 | 3.030 | 35.737 |
| 2 | 23.6608 | 2.980 | 2.941 | 36.837 |
| 3 | 24.3659 | 2.897 | 2.857 | 37.937 |
| 4 | 25.0719 | 2.818 | 2.778 | 39.036 |
| 5 | 25.7783 | 2.746 | 2.703 | 40.135 |
| 6 | 26.4862 | 2.674 | 2.632 | 41.235 |
| 7 | 27.1944 | 2.438 | 2.564 | 42.334 |
| 8 | 27.8573 | 2.548 | 2.500 | 43.366 |
| 9 | 28.5672 | 2.487 | 2.439 | 44.471 |
| 10 | 29.2776 | 2.427 | 2.381 | 45.576 |
| 11 | 29.9881 | 2.371 | 2.326 | 46.680 |
| 12 | 30.6991 | 2.318 | 2.273 | 47.786 |
| 13 | 31.4108 | 2.269 | 2.222 | 48.892 |
| 14 | 32.1234 | 2.222 | 2.174 | 49.999 |
| 15 | 32.8371 | 2.056 | 2.128 | 51.108 |
| 16 | 33.5122 | 2.131 | 2.083 | 52.156 |
| 17 | 34.2264 | 2.083 | 2.041 | 53.264 |
| 18 | 34.9392 | 2.043 | 2.000 | 54.374 |
| 19 | 35.6530 | 2.006 | 1.961 | 55.484 |
| 20 | 36.3682 | 1.970 | 1.923 | 56.596 |
| 21 | 37.0848 | 1.938 | 1.887 | 57.710 |
| 22 | 37.8035 | 1.908 | 1.852 | 58.826 |
| 23 | 38.5246 | 1.763 | 1.818 | 59.946 |
| 24 | 39.2037 | 1.821 | 1.786 | 61.000 |
| 25 | 39.9176 | 1.793 | 1.754 | 62.111 |
| 26 | 40.6333 | 1.766 | 1.724 | 63.224 |
| 27 | 41.3509 | 1.745 | 1.695 | 64.340 |
| 28 | 42.0725 | 1.710 | 1.667 | 65.458 |
| 29 | 42.7921 | 1.691 | 1.639 | 66.579 |
| 30 | 43.5158 | 1.675 | 1.613 | 67.706 |
| 31 | 44.2447 |  |  | 68.839 |

## THD input range on transistors (tt, ss_cold, ff_hot, and slow transistors at 70 C)

The input range for THD at most -40 dB at each scale: the largest peak differential input (INP - INN) at the
scale's fc up to which THD at OUT stays at or below -40 dB, on transistors. benches/thd_range.py, in one ngspice run
a case (the run keeps its mismatch draw): the trim found at I_REF 2 nA, 27 C and 1.8 V (Chip.trim, as every
whole-chip bench), the case's corner, temperature and supply restored and the code held; then for I_REF 1, 2, 4 and 8 nA fc from an .ac, and at
that fc a ladder of 50, 100, 150, 200, 250, 300, 400 mV, each 12 periods from the operating point with THD over the
last 4 (measure.thd_db, harmonics 2 to 10), as the thd bench measures it; a scale's ladder stops at the first THD
above -37 dB, then one more amplitude at the geometric mean (whole mV) of the two that bracket -40 dB. The range is
measure.thd_range: where THD first rises through -40 dB, interpolated in dB on log amplitude between the two run
amplitudes around it (a later amplitude back under -40 dB would not extend it: thd{n}_dips, 0 at every scale
here). It prints range{n}_mv, thd{n}_{a}_db and fc{n}_hz, and writes thd_range.csv (each amplitude's THD at OUT and
at y, and each state's swing). gm_in and the servo are extracted from their layouts, as in CI; every other block is
its schematic netlist. No mismatch sample (--samples 0).

- Command: `make thd-range THD_RANGE_JOBS=5` on main at commit dec7575 (the sink that follows the trim code,
  docs/failures.md 58), 2026-12-25 from 04:50:13 UTC, the five cases at once on an 8-core machine beside `make
  thd-crossings` (tt 621 s, ss_cold 595 s, ff_hot 679 s, slow at 70 C 566 s and 576 s). The cases: the three corners,
  and ss_cold's process with its resistors and capacitors high at 70 C and 1.62 V and at 70 C and 1.98 V
  (ss_cold_t70_v1.62, ss_cold_t70_v1.98: `--at temp=70 --at vdd=V`), where V_TUNE is highest. Each runs `signoff sim
  signoff/records/thd_range.toml thd_range --corner C [--at ...] --samples 0 -j 1 --out build/records/thd_range/CASE`;
  the printouts are build/records/thd_range/CASE.txt (commit, date, figures, seconds, exit status: 0 for every case).
  The record's 100 mV points at 2 nA equal the thd bench's (row thd at ss_cold -43.52 dB, thd_slow_hot -44.11 and
  -43.52 dB, signoff sim on the working tree of 6b10abf) to the digits printed.
- Earlier checks of the bench against the thd bench, on 9436040's circuit (branch thdrange, c7ac487), tt: `signoff sim
  signoff/chola.toml thd8 --corner tt` printed thd_db -39.2099 dB, the record's thd8_100_db to the digits printed;
  benches/thd.py --iref 8 --amplitude 150 (by hand, on the record's header and netlist) printed -35.2623 dB against
  the record's -35.2614. On ea2d94b the record's 100 mV points at ss_cold equal the thd1, thd, thd4 and thd8 benches'
  figures on 38a7101 (same circuit) to the digits printed (-43.86, -40.93, -39.03, -36.58 dB).

| I_REF (scale) | tt: range (mV) | ss_cold | ff_hot | slow, 70 C, 1.62 V | slow, 70 C, 1.98 V |
|---|---|---|---|---|---|
| 1 nA (15 Hz) | 170.1 | 172.8 | 163.6 | 160.0 | 152.8 |
| 2 nA (30 Hz) | 169.2 | 150.4 | 164.1 | 144.6 | 137.3 |
| 4 nA (60 Hz) | 160.7 | 125.9 | 157.0 | 120.2 | 112.8 |
| 8 nA (120 Hz) | 137.8 | 155.1 | 134.1 | 84.8 | 68.4 |

| case, I_REF | fc (Hz) | 50 mV | 71 | 100 | 122 | 150 | 173 | 200 |
|---|---|---|---|---|---|---|---|---|
| tt, 1 nA | 14.139 | -62.49 |  | -55.19 |  | -45.05 | -39.33 | -31.52 |
| tt, 2 nA | 29.641 | -57.53 |  | -50.27 |  | -43.65 | -39.32 | -31.84 |
| tt, 4 nA | 60.997 | -53.78 |  | -46.81 |  | -41.49 | -38.40 | -32.09 |
| tt, 8 nA | 124.43 | -50.66 |  | -43.69 | -41.46 | -38.98 |  | -32.27 |
| ss_cold, 1 nA | 13.809 | -54.03 |  | -47.87 |  | -43.49 | -39.97 | -31.89 |
| ss_cold, 2 nA | 28.948 | -49.61 |  | -43.52 |  | -40.03 | -38.32 | -32.00 |
| ss_cold, 4 nA | 59.545 | -47.93 |  | -41.84 | -40.19 | -38.95 |  | -32.37 |
| ss_cold, 8 nA | 121.18 | -47.08 |  | -43.01 |  | -41.33 | -35.62 | -28.68 |
| ff_hot, 1 nA | 15.278 | -66.49 |  | -54.13 |  | -43.13 | -38.00 | -31.39 |
| ff_hot, 2 nA | 31.62 | -58.25 |  | -49.94 |  | -42.58 | -38.47 | -32.20 |
| ff_hot, 4 nA | 64.631 | -54.33 |  | -46.87 |  | -41.01 | -37.87 | -32.60 |
| ff_hot, 8 nA | 131.37 | -50.43 |  | -43.42 | -41.16 | -38.63 |  | -33.07 |
| slow, 70 C, 1.62 V, 1 nA | 14.784 | -55.00 |  | -47.82 |  | -41.74 | -37.91 | -30.95 |
| slow, 70 C, 1.62 V, 2 nA | 30.549 | -50.75 |  | -44.11 | -42.01 | -39.56 |  | -31.37 |
| slow, 70 C, 1.62 V, 4 nA | 62.334 | -48.30 |  | -41.78 | -39.85 | -37.98 |  | -32.17 |
| slow, 70 C, 1.62 V, 8 nA | 127.25 | -43.71 | -40.97 | -39.10 |  | -38.53 |  | -33.39 |
| slow, 70 C, 1.98 V, 1 nA | 14.934 | -53.75 |  | -46.45 |  | -40.45 | -36.92 | -30.85 |
| slow, 70 C, 1.98 V, 2 nA | 30.818 | -50.18 |  | -43.52 | -41.41 | -38.95 |  | -31.76 |
| slow, 70 C, 1.98 V, 4 nA | 62.837 | -47.80 |  | -41.22 | -39.21 | -37.03 |  | -32.49 |
| slow, 70 C, 1.98 V, 8 nA | 128.33 | -42.72 | -39.67 | -36.77 |  |  |  |  |

![THD at OUT against amplitude at each scale, the five cases](img/thd_range.png)

Drawn by tools/plots.py (`--only thd_range`) from this record's run folders (build/records/thd_range).

What it shows:

- The datasheet's input range for THD -40 dB, the worst of the five cases, is slow transistors at 70 C and 1.98 V at
  every scale: 153 / 137 / 113 / 68 mV peak differential at 15 / 30 / 60 / 120 Hz. At 1.62 V the same corner reads 7
  to 16 mV more; ss_cold (0 C) is 13 to 20 mV above it at 1, 2 and 4 nA.
- The range falls as the scale rises where V_TUNE is high: the states' swing meets the input stacks' ceiling, which
  sits V_S - V_TUNE / 2 above vcml (docs/failures.md 48, 58), and V_TUNE grows with I_REF and with temperature.
- At 100 mV, the amplitude of the THD rows: -40 dB is met in every case at 1, 2 and 4 nA; at 8 nA (the 120 Hz scale)
  it is met at tt, ss_cold and ff_hot, where the row thd_scale_120 judges it, and missed on slow transistors at 70 C:
  -39.10 dB at 1.62 V and -36.77 dB at 1.98 V (no row judges it there; signoff/pending, thd_scale_120_slow_hot).

## The runs of the records on the model

The three records below run the real-number model (model/chola.sv) in Icarus with parameters that the model bench
(benches/model.py) measured on transistors at the same corner in the same run, and compare it with transistor
benches of that run. They come from one run:

- Command: `make records` (mk/records.mk) in /work/wt_records at commit 29bf4dc (branch records), 2026-12-24,
  started 05:40:00 UTC, 2005 s in all, at most three runs at once (JOBS = 3), on an 8-core machine that other
  sessions' runs shared. In order: `make model-params`, i.e. `signoff sim signoff/chola.toml model --corner C
  --samples 0 -j 1 --out build/records/sim/model_C` at tt, ss_cold and ff_hot, three at once (237, 225 and 222 s);
  then on transistors the thd bench at the three corners (148, 151, 147 s), the noise bench at tt (137 s) and
  `make trim-curve` (454 s), three at once, the same way; then `python3 tools/model_records.py all
  build/records/model build/records/sim build/records/trim_curve --jobs 3` (121 Icarus runs, three at once, 1165 s
  from 05:54:00 UTC). The printouts are build/records/sim/BENCH.CORNER.txt and build/records/all.txt. An earlier
  `make records` at fea7a82 (04:49:58 UTC, 2290 s), the same tools without the nodes' peaks, printed every figure
  that both print the same.
- The parameters: build/records/sim/model_C/spec/model/C/chola.params, with the cells' law as fixed at e536aa7
  (docs/failures.md 38). Each is measured at the code the bench's trim search found at 27 C and 1.8 V (11, 15, 7 at
  tt, ss_cold, ff_hot) and at the corner's own temperature and supply. The model bench printed fc_err_pct 0.104 /
  0.116 / 0.097% (row model_fc met: the model's fc 30.019, 29.201, 31.058 Hz against the transistors' 29.988,
  29.167, 31.028), and gain at 30 Hz 2.563 / 2.584 / 2.507 dB against the transistors' 2.542 / 2.559 / 2.486.
- The model's step: 20 us for THD (the model bench's own step at that commit; at 100 mV at tt, 10 us gave the
  same THD to 1e-4 dB in a scratch run on the parameters before that fix), 50 us for the noise record and the trim
  curve (the trapezoidal rule's frequency warping at 30 Hz is then 7e-6; fc at code 11 at tt came out 30.0190 Hz
  against the bench's 30.0193 Hz at 20 us).
- The transistor benches of the run printed what the CI run of d7c75f7 printed: thd_db -52.697 / -45.292 / -52.602
  dB, the noise row 0.627 mV at tt, and the trim curve of cb11a78 above, code for code to 4 decimals.

## THD against amplitude on the model (tt, ss_cold, ff_hot)

A sine u = A sin(2 pi fc t) on INP - INN (INP = u/2, INN = -u/2 about 0; I_REF 2 nA, V_REF 200 mV, the corner's
code held, SEL on y) from rest, model/chola_drive_tb.sv, at the model's own fc at that code; 12 periods, THD at OUT
over the last 4 (measure.thd_db: harmonics 2 to 10 over the fundamental), as the thd bench does on transistors. Run:
`make records` at 29bf4dc (above), each corner with its own parameters; 8 amplitudes a corner, 417 / 436 / 417 s
of Icarus a corner (44 to 64 s a run of 20,000 steps). The 4 periods before the measured ones give the same THD
within 3e-5 dB at every amplitude up to 150 mV (settled). thd_model/CORNER/thd.csv in build/records/model.

| A, peak (mV) | tt: THD / HD2 / HD3 (dB), gain | ss_cold | ff_hot |
|---|---|---|---|
| 10 | -62.7 / -62.8 / -91.1, 1.340 | -59.7 / -59.8 / -86.3, 1.335 | -61.5 / -61.6 / -88.4, 1.343 |
| 20 | -54.2 / -54.2 / -92.9, 1.340 | -51.5 / -51.5 / -89.4, 1.335 | -53.8 / -53.8 / -95.9, 1.343 |
| 50 | -45.1 / -45.1 / -73.8, 1.343 | -43.1 / -43.1 / -77.2, 1.337 | -44.9 / -44.9 / -69.7, 1.347 |
| 100 | -38.8 / -38.9 / -57.7, 1.353 | -37.0 / -37.0 / -61.1, 1.342 | -38.6 / -38.7 / -55.3, 1.360 |
| 150 | -35.2 / -35.7 / -45.5, 1.376 | -33.2 / -33.3 / -50.5, 1.357 | -34.8 / -35.2 / -45.0, 1.389 |
| 200 (a node beyond its tables) | -12.3 / -14.5 / -20.9, 1.879 | -13.6 / -16.2 / -19.6, 1.700 | -11.5 / -13.5 / -20.2, 1.981 |
| 300 (a node beyond its tables) | -9.7 / -11.6 / -17.0, 1.606 | -10.2 / -12.7 / -16.6, 1.458 | -9.8 / -12.1 / -16.5, 1.690 |
| 400 (a node beyond its tables) | -6.6 / -8.4 / -13.4, 0.864 | -8.9 / -10.8 / -19.5, 1.055 | -6.2 / -8.3 / -11.9, 0.884 |
| transistors at 100 mV (thd bench, same run) | -52.697 | -45.292 | -52.602 |

What it shows, plainly:

- The model misses the transistors at 100 mV, the THD row's amplitude: -38.8 / -37.0 / -38.6 dB against -52.7 /
  -45.3 / -52.6 dB, 13.9 / 8.3 / 14.0 dB more distortion. On the model the THD row (at most -40 dB) would fail at
  every corner, and the stretch goal (-46 dB) is crossed at 45.5 / 36.5 / 44.6 mV, the limit at 87.5 / 71.1 /
  85.9 mV (spectrum.thd_limit_amplitude, interpolated on log amplitude). The transistors meet the row at 100 mV.
- Where it comes from: the distortion is second order (HD2 is the THD to 0.5 dB up to 150 mV, rising 23 to 24 dB
  a decade of amplitude), from the cells' one-sided law. Recorded at 100 mV at tt in scratch runs (a copy of the
  drive bench that writes every state, and a copy of the thd bench that saves them on transistors), the model's states
  follow the transistors' closely: the fundamentals agree within 0.4 mV (x2 121.7 mV on both), HD3 within 3.1 dB but
  x6's, and HD2 is 2.8 to 5.7 dB higher on the model (x1 -35.9 / -38.7 dBc, x2 -34.8 / -40.5, x3 -14.3 / -18.6, x4
  -33.4 / -37.8, x5 -31.2 / -35.3, x6 -31.4 / -35.2, model / transistors). At y the transistors' HD2 falls to -54.9
  dBc, 14 to 17 dB below that of the states it sums (0.944 x2 + 0.245 x4 through gm_c2, gm_c4 and gm_load), and the
  model's only to -38.9 dBc: the second harmonics nearly cancel at y on transistors, and the model's, a few dB and
  some degrees off at the states, do not. That cancellation is not attributed; the model does not carry the nodes'
  nonlinear capacitance (the input gates, 1 to 4 pF of each node's 20 pF) or conductance, nor any cell law but
  gm_a1p's.
- From 200 mV the model leaves what its parameters were measured over: y runs to 1.55 / 1.13 / 1.84 V at 200 mV
  (0.95 / 0.74 / 1.00 V above its operating point) and above the supply at 300 mV (2.85 / 2.29 / 3.25 V), beyond the
  cells' law's +-0.5 V about the operating point and beyond the output buffer's sweep, where the model holds each
  table at its end; OUT then clips at the buffer table's end. The reason is the one law: gm_c2 and gm_c4 together
  write 9.5 gm_u into y against gm_load's 8, and with every cell limited at gm_a1p's +0.211 V, gm_load cannot hold y
  once x2 and x4 are both near their limits. On transistors the cells limit at 0.21 to 0.26 V (gm_a1p lowest, gm_c2
  and gm_load at 0.258: a scratch .dc of a copy of each of the 15 cells at tt, docs/failures.md 38). With those 15
  laws in the tt parameter file (scratch run), the model read -39.1 / -35.0 / -30.9 dB at 100 / 150 / 200 mV, y
  staying within -0.28 / +0.32 V at 200 mV; on transistors, scratch runs of a copy of the thd bench at tt read -43.8
  dB at 150 mV and -31.0 dB at 200 mV (y -0.28 / +0.33 V). So at 200 mV one law per cell brings the model to the
  transistors; at 100 and 150 mV it does not (the cancellation at y above). The records at 200 to 400 mV stay in the
  table as the model gave them; they are not a prediction of the chip.

![THD against amplitude, model at the three corners and transistors at 100 mV](img/thd_vs_amplitude.png)

## Long output noise spectrum on the model (tt)

The transistors' input-referred noise density at tt (the noise bench's noise.csv of the same run: in_v_rthz =
onoise / |H| from .noise after trim, 201 points from 3 to 300 Hz) as an input record, through the model at tt, and
the model's output spectrum against the transistors' output density (onoise) of the same .noise. Run: `make
records` at 29bf4dc (above), 851 s of Icarus for the record and the model's pulse response.

- The record: white Gaussian noise from numpy's default generator with seed 1, 340,000 samples at 20 kHz (the
  model's 50 us step: 17 s), its FFT scaled bin by bin to the density (interpolated in log on log f) and 0 outside
  3 to 300 Hz (chola.spectrum.shaped_noise), fed one sample a step as INP - INN (model/chola_drive_tb.sv). Its rms
  over the analysed 16 s is 45.9 mV against the density's 46.4 mV, 92% of its power from 200 to 300 Hz, where |H|
  falls from -38 to -50 dB and the input-referred density rises to 7.2 mV/rtHz at 300 Hz; its peak 222 mV. No
  state or y left its tables. Its own spectrum lies within 1.1 dB of the density in every band below.
- The spectrum: the first 1 s dropped (the model starts at rest), the last 16 s in Hann segments of 2 s, half
  overlapping, 15 segments, averaged (chola.spectrum.periodogram): 0.5 Hz resolution, 595 bins from 3 to 300 Hz;
  compared in tenth-decade bands (20 bands, 2 to 123 bins each), and against what the model's own |H| makes of the
  record's density (|H_model| from its pulse response at the same step).
- Output rms from 3 to 300 Hz: 0.857 mV on the model against 0.841 mV on transistors (+0.17 dB); over the model's
  |H| at its fc, 0.638 mV referred to the input against the noise row's 0.627 mV.
- In the bands the model lies -0.52 to +1.25 dB from the transistors (mean +0.26 dB), and -0.52 to +1.25 dB from
  its own |H| times the record's density (mean +0.15 dB): that spread is the estimate's (15 segments; the lowest
  bands hold 2 bins). Above 150 Hz the model is 0.3 to 1.0 dB above the transistors while within 0.07 dB of its own
  |H| times the density: there its |H| is that much above the transistors', outside the 0.3 to 2 fc of the shape row.

![output noise spectrum, model at tt against the transistors' .noise](img/noise_spectrum_tt.png)

## Trim curve on the model (tt, ss_cold, ff_hot)

fc at each of the 32 codes on the model, from its response to a 20 mV, 0.2 ms pulse recorded to 0.25 s
(model/chola_fc_tb.sv through model.pulse_response, 50 us step; measure.fc_hz on the benches' .ac grid, 100 points a
decade), I_REF 2 nA, V_REF 200 mV, each corner with its own parameters. Run: `make records` at 29bf4dc (above), 412
/ 417 / 518 s of Icarus a corner (10 to 20 s a code, 5,000 steps). The parameters are measured at the trimmed code
(11, 15, 7); every other code is carried by the model's trim law I_T = I_REF x 5 (32 + code) / 720 through the
servo's table (gm_u against gm_t = I_T / V_REF, from operating points of I_REF 0.5 to 16 nA at the trimmed code),
with the cells' ratios to gm_u held as measured at the trimmed code. tt is at 27 C and 1.8 V, as the transistors'
trim curve; ss_cold and ff_hot are at their corner's temperature and supply (0 C, 1.62 V; 70 C, 1.98 V), where their
parameters were measured, not at the trim's conditions. trim_model/CORNER/trim_curve.csv in build/records/model.

| figure (chola.curves.trim_figures) | tt | ss_cold | ff_hot | transistors, tt (make trim-curve) |
|---|---|---|---|---|
| monotonic | 1 | 1 | 1 | 1 |
| fc at code 0 / 16 / 31 (Hz) | 22.361 / 33.489 / 43.894 | 19.914 / 29.818 / 39.067 | 25.518 / 38.153 / 49.977 | 22.244 / 33.512 / 44.245 |
| range about code 16 | -33.23% to +31.07% | -33.21% to +31.02% | -33.12% to +30.99% | -33.62% to +32.03% |
| largest step | 3.117%, code 0 to 1 | 3.111%, code 0 to 1 | 3.104%, code 0 to 1 | 3.180%, code 0 to 1 |
| smallest step | 1.605%, code 30 to 31 | 1.602%, code 30 to 31 | 1.600%, code 30 to 31 | 1.675%, code 30 to 31 |
| code nearest 30 Hz | 11 | 16 | 6 | 11 |
| fc at the trimmed code, against the model bench's | 30.0190 / 30.0193 Hz | 29.2008 / 29.2011 Hz | 31.0581 / 31.0584 Hz | |

- The model's fc follows the law from the trimmed code within -0.20 to +0.10% at tt (0.19% at ss_cold, 0.39% at
  ff_hot): fc(31) / fc(0) = 1.963 against the law's 63 / 32 = 1.969, the servo table's gm_u falling a little behind
  gm_t at the larger currents. Its steps are the law's less 0.002 to 0.015 of a point, smooth.
- Against the transistors at tt the model is +0.10% at code 11 (the model bench's fc_err_pct), +0.53% at code 0 and
  -0.79% at code 31: the transistors' curve is steeper than the law (fc(31) / fc(0) = 1.989; 0.70% above it at code
  31 and 0.33% below at code 0, through code 11), and the model's is not. The model's range about code 16 is 1.4
  points narrower (64.3% of fc(16) from code 0 to 31 against 65.6%). Nor does the model have the transistors' three
  short steps where bit 3 turns on (7 to 8, 15 to 16, 23 to 24: the model's steps are 0.12, 0.06 and 0.04 points
  larger there). The model takes the law as exact and holds the cells' ratio to the replica's gm as measured at the
  trimmed code; the transistors' slope and short steps lie in what that leaves out (the servo's current at each
  code, the ratios at the other codes' V_TUNE). Which of the two makes which was not run.
- Every corner's model curve is monotonic and covers 30 Hz, with fc within 0.8% of the transistors' at every code
  at tt.

![fc against trim code, model at three corners, transistors at tt](img/fc_vs_code_model.png)

| code | fc, model tt (Hz) | fc, transistors tt (Hz) | model / transistors - 1 (%) | fc, model ss_cold (Hz) | fc, model ff_hot (Hz) |
|---|---|---|---|---|---|
| 0 | 22.3614 | 22.2439 | +0.528 | 19.9142 | 25.5177 |
| 1 | 23.0585 | 22.9512 | +0.468 | 20.5337 | 26.3097 |
| 2 | 23.7540 | 23.6608 | +0.394 | 21.1530 | 27.1025 |
| 3 | 24.4498 | 24.3659 | +0.344 | 21.7715 | 27.8919 |
| 4 | 25.1462 | 25.0719 | +0.296 | 22.3905 | 28.6827 |
| 5 | 25.8429 | 25.7783 | +0.251 | 23.0099 | 29.4743 |
| 6 | 26.5401 | 26.4862 | +0.203 | 23.6295 | 30.2661 |
| 7 | 27.2353 | 27.1944 | +0.150 | 24.2488 | 31.0581 |
| 8 | 27.9307 | 27.8573 | +0.264 | 24.8672 | 31.8471 |
| 9 | 28.6268 | 28.5672 | +0.209 | 25.4861 | 32.6356 |
| 10 | 29.3229 | 29.2776 | +0.155 | 26.1050 | 33.4233 |
| 11 | 30.0190 | 29.9881 | +0.103 | 26.7241 | 34.2116 |
| 12 | 30.7128 | 30.6991 | +0.044 | 27.3431 | 35.0001 |
| 13 | 31.4065 | 31.4108 | -0.013 | 27.9622 | 35.7892 |
| 14 | 32.1004 | 32.1234 | -0.072 | 28.5814 | 36.5775 |
| 15 | 32.7944 | 32.8371 | -0.130 | 29.2008 | 37.3652 |
| 16 | 33.4890 | 33.5122 | -0.069 | 29.8183 | 38.1529 |
| 17 | 34.1836 | 34.2264 | -0.125 | 30.4346 | 38.9406 |
| 18 | 34.8760 | 34.9392 | -0.181 | 31.0506 | 39.7285 |
| 19 | 35.5691 | 35.6530 | -0.235 | 31.6668 | 40.5167 |
| 20 | 36.2625 | 36.3682 | -0.291 | 32.2832 | 41.3053 |
| 21 | 36.9563 | 37.0848 | -0.347 | 32.8999 | 42.0956 |
| 22 | 37.6506 | 37.8035 | -0.404 | 33.5174 | 42.8835 |
| 23 | 38.3459 | 38.5246 | -0.464 | 34.1344 | 43.6706 |
| 24 | 39.0378 | 39.2037 | -0.423 | 34.7500 | 44.4584 |
| 25 | 39.7310 | 39.9176 | -0.467 | 35.3663 | 45.2476 |
| 26 | 40.4251 | 40.6333 | -0.512 | 35.9832 | 46.0376 |
| 27 | 41.1214 | 41.3509 | -0.555 | 36.6012 | 46.8240 |
| 28 | 41.8126 | 42.0725 | -0.618 | 37.2164 | 47.6118 |
| 29 | 42.5059 | 42.7921 | -0.669 | 37.8327 | 48.4019 |
| 30 | 43.2008 | 43.5158 | -0.724 | 38.4507 | 49.1898 |
| 31 | 43.8942 | 44.2447 | -0.792 | 39.0667 | 49.9768 |
