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

|V(OUT)/V(INP-INN)| after trim at tt (code 11), with scaled H(s) dashed: ac bench in the CI run of 1afce70 (response.csv of that run, drawn by tools/plots.py). fc 30.02 Hz, shape
error 0.30 dB from 0.3 to 2 fc. Above 100 Hz the response falls faster than H(s) (several dB lower from 200 to 500 Hz); no row covers the stop band.

![impulse response at tt](img/impulse_tt.png)

The whole chip at tt, from its operating point, SEL held low by the bench (the sequencer's TEST-low output),
answering a 4 ms, 100 mV differential pulse at 20 ms, against scaled H(s)'s answer to the same pulse: chip bench in
the CI run of 1afce70 (impulse.csv of that run). Normalised correlation 0.996 (row main_typical, at least 0.95).

## Characteristics

From the CI run of 1afce70 on a clean clone (2026-12-23), trim found at 27 C and 1.8 V and held; gm_in and the servo
extracted. In that run cell_loop at ss_cold ran 4 s past its 10 minutes; its four figures at ss_cold (cells' phase
margin, gm lag, gm against the replica, gm / Re(Y_out)) are from that bench alone at ss_cold with the in-place set
cut (signoff sim cell_loop --corner ss_cold on the working tree after 1afce70, 432 s), which read the same as that
run's log had printed. Corners: tt
(27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V, res and cap high), ff_hot (ff, 70 C, 1.98 V, res and cap low); the fc row
also at 0 and 70 C on each process. Limits are the specification's (signoff/chola.limits.toml) or, marked own,
the project's review budgets.

| quantity | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| trim code found | 11 | 16 | 7 |  |
| centre frequency at 0 C / 70 C (Hz) | 29.29 / 30.68 | 29.62 / 30.95 | 29.52 / 31.00 | 27.6 to 32.4 |
| centre frequency, 20 mismatch samples (Hz) | 29.70 to 30.35 (codes 7 to 17) | 28.96 to 29.77 (codes 11 to 21) | 30.27 to 31.51 (codes 3 to 12) | 27.6 to 32.4 |
| magnitude error against scaled H, 0.3 to 2 fc (dB) | 0.21 |  |  | 1 (tt) |
| the same over the 20 mismatch samples (dB) | 0.22 to 1.51, median 0.83 | 0.28 to 1.93, median 0.87 | 0.39 to 2.05, median 0.83 | not a row: the shape row is judged at tt alone |
| phase of OUT against scaled H at fc, mismatch samples (deg) | -6.6 to -0.5 | -8.1 to -2.0 | -4.8 to 4.4 |  |
| scales at I_REF 1, 2, 4, 8 nA (Hz) | 15.00, 29.81, 59.98, 121.18 |  |  | each within 8% (tt) |
| V_TUNE over the four scales (mV) | 25.0 to 175.7 |  |  | 20 to 200 (tt) |
| THD, 100 mV peak differential at fc (dB) | -51.91 | -44.80 | -52.53 | -40 (stretch -46) |
| input-referred noise, 3 to 300 Hz (mV rms) | 0.63 | 0.54 | 0.70 | 2 |
| supply power at 2 nA (nW) | 161.6 |  |  | 250 (tt; stretch 120) |
| servo phase margin, worst of 1 to 8 nA (deg) | 56.7 | 68.5 | 50.7 | 45 |
| cells' loop phase margin in place, worst (deg) | 54.9 | 57.4 | 51.9 | 45 |
| start-up from 0 V, V_TUNE within 1% and OUT within 5 mV (ms) | 80.2 | 75.3 | 81.0 | 100 |
| the same after 100 ms of power-down (ms) | 53.4 | 56.4 | 48.6 | 100 |
| IREF pin in power-down (uV) | 66 | 75 | 64 | 200 000 (own, R6) |
| whole chip: correlation of the pulse response with scaled H | 0.996 |  |  | 0.95 (tt) |
| whole chip: gain error at 30 Hz (dB) | 0.084 | 0.070 | 0.017 | 1 |
| test mode: OUT's change over V_TUNE's change | 0.984 | 0.985 | 0.983 | 0.9 to 1.1 (own) |
| ladder cell's gm lag at 30 Hz (deg) | 0.62 | 0.52 | 0.68 | 1 (own) |
| cells' gm against the servo's replica (%) | 0.51 | 0.52 | 0.52 | 0.5 (own) |
| least gm / Re(Y_out) | 380 | 20 | 341 | 1000 (own) |
| state nodes' capacitance against their mean, corner, 0 and 70 C (%) | 1.49 | 2.23 | 2.68 | 0.5 (own) |
| output node y's pole (Hz) | 609 | 635 | 631 | 600 (own) |

The output node's pole is now past 20 fc (609 to 635 Hz: y's leads cut, LOAD 8; docs/failures.md 29); the nodes'
spread over temperature (1.5 to 2.7%, docs/failures.md 30), the cells' gm against the replica (0.51 to 0.52%) and
gm / Re(Y_out) are the known limits still open; a mismatch sample can reach 2.05 dB of shape error at ff_hot.
signoff/pending lists every open row.

## Deviation from the specification's circuit

The specification names a five-transistor OTA in the servo; the servo's OTA has seven: its nfet mirror is
cascoded (cells/servo.spice). With the plain mirror, vc moving 0.7 to 1.3 V over the corners moved the OTA's
offset by 2.6 mV per volt of vc, about 7% of gm per volt (docs/failures.md 7); cascoded, under 1 mV/V.

## Trim

The servo's reference current is I_T = I_REF x 5 (32 + code) / 720: 0.74 to 1.46 times its value at code 11,
2.1% a code on average, monotonic (benches/blocks/servo_op.sp, hand run at tt). The code that brings fc nearest
30 Hz at 27 C and 1.8 V is found by the benches' search (measure.nearest_code, the code a binary search over the five bits finds) and then held at every other condition.

## Not yet done

The real-number model, the sequencer's own bench, reset test and flow, and two of the four planted faults (the
model's and the logic's): signoff/pending lists them with the rows not met.
