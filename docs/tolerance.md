# Solver tolerances (review finding R17)

The options every sign-off simulation uses are in signoff/chola.toml, [spice]: `gmin=1e-15 vntol=1e-5 itl2=15`
with ngspice's defaults otherwise (reltol 1e-3, abstol 1 pA). This page records how far the figures move when the
tolerances are tightened, and so why that set is kept. `make tolerance` runs every bench at tt twice, with these
options and with reltol, abstol and vntol ten times tighter (reltol 1e-4, abstol 1e-13, vntol 1e-6), and keeps
each printout in build/tolerance/; it was not run whole in this session. What was run, by hand, on the circuit of
this change (benches run as signoff runs them, with its header and start-up file, 2026-12-23):

| bench, corner | options compared | figures and how far they moved |
|---|---|---|
| ac, tt | CI's set against reltol 1e-4, abstol 1e-13, vntol 1e-6 | trim code 11 both; fc 30.0214 Hz, shape 0.306724 dB, phase error at 2 fc -14.349 deg, y's pole 271.506 Hz, V_TUNE 47.0112 mV, VCM 0.603468 V: the same to every printed digit but the sixth of the phase error (-14.3492 against -14.3493) |
| ac, ss_cold | itl2 = 15 against the default 50 (vntol default in both) | trim code 15 both; fc 29.2626 Hz both; shape 0.882702 against 0.882696 dB; phase error at fc -9.37198 against -9.37194 deg; V_TUNE 54.8313 mV both. Run time 58 s against 91 s |
| startup, tt | vntol 1e-5 against the default 1e-6 | settle_ms 77.7575 against 77.7622 (0.005 ms); V_TUNE's final value 47.0111 mV both; iref_pd_v 65.9106 uV both; after the 100 ms power-down 51.947 against 51.943 ms. The 330 ms transient took 323 s against 1631 s |
| startup, ff_hot | vntol 1e-5 against the default 1e-6 | settle_ms 129.717 against 126.373 (3.3 ms, OUT still creeping at the window's end: docs/failures.md 23); V_TUNE's final value 44.2832 against 44.2843 mV; iref_pd_v 63.7962 against 63.7963 uV. 2412 s against 4273 s |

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

Not yet run: the tightened set on nodes, scales, thd, noise, power, servo_loop, cell_loop and chip (make
tolerance).
