// chola_fc_tb: the model's response to a short pulse, for the model bench (benches/model.py).
// Drives the chip's pins as the transistor benches do (I_REF, V_REF = 200 mV about VCM, the trim code held,
// PD, TEST and RST_N low and no clock: SEL selects y) and writes one line per model step, half a step after
// it: time (s), INP - INN (V), OUT (V). Plusargs: +chola_params=FILE (the model's), +out=FILE, +code=N,
// +iref=AMPS, +amp=VOLTS (the pulse's differential height), +width=S, +stop=S.

`timescale 1ns / 1ps

module chola_fc_tb #(
    parameter real STEP_NS = 20000.0  // the model's step (the model's default; tests take a longer one)
);
  real inp, inn, vcm, out, iref, vrefp, vrefn;
  logic [4:0] trim;
  logic pd, test, clk, rst_n;
  real amp, width, stop_s, t_on;
  int code, fd;
  string path;

  chola #(.STEP_NS(STEP_NS)) dut (.INP(inp), .INN(inn), .VCM(vcm), .OUT(out), .IREF(iref), .VREFP(vrefp), .VREFN(vrefn),
             .TRIM(trim), .PD(pd), .TEST(test), .CLK(clk), .RST_N(rst_n));

  initial begin
    if (!$value$plusargs("out=%s", path) || !$value$plusargs("code=%d", code) || !$value$plusargs("iref=%g", iref)
        || !$value$plusargs("amp=%g", amp) || !$value$plusargs("width=%g", width) || !$value$plusargs("stop=%g", stop_s))
      $fatal(1, "chola_fc_tb: +out, +code, +iref, +amp, +width and +stop are all needed");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "chola_fc_tb: cannot write %s", path);
    trim = code[4:0];
    pd = 0; test = 0; clk = 0; rst_n = 0;
    inp = 0.0; inn = 0.0; vrefp = 0.1; vrefn = -0.1;
    t_on = 1e-3;
    #(dut.STEP_NS / 2);
    forever begin
      // a pulse of height amp and width `width` from t_on, referred to 0 (the model works on deviations)
      inp = ($realtime * 1e-9 >= t_on && $realtime * 1e-9 < t_on + width) ? amp / 2 : 0.0;
      inn = -inp;
      $fdisplay(fd, "%.9e %.9e %.12e", $realtime * 1e-9, inp - inn, out);
      if ($realtime * 1e-9 >= stop_s) begin
        $fclose(fd);
        $finish;
      end
      #(dut.STEP_NS);
    end
  end
endmodule
