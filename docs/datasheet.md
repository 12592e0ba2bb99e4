# CHOLA datasheet (first cut: schematic)

CHOLA is a nanowatt sixth-order gm-C band-pass for SKY130 (sky130A, 1.8 V devices), centred at 30 Hz, whose
impulse response approximates the first derivative of a Gaussian (gaus1). It is built from fifteen VLPT triode
transconductors ("An Ultra Low Power CMOS pA/V Transconductor and its Application to Wavelet Filters",
SBCCI 2007, sections 2 and 3) in an orthonormal ladder, tuned by a master-slave V_TUNE servo with a 5-bit trim.

Every figure on this page is from simulation of the schematic netlists in cells/ (junction areas and estimated
wire loads, no layout) with ngspice and the kit's models, and names its run. Nothing has been drawn or measured
on silicon.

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

|V(OUT)/V(INP-INN)| after trim at tt (code 11), with scaled H(s) dashed: `signoff sim signoff/chola.toml ac
--corner tt` on the circuit of f3bb83f (response.csv of that run, drawn by tools/plots.py). fc 30.02 Hz, shape
error 0.30 dB from 0.3 to 2 fc. Above 100 Hz the response falls faster than H(s) (several dB lower from 200 to 500 Hz); no row covers the stop band.

![impulse response at tt](img/impulse_tt.png)

The whole chip with its logic at tt, powered up from 0 V, answering a 4 ms, 100 mV differential pulse at
120 ms, against scaled H(s)'s answer to the same pulse: chip bench in the CI run of f3bb83f (impulse.csv of that
run). Normalised correlation 0.987 (row main_typical, at least 0.95).

## Characteristics

From the CI run of f3bb83f on a clean clone (2026-12-23), schematic, trim found at 27 C and 1.8 V and held.
Corners: tt (27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V), ff_hot (ff, 70 C, 1.98 V); the fc row also at 0 and 70 C on
each process. Limits are the specification's (signoff/chola.limits.toml).

| quantity | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| trim code found | 11 | 15 | 7 | |
| centre frequency, after trim (Hz) | 30.02 (29.49 at 0 C, 30.84 at 70 C) | 29.27 at 0 C, 30.63 at 70 C | 29.66 at 0 C, 31.08 at 70 C | 27.6 to 32.4 |
| centre frequency, 20 mismatch samples each (Hz) | 29.71 to 30.36 (codes 6 to 15) | 28.90 to 29.75 (codes 10 to 20) | 30.47 to 31.70 (codes 2 to 11) | 27.6 to 32.4 |
| magnitude error against scaled H, 0.3 to 2 fc (dB) | 0.30 | | | 1 (tt) |
| scales at I_REF 1, 2, 4, 8 nA (Hz) | 15.09, 30.02, 60.46, 122.26 | | | each within 8% (tt) |
| V_TUNE over the four scales (mV) | 25.2 to 176.9 | | | 20 to 200 (tt) |
| THD, 100 mV peak differential at fc (dB) | -53.3 | -45.4 | -52.9 | -40 (stretch -46) |
| input-referred noise, 3 to 300 Hz (mV rms) | 0.62 | 0.54 | 0.69 | 2 |
| supply power at 2 nA (nW) | 138 (filter 64.9 nA, servo 5.0, output buffer 5.4, bias 1.5) | | | 250 (tt; stretch 120) |
| servo phase margin, worst of 1 to 8 nA (deg) | 67.4 | 71.8 | 66.1 | 45 |
| cells' loop phase margin, worst of 1 to 8 nA (deg) | 51.7 | 52.6 | 49.1 | 45 |
| start-up from 0 V to V_TUNE within 1% and OUT within 5 mV (ms) | 74.9 | 82.8 | not measured (time-out) | 100 |
| whole chip: correlation of the pulse response with scaled H | 0.987 | 0.976 | not measured (time-out) | 0.95 (tt) |
| whole chip: gain error at 30 Hz (dB) | 0.001 | 0.043 | not measured (time-out) | 1 |
| test mode: OUT's change over V_TUNE's change | 0.984 | 0.985 | not measured (time-out) | 0.9 to 1.1 (own row) |


## Deviation from the specification's circuit

The specification names a five-transistor OTA in the servo; the servo's OTA has seven: its nfet mirror is
cascoded (cells/servo.spice). With the plain mirror, vc moving 0.7 to 1.3 V over the corners moved the OTA's
offset by 2.6 mV per volt of vc, about 7% of gm per volt (docs/failures.md 7); cascoded, under 1 mV/V.

## Trim

The servo's reference current is I_T = I_REF x 5 (32 + code) / 720: 0.74 to 1.46 times its value at code 11,
2.1% a code on average, monotonic (benches/blocks/servo_op.sp, hand run at tt). The code that brings fc nearest
30 Hz at 27 C and 1.8 V is found by the benches' binary search and then held at every other condition.

## Not yet done

The real-number model, the sequencer's own bench, reset test and flow, the drawn transconductor and servo, and
three of the four planted faults: signoff/pending lists them with the rows not met.
