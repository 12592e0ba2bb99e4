* servo_start: start-up of biasgen + servo from every node at 0 V: supply ramp 0 to VDD in 1 ms, PD high,
* PD released at 2 ms (10 us edge); time until V_TUNE (VDD - replica drain) stays within 1% of its final value.
* Hand run (tt): cd benches/blocks && ngspice -b servo_start.sp   (about 2 minutes)
* Other corners: change the .lib section (ss, ff), .param vdd and .temp.
* models for a hand run at tt (signoff would give its corner's): ngspice -b servo_start.sp in this folder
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
Vsup vsup 0 pwl(0 0 1m {vdd})
Rsup vsup vdd 1                           ; supply through 1 Ohm
Iref 0 iref {iref}                        ; bench I_REF, on from t = 0
Rsh iref 0 1T
Vpd pdp 0 pwl(0 0 1m {vdd} 2m {vdd} 2.01m 0)   ; PD follows the supply up, released at 2 ms
Rpd pdp pd 1k
Vt0 t0p 0 pwl(0 0 1m {vdd})               ; trim code 11 (bits 0, 1, 3), the tt centre
Rt0 t0p trim0 1k
Vt1 t1p 0 pwl(0 0 1m {vdd})
Rt1 t1p trim1 1k
Vt3 t3p 0 pwl(0 0 1m {vdd})
Rt3 t3p trim3 1k
Rt2 trim2 0 1k
Rt4 trim4 0 1k
Evp vps 0 vol='v(vcm)+0.1'                ; V_REF = 200 mV applied symmetrically about VCM
Evn vns 0 vol='v(vcm)-0.1'
Rvp vps vrefp 10k
Rvn vns vrefn 10k
xbg iref pd vb vcas vdd 0 biasgen
xvcm vcm vc vb vcas trim0 trim1 trim2 trim3 trim4 pd rdy vdd 0 vcmgen               ; VCM as the chip's pin makes it, a slave of vc
xvcb vc vb pd rdy vdd 0 vcboost                     ; vc's start-up help and the references' rdy
xs vrefp vrefn trim0 trim1 trim2 trim3 trim4 pd vb vcas vc vtune_mon vdd 0 servo
* loads: the filter's M2/M3 gates on vc, ~20 pF of input gates on vcm (pfet capacitors to VDD), mux gate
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
XLcm0 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcm1 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcm2 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcm3 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcm4 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcm5 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLmon 0 vtune_mon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(vdd) v(vc) v(vcm) v(iref) v(vtune_mon) v(xs.xcore.xrep.xb)
.control
set num_threads=1
destroy all
tran 20u 150m 0 50u uic
let vt = (v(vdd) - v(xs.xcore.xrep.xb))*1000
let vfin = vt[length(vt)-1]
let err = abs(vt - vfin)/vfin
meas tran m_set when err=0.01 cross=last
meas tran m_pin find v(iref) at=1.9m
meas tran m_vt90 find vt at=90m
let settle_ms = m_set*1000
let settle_after_release_ms = (m_set - 2m)*1000
let drift_90_150_pct = 100*(m_vt90 - vfin)/vfin
let iref_pin_pd_mv = m_pin*1000
echo "vtune_final_mv = $&vfin"
echo "settle_ms = $&settle_ms"
echo "settle_after_release_ms = $&settle_after_release_ms"
echo "vtune_drift_90_150ms_pct = $&drift_90_150_pct"
echo "iref_pin_pd_mv = $&iref_pin_pd_mv"
.endc
.end
