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
test-mode sequencer.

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
                  +- gm_c4     +- gm_c2  -->  y  <-- gm_load (4 gm_u)     y = 0.944 x2 + 0.245 x4
                                              |
 IREF --> biasgen --> vb, vcas, VCM           +--> outbuf (pfet follower) ---+
 VREFP, VREFN --> servo: replica gm_u at      |                              +--> testmux --> OUT
 V_REF = 200 mV, trimmed I_T, OTA --> V_C  --> every cell      vtune_mon --> vtbuf (nfet) --+   ^
 TRIM[4:0] --> servo                                                                          |
 CLK, RST_N, TEST, PD --> chola_seq (rtl/chola_seq.sv) --> SEL -------------------------------+
```

Pins: VDD VSS INP INN VCM OUT IREF VREFP VREFN PD TRIM0..TRIM4 CLK RST_N TEST. The bench sources I_REF
into IREF (2 nA at the 30 Hz scale; 1, 2, 4, 8 nA for the four dyadic scales) and V_REF as VCM +-100 mV
through 10 kOhm each on VREFP and VREFN.

## Results

Every figure below is from simulation of the schematic (the netlists of cells/, with junction areas and
estimated wire loads; nothing is drawn yet), printed by `make test` (`signoff run signoff/chola.toml`) in the CI
run of commit f3bb83f on a clean clone, 2026-12-23, with the trim found at 27 C and 1.8 V for each process corner
and sample and then held. "Where" is the corner of the worst figure. A row marked "not measured" is a part not built
yet or, for four rows, one whose ff_hot run did not finish (below); signoff/pending lists them with every row
not met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|magnitude - scaled H(s)\| from 0.3 to 2 times fc, after trim | at most 1 | 0.30458 | dB | tt | 0.30458 | 0.30458 | met on the schematic |
| Centre frequency after trim, every corner at 0 C and 70 C | at least 27.6, at most 32.4 | 31.084 | Hz | ff_hot temp=70 | 29.266 | 31.084 | met on the schematic |
| Centre frequency after trim, 20 mismatch samples at each corner | at least 27.6, at most 32.4 | 31.695 | Hz | ff_hot sample 12 | 28.904 | 31.695 | met on the schematic |
| Scale 1 (I_REF x1), trim held | at least 13.8, at most 16.2 | 15.094 | Hz | tt | 15.094 | 15.094 | met on the schematic |
| Scale 2 (I_REF x2), trim held | at least 27.6, at most 32.4 | 30.02 | Hz | tt | 30.02 | 30.02 | met on the schematic |
| Scale 4 (I_REF x4), trim held | at least 55.2, at most 64.8 | 60.457 | Hz | tt | 60.457 | 60.457 | met on the schematic |
| Scale 8 (I_REF x8), trim held | at least 110.4, at most 129.6 | 122.26 | Hz | tt | 122.26 | 122.26 | met on the schematic |
| Lowest V_TUNE over the four scales | at least 20 | 25.177 | mV | tt | 25.177 | 25.177 | met on the schematic |
| Highest V_TUNE over the four scales | at most 200 | 176.94 | mV | tt | 176.94 | 176.94 | met on the schematic |
| THD at OUT, 100 mV peak differential input at fc, after trim | at most -40 | -45.418 | dB | ss_cold | -53.323 | -45.418 | met on the schematic |
| THD, stretch goal | at most -46 | -45.418 | dB | ss_cold | -53.323 | -45.418 | missed on the schematic (stretch) |
| Input-referred rms noise, 3 to 300 Hz, from .noise, after trim | at most 2 | 0.69284 | mV | ff_hot | 0.53803 | 0.69284 | met on the schematic |
| Supply power at the 30 Hz scale, bench references excluded | at most 250 | 137.99 | nW | tt | 137.99 | 137.99 | met on the schematic |
| Supply power, stretch goal | at most 120 | 137.99 | nW | tt | 137.99 | 137.99 | missed on the schematic (stretch) |
| \|fc of the real-number model - fc of the transistors\|, same corner and code | at most 3 |  | % |  |  |  | not measured |
| Whole circuit with its logic: impulse response against the scaled gaus1 approximation (normalised correlation) | at least 0.95 | 0.98698 |  | tt | 0.98698 | 0.98698 | met on the schematic |
| Whole circuit with its logic: \|gain at 30 Hz - scaled H(s) at 30 Hz\|, after trim | at most 1 |  | dB |  |  |  | not measured |
| Phase margin of the V_TUNE servo loop, worst over I_REF of 1, 2, 4 and 8 nA | at least 45 | 66.074 | deg | ff_hot | 66.074 | 71.777 | met on the schematic |
| Phase margin of the drain-regulation loops of the cells and the bias generator, worst over I_REF of 1, 2, 4 and 8 nA | at least 45 | 49.101 | deg | ff_hot | 49.101 | 52.59 | met on the schematic |
| Supply ramp and power-down release to V_TUNE within 1% of final and OUT settled | at most 100 |  | ms |  |  |  | not measured |
| Failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown output bits after reset | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the sequencer after the stock sky130_fd_sc_hd flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Largest phase lag of a ladder cell's gm at 30 Hz (2 nA): gate-drain feedthrough cancelled (second review, case 1) | at most 1 | 0.60837 | deg | tt | 0.5886 | 0.60837 | met on the schematic |
| In test mode OUT follows V_TUNE: change of OUT over minus the change of V_TUNE (second review, case 2) | at least 0.9, at most 1.1 |  |  |  |  |  | not measured |
| Largest error of a cell's gm against its coefficient times the replica's, 2 nA (R10) | at most 0.5 | 0.51229 | % | ss_cold | 0.10584 | 0.51229 | missed on the schematic |
| Least gm / Re(Y_out) of any cell at its scale's centre frequency, 1 to 8 nA (R3) | at least 1000 | 17.327 |  | ss_cold | 17.327 | 613.41 | missed on the schematic |
| IREF pin voltage with PD high and I_REF flowing (R6) | at most 0.2 |  | V |  |  |  | not measured |

Four rows read "not measured" because their ff_hot run did not finish within its time-out (signoff/pending);
at tt and ss_cold the same run printed: gain error at 30 Hz 0.001 / 0.043 dB (main_corners), start-up 74.9 /
82.8 ms (startup), OUT over V_TUNE in test mode 0.984 / 0.985 (vtune_monitor), IREF pin in power-down 66 / 75 uV
(iref_powerdown).

The response after trim at tt and the whole chip's response to a 4 ms pulse (docs/datasheet.md):

![magnitude response at tt](docs/img/response_tt.png)
![impulse response at tt](docs/img/impulse_tt.png)

## Commands

    make          build everything from source, then run the whole chip with its sequencer at tt
    make test     the measurement code's own tests, then the sign-off: signoff run signoff/chola.toml

`make test` takes well over the 30 minutes that CI aims at: 81 minutes on 8 cores in the CI run of f6108a5,
111 in that of f3bb83f, most of it the two power-up transients at ff_hot, which do not finish within their
time-outs, now 60 minutes each (docs/failures.md, 21; the rows they measure are in signoff/pending for ff_hot).

`signoff` is a tool this project needs (installed on the machine; `signoff help` is its manual). It runs
the benches of benches/ at the corners of signoff/chola.limits.toml (the locked rows) and judges every
figure. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that what failed
is on the list of open items, signoff/pending, which CI prints; while that list holds a binding row or a
part not yet built, no release is cut.

Other make targets: `make cells` regenerates the gm cells and the ladder from tools/gen_cells.py (the
generated files say so and are committed with it); `make cosim` builds the sequencer for ngspice's d_cosim;
`make layout` draws gm_in and the servo from layout/*.tcl into build/layout (GDS is never committed).

## Records

Runs too long for CI, as make targets; their results are recorded with the run that made them:
- `make slow-ramp`: the start-up with a 10 ms supply ramp, once at tt (docs/review.md, R15).
- `make tolerance`: every bench at tt with the options CI uses and with reltol, abstol and vntol ten times
  tighter (docs/tolerance.md, R17).

## Where things are

| path | what |
|---|---|
| cells/ | one subcircuit a file: gm_* (generated), filter (generated), servo, biasgen, outbuf, vtbuf, testmux, chola_core |
| layout/ | Magic Tcl scripts of the drawn blocks, gm_in and servo, placing the kit's device generators; signoff/gm_in.toml and signoff/servo.toml (kind analog) sign them off, and chola.toml simulates their extracted netlists in place |
| rtl/chola_seq.sv | the test-mode sequencer |
| benches/ | the whole-chip benches (one ngspice run each: trim at 27 C, 1.8 V, then the corner); benches/blocks/ the blocks' own decks |
| tools/chola/ | bench harness, measurement code, ladder derivation, ngspice driver; tests/ their tests |
| signoff/ | chola.toml (configuration, kind models), chola.limits.toml (copy of the lock), gm_in.toml and servo.toml (the drawn blocks, kind analog), pending (open items) |
| docs/ | datasheet.md; review.md (the review findings R1 to R18 and what covers each); failures.md; tolerance.md (solver options); img/ (the datasheet's PNG curves, generated by tools/plots.py from the curve files that the ac and chip benches leave in their run folders) |
| doc/design_review.rst | the second review's cases and what became of them |
