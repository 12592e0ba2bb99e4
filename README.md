# CHOLA: a nanowatt gaus1 wavelet band-pass on SKY130

CHOLA is analog IP for an industrial vibration tag on slow rotating machinery: a sixth-order gm-C
band-pass centred at 30 Hz whose impulse response approximates the first derivative of a Gaussian
(gaus1), at 1.62 to 1.98 V and 0 to 70 C. It realises the L2 approximation

    H(s) = (0.16s^4 - 8.32s^3 + 6.64s^2 - 139s) / (s^6 + 5.9s^5 + 30.5s^4 + 83.1s^3 + 163s^2 + 176s + 93.3)

frequency-scaled by ws = 149.98 rad/s, as an orthonormal ladder of fifteen VLPT triode transconductors
(after "An Ultra Low Power CMOS pA/V Transconductor and its Application to Wavelet Filters", Agostinho,
Haddad, De Lima, Serdijn and Saotome, SBCCI 2007, sections 2 and 3). A master-slave servo sets every cell's
V_TUNE so that gm_u = I_REF x 0.3 / V_REF, and a 5-bit trim, written once at test, centres it. Everything
is hand-written SPICE for ngspice on the kit's devices (sky130A under $PDK_ROOT), with a SystemVerilog
test-mode sequencer, and a SystemVerilog real-number model of the whole IP (model/chola.sv) whose numbers are
measured on those transistors at each corner by the model bench.

## Block diagram

```
 INP,INN (sensor, 20 k + 100 p a side, about VCM)
    |
    v
  gm_in (-B, inputs swapped)         the orthonormal ladder: six state nodes of 20 pF
    |                                 (MIM + the input gates that read them)
    v
   x6 <-> x5 <-> x4 <-> x3 <-> x2 <-> x1        +-a_i cells between neighbours, -D on x6
                  |            |
                  +- gm_c4     +- gm_c2  -->  y  <-- gm_load (8 gm_u)     y = 0.944 x2 + 0.245 x4
                                              |
 IREF --> biasgen --> vb, vcas                 +--> outbuf (pfet follower) ---+
 VREFP, VREFN --> servo: replica gm_u at      |                              +--> testmux --> OUT
 V_REF = 200 mV, trimmed I_T, OTA --> V_C  --> every cell      vtune_mon --> vtbuf (nfet) --+   ^
 TRIM[4:0] --> servo, vcmgen  vcboost: pulls V_C down at a release, flags rdy                 |
 vcmgen (VLPT diode, a slave of V_C, its sink following TRIM) x 2: vcml, the cells'          |
   reference; VCM, the pin                                                                     |
 CLK, RST_N, TEST, PD --> chola_seq (rtl/chola_seq.sv) --> SEL -------------------------------+
```

The real-number model (model/chola.sv) has the same pins and the same sequencer, and the same blocks as equations:
gm_u from the servo's measured table, the 15 cells as k x ratio x gm_u x a measured large-signal law, the nodes'
measured 7 x 7 capacitance matrix, the buffers' measured transfers (docs/datasheet.md, "The real-number model").

Pins: VDD VSS INP INN VCM OUT IREF VREFP VREFN PD TRIM0..TRIM4 CLK RST_N TEST. The bench sources I_REF
into IREF (2 nA at the 30 Hz scale; 1, 2, 4, 8 nA for the four dyadic scales) and V_REF as VCM +-100 mV
through 10 kOhm each on VREFP and VREFN.

## Results

Every figure below is from simulation, printed by `make test` (`signoff run` on signoff/chola.toml) in the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC,
which took 27.9 minutes on an 8-core machine, its benches' runs adding up to about 165 core-minutes (the run
folders' start and end times; see Commands), with the trim found at 27 C and 1.8 V for each process corner and
sample and then held. gm_in and the servo are simulated as extracted from their layouts (layout/, signed off by
signoff/gm_in.toml and signoff/servo.toml in the same run); every other block is schematic (the netlists of cells/,
with junction areas and estimated wire loads), which is what "on the schematic" below means. The two model rows judge
the real-number model (model/chola.sv) with its parameters measured on those transistors at the corner
(benches/model.py); the logic rows the sequencer's RTL in Icarus, around the model; the flow rows the sequencer after
the stock OpenROAD flow (flow/). "Where" is the corner of the worst figure. Besides the specification's rows there are
the project's own: every scale's fc and shape at every corner, THD at each scale, start-up at 1 nA, supply and
common-mode rejection (R19 to R25), THD on slow transistors at 70 C at both supply ends (R26; docs/review.md). That run ended SIGNOFF OPEN: everything that failed is on the
list of open items, signoff/pending, and the planted faults (tests/faults/) were caught. The table is signoff's own
(build/signoff/chola/spec/table.md of that run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|magnitude - scaled H(s)\| from 0.3 to 2 times fc, after trim | at most 1 | 0.44119 | dB | tt | 0.44119 | 0.44119 | met on the schematic |
| Centre frequency after trim, every corner at 0 C and 70 C | at least 27.6, at most 32.4 | 31.62 | Hz | ff_hot temp=70 | 28.948 | 31.62 | met on the schematic |
| Centre frequency after trim, 20 mismatch samples at each corner | at least 27.6, at most 32.4 | 32.448 | Hz | ff_hot sample 16 | 28.579 | 32.448 | missed on the schematic |
| Scale 1 (I_REF x1), trim held | at least 13.8, at most 16.2 | 14.139 | Hz | tt | 14.139 | 14.139 | met on the schematic |
| Scale 2 (I_REF x2), trim held | at least 27.6, at most 32.4 | 29.641 | Hz | tt | 29.641 | 29.641 | met on the schematic |
| Scale 4 (I_REF x4), trim held | at least 55.2, at most 64.8 | 60.997 | Hz | tt | 60.997 | 60.997 | met on the schematic |
| Scale 8 (I_REF x8), trim held | at least 110.4, at most 129.6 | 124.43 | Hz | tt | 124.43 | 124.43 | met on the schematic |
| Lowest V_TUNE over the four scales | at least 20 | 23.46 | mV | tt | 23.46 | 23.46 | met on the schematic |
| Highest V_TUNE over the four scales | at most 200 | 187.73 | mV | tt | 187.73 | 187.73 | met on the schematic |
| THD at OUT, 100 mV peak differential input at fc, after trim | at most -40 | -43.516 | dB | ss_cold | -50.266 | -43.516 | met on the schematic |
| THD, stretch goal | at most -46 | -43.516 | dB | ss_cold | -50.266 | -43.516 | missed on the schematic (stretch) |
| Input-referred rms noise, 3 to 300 Hz, from .noise, after trim | at most 2 | 0.91521 | mV | ff_hot | 0.70475 | 0.91521 | met on the schematic |
| Supply power at the 30 Hz scale, bench references excluded | at most 250 | 165.44 | nW | tt | 165.44 | 165.44 | met on the schematic |
| Supply power, stretch goal | at most 120 | 165.44 | nW | tt | 165.44 | 165.44 | missed on the schematic (stretch) |
| \|fc of the real-number model - fc of the transistors\|, same corner and code | at most 3 | 0.078188 | % | tt | 0.041128 | 0.078188 | met on the schematic |
| Whole circuit with its logic: impulse response against the scaled gaus1 approximation (normalised correlation) | at least 0.95 | 0.99086 |  | tt | 0.99086 | 0.99086 | met on the schematic |
| Whole circuit with its logic: \|gain at 30 Hz - scaled H(s) at 30 Hz\|, after trim | at most 1 | 0.080559 | dB | ff_hot | 0.033126 | 0.080559 | met on the schematic |
| Phase margin of the V_TUNE servo loop, worst over I_REF of 1, 2, 4 and 8 nA | at least 45 | 69.825 | deg | tt | 69.825 | 75.344 | met on the schematic |
| Phase margin of the drain-regulation loops of the cells and the bias generator, worst over I_REF of 1, 2, 4 and 8 nA | at least 45 | 47.227 | deg | ff_hot | 47.227 | 51.612 | met on the schematic |
| Supply ramp and power-down release to V_TUNE within 1% of final and OUT settled | at most 100 | 98.97 | ms | ss_cold | 73.081 | 98.97 | met on the schematic |
| Failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown output bits after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer after the stock sky130_fd_sc_hd flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.6897 | ns | tt | 0.6897 | 0.6897 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.245 | ns | tt | 0.245 | 0.245 | met |
| Largest phase lag of a ladder cell's gm at 30 Hz (2 nA): gate-drain feedthrough cancelled (second review, case 1) | at most 1 | 0.66467 | deg | ff_hot | 0.53383 | 0.66467 | met on the schematic |
| In test mode OUT follows V_TUNE: change of OUT over minus the change of V_TUNE (second review, case 2) | at least 0.9, at most 1.1 | 0.98322 |  | ff_hot | 0.98322 | 0.98491 | met on the schematic |
| Largest error of a cell's gm against its coefficient times the replica's, 2 nA (R10) | at most 0.5 | 0.86979 | % | ff_hot | 0.28725 | 0.86979 | missed on the schematic |
| Least gm / Re(Y_out) of any cell at its scale's centre frequency, 1 to 8 nA (R3) | at least 1000 | 242.33 |  | tt | 242.33 | 260.93 | missed on the schematic |
| Largest error of a state node's total capacitance at 30 Hz against the nodes' mean, at the corner, 0 C and 70 C: the coefficients' 0.5% (R1, R10, R16) | at most 0.5 | 14.512 | % | ff_hot | 8.5746 | 14.512 | missed on the schematic |
| The output node y's pole, from y's lag behind 0.944 x2 + 0.245 x4 at fc: at least 20 fc (R16), at the corner's temperature and at 0 C and 70 C, as the fc row runs (R25) | at least 600 | 501.93 | Hz | ff_hot temp=0 | 501.93 | 796.89 | missed on the schematic |
| IREF pin voltage with PD high and I_REF flowing (R6) | at most 0.2 | 7.5225e-05 | V | ss_cold | 6.3796e-05 | 7.5225e-05 | met on the schematic |
| The real-number model's gain at 30 Hz against scaled H, after trim, its parameters from block simulations at the corner: the model carries the chip's gain (main_corners on the model) | at most 1 | 0.17617 | dB | ff_hot | 0.027363 | 0.17617 | met on the schematic |
| Scale 1 (I_REF 1 nA), trim found at 2 nA and held, at every corner: fc within the locked row scale_15's window | at least 13.8, at most 16.2 | 13.809 | Hz | ss_cold | 13.809 | 15.278 | met on the schematic |
| Scale 2 (I_REF 2 nA), trim found at 2 nA and held, at every corner: fc within the locked row scale_30's window | at least 27.6, at most 32.4 | 31.62 | Hz | ff_hot | 28.948 | 31.62 | met on the schematic |
| Scale 4 (I_REF 4 nA), trim found at 2 nA and held, at every corner: fc within the locked row scale_60's window | at least 55.2, at most 64.8 | 64.631 | Hz | ff_hot | 59.545 | 64.631 | met on the schematic |
| Scale 8 (I_REF 8 nA), trim found at 2 nA and held, at every corner: fc within the locked row scale_120's window | at least 110.4, at most 129.6 | 131.37 | Hz | ff_hot | 121.18 | 131.37 | missed on the schematic |
| Scale 1 (I_REF 1 nA), trim held: largest \|magnitude - H scaled to 15 Hz, H(s/(0.5 ws))\| from 0.3 to 2 times that scale's fc, at every corner | at most 1 | 2.5043 | dB | ss_cold | 0.56453 | 2.5043 | missed on the schematic |
| Scale 2 (I_REF 2 nA), trim held: largest \|magnitude - H scaled to 30 Hz, H(s/ws)\| from 0.3 to 2 times that scale's fc, at every corner | at most 1 | 1.0754 | dB | ff_hot | 0.44119 | 1.0754 | missed on the schematic |
| Scale 4 (I_REF 4 nA), trim held: largest \|magnitude - H scaled to 60 Hz, H(s/(2 ws))\| from 0.3 to 2 times that scale's fc, at every corner | at most 1 | 1.8758 | dB | ff_hot | 0.11942 | 1.8758 | missed on the schematic |
| Scale 8 (I_REF 8 nA), trim held: largest \|magnitude - H scaled to 120 Hz, H(s/(4 ws))\| from 0.3 to 2 times that scale's fc, at every corner | at most 1 | 2.2802 | dB | ff_hot | 0.31083 | 2.2802 | missed on the schematic |
| THD at OUT, 100 mV peak differential input at fc, slow transistors with resistors and capacitors high at 70 C, 1.62 V and 1.98 V, trim found at 27 C and 1.8 V and held | at most -40 | -43.521 | dB | ss_cold temp=70 vdd=1.98 | -44.107 | -43.521 | met on the schematic |
| THD at OUT, 100 mV peak differential input at the fc of scale 1 (I_REF 1 nA), trim found at 2 nA and held | at most -40 | -47.873 | dB | ss_cold | -55.19 | -47.873 | met on the schematic |
| THD at OUT, 100 mV peak differential input at the fc of scale 4 (I_REF 4 nA), trim found at 2 nA and held | at most -40 | -41.836 | dB | ss_cold | -46.871 | -41.836 | met on the schematic |
| THD at OUT, 100 mV peak differential input at the fc of scale 8 (I_REF 8 nA), trim found at 2 nA and held | at most -40 | -43.011 | dB | ss_cold | -43.688 | -43.011 | met on the schematic |
| Supply ramp and power-down release to V_TUNE within 1% of final and OUT settled, I_REF 1 nA (the 15 Hz scale) | at most 100 | 110 | ms | tt | 110 | 110 | missed on the schematic |
| Supply's gain to OUT, read against the VCM pin, over the signal gain, 0.5 to 2 fc: 1 mV of ripple reads as at most 0.1 mV of input | at most -20 | -24.893 | dB | ss_cold | -30.524 | -24.893 | met on the schematic |
| Common mode's gain to OUT (INP and INN driven alike about the VCM pin through the sensor) over the signal gain, 0.5 to 2 fc: 1 mV of common mode reads as at most 10 uV of input | at most -40 | -33.587 | dB | ff_hot | -37.411 | -33.587 | missed on the schematic |

The response after trim at tt and the whole chip's response to a 4 ms pulse (docs/datasheet.md):

![magnitude response at tt](docs/img/response_tt.png)
![impulse response at tt](docs/img/impulse_tt.png)

The drawn blocks, gm_in (294 x 44 um) and the servo with its replica (326 x 333 um), from `make layout`:

![gm_in layout](docs/img/layout_gm_in.png)
![servo layout](docs/img/layout_servo.png)

## Commands

    make          build everything from source, then run the whole chip with its sequencer at tt
    make test     the measurement code's own tests, then the sign-off: signoff run on each configuration in signoff/

`make test` took 27.9 minutes in the CI run of d92f03a on a clean clone, 2026-12-25, 05:04 to 05:32 UTC (8 cores, .ci/run from its installs to its last line); the sign-off's benches ran 117 runs adding up to about
165 core-minutes (each run folder's command file against its log's last write), the ac bench's 67 runs (three
corners, 0 and 70 C, 60 mismatch samples) 58 of them. Wall time depends on the machine and on what else runs
on it: the same clean clone of fcdde58 took 10.6 minutes on the review's machine and 30.6 minutes in the project's
run; quote a wall time with its cores and the benches' summed time. The CI run of 4d02c71 took 27.9 minutes here.

`signoff` is a tool this project needs (installed on the machine; `signoff help` is its manual). It runs
the benches of benches/ at the corners of signoff/chola.limits.toml (the locked rows) and judges every
figure. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that what failed
is on the list of open items, signoff/pending, which CI prints; while that list holds a binding row or a
part not yet built, no release is cut.

Other make targets: `make cells` regenerates the gm cells and the ladder from tools/gen_cells.py (the
generated files say so and are committed with it); `make cosim` builds the sequencer for ngspice's d_cosim;
`make layout` draws gm_in and the servo from layout/*.tcl into build/layout (GDS is never committed), and `make
layout-png` the two pictures above (tools/layout_png.py, KLayout); `make flow` runs the sequencer through the stock
OpenROAD flow (flow/run.sh, into build/flow); `make logic` runs the sequencer's self-checking bench around the
real-number model and its reset test in Icarus (benches/logic.sh, the bench logic, into build/logic). The datasheet's
curves: `make curve-runs` makes the hand runs they are drawn from (ac at the three corners, chip, scales, noise and
startup at tt, one bench at a time, into build/curves), and `make plots` draws them into docs/img/ (tools/plots.py,
matplotlib; CI runs neither).

## Records

Runs too long for CI, as make targets; their results are recorded with the run that made them:
- `make slow-ramp`: the start-up with a 10 ms supply ramp, once at tt (docs/review.md, R15).
- `make tolerance`: every bench at tt with the options CI uses and with reltol, abstol and vntol ten times
  tighter (docs/tolerance.md, R17).
- `make crossings`: each block's shortest bench once at ss 1.62 V 0 C, ff 1.62 V 70 C and passives against
  the transistors (docs/crossings.md).
- `make trim-curve`: fc at each of the 32 trim codes at 27 C and 1.8 V on transistors, once at tt (docs/records.md).
- `make thd-crossings`: THD at 100 mV at fc at every crossing of 1.62 / 1.98 V and 0 / 70 C on tt, ss (resistors
  and capacitors high) and ff (low), 12 runs of the thd bench (mk/crossings.mk, docs/crossings.md).
- `make thd-range`: the input range for THD at most -40 dB at each scale (I_REF 1, 2, 4, 8 nA) on transistors, at
  tt, ss_cold, ff_hot and on slow transistors at 70 C at 1.62 and 1.98 V, two at once (benches/thd_range.py,
  docs/records.md).
- `make records`: the records on the real-number model (mk/records.mk, tools/model_records.py, docs/records.md):
  the model bench at tt, ss_cold and ff_hot for fresh parameters (`make model-params`), the thd bench at the three
  corners, the noise bench at tt and `make trim-curve` on transistors, then THD against amplitude (10 to 400 mV) at
  each corner, the noise bench's density as a seeded 17 s input record through the model at tt, and fc at the 32
  codes at each corner, on the model; `make record-thd`, `record-noise` and `record-trim` one at a time, and
  `make record-plots` their three curves (docs/img/).

## Where things are

| path | what |
|---|---|
| cells/ | one subcircuit a file: gm_* (generated), filter (generated), servo, biasgen, outbuf, vtbuf, testmux, chola_core |
| layout/ | Magic Tcl scripts of the drawn blocks, gm_in and servo, placing the kit's device generators; signoff/gm_in.toml and signoff/servo.toml (kind analog) sign them off, and chola.toml simulates their extracted netlists in place |
| rtl/chola_seq.sv | the test-mode sequencer |
| model/ | the real-number model of the chip (chola.sv, its equations in its header) and its benches: chola_fc_tb.sv (a pulse: the model bench, benches/model.py), chola_drive_tb.sv (a sine or a recorded input: make records) |
| flow/ | the sequencer's stock OpenROAD flow on sky130_fd_sc_hd: config.mk, the SDC, run.sh (the bench flow) |
| benches/ | the whole-chip benches (one ngspice run each: trim at 27 C, 1.8 V, then the corner); benches/blocks/ the blocks' own decks; benches/logic/ the sequencer's bench around the model and its reset test (Icarus, benches/logic.sh) |
| tools/chola/ | bench harness, measurement code, ladder derivation, ngspice driver, curve files (curves.py), the model's files and runs (model.py), noise records and spectra (spectrum.py); tools/ also the cell generator, the flow's report reader, the datasheet's table, the plots and the model's records (model_records.py); tests/ their tests |
| signoff/ | chola.toml (configuration, kind models), chola.limits.toml (copy of the lock), gm_in.toml and servo.toml (the drawn blocks, kind analog), pending (open items), records/ (the configurations of make crossings and make trim-curve, not run by CI) |
| docs/ | datasheet.md; review.md (the review findings R1 to R26 and what covers each); failures.md; tolerance.md (solver options); crossings.md (make crossings, make thd-crossings); records.md (make trim-curve, make thd-range, make records); img/ (the datasheet's PNG curves, generated by tools/plots.py from the curve files that the ac, chip, scales, noise, startup and trim_curve benches leave in their run folders, and the layouts by tools/layout_png.py) |
| doc/design_review.rst | the second review's cases and what became of them |
