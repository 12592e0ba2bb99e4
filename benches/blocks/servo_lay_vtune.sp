* servo_lay_vtune: the drawn servo (layout/servo.tcl, extracted by signoff) locked at 2 nA, trim code 11
* Hand run (tt, schematic): cd benches/blocks && ngspice -b servo_lay_vtune.sp
* Under signoff (signoff/servo.toml, bench vtune) xs is the extracted layout, at each corner.
* Bench sources as benches/blocks/servo_op.sp: I_REF into the bias generator (biasgen, schematic), VCM from
* cells/vcmgen.spice (schematic) as the chip's pin, V_REF =
* 200 mV about VCM through 10 kOhm a side, trim code 11 (the tt centre), PD low, vc loaded by the filter's
* 30 M2 and 30 M3 gates. Only the servo's ports are probed, so the figures read the same on either netlist.
* Figures:
*   vtune_mv      V_TUNE = VDD - V(vtune_mon), the replica's drain, in lock at 2 nA (47.0 mV at tt on the
*                 schematic, servo_op.sp); it must sit in the cells' window of 20 to 200 mV
*   vc_v          the servo's output, V_C
*   isup_servo_na the servo's supply current
*   vtune_pd_mv   VDD - V(vtune_mon) with PD high (the replica parked)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/gm_rep.spice
.include ../../cells/biasgen.spice
.include ../../cells/vcmgen.spice
.include ../../cells/servo.spice
.param vdd=1.8
.param iref=2n
Vsup vsup 0 {vdd}
Rsup vsup vdd 1                           ; servo supply through 1 Ohm
Vsupb vsupb 0 {vdd}
Rsupb vsupb vddb 1                        ; biasgen supply apart, so that the servo's current shows
Iref 0 iref {iref}
Rsh iref 0 1T
Vpd pdp 0 0
Rpd pdp pd 1k
Vt0 trim0 0 {vdd}                         ; code 11: bits 0, 1 and 3
Vt1 trim1 0 {vdd}
Vt2 trim2 0 0
Vt3 trim3 0 {vdd}
Vt4 trim4 0 0
Evp vps 0 vol='v(vcm)+0.1'                ; V_REF = 200 mV applied symmetrically about VCM
Evn vns 0 vol='v(vcm)-0.1'
Rvp vps vrefp 10k
Rvn vns vrefn 10k
xbg iref pd vb vcas vddb 0 biasgen
xvcm vcm vc vb vcas trim0 trim1 trim2 trim3 trim4 pd vddb vddb 0 vcmgen           ; VCM as the chip's pin makes it (a slave of vc), its sink never held (rdy high)
xs vrefp vrefn trim0 trim1 trim2 trim3 trim4 pd vb vcas vc vtune_mon vdd 0 servo
* load of vc: the filter's 30 M2 (4/20) and 30 M3 (12/0.8) gates, as pfet capacitors to VDD (m = 30)
XLA vdd vc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB vdd vc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.8 m=30 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLmon 0 vtune_mon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one gate of the test mux
.control
set num_threads=1
destroy all
op
let vt = (v(vdd) - v(vtune_mon))*1000
let vcv = v(vc)
let isrv = -i(vsup)*1e9
echo "vtune_mv = $&vt"
echo "vc_v = $&vcv"
echo "isup_servo_na = $&isrv"
alter vpd dc = $&vdd
destroy all
op
let vtp = (v(vdd) - v(vtune_mon))*1000
echo "vtune_pd_mv = $&vtp"
.endc
.end
