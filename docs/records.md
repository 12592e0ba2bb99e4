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
