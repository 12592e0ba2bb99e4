# CHOLA datasheet (schematic, with gm_in and the servo extracted)

CHOLA is a nanowatt sixth-order gm-C band-pass for SKY130 (sky130A, 1.8 V devices), centred at 30 Hz, whose
impulse response approximates the first derivative of a Gaussian (gaus1). It is built from fifteen VLPT triode
transconductors ("An Ultra Low Power CMOS pA/V Transconductor and its Application to Wavelet Filters",
SBCCI 2007, sections 2 and 3) in an orthonormal ladder, tuned by a master-slave V_TUNE servo with a 5-bit trim.

Every figure on this page is from simulation with ngspice and the kit's models, and names its run: gm_in and the
servo as extracted from their layouts (layout/, Magic), every other block from its schematic netlist in cells/
(junction areas and estimated wire loads). Nothing has been measured on silicon.

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input about VCM (sensor: 20 kOhm and 100 pF a side in every bench) |
| VCM | out | common-mode reference, VDD - V_SG of a long pfet fed from I_REF (0.40 V at ss_cold to 0.84 V at ff_hot) |
| OUT | out | buffered filter output (TEST low), or V_TUNE's monitor in its test phase; 10 pF and 1 GOhm load in the benches |
| IREF | in | reference current, sourced into the pin by the bench: 2 nA for the 30 Hz scale; 1, 2, 4, 8 nA for 15 to 120 Hz |
| VREFP, VREFN | in | V_REF = V(VREFP) - V(VREFN) = 200 mV, applied as VCM + 100 mV and VCM - 100 mV |
| PD | in | power-down, high: I_REF diverted to VSS, V_C parked at VDD |
| TRIM0..TRIM4 | in | trim code, written once at 27 C and 1.8 V |
| CLK, RST_N, TEST | in | the test-mode sequencer (rtl/chola_seq.sv): TEST high alternates OUT between the filter and V_TUNE every 16 clocks |

## Transfer function

H(s) = (0.16s^4 - 8.32s^3 + 6.64s^2 - 139s) / (s^6 + 5.9s^5 + 30.5s^4 + 83.1s^3 + 163s^2 + 176s + 93.3), scaled
by ws = 149.98 rad/s: gain +2.52 dB at 30 Hz, peak at 34.3 Hz. gm_u = I_REF x 0.3 / V_REF = 3 nA/V at 2 nA; every
state node carries 20 pF.

![magnitude response at tt](img/response_tt.png)

|V(OUT)/V(INP-INN)| after trim at tt (code 11), with scaled H(s) dashed: ac bench in the CI run of 26fae5c (response.csv of that run, drawn by tools/plots.py). fc 30.02 Hz, shape
error 0.30 dB from 0.3 to 2 fc. Above 100 Hz the response falls faster than H(s) (several dB lower from 200 to 500 Hz); no row covers the stop band.

![impulse response at tt](img/impulse_tt.png)

The whole chip at tt, from its operating point, SEL held low by the bench (the sequencer's TEST-low output),
answering a 4 ms, 100 mV differential pulse at 20 ms, against scaled H(s)'s answer to the same pulse: chip bench in
the CI run of 26fae5c (impulse.csv of that run). Normalised correlation 0.984 (row main_typical, at least 0.95).

## Characteristics

From the CI run of 26fae5c on a clean clone (2026-12-23), trim found at 27 C and 1.8 V and held. Corners: tt
(27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V, res and cap high), ff_hot (ff, 70 C, 1.98 V, res and cap low); the fc row
also at 0 and 70 C on each process. Limits are the specification's (signoff/chola.limits.toml) or, marked own,
the project's review budgets.

| quantity | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| trim code found | 11 | 15 | 7 | |
| centre frequency at 0 C / 70 C (Hz) | 29.41 / 30.86 | 29.20 / 30.60 | 29.57 / 31.12 | 27.6 to 32.4 |
| centre frequency, 20 mismatch samples (Hz) | 29.64 to 30.42 (codes 7 to 13) | 28.82 to 30.05 (codes 11 to 17) | 30.35 to 31.63 (codes 3 to 9) | 27.6 to 32.4 |
| magnitude error against scaled H, 0.3 to 2 fc (dB) | 0.36 | | | 1 (tt) |
| the same over the 20 mismatch samples (dB) | 0.29 to 1.96, median 0.68 | 0.33 to 2.47, median 0.99 | 0.44 to 1.72, median 0.91 | not a row: the shape row is judged at tt alone |
| phase of OUT against scaled H at fc, mismatch samples (deg) | -11.1 to -3.8 | -13.6 to -5.8 | -6.1 to 1.7 | |
| scales at I_REF 1, 2, 4, 8 nA (Hz) | 15.04, 29.96, 60.38, 122.17 | | | each within 8% (tt) |
| V_TUNE over the four scales (mV) | 25.2 to 176.9 | | | 20 to 200 (tt) |
| THD, 100 mV peak differential at fc (dB) | -52.96 | -45.23 | -52.88 | -40 (stretch -46) |
| input-referred noise, 3 to 300 Hz (mV rms) | 0.62 | 0.54 | 0.69 | 2 |
| supply power at 2 nA (nW) | 137.8 | | | 250 (tt; stretch 120) |
| servo phase margin, worst of 1 to 8 nA (deg) | 57.1 | 68.2 | 51.0 | 45 |
| cells' loop phase margin in place, worst (deg) | 52.0 | 54.4 | 49.3 | 45 |
| start-up from 0 V, V_TUNE within 1% and OUT within 5 mV (ms) | 78.8 | 73.1 | 80.0 | 100 |
| the same after 100 ms of power-down (ms) | 53.1 | 56.8 | 48.6 | 100 |
| IREF pin in power-down (uV) | 66 | 75 | 64 | 200 000 (own, R6) |
| whole chip: correlation of the pulse response with scaled H | 0.984 | | | 0.95 (tt) |
| whole chip: gain error at 30 Hz (dB) | 0.002 | 0.039 | 0.084 | 1 |
| test mode: OUT's change over V_TUNE's change | 0.984 | 0.985 | 0.983 | 0.9 to 1.1 (own) |
| ladder cell's gm lag at 30 Hz (deg) | 0.61 | 0.53 | 0.67 | 1 (own) |
| cells' gm against the servo's replica (%) | 0.62 | 0.67 | 1.22 | 0.5 (own, not met) |
| least gm / Re(Y_out) | 386 | 18 | 349 | 1000 (own, not met) |
| state nodes' capacitance against their mean, corner, 0 and 70 C (%) | 5.6 | 4.3 | 6.5 | 0.5 (own, not met) |
| output node y's pole (Hz) | 271 | 274 | 283 | 600 (own, not met) |

The output node's pole (about 9 fc) and the nodes' spread are the main known limits of the shape: OUT lags scaled
H by 6.8 deg at fc at tt, and a mismatch sample can reach 2.5 dB of shape error at ss_cold. signoff/pending lists
every open row.

## Deviation from the specification's circuit

The specification names a five-transistor OTA in the servo; the servo's OTA has seven: its nfet mirror is
cascoded (cells/servo.spice). With the plain mirror, vc moving 0.7 to 1.3 V over the corners moved the OTA's
offset by 2.6 mV per volt of vc, about 7% of gm per volt (docs/failures.md 7); cascoded, under 1 mV/V.

## Trim

The servo's reference current is I_T = I_REF x 5 (32 + code) / 720: 0.74 to 1.46 times its value at code 11,
2.1% a code on average, monotonic (benches/blocks/servo_op.sp, hand run at tt). The code that brings fc nearest
30 Hz at 27 C and 1.8 V is found by the benches' binary search and then held at every other condition.

## Not yet done

The real-number model, the sequencer's own bench, reset test and flow, and two of the four planted faults (the
model's and the logic's): signoff/pending lists them with the rows not met.
