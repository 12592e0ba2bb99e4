* biasgen_op: operating point of the bias generator at I_REF of 1, 2, 4 and 8 nA, and the IREF pin in power-down
* Prints vb, vcas (mV), supply current (nA, I_REF excluded: it enters from ground). VCM is no longer made here:
* cells/vcmgen.spice, a slave of the servo's vc (servo_op.sp and servo_lay_vtune.sp instantiate it).
* Hand run (tt): cd benches/blocks && ngspice -b biasgen_op.sp
* Other corners: change the .lib section (ss, ff), .param vdd and .temp.
* models for a hand run at tt (signoff would give its corner's): ngspice -b biasgen_op.sp in this folder
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/biasgen.spice
.param vdd=1.8
* no .temp: ngspice runs at 27 C by default, and under signoff at the corner's temperature
.param iref=2n
Vsup vsup 0 {vdd}
Rsup vsup vdd 1                           ; supply through 1 Ohm
Iref 0 iref {iref}                        ; bench I_REF into the pin, from ground (not from VDD)
Rsh iref 0 1T                             ; the source's shunt
Vpd pdp 0 0
Rpd pdp pd 1k                             ; pd pin through 1 kOhm
xbg iref pd vb vcas vdd 0 biasgen
* loads: 62 M7 gates on vb, 62 M8/M5 gates on vcas
XLvb 0 vb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLcas 0 vcas 0 0 sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
* each figure comes from the plot of its own op ('destroy all' first: a failed op prints nothing, not an old value)
foreach ir 1n 2n 4n 8n
  alterparam iref = $ir
  reset
  destroy all
  op
  let vbm = v(vb)*1000
  let vcasm = v(vcas)*1000
  let isup = -i(vsup)*1e9
  echo "vb_mv_$ir = $&vbm"
  echo "vcas_mv_$ir = $&vcasm"
  echo "isup_na_$ir = $&isup"
end
* power-down at 8 nA (worst case for the pin)
alterparam iref = 8n
reset
alter vpd dc = $&vdd
destroy all
op
let pin = v(iref)*1000
let vbp = v(vb)*1000
let vcasp = v(vcas)*1000
let isp = -i(vsup)*1e9
echo "iref_pin_pd_mv = $&pin"
echo "vb_pd_mv = $&vbp"
echo "vcas_pd_mv = $&vcasp"
echo "isup_pd_na = $&isp"
.endc
.end
