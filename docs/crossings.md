# The crossings of the operating ranges

The specification's three corners (signoff/chola.limits.toml) tie the passives to the transistors and the supply
to the temperature: tt at 1.8 V and 27 C, ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 70 C,
res and cap low). The crossings untie them. `make crossings` runs each block's shortest bench once at four
crossing corners, outside CI, and keeps each case's printout in build/crossings/ (mk/crossings.mk). This page
records its latest run.

## The run

- Command: `make crossings` in /work/main at commit d7c75f7, 2026-12-24, 00:16 to 00:24 UTC: the circuit after the
  R3 and R16 lead cuts (the positive cells' and gm_in's output leads, x6's writers', MP 16 um, OUT_LOAD re-measured)
  and the replica's cascode redrawn (docs/failures.md 25, 30, 34). The last two ac cases started after the bench
  harness's trim search began at the process's typical code (0b3a425), which finds the same code.
- 20 cases, two ngspice runs at a time (one core each), 8.0 minutes wall time on an 8-core machine. Every case ran:
  no crash, no simulation error, no time-out. gm_in and the servo are simulated as extracted from their layouts,
  as in CI; every other block is its schematic netlist. No mismatch sample was run (`--samples 0`), and no
  circuit was changed.
- Earlier runs, at ab4a8ee (before R16) and at f820c12 (before the lead cuts), are superseded; of the blocks below
  the bias generator and the output path read the same in all three.
- Each case is `signoff sim signoff/records/crossings_BLOCK.toml BENCH --corner CORNER --samples 0 -j 1`. signoff
  judges every row of the configuration at the corner named, in place of the row's own corners, and adds the
  temperatures of a row's `at`: the ac bench therefore ran three times a corner, at the corner's temperature and
  at 0 and 70 C (the fc row), each run trimming first at 27 C and 1.8 V. At ss_1v62_0c the 0 C run repeats the
  corner's own, at ff_1v62_70c the 70 C run.

## The corners and how they are declared

| corner | process | VDD | temp | res, cap | crossing |
|---|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 V | 0 C | typical | slow and cold, passives untied from the transistors |
| ff_1v62_70c | ff | 1.62 V | 70 C | typical | fast and hot at the low supply |
| ss_rc_low | ss | 1.8 V | 27 C | low | passives against the transistors |
| ff_rc_high | ff | 1.8 V | 27 C | high | passives against the transistors |

The issue names no supply or temperature for the two passives crossings; they are at the nominal 1.8 V and 27 C,
and the fc row's `at` adds 0 and 70 C to them. The first two leave the passives typical: with them high, ss at
1.62 V and 0 C would be ss_cold itself, which CI runs.

signoff expresses all four: signoff/records/crossings_corners.toml declares them, and
signoff/records/crossings_chola.toml, crossings_gm_in.toml and crossings_servo.toml each include it beside the
configuration they extend (signoff/chola.toml, gm_in.toml, servo.toml); `signoff validate` reads the three as
valid (the corners' file alone has no kind and is refused: it is only included). The locked signoff/chola.limits.toml is unchanged. CI runs signoff/*.toml, which does not reach
signoff/records/. crossings_chola.toml also declares the decks of the bias generator and the output path as
benches (biasgen_op, outpath), which no CI configuration runs.

## The benches

| block | bench | why this one | not run here |
|---|---|---|---|
| whole chip | ac (signoff/chola.toml) | the shortest bench that reads fc and the shape: trim, then one .ac; 73 to 104 s a run | nodes, scales, thd, noise, power, startup, servo_loop, cell_loop, cell_gm, chip: their rows are not judged at the crossings |
| gm_in (drawn) | gm (signoff/gm_in.toml) | its only bench, 3 to 5 s | |
| servo (drawn) | vtune (signoff/servo.toml) | its only bench, 12 to 15 s with the extraction | servo_op.sp and servo_start.sp (hand-run decks that set their own temperature) |
| biasgen | biasgen_op.sp | operating point at 1 to 8 nA and the IREF pin in power-down, 3 s | |
| outbuf, vtbuf, testmux | outpath_tb.sp | gain, headroom, test mode's V_TUNE step, 6 to 8 s | |

## Results

"Met" and "missed" are against the limit of the row named; where the row's figure comes from another bench, the
block's own figure of the same quantity is set against the row's limit and the table says so. Rows that the
specification sets at tt alone were judged by signoff at the crossing all the same (`--corner`); they gate nothing
here.

### Whole chip: ac (schematic, gm_in and servo extracted)

| figure | row, limit | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| trim code found at 27 C, 1.8 V | | 11 | 11 | 7 | 15 |
| fc at 0 C / 70 C (Hz) | fc, 27.6 to 32.4 | 29.312 / 30.469 met | 29.528 / 30.738 met | 29.517 / 30.664 met | 29.475 / 30.674 met |
| fc at the corner's temperature (Hz) | fc_mismatch's limits, 27.6 to 32.4 (a sampled row: not judged with no samples) | 29.312 (0 C) within | 30.738 (70 C) within | 29.967 (27 C) within | 29.948 (27 C) within |
| shape error, 0.3 to 2 fc (dB) | shape, at most 1 (set at tt) | 0.579 met | 0.465 met | 0.096 met | 0.127 met |
| y's pole (Hz) | y_pole (own), at least 600 | 620.9 met | 620.9 met | 656.6 met | 570.8 **missed** |
| gain error at 30 Hz (dB) | the quantity of main_corners (chip bench), at most 1 | 0.012 within | 0.007 within | 0.023 within | 0.057 within |
| phase of OUT against scaled H at fc (deg) | none | -5.66 | 0.03 | -2.35 | -4.06 |
| V_TUNE (mV), VCM (V) | none | 49.71, 0.396 | 48.14, 0.484 | 48.96, 0.586 | 45.20, 0.620 |
| run time (three runs) | | 206 s | 206 s | 203 s | 195 s |

At the added temperatures no row but fc is judged; there the shape error reaches 0.515 dB (ff_rc_high at 0 C)
and 0.492 dB (ff_1v62_70c at 0 C), and y's pole falls to 530.7 and 530.9 Hz (the same two runs).

The trim code follows the capacitors, not the transistors: ss with low capacitors takes ff_hot's code 7, ff with
high capacitors ss_cold's code 15 (README), both well inside the 5-bit range; the servo takes out the
transistors' corner. y's pole, met at the specification's three corners (610 to 628 Hz, CI run of d7c75f7), is
missed where fast transistors meet high capacitors (570.8 Hz at ff_rc_high, 27 C) and at 0 C on both fast
crossings: y is the cells' own loop-induced capacitance with no MIM, which grows as the loops slow (cold) and the
kit's capacitors grow with it. It is not mended: signoff/pending lists it (crossings).

### gm_in (extracted): gm

| figure | row, limit | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| gm against its stack's ideal (%) | gm_err (signoff/gm_in.toml), -0.5 to 0.5 | -0.023 met | -0.015 met | -0.008 met | -0.011 met |
| gm's lag at 30 Hz (deg) | cgd_lag's limit (own; figure from cell_gm), at most 1 | 0.672 within | 0.816 within | 0.660 within | 0.771 within |
| gm / Re(Y_out) at 30 Hz, 2 nA | gm_rout's limit (own; figure from cell_gm), at least 1000 | 1524 within | 1537 within | 1670 within | 1749 within |
| gm (nA/V), cout (pF) | none | 9.438, 1.69 | 10.050, 1.64 | 8.817, 1.48 | 11.540, 1.85 |
| run time | | 4 s | 5 s | 4 s | 4 s |

### Servo (extracted): vtune

| figure | row, limit | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| V_TUNE in lock, 2 nA, code 11 (mV) | vtune_2na (signoff/servo.toml), 20 to 200 | 49.71 met | 48.14 met | 53.99 met | 41.29 met |
| V_C (V), servo supply (nA) | none | 0.725, 4.93 | 0.895, 5.08 | 0.959, 5.06 | 0.996, 4.88 |
| run time | | 15 s | 18 s | 23 s | 17 s |

### Bias generator (schematic): biasgen_op

| figure | row, limit | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| IREF pin in power-down, 8 nA (mV) | iref_powerdown's limit (own; figure from startup), at most 200 | 0.301 within | 0.314 within | 0.298 within | 0.235 within |
| VCM at 2 nA / 8 nA (mV) | none | 396 / 91 | 484 / 173 | 586 / 260 | 620 / 329 |
| supply current at 2 nA (nA) | none | 1.42 | 1.45 | 1.45 | 1.46 |
| run time | | 4 s | 2 s | 4 s | 4 s |

### Output path (schematic): outpath

| figure | row, limit | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| OUT's step over a 10 mV V_TUNE step | vtune_monitor's limit (own; figure from chip), 0.9 to 1.1 | 0.985 within | 0.982 within | 0.984 within | 0.984 within |
| buffer gain at 30 Hz (.ac) | R3's budget (own, docs/failures.md 14), at least 0.985 | 0.9886 within | 0.9883 within | 0.9885 within | 0.9885 within |
| least headroom over a 0.15 V swing at y (V) | none | 0.291 | 0.369 | 0.338 | 0.321 |
| kick of the mux's edges on y (mV) | none | 30 | 188 | 67 | 80 |
| run time | | 8 s | 7 s | 8 s | 8 s |

The deck's own power-down current (i_pd_na, 5.3 to 5.4 nA) is not the circuit's: the deck's vb stand-in keeps
running with PD high, where the bias generator would take vb to VSS.

## Misses and what else was seen

Every case ran. One row misses at one crossing: **y_pole** at ff_rc_high, 570.8 Hz against 600 Hz (610 to 628 Hz
at the specification's corners, CI run of d7c75f7); at 0 C, where no row judges it, the two ff crossings read
531 Hz. It is listed in signoff/pending (crossings). gm_in's gm / Re(Y_out), below 1000 at every crossing in the
earlier runs, now reads 1524 to 1749 (its output lead cut, MP 16 um: docs/failures.md 34).

No bench that ran stopped working at a crossing. Seen without a row to judge it:

- At the 8 nA scale the bias generator's VCM falls to 91 mV at ss_1v62_0c and 173 mV at ff_1v62_70c (1.62 V). The
  specification sets the scales at tt alone; ss_cold reads the same 91 mV, and signoff/pending already gives the
  8 nA scale's headroom at ss_cold as the cause of gm_rout's 20 there (docs/failures.md 34).
- The mux's edges kick y by 188 mV at ff_1v62_70c (the deck's worst case: y has no capacitance but the
  follower's gate); 183 mV at ff_hot.
- The shape error at 0 C on ff (0.49 and 0.52 dB) stays under the 1 dB that the specification sets at tt.

No circuit was changed for this record: the misses are listed in signoff/pending (crossings), not mended.

## THD at every crossing of supply and temperature

The specification's THD row takes its worst corner over every crossing of 1.62 to 1.98 V and 0 to 70 C on typical,
slow and fast transistors; CI judges it at tt, ss_cold and ff_hot, and the own row thd_slow_hot adds slow
transistors at 70 C at both supply ends (docs/failures.md 58). `make thd-crossings` (mk/crossings.mk) runs the thd
bench at all twelve crossings: `signoff sim signoff/chola.toml thd --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at
temp=0,70 --samples 0 -j 3`, each process corner with its passives (tt typical, ss high, ff low), the trim found at
27 C and 1.8 V and held, 100 mV peak differential at the fc of that crossing. gm_in and the servo extracted, the rest
schematic, no mismatch sample.

- Run: commit dec7575, 2026-12-25 from 04:50:13 UTC, 282 s on an 8-core machine beside the thd-range record; all 12
  runs printed their figures (build/records/thd_crossings.txt).

| THD at OUT, dB (fc, Hz) | 1.62 V, 0 C | 1.98 V, 0 C | 1.62 V, 70 C | 1.98 V, 70 C |
|---|---|---|---|---|
| tt (code 11) | -52.13 (28.82) | -50.97 (29.15) | -47.52 (30.57) | -46.66 (30.85) |
| ss, res and cap high (code 15) | -43.52 (28.95) | **-42.96** (29.27) | -44.11 (30.55) | -43.52 (30.82) |
| ff, res and cap low (code 8) | -51.24 (29.37) | -53.30 (29.70) | -51.04 (31.33) | -49.94 (31.62) |

Every crossing is at most -40 dB; the worst is slow transistors at 0 C and 1.98 V, -42.96 dB. The higher supply reads
0.6 to 1.2 dB worse at each corner but ff at 0 C. THD at y follows THD at OUT within 0.8 dB at every crossing (the ladder
makes it).

## Against the specification's corners (hand run, for comparison)

The four block benches at tt, ss_cold and ff_hot through the same configurations, before the R16 changes, the
replica's predistortion and the lead cuts: gm_in's and the servo's rows here are of the earlier circuit (gm_in's
gm / Re(Y_out) and lag, the servo's V_TUNE have moved since; the bias generator and the output path have not):
`signoff sim signoff/records/crossings_BLOCK.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2`, commit
ab4a8ee, 2026-12-23 (the ac bench was not run again; its figures are the README's, CI run of 26fae5c).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_in: gm_err (%) / lag (deg) / gm_rout | -0.011 / 0.839 / 725 | -0.030 / 0.874 / 557 | 0.004 / 0.857 / 757 |
| servo: V_TUNE (mV) | 47.00 | 50.06 | 48.65 |
| biasgen: IREF pin in PD (mV); VCM at 2 / 8 nA (mV) | 0.264; 603 / 297 | 0.301; 396 / 91 | 0.255; 839 / 523 |
| outpath: V_TUNE step gain; kick on y (mV) | 0.984; 72 | 0.985; 30 | 0.983; 183 |
