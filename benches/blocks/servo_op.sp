* servo_op: V_TUNE, I_T against the trim code, and supply currents of servo and biasgen
* Hand run (tt): cd benches/blocks && ngspice -b servo_op.sp
* Other corners: change the .lib section (ss, ff), .param vdd and .temp.
* models for a hand run at tt (signoff would give its corner's): ngspice -b servo_op.sp in this folder
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/gm_rep.spice
.include ../../cells/biasgen.spice
.include ../../cells/vcmgen.spice
.include ../../cells/vcboost.spice
.include ../../cells/servo.spice
.param vdd=1.8
.temp 27
.param iref=2n
.param b0=1 b1=1 b2=0 b3=1 b4=0                   ; code 11, the trim's tt centre
Vsup vsup 0 {vdd}
Rsup vsup vdd 1                           ; servo supply through 1 Ohm
Vsupb vsupb 0 {vdd}
Rsupb vsupb vddb 1                        ; biasgen supply, apart so that each block's current shows
Iref 0 iref {iref}                        ; bench I_REF into the pin
Rsh iref 0 1T
Vpd pdp 0 0
Rpd pdp pd 1k
Vt0 t0p 0 {b0*vdd}
Vt1 t1p 0 {b1*vdd}
Vt2 t2p 0 {b2*vdd}
Vt3 t3p 0 {b3*vdd}
Vt4 t4p 0 {b4*vdd}
Rt0 t0p trim0 1k
Rt1 t1p trim1 1k
Rt2 t2p trim2 1k
Rt3 t3p trim3 1k
Rt4 t4p trim4 1k
Evp vps 0 vol='v(vcm)+0.1'                ; V_REF = 200 mV applied symmetrically about VCM
Evn vns 0 vol='v(vcm)-0.1'
Rvp vps vrefp 10k
Rvn vns vrefn 10k
xbg iref pd vb vcas vddb 0 biasgen
xvcm vcm vc vb vcas trim0 trim1 trim2 trim3 trim4 pd rdy vddb 0 vcmgen               ; VCM as the chip's pin makes it, a slave of vc
xvcb vc vb pd rdy vddb 0 vcboost                     ; vc's start-up help and the references' rdy
xs vrefp vrefn trim0 trim1 trim2 trim3 trim4 pd vb vcas vc vtune_mon vdd 0 servo
* load of vc: the filter's 30 M2 (4/20) and 30 M3 (12/0.8) gates, as pfet capacitors to VDD
.subckt vcload g vdd
XA vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.8 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
XL1 vc vdd vcload
XL2 vc vdd vcload
XL3 vc vdd vcload
XL4 vc vdd vcload
XL5 vc vdd vcload
XL6 vc vdd vcload
XL7 vc vdd vcload
XL8 vc vdd vcload
XL9 vc vdd vcload
XL10 vc vdd vcload
XL11 vc vdd vcload
XL12 vc vdd vcload
XL13 vc vdd vcload
XL14 vc vdd vcload
XL15 vc vdd vcload
XL16 vc vdd vcload
XL17 vc vdd vcload
XL18 vc vdd vcload
XL19 vc vdd vcload
XL20 vc vdd vcload
XL21 vc vdd vcload
XL22 vc vdd vcload
XL23 vc vdd vcload
XL24 vc vdd vcload
XL25 vc vdd vcload
XL26 vc vdd vcload
XL27 vc vdd vcload
XL28 vc vdd vcload
XL29 vc vdd vcload
XL30 vc vdd vcload
XLmon 0 vtune_mon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one gate of the test mux
.control
set num_threads=1
* every figure is computed in the plot of its own analysis; 'destroy all' first, so a failed op leaves no
* old vector to print (the echo then fails instead of repeating a stale number)
* ---- V_TUNE (VDD - replica drain) at the four scales, code 11 (tt centre)
set nbad = 0
foreach ir 1n 2n 4n 8n
  alterparam iref = $ir
  reset
  destroy all
  op
  let vt = (v(vdd) - v(xs.xcore.xrep.xb))*1000
  let vtm = (v(vdd) - v(vtune_mon))*1000
  let it = (@m.xs.xcore.xndt0_0.msky130_fd_pr__nfet_01v8[id] + @m.xs.xcore.xndt1_0.msky130_fd_pr__nfet_01v8[id])*1e12
  let ir = (@m.xs.xcore.xndr0_0.msky130_fd_pr__nfet_01v8[id] + @m.xs.xcore.xndr1_0.msky130_fd_pr__nfet_01v8[id])*1e12
  let err = 100*(ir/it - 1)
  let vcv = v(vc)
  echo "vtune_mv_$ir = $&vt"
  echo "vtune_mon_mv_$ir = $&vtm"
  echo "it_pa_$ir = $&it"
  echo "irep_pa_$ir = $&ir"
  echo "servo_err_pct_$ir = $&err"
  echo "vc_v_$ir = $&vcv"
  if (vt lt 20) or (vt gt 200)
    let nb = $nbad + 1
    set nbad = "$&nb"
  end
end
echo "vtune_out_of_range = $nbad"
* ---- supply currents at 2 nA, code 11
alterparam iref = 2n
reset
destroy all
op
let isrv = -i(vsup)*1e9
let ibg = -i(vsupb)*1e9
echo "isup_servo_na = $&isrv"
echo "isup_biasgen_na = $&ibg"
* ---- power-down: both blocks' supply current, vc parked
alter vpd dc = $&vdd
destroy all
op
let isrv = -i(vsup)*1e9
let ibg = -i(vsupb)*1e9
let vcp = v(vc)
let pin = v(iref)*1000
echo "isup_servo_pd_na = $&isrv"
echo "isup_biasgen_pd_na = $&ibg"
echo "vc_pd_v = $&vcp"
echo "iref_pin_pd_mv = $&pin"
alter vpd dc = 0
* ---- I_T against code at 2 nA; off-switch leakage at codes 0 and 31
foreach code 0 11 15 16 31
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit4 = floor(c/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  destroy all
  op
  let it = (@m.xs.xcore.xndt0_0.msky130_fd_pr__nfet_01v8[id] + @m.xs.xcore.xndt1_0.msky130_fd_pr__nfet_01v8[id])*1e12
  let lss = abs(@m.xs.xcore.xss0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xss1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xss2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xss3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xss4.msky130_fd_pr__pfet_01v8_lvt[id])
  let lsd = abs(@m.xs.xcore.xsd0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xsd1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xsd2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xsd3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xs.xcore.xsd4.msky130_fd_pr__pfet_01v8_lvt[id])
  let vt = (v(vdd) - v(xs.xcore.xrep.xb))*1000
  echo "it_pa_code$code = $&it"
  echo "vtune_mv_code$code = $&vt"
  set it$code = "$&it"
  if c eq 0
    let lk = 100*lss*1e12/it
    echo "leak_pct_code0 = $&lk"
  end
  if c eq 31
    let lk = 100*lsd*1e12/it
    echo "leak_pct_code31 = $&lk"
  end
end
let mid = ($it15 + $it16)/2
let lo = 100*($it0/mid - 1)
let hi = 100*($it31/mid - 1)
let carry = 100*($it16 - $it15)/mid
let lsbavg = 100*($it31 - $it0)/31/mid
let mono = ($it15 gt $it0) * ($it16 gt $it15) * ($it31 gt $it16)
let itmid_rel = 100*($it11/(0.3*2000) - 1)
echo "trim_range_lo_pct = $&lo"
echo "trim_range_hi_pct = $&hi"
echo "trim_lsb_avg_pct = $&lsbavg"
echo "trim_step_15_16_pct = $&carry"
echo "trim_monotonic = $&mono"
echo "it_code11_vs_target_pct = $&itmid_rel"
.endc
.end
