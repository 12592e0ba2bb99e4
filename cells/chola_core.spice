* chola_core: the whole analog CHOLA, every block as transistors. The test-mode sequencer (rtl/chola_seq.sv)
* drives SEL; the chip bench runs it through d_cosim, and benches with TEST low hold SEL at 0 as its reset does.
* Pins: VDD VSS INP INN VCM OUT IREF VREFP VREFN PD TRIM0..TRIM4 TEST, and SEL from the sequencer.
* Wire loads are estimates until layout: about 0.2 fF/um of metal over the run length noted beside each.
.subckt chola_core VDD VSS INP INN VCM OUT IREF VREFP VREFN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST SEL
Xbias IREF PD vb vcas VDD VSS biasgen
* the common-mode references (R22): vcml is the ladder's own, the VCM pin's is a second copy that the sensor
* and V_REF return to; a common-mode current into the pin moves the pin, not the cells' reference. Each takes the
* trim code, so that its sink follows the servo's trimmed current I_T (cells/vcmgen.spice)
Xvcml vcml vc vb vcas TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD rdy VDD VSS vcmgen
Xvcmp VCM vc vb vcas TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD rdy VDD VSS vcmgen
* vc's start-up help and the references' ready flag (docs/failures.md 39)
Xvcb vc vb PD rdy VDD VSS vcboost
Xservo VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD vb vcas vc vtmon VDD VSS servo
* vdc (M3's gate) is V_C: M3 is sized so M2 keeps ~140 mV of V_SD at every V_TUNE (docs/review.md, R4)
Xfilt INP INN y vcml vc vb vc vcas PD VDD VSS filter
Xobuf y ybuf vb PD VDD VSS outbuf
Xvtbuf vtmon vtb vb TEST VDD VSS vtbuf
Xmux ybuf vtb SEL OUT VDD VSS testmux
CWvb vb VSS 0.4p ; vb runs to all 31 cells (~2 mm)
CWvcas vcas VSS 0.4p ; vcas runs to all 31 cells
CWvc vc VSS 0.4p ; V_C runs to all 31 cells
CWvcml vcml VSS 0.3p ; vcml to the 16 reference inputs
CWvcm VCM VSS 0.1p ; the pin's generator to the pad
CWybuf ybuf VSS 0.05p ; buffer to mux
CWvtb vtb VSS 0.05p ; test buffer to mux
CWvtmon vtmon VSS 0.02p ; replica x to the test buffer
CWout OUT VSS 0.1p ; mux to the OUT pad
.ends chola_core
