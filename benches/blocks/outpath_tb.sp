* outpath_tb: CHOLA output path (outbuf, vtbuf, testmux) into the OUT pin's load of 10 pF || 1 GOhm
*
* Models, temperature and {vdd} come from the corner's header (signoff, or one prepended by hand).
* The bench's own references (I_REF, the VCM stand-in, vtune_mon) run from a separate supply vddb,
* so the figures i_* count only the three blocks' VDD current.
* Figures (units in the names): y path gain at 30 Hz (.ac, and from a 30 Hz, 0.15 V transient), its
* slope at y = VCM -/+ 0.15 V, OUT's DC level and headroom, block currents with TEST low, power-down,
* and in test mode the step seen at OUT for a 10 mV step of V_TUNE, OUT's settling after sel edges
* and the kick of those edges on y (y has no capacitance here but the follower's gate: a worst case).
* Every .meas is preset to a sentinel (1e3 or -1e3) so a failed one prints a value that fails.
* models, supply and temperature for a hand run at tt (signoff gives its corner's): ngspice -b outpath_tb.sp in this folder
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* no .temp: ngspice runs at 27 C by default, and under signoff at the corner's temperature

.include ../../cells/outbuf.spice
.include ../../cells/vtbuf.spice
.include ../../cells/testmux.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies: the pin through 1 Ohm; one ammeter per block ----
Vsup vdd_pin 0 {vdd}
Rsup vdd_pin vdd 1
Vi_ob vdd vdd_ob 0
Vi_vt vdd vdd_vt 0
Vi_mx vdd vdd_mx 0
Vbench vddb 0 {vdd}

* ---- references (stand-ins for the biasgen and the servo) ----
* I_REF = 2 nA (1 TOhm across the source) into ten nfet 2/20 diodes: vb sinks I_REF/10 per unit
Iref vddb vb 2n
Rref vddb vb 1T
XB0 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB7 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB8 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB9 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCM stand-in: a 0.42/20 pfet diode at 60 nA sits at V_T + ~0.3 V below VDD (0.62 V tt, 0.40 V
* ss_cold, 0.86 V ff_hot), where the filter holds its states and y
XV vcm vcm vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ivcm vcm 0 60n
* y: VCM plus the signal, through the load cell's output resistance 1/(4 gm_u) = 83 MOhm
Vsig ysrc vcm dc 0 ac 1 sin(0 0.15 30)
Ry ysrc y 83.3Meg
* vtune_mon = VDD - V_TUNE: 45 mV, stepping to 55 mV at 10 ms; 1 MOhm for the servo node's impedance
Vtune vddb vtsrc pwl(0 45m 10m 45m 10.001m 55m)
Rvt vtsrc vtm 1Meg

* ---- controls: PD, TEST (= en of vtbuf), sel (the sequencer's output), 10 ns edges ----
Vpd pd 0 0
Ven en 0 0
Vsel sel 0 0

* ---- the blocks ----
Xob y ya vb pd vdd_ob 0 outbuf
Xvt vtm yb vb en vdd_vt 0 vtbuf
Xmx ya yb sel out vdd_mx 0 testmux
* OUT pin load
Cout out 0 10p
Rout out 0 1G

.save v(y) v(ysrc) v(out) v(ya) v(yb) v(vtm) v(sel) i(vi_ob) i(vi_vt) i(vi_mx)

.control
set num_threads=1
let vsup = @vsup[dc]
echo "outpath_tb: vdd = $&vsup"

* ---- 1. TEST low: operating point, .ac gain at 30 Hz ----
op
let y_dc_v = v(y)
let out_dc_v = v(out)
let ob_headroom_v = vsup - v(out)
let i_outbuf_op_na = 1e9*i(vi_ob)
print y_dc_v out_dc_v ob_headroom_v i_outbuf_op_na
ac lin 1 30 30
let ob_gain_ac = mag(v(out))/mag(v(y))
let y_loading = mag(v(y))
print ob_gain_ac y_loading

* ---- 2. slope of the y path at VCM -/+ 0.15 V (DC sweep, 10 mV steps) ----
dc vsig -0.16 0.16 0.01
let dvo = deriv(v(out))
let dvy = deriv(v(y))
let gsl = dvo/dvy
let ob_gain_lo = gsl[1]
let ob_gain_hi = gsl[31]
print ob_gain_lo ob_gain_hi

* ---- 3. TEST low transient: 30 Hz, 0.15 V peak at y; gain from the fundamental; mean currents ----
tran 20u 100m 0 20u
let ob_gain_tran = 1e3
let ampo = 1e3
let ampy = 1
meas tran ampo pp v(out) from=60m to=93.33m
meas tran ampy pp v(y) from=60m to=93.33m
let ob_gain_tran = ampo/ampy
let i_ob = 1e9*i(vi_ob)
let i_vt = 1e9*i(vi_vt)
let i_mx = 1e9*i(vi_mx)
let i_outbuf_na = -1e3
let i_vtbuf_off_na = -1e3
let i_testmux_na = -1e3
meas tran i_outbuf_na avg i_ob from=60m to=100m
meas tran i_vtbuf_off_na avg i_vt from=60m to=100m
meas tran i_testmux_na avg i_mx from=60m to=100m
let i_test_low_na = i_outbuf_na + i_vtbuf_off_na + i_testmux_na
let outmax = 1e3
meas tran outmax max v(out) from=40m to=100m
let ob_headroom_min_v = vsup - outmax
print ob_gain_tran i_outbuf_na i_vtbuf_off_na i_testmux_na i_test_low_na ob_headroom_min_v

* ---- 4. test mode: en high; sel 0 -> 1 at 2 ms, V_TUNE step at 10 ms, sel 1 -> 0 at 18 ms ----
alter vsig sin = [ 0 0 30 ]
alter @ven[dc] = $&vsup
alter @vsel[pwl] = [ 0 0 2m 0 2.00001m $&vsup 18m $&vsup 18.00001m 0 ]
tran 5u 30m 0 5u
let o1 = 1e3
let o2 = -1e3
let o3 = 1e3
meas tran o1 avg v(out) from=8m to=10m
meas tran o2 avg v(out) from=16m to=18m
meas tran o3 avg v(out) from=28m to=30m
let vt_step_mv = 1e3*(o1 - o2)
let vt_gain = vt_step_mv/10
let vt_out_v = o1
let i_vt = 1e9*i(vi_vt)
let i_vtbuf_na = 1e3
meas tran i_vtbuf_na avg i_vt from=8m to=10m
let e1 = abs(v(out) - o1)
let e2 = abs(v(out) - o3)
let ts1 = 1e3
let ts0 = 1e3
meas tran ts1 when e1=1m fall=last from=2m to=10m
meas tran ts0 when e2=1m fall=last from=18m to=30m
let t_settle_sel1_ms = 1e3*(ts1 - 2m)
let t_settle_sel0_ms = 1e3*(ts0 - 18m)
* kick of the mux's edges back onto y (the filter's output node), against y before the first edge
let y0 = 1e3
let ymax = 1e3
let ymin = -1e3
meas tran y0 avg v(y) from=1.5m to=1.9m
meas tran ymax max v(y) from=1.9m to=30m
meas tran ymin min v(y) from=1.9m to=30m
let y_kick_mv = 1e3*(ymax - y0)
if y0 - ymin > ymax - y0
  let y_kick_mv = 1e3*(y0 - ymin)
end
print vt_out_v vt_step_mv vt_gain i_vtbuf_na t_settle_sel1_ms t_settle_sel0_ms y_kick_mv

* ---- 5. power-down: PD high, TEST low ----
alter @ven[dc] = 0
alter @vsel[pwl] = [ 0 0 1 0 ]
alter @vpd[dc] = $&vsup
tran 20u 20m 0 20u
let out_pd_mv = 1e3
let i_pd_na = 1e3
meas tran out_pd_mv avg v(out) from=15m to=20m
let i_all = 1e9*(i(vi_ob) + i(vi_vt) + i(vi_mx))
meas tran i_pd_na avg i_all from=15m to=20m
let out_pd_mv = 1e3*out_pd_mv
print out_pd_mv i_pd_na

.endc
.end
