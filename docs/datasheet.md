# CHOLA datasheet (schematic, with gm_in and the servo extracted)

CHOLA is a nanowatt sixth-order gm-C band-pass for SKY130 (sky130A, 1.8 V devices), centred at 30 Hz, whose
impulse response approximates the first derivative of a Gaussian (gaus1). It is built from fifteen VLPT triode
transconductors ("An Ultra Low Power CMOS pA/V Transconductor and its Application to Wavelet Filters",
SBCCI 2007, sections 2 and 3) in an orthonormal ladder, tuned by a master-slave V_TUNE servo with a 5-bit trim.

Every figure on this page is from simulation with ngspice and the kit's models, and names its run: gm_in and the
servo as extracted from their layouts (layout/, Magic), every other block from its schematic netlist in cells/
(junction areas and estimated wire loads). Nothing has been measured on silicon.

## Pins

| pin | dir | level | what |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| INP, INN | in | analog, about VCM | differential input (sensor: 20 kOhm and 100 pF a side, each 100 pF returned to the sensor's midpoint on the VCM pin, in every bench) |
| VCM | out | analog, VDD - \|V_T\| - V_ov | common-mode reference: a VLPT diode, slave of V_C, with V_ov = V_S + V_TUNE / 2 (cells/vcmgen.spice), a copy of the cells' own reference vcml, which is no pin (the sensor's return current moves this pin, not the cells' reference); its level at each corner: the ac bench's vcm_v; held on its MIM in power-down |
| OUT | out | analog, V(y) + V_SG (1.31 V at tt) | buffered filter output (TEST low), or V_TUNE's monitor in its test phase; parked at VSS in power-down; 10 pF and 1 GOhm load in the benches |
| IREF | in | current, pin below 0.2 V | reference current, sourced into the pin: 2 nA for the 30 Hz scale; 1, 2, 4, 8 nA for 15 to 120 Hz |
| VREFP, VREFN | in | analog | V_REF = V(VREFP) - V(VREFN) = 200 mV, applied as VCM + 100 mV and VCM - 100 mV |
| PD | in | CMOS, 0 / VDD | power-down, high: I_REF diverted to VSS, V_C parked at VDD and OUT at VSS; VCM, vcml and the states hold on their MIMs |
| TRIM0..TRIM4 | in | CMOS, 0 / VDD, static | trim code, found once at 27 C and 1.8 V and then held: the servo's trimmed current I_T, and the references' sinks, which follow it (cells/vcmgen.spice) |
| CLK | in | CMOS, 0 / VDD | 1 kHz in test mode only; none needed with TEST low |
| RST_N | in | CMOS, 0 / VDD | the sequencer's asynchronous reset, active low: SEL = y at once |
| TEST | in | CMOS, 0 / VDD | test mode: OUT alternates between the filter and V_TUNE's monitor every 16 clocks (rtl/chola_seq.sv) |

## Operating conditions

| quantity | range | notes |
|---|---|---|
| supply | 1.62 to 1.98 V | every figure below at its corner's supply |
| temperature | 0 to 70 C | |
| I_REF | 1 to 8 nA | 2 nA puts fc at 30 Hz; fc scales with I_REF (the four scales) |
| V_REF | 200 mV | gm_u = I_T / V_REF, I_T = I_REF x 5 (32 + code) / 720 |
| input | for THD at most -40 dB at every corner: up to 153 / 137 / 113 / 68 mV peak differential at the fc of the 15 / 30 / 60 / 120 Hz scale (the worst case, slow transistors with resistors and capacitors high at 70 C and 1.98 V; at 1.62 V 160 / 145 / 120 / 85; ss_cold 173 / 150 / 126 / 155, tt 170 / 169 / 161 / 138, ff_hot 164 / 164 / 157 / 134) | make thd-range on dec7575, the transistors (docs/records.md, "THD input range on transistors"); THD against amplitude on the model there too |
| source | 20 kOhm and 100 pF a side, each 100 pF returned to the sensor's midpoint on the VCM pin | the benches' sensor |
| load on OUT | 10 pF and 1 GOhm | |
| CLK | 1 kHz, only with TEST high | |

## Transfer function

H(s) = (0.16s^4 - 8.32s^3 + 6.64s^2 - 139s) / (s^6 + 5.9s^5 + 30.5s^4 + 83.1s^3 + 163s^2 + 176s + 93.3), scaled
by ws = 149.98 rad/s: gain +2.52 dB at 30 Hz, peak at 34.3 Hz. gm_u = I_REF x 0.3 / V_REF = 3 nA/V at 2 nA; every
state node carries 20 pF.

![magnitude response at tt](img/response_tt.png)

|V(OUT)/V(INP-INN)| after trim at tt (code 11), with scaled H(s) dashed: ac bench in the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC (response.csv of that run,
drawn by tools/plots.py). fc 29.64 Hz, shape error 0.44 dB from 0.3 to 2 fc. Above 100 Hz the response falls faster than H(s) (several dB lower from 200 to 500 Hz); no row covers the stop band.

![impulse response at tt](img/impulse_tt.png)

The whole chip at tt, from its operating point, SEL held low by the bench (the sequencer's TEST-low output),
answering a 4 ms, 100 mV differential pulse at 20 ms, against scaled H(s)'s answer to the same pulse: chip bench in
the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC (impulse.csv of that run). Normalised correlation 0.991 (row main_typical, at least 0.95).

## Characteristics

From the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC, trim found at 27 C and 1.8 V and
held; gm_in and the servo extracted. Corners: tt (27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V, res and cap high),
ff_hot (ff, 70 C, 1.98 V, res and cap low); the fc row also at 0 and 70 C on each process, and THD on slow transistors at 70 C at 1.62 and 1.98 V. Limits are the
specification's (signoff/chola.limits.toml) or, marked own, the project's review budgets. "From" says what made
each figure: the transistors (every block's schematic netlist, gm_in and the servo as extracted from their layouts),
the real-number model (its parameters measured on those transistors at the corner by the model bench), the
sequencer's RTL in Icarus, or its layout after the stock flow. The table between the markers is written by
tools/datasheet_table.py from that run's folders (build/signoff/chola/spec).

<!-- table: python3 tools/datasheet_table.py build/signoff/chola/spec -->
| quantity | tt | ss_cold | ff_hot | limit | from |
|---|---|---|---|---|---|
| trim code found | 11 | 15 | 8 |  | extracted gm_in, servo; schematic rest |
| centre frequency at 0 C / 70 C (Hz) | 28.99 / 30.71 | 28.95 / 30.55 | 29.70 / 31.62 | 27.6 to 32.4 | extracted gm_in, servo; schematic rest |
| centre frequency, 20 mismatch samples (Hz) | 29.74 to 30.38 (codes 7 to 16) | 28.58 to 29.79 (codes 11 to 19) | 30.51 to 32.45 (codes 3 to 13) | 27.6 to 32.4 | extracted gm_in, servo; schematic rest |
| magnitude error against scaled H, 0.3 to 2 fc (dB) | 0.44 |  |  | 1 (tt) | extracted gm_in, servo; schematic rest |
| the same over the 20 mismatch samples (dB) | 0.30 to 1.68, median 0.69 | 0.36 to 2.60, median 0.91 | 0.39 to 1.89, median 0.98 | not a row: the shape row is judged at tt alone | extracted gm_in, servo; schematic rest |
| phase of OUT against scaled H at fc, mismatch samples (deg) | -5.8 to 0.5 | -10.4 to -1.4 | -2.5 to 6.8 |  | extracted gm_in, servo; schematic rest |
| scales at I_REF 1, 2, 4, 8 nA (Hz) | 14.14, 29.64, 61.00, 124.43 | 13.81, 28.95, 59.54, 121.18 | 15.28, 31.62, 64.63, 131.37 | each within 8% (tt; own: every corner) | extracted gm_in, servo; schematic rest |
| largest departure from H scaled to each scale, 0.3 to 2 of its fc, 1, 2, 4, 8 nA (dB) | 2.17, 0.44, 0.41, 0.94 | 2.50, 0.92, 0.12, 0.31 | 0.56, 1.08, 1.88, 2.28 | 1 (own) | extracted gm_in, servo; schematic rest |
| V_TUNE over the four scales, least and most (mV) | 23.5, 187.7 | 27.5, 219.1 | 23.0, 181.0 | 20 to 200 (tt) | extracted gm_in, servo; schematic rest |
| THD, 100 mV peak differential at fc (dB) | -50.27 | -43.52 | -49.94 | -40 (stretch -46) | extracted gm_in, servo; schematic rest |
| THD, 100 mV at fc, slow transistors (resistors, capacitors high) at 70 C, 1.62 / 1.98 V (dB) |  | -44.11 / -43.52 |  | -40 (own; the locked row's worst corner) | extracted gm_in, servo; schematic rest |
| THD at each scale's fc, 100 mV peak, 1, 2, 4, 8 nA (dB) | -55.2, -50.3, -46.8, -43.7 | -47.9, -43.5, -41.8, -43.0 | -54.1, -49.9, -46.9, -43.4 | -40 (own at 1, 4, 8 nA) | extracted gm_in, servo; schematic rest |
| supply to OUT against the VCM pin over the signal, worst of 0.5 to 2 fc, 1, 2, 8 nA (dB) | -10.2, -25.4, -24.9 | -10.4, -24.9, -23.4 | -12.1, -30.5, -26.2 | -20 (own) | extracted gm_in, servo; schematic rest |
| the same, OUT against VSS, 2 nA (dB) | 2.7 | 2.7 | 2.6 |  | extracted gm_in, servo; schematic rest |
| common mode to OUT over the signal, worst of 0.5 to 2 fc, 1, 2, 8 nA (dB) | -29.6, -35.4, -46.9 | -31.7, -37.4, -47.7 | -27.7, -33.6, -45.3 | -40 (own) | extracted gm_in, servo; schematic rest |
| input-referred noise, 3 to 300 Hz (mV rms) | 0.84 | 0.70 | 0.92 | 2 | extracted gm_in, servo; schematic rest |
| supply power at 2 nA (nW) | 165.4 |  |  | 250 (tt; stretch 120) | extracted gm_in, servo; schematic rest |
| supply current by block at 2 nA (nA): ladder, vcml reference, VCM pin reference, servo, vc start-up, bias, output buffer, test buffer, mux | 77.58, 1.57, 1.57, 4.95, 0.46, 0.43, 5.35, 0.00, 0.00 |  |  |  | extracted gm_in, servo; schematic rest |
| servo phase margin, worst of 1 to 8 nA (deg) | 69.8 | 75.3 | 70.2 | 45 | extracted gm_in, servo; schematic rest |
| cells' loop phase margin in place, worst of 1 to 8 nA (deg) | 49.8 | 51.6 | 47.2 | 45 | extracted gm_in, servo; schematic rest |
| start-up from 0 V, V_TUNE within 1% and OUT within 5 mV (ms) | 82.0 | 99.0 | 73.1 | 100 | extracted gm_in, servo; schematic rest |
| the same after 100 ms of power-down (ms) | 46.4 | 49.8 | 56.7 | 100 | extracted gm_in, servo; schematic rest |
| the same two at the 1 nA scale: power-up; after power-down (ms) | 110.0; 105.5 | 110.0; 101.7 | 110.0; 110.0 | 100 (own) | extracted gm_in, servo; schematic rest |
| IREF pin in power-down (uV) | 66 | 75 | 64 | 200 000 (own, R6) | extracted gm_in, servo; schematic rest |
| whole chip: correlation of the pulse response with scaled H | 0.991 |  |  | 0.95 (tt) | extracted gm_in, servo; schematic rest |
| whole chip: gain error at 30 Hz (dB) | 0.033 | 0.067 | 0.081 | 1 | extracted gm_in, servo; schematic rest |
| test mode: OUT's change over V_TUNE's change | 0.984 | 0.985 | 0.983 | 0.9 to 1.1 (own) | extracted gm_in, servo; schematic rest |
| ladder cell's gm lag at 30 Hz (deg) | 0.61 | 0.53 | 0.66 | 1 (own) | extracted gm_in, servo; schematic rest |
| cells' gm against the servo's replica (%) | 0.35 | 0.29 | 0.87 | 0.5 (own) | extracted gm_in, servo; schematic rest |
| least gm / Re(Y_out), 1 to 8 nA | 242 | 261 | 249 | 1000 (own) | extracted gm_in, servo; schematic rest |
| state nodes' capacitance against their mean, corner, 0 and 70 C (%) | 11.82 | 8.57 | 14.51 | 0.5 (own) | extracted gm_in, servo; schematic rest |
| output node y's pole at 0 C / the corner / 70 C (Hz) | 551 / 612 / 703 | 646 / 646 / 797 | 502 / 658 / 658 | 600 (own) | extracted gm_in, servo; schematic rest |
| fc of the transistors in the model bench, after trim (Hz) | 29.64 | 28.95 | 31.62 |  | extracted gm_in, servo; schematic rest |
| fc of the real-number model, same corner and code (Hz) | 29.66 | 28.97 | 31.63 |  | model |
| \|fc of the model - fc of the transistors\| (%) | 0.08 | 0.08 | 0.04 | 3 | model |
| the model's magnitude error against scaled H, 0.3 to 2 fc (dB) | 0.38 | 0.85 | 1.13 |  | model |
| the model's gain error at 30 Hz against scaled H (dB) | 0.06 | 0.03 | 0.18 | 1 (own) | model |
| sequencer's bench around the model: failed checks of all; unknown bits after reset | 0 of 525; 0 |  |  | 0; 0 | RTL, Icarus |
| sequencer after the stock flow: routing violations; worst slack slow / fast, 5% derate (ns) | 0; 0.690 / 0.245 |  |  | 0; at least 0 | layout, OpenROAD |
<!-- end of table -->

The rows not met and the other open items are under "Known limits and open items" at the end.

## Curves

Drawn by tools/plots.py (--only response_tt, response_corners, impulse_tt, scales_tt, noise_tt, startup_tt,
rejection_tt) from the curve files that the benches left in the run folders of the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC, copied into one tree (the ac
runs at ss_cold and ff_hot are filed there as ss_cold_temp_0 and ff_hot_temp_70, those corners' own temperatures);
each figure quoted is that run's (the table above).

![magnitude response at the three corners](img/response_corners.png)

|V(OUT)/V(INP-INN)| after trim at each corner, at its own temperature and supply with the code found at 27 C and
1.8 V held, against scaled H(s) dashed; right, their ratio to |H| from 9 to 60 Hz (ac bench).

![the four scales](img/scales_tt.png)

|V(OUT)/V(INP-INN)| at I_REF 1, 2, 4 and 8 nA at tt, the code found at 2 nA held, each with scaled H(s) moved to
n x 15 Hz dashed (scales bench; each scale's fc and shape at every corner are in the table).

![noise density](img/noise_tt.png)

Noise density at OUT from .noise after trim at tt, and referred to INP-INN by |H(f)| at each frequency (noise
bench; the row divides the band's output noise by |H| at fc alone).

![start-up and power-down release](img/startup_tt.png)

Left, the power-up from 0 V at tt (VDD ramps in 1 ms with PD high, PD released at 2 ms); right, the settled chip
with PD high from 1 to 101 ms (startup bench, 2 nA; the times are the table's).

![fc against trim code](img/fc_vs_code_tt.png)

On cb11a78's circuit, before this page's references (R19 to R23), not run again: fc at each trim code at tt, 27 C and 1.8 V (left), and each step against the servo's law (right): monotonic, 22.24
Hz at code 0 to 44.24 Hz at code 31 (-33.6% to +32.0% about code 16), steps from 3.18% (code 0) to 1.68% (code 30).
Run: `make trim-curve` (trim_curve bench) at tt on cb11a78, 2026-12-24 (docs/records.md, trim_curve.csv).

The three curves below are the records on the real-number model (docs/records.md), drawn by `make record-plots`
(tools/plots.py) from one run: `make records` at commit 29bf4dc of branch records, 2026-12-24, 05:40 to 06:13 UTC,
the model's parameters measured by the model bench at each corner in that run (code 11, 15, 7). They describe the
model, which is not the chip: where it departs from the transistors is said under each.

![THD against amplitude on the model](img/thd_vs_amplitude.png)

THD at OUT against the sine's peak amplitude on INP - INN at the model's fc, 12 periods from rest at a 20 us step,
the last 4 measured, at tt, ss_cold and ff_hot; the squares, diamond and triangle are the transistors at 100 mV
(thd bench, same run: -52.7 / -45.3 / -52.6 dB). The model reads -38.8 / -37.0 / -38.6 dB at 100 mV, 8 to 14 dB
more than the transistors, and crosses the -40 dB limit at 87.5 / 71.1 / 85.9 mV. Open points (200 to 400 mV): a
node left the range the model's tables were measured over (y runs beyond the cells' law and the output buffer's
sweep), so those are not a prediction of the chip. Run: `make records` at 29bf4dc (thd_model/CORNER/thd.csv and
thd_tr.csv).

![output noise spectrum on the model at tt](img/noise_spectrum_tt.png)

The noise bench's input-referred density at tt as a seeded input record (seed 1, 17 s at 20 kHz, the model's 50 us
step; 0 outside 3 to 300 Hz) through the model at tt, and the model's output spectrum over the last 16 s (Hann
segments of 2 s, half overlapping, 15 averaged: 0.5 Hz resolution) against the transistors' .noise at OUT; right,
their ratio in tenth-decade bands, and the model's against its own |H| times the record's density. Output rms from
3 to 300 Hz 0.857 mV on the model against 0.841 mV on transistors; bands within -0.5 to +1.3 dB. Run: `make records`
at 29bf4dc, with the noise bench at tt in the same run (noise_model/tt/spectrum.csv and bands.csv).

![fc against trim code on the model](img/fc_vs_code_model.png)

fc at each of the 32 codes on the model at the three corners (each at its own temperature and supply), from its
pulse response at a 50 us step, and the transistors' trim curve at tt, 27 C and 1.8 V (`make trim-curve` in the same
run, which gave the curve of cb11a78 again); right, model over transistors at tt. The parameters are measured at the
trimmed code and the law I_T = I_REF x 5 (32 + code) / 720 carries the other codes through the servo's table: the
model follows that law within 0.4%, monotonic at every corner, and is +0.53% at code 0 to -0.79% at code 31 from the
transistors, whose curve is steeper than the law. Run: `make records` at 29bf4dc (trim_model/CORNER/trim_curve.csv).

## Deviation from the specification's circuit

The specification names a five-transistor OTA in the servo; the servo's OTA has seven: its nfet mirror is
cascoded (cells/servo.spice). With the plain mirror, vc moving 0.7 to 1.3 V over the corners moved the OTA's
offset by 2.6 mV per volt of vc, about 7% of gm per volt (docs/failures.md 7); cascoded, under 1 mV/V.

## Trim

The servo's reference current is I_T = I_REF x 5 (32 + code) / 720: 0.74 to 1.46 times its value at code 11,
2.1% a code on average, monotonic (benches/blocks/servo_op.sp, hand run at tt). On the whole chip's transistors at
tt, 27 C and 1.8 V, fc runs monotonically from 22.24 Hz at code 0 to 44.24 Hz at code 31, 0.742 to 1.475 times its
29.99 Hz at code 11, in steps of 3.18 to 1.68% (`make trim-curve`, docs/records.md; the last curve above). The code that brings fc nearest
30 Hz at 27 C and 1.8 V is found by the benches' search (measure.nearest_code, the code a binary search over the five bits finds) and then held at every other condition.

Production trim, once per part, at 27 C and 1.8 V with I_REF = 2 nA and V_REF = 200 mV, TEST and PD low (no
clock): the tester drives INP - INN (a swept sine, or two tones either side of 30 Hz), reads OUT, and takes fc as
the geometric mean of the two frequencies 3 dB below the peak. It starts at code 11 (the typical part's), and since
fc rises as (32 + code), moves straight to the code whose (32 + code) / (32 + code now) best matches 30 Hz / fc, and
checks the codes either side: two or three measurements, the code a binary search over the five bits would find
(measure.nearest_code, its tests). The code is then written to TRIM0..TRIM4 and held by the system; the part is
not trimmed again at any other supply or temperature: the servo carries those.

## Power-down and test mode

PD high diverts I_REF to VSS (the IREF pin stays below 0.1 mV with I_REF flowing; the table's row), parks V_C at
VDD and OUT at VSS, and the cells, references and buffers then carry only leakage; VCM, vcml and the six states hold
on their MIMs, so that a release finds them near their levels. At the release cells/vcboost.spice pulls V_C down
(its detector's deficit x128, off ~25 mV before the cells' M2 conduct) and raises rdy, which lets the references'
sinks pull (docs/failures.md 39). After PD falls the chip settles in 46.4 / 49.8 / 56.7 (tt / ss_cold / ff_hot) ms at 2 nA
(V_TUNE within 1%, OUT within 5 mV; startup bench, table above). With TEST low the sequencer selects the filter at
once, with no clock. With TEST high and CLK at 1 kHz it alternates: 16 clocks of the filter's output, then 16 of
V_TUNE's monitor (VDD - V_TUNE through a source follower: OUT moves 0.98 times as much as V_TUNE, with the opposite
sign), starting with the filter; PD high or RST_N low selects the filter at once and, with PD, holds the count.
Known behaviour of rtl/chola_seq.sv: the count is cleared by a clock edge with TEST low, so TEST lowered and raised
again between two edges resumes the phase where it was instead of starting a fresh one on the filter (no bench
checks it).

Capacitance from INP or INN to VSS loads the VCM pin, on which V_REF rides: with the sensor's 100 pF to VSS the
release from power-down takes longer than the 100 ms start-up row, and the servo's phase margin is lower than the table's.

## The real-number model

model/chola.sv is a SystemVerilog real-number model of the whole IP for a chip's digital simulation: the chip's
pins (INP, INN, VCM, OUT and V(VREFP), V(VREFN) as reals, IREF as a real current, TRIM, PD, TEST, CLK, RST_N as
logic), with rtl/chola_seq.sv inside as on the chip. Its equations are in its header: gm_u from I_REF, V_REF and the
code through the servo's measured table; each of the 15 cells as k x measured ratio x gm_u x its large-signal law
(measured on a copy of gm_a1p: linear below 0, limited near +0.21 V of input above, for every cell fed on one pin; gm_in, fed differentially, F(u/2) - F(-u/2)); the 7 x 7 capacitance matrix
and the nodes' own conductances of x1..x6 and y as measured in place; the output buffer's and the monitor's measured
transfer; PD and the mux. It is integrated by the trapezoidal rule at a fixed step (20 us by default). Every number
comes from a parameter file (+chola_params=FILE) that the model bench (benches/model.py) measures at a corner on the
same netlists as every other bench, after the same trim; the model stops on a missing or unknown key.
Against the transistors at the same corner and code (model bench, CI run of c94d3c7): fc 30.02 / 29.20 / 31.06 Hz
against 29.99 / 29.17 / 31.03 Hz at tt / ss_cold / ff_hot, 0.10 / 0.12 / 0.10% apart (row model_fc, at most 3%);
magnitude error against scaled H from 0.3 to 2 fc 0.10 / 0.62 / 0.75 dB (transistors 0.08 / 0.69 / 0.70); gain at
30 Hz within 0.04 / 0.06 / 0.02 dB of scaled H's. The planted fault taps_old_load (the taps sized for gm_load's
old value) moves the model's gain 5.95 to 6.02 dB off scaled H's at the three corners (faults of that CI run), and
the row model_gain catches it: the model reads the circuit.
Its large-signal law is one cell's for all fifteen: at 100 mV its THD is 8 to 14 dB above the transistors', and from
200 mV its output node runs beyond its tables (make records, docs/records.md), so its distortion figures are records,
not the chip's. Not modelled: noise, the servo's and the bias's settling (after PD or a change of I_REF the model is settled at
once), mismatch other than the sample the parameters were measured on, and VDD or temperature other than the
corner's.

## Supply and common-mode rejection

OUT is read against the VCM pin: the supply rows take (V(OUT) - V(VCM)) / V(VDD) over the signal's gain
V(OUT) / V(INP - INN) at the same frequency, worst from 0.5 to 2 fc (rejection bench, row psr, at most -20 dB: 1 mV
of ripple reads as at most 0.1 mV of input). Against VSS OUT follows VDD (psr_vss_db, about +2.5 dB at 2 nA): a
reader that takes OUT against VSS takes the supply with it. The common-mode row drives INP and INN alike about the
VCM pin through the sensor's 20 kOhm and 100 pF a side (row cmrr, at most -40 dB). The table above has each corner
and scale (the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC).

What makes them (docs/failures.md 40 to 44, 54 to 56): the state MIMs sit on VDD, the rail the cells' reference and
their input devices' sources follow (R21); in each signal cell CK_b, a MIM from side b's sink cascode to VDD, takes
off side b the ripple current that side a's lead carries, so the mirror cancels it. The VCM pin has its own
generator, a copy of the cells' reference vcml, so the sensor's common-mode current moves the pin and not vcml
(R22); it still moves V_REF, which rides on the pin, and with it the servo: that and gm_in's own imbalance (its
leads balanced, 54) are what is left of the common mode. A 20 pF MIM more on the pin met the cmrr row at tt (-40.7
dB) and cost the start-up row at ss_cold; it is not in the circuit (55). At the 1 nA scale psr is -10 to -12 dB (not
a row): the residue of the n cells and of y's writers, which has no MIM (44).

![supply and common-mode gain over the signal's, tt, 2 nA](img/rejection_tt.png)

Drawn by tools/plots.py (`--only rejection_tt`) from the rejection run at tt of the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC.

## Known limits and open items

As signoff/pending lists them, each with its figure and run (the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC unless it says otherwise):
- The wavelet's scales off typical: the 15 Hz scale's shape is 2.17 / 2.50 / 0.56 dB from H scaled to it (tt / ss_cold / ff_hot);
  at ff_hot the 30, 60 and 120 Hz scales run 31.62, 64.63, 131.37 Hz, their shapes 1.08, 1.88, 2.28 dB: fc rises faster than I_REF
  and drifts +6 to 7% from 0 to 70 C, both through the cells' loop capacitance g_x / gm2 (docs/failures.md 46 to 49,
  57). The 120 Hz scale at ss_cold, the review's collapse (R19), is in its window within 1 dB of its H. The 15 Hz
  scale at ss_cold runs 13.81 Hz, 0.07% above its window's floor (row scale_15_corners, met): V_S, raised there for the
  headroom, adds loop capacitance (docs/failures.md 58).
- THD at 100 mV at the 120 Hz scale on slow transistors at 70 C: -39.10 dB at 1.62 V and -36.77 dB at 1.98 V (make
  thd-range on dec7575; no row judges that scale there, the row thd_scale_120 being met at the three corners):
  V_TUNE is highest there. The input range for -40 dB at each scale, with that case the worst, is in "Operating conditions".
- Start-up: at 2 nA the power-up from 0 V settles in 99.0 ms at ss_cold against the row's 100 ms (x1, lifted to VDD
  by its MIM in the ramp, is released last; docs/failures.md 58). At the 1 nA scale the power-up does not settle
  within the 110 ms window at any corner (a cold ramp lifts vcml and the states to VDD through their MIMs); after a
  power-down 105.5 / 101.7 / 110.0 ms (docs/failures.md 39).
- Common-mode rejection -35.4 / -37.4 / -33.6 dB against -40; y's pole at 0 C 551 / 646 / 502 Hz (tt / ss_cold / ff_hot) against the 600 Hz
  budget (met at tt at 27 C by 2%: 612 Hz); gm / Re(Y_out) 242 / 261 / 249 (gm_in, its side-b lead raised for the common mode); the nodes' capacitance spread over
  corner and temperature 11.8 / 8.6 / 14.5% against 0.5%; the cells' gm against the replica 0.35 / 0.29 / 0.87% (own budget 0.5%).
- fc over the 20 mismatch samples: 29.74 to 30.38 / 28.58 to 29.79 / 30.51 to 32.45 Hz (tt / ss_cold / ff_hot) against 27.6 to 32.4 Hz; the locked row, 1 of 60 samples over.
- At one crossing of the ranges (ff, resistors and capacitors high, 1.8 V, 27 C) y's pole was 570.8 Hz against the
  600 Hz budget (make crossings at d7c75f7, docs/crossings.md), before this circuit's changes; not run again.
  THD at 100 mV at 30 Hz meets -40 dB at every crossing of 1.62 / 1.98 V and 0 / 70 C on typical, slow and fast
  transistors: -42.96 dB at worst, slow at 0 C and 1.98 V (make thd-crossings on dec7575, docs/crossings.md).
- The stretch rows: THD -43.52 dB at ss_cold against -46; power 165.4 nW against 120.
Other limits: a mismatch sample can reach about 2 dB of shape error, while the shape row is judged at tt alone (the
next issue's work); above 100 Hz the response falls faster than H(s); no figure on this page is measured on silicon;
the real-number model leaves out noise, the servo's settling and the power-down's held states, and overstates THD
(its section above); the trim curve and the model's records were run on earlier circuits (cb11a78, 29bf4dc).
