* gm_in_gm: gm_in's transconductance at 30 Hz and 2 nA of bias, V_TUNE held at 47 mV, on its own
* Hand run (tt, schematic): cd benches/blocks && ngspice -b gm_in_gm.sp
* Under signoff (signoff/gm_in.toml, bench gm) the cell is the extracted layout, at each corner.
* The output is the filter's state node: 20 pF to ground (its DC level held at VCM through 1e12 H, an open
* circuit at 30 Hz). Two AC runs at 30 Hz: the inputs driven (state node voltage t per volt of input), then
* the inputs quiet and 1 A into the state node (its impedance z). The cell's own output admittance is
* y_out = 1/z - jwC, and its transconductance gm = t/z, as the filter sees it.
* Figures:
*   gm_nav        |gm| (design 10.31 nA/V at the servo's V_TUNE, tt: cells/gm_in.spice)
*   gm_ideal_nav  the same corner's ideal VLPT gm at the same V_TUNE: one input stack (8 x 0.42/17.83) with
*                 its drain held by an ideal source at VDD - V_TUNE, gate at VCM (what the cell is to equal)
*   gm_err_pct    gm_nav against gm_ideal_nav: what the regulation loops, the mirror, the dummies and the
*                 drawn wiring lose
*   lag_deg       gm's phase error at 30 Hz
*   gm_rout       gm / Re(y_out) (R3); cout_pf, Im(y_out) / w, the capacitance the cell adds to the node
*   vtune_mv      VDD - V(x) as set (mean of the two sides)
* 47 mV is the servo's V_TUNE at 2 nA, tt, code 11 (benches/blocks/servo_op.sp prints 47.0 mV).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gm_in.spice
.param vdd=1.8
.param iref=2n
Vsup vdd 0 {vdd}
* vb: I_REF into ten nfet 2/20 diodes, as biasgen draws it, so each M7 (2/20) sinks I_REF/10
Iref 0 vb {iref}
XD0 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD7 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD8 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD9 vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcas: biasgen's self-cascode puts the sink nodes k ~0.15 to 0.2 V above VSS; here the same V_GS of a 2/4
* diode (M8's size) at u = I_REF/10, on a 0.17 V source
Iu vdd vcas {iref/10}
XMB vcas vcas km 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vkm km 0 0.17
* VCM: VDD - V_SG of a 0.42 um pfet diode at biasgen's current density (I_REF/2 through 60 x 20 um there;
* 60 times that through one 20 um device here)
XPC vcm vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Icm vcm 0 {iref*30}
* vc: a bench source, moved by the control block until V_TUNE = VDD - V(x) = 47 mV; vdc is V_C, as in the chip
Vvc vc 0 1.0
Vdc vdc vc 0
Vpd pd 0 0
* the sensor: 20 k and 100 p a side about VCM, 1 V differential
Vip sp vcm dc 0 ac 0.5
Vin sn vcm dc 0 ac 0.5 180
Rsp sp inp 20k
Csp inp 0 100p
Rsn sn inn 20k
Csn inn 0 100p
xdut inp inn out vc vb vdc vcas pd vdd 0 gm_in
* the state node
Cs out 0 20p
Lh out vcm 1e12
Io 0 out dc 0 ac 0
* the ideal reference: one input stack, gate on VCM with 1 V of AC, drain held at VDD - V_TUNE
XR0 r1 gr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 r2 gr r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 r3 gr r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 r4 gr r3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 r5 gr r4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5 r6 gr r5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR6 r7 gr r6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR7 xr gr r7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vgr gr vcm dc 0 ac 1
Vxr vdd xr 0.047
.control
set num_threads=1
* V_TUNE target: the servo's at 2 nA, tt, where gm_u = 3 nA/V (gm_in = 3.4351 gm_u = 10.31 nA/V)
set vtg = 0.047
op
let vcn = v(vdd) - $vtg - 0.6
set vcn = "$&vcn"
* x = V_C + V_SG(M2): each step moves vc by the error left in V_TUNE
repeat 10
  alter vvc dc = $vcn
  destroy all
  op
  let vt = v(vdd) - (v(xdut.xa) + v(xdut.xb))/2
  let vcn = $vcn + vt - $vtg
  set vcn = "$&vcn"
end
alter vvc dc = $vcn
destroy all
op
let vt = v(vdd) - (v(xdut.xa) + v(xdut.xb))/2
let vtm = 1000*vt
echo "vtune_mv = $&vtm"
echo "vc_v = $vcn"
alter vxr dc = $&vt
* run 1: inputs driven; t = V(state) per volt of differential input, and the ideal stack's current
ac lin 1 30 30
let t = v(out)/(v(inp) - v(inn))
let tr = real(t)
let ti = imag(t)
let gi = 1e9*mag(i(vxr))
set tr = "$&tr"
set ti = "$&ti"
set gi = "$&gi"
* run 2: inputs quiet, 1 A into the state node; z = its impedance
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vgr[acmag] = 0
alter @io[acmag] = 1
ac lin 1 30 30
let z = v(out)
let t = $tr + j(1)*$ti
let gm = t/z
let yo = 1/z - 2*pi*30*20e-12*j(1)
let g = 1e9*mag(gm)
let err = 100*(g/$gi - 1)
let ph = abs(180/pi*cph(gm))
let lag = ph
if ph gt 90
  let lag = 180 - ph
end
let rr = mag(gm)/real(yo)
let co = 1e12*imag(yo)/(2*pi*30)
echo "gm_nav = $&g"
echo "gm_ideal_nav = $gi"
echo "gm_err_pct = $&err"
echo "lag_deg = $&lag"
echo "gm_rout = $&rr"
echo "cout_pf = $&co"
.endc
.end
