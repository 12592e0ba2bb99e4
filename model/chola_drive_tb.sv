// chola_drive_tb: the model driven by a sine or by a recorded input, for the model's records outside CI (make
// records: THD against amplitude, the long noise spectrum; tools/model_records.py through tools/chola/model.py).
// Drives the chip's pins as the pulse bench (model/chola_fc_tb.sv) does: I_REF, V_REF = 200 mV about VCM, the trim
// code held, PD, TEST and RST_N low and no clock (SEL selects y); INP = u / 2 and INN = -u / 2 about 0 (the model
// works on deviations). Writes one line per model step, half a step after it: time (s), u = INP - INN (V), OUT (V)
// and V(y) (V, the model's y node: ydc + v7, before the output buffer). At the end it prints each node's lowest
// and highest deviation over the run, "chola_drive_tb: peak v: x1 x1 x2 x2 .. y y" (V), which tells whether a
// state left the range its cells' law was measured over.
// Plusargs: +chola_params=FILE (the model's), +out=FILE, +code=N, +iref=AMPS, +stop=S, and the input, one of
//   +amp=VOLTS +freq=HZ   u = amp sin(2 pi freq t) from t = 0 (amp peak, differential)
//   +input=FILE           u from FILE, one value (V) a line, the k-th set at (k + 1/2) steps: a file that ends
//                         before stop stops the bench ($fatal)

`timescale 1ns / 1ps

module chola_drive_tb #(
    parameter real STEP_NS = 20000.0  // the model's step (the model's default)
);
  real inp, inn, vcm, out, iref, vrefp, vrefn;
  logic [4:0] trim;
  logic pd, test, clk, rst_n;
  real amp, freq, stop_s, t, u;
  real lo[1:7], hi[1:7];
  int code, fd, fin, got;
  bit sine;
  string path, input_path;

  chola #(.STEP_NS(STEP_NS)) dut (.INP(inp), .INN(inn), .VCM(vcm), .OUT(out), .IREF(iref), .VREFP(vrefp), .VREFN(vrefn),
             .TRIM(trim), .PD(pd), .TEST(test), .CLK(clk), .RST_N(rst_n));

  initial begin
    if (!$value$plusargs("out=%s", path) || !$value$plusargs("code=%d", code) || !$value$plusargs("iref=%g", iref)
        || !$value$plusargs("stop=%g", stop_s))
      $fatal(1, "chola_drive_tb: +out, +code, +iref and +stop are all needed");
    sine = $value$plusargs("amp=%g", amp) && $value$plusargs("freq=%g", freq);
    if (sine == $value$plusargs("input=%s", input_path))
      $fatal(1, "chola_drive_tb: give either +amp and +freq or +input");
    if (!sine) begin
      fin = $fopen(input_path, "r");
      if (fin == 0) $fatal(1, "chola_drive_tb: cannot read %s", input_path);
    end
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "chola_drive_tb: cannot write %s", path);
    trim = code[4:0];
    pd = 0; test = 0; clk = 0; rst_n = 0;
    inp = 0.0; inn = 0.0; vrefp = 0.1; vrefn = -0.1;
    for (int n = 1; n <= 7; n++) begin lo[n] = 0.0; hi[n] = 0.0; end
    #(dut.STEP_NS / 2);
    forever begin
      t = $realtime * 1e-9;
      if (sine) u = amp * $sin(2.0 * 3.14159265358979323846 * freq * t);
      else begin
        got = $fscanf(fin, "%g", u);
        if (got != 1) $fatal(1, "chola_drive_tb: %s ends or is unreadable at %g s (stop %g s)", input_path, t, stop_s);
      end
      inp = u / 2;
      inn = -u / 2;
      $fdisplay(fd, "%.9e %.9e %.12e %.12e", t, inp - inn, out, dut.ydc + dut.v[7]);
      for (int n = 1; n <= 7; n++) begin
        if (dut.v[n] < lo[n]) lo[n] = dut.v[n];
        if (dut.v[n] > hi[n]) hi[n] = dut.v[n];
      end
      if (t >= stop_s) begin
        $fclose(fd);
        $display("chola_drive_tb: peak v: %g %g %g %g %g %g %g %g %g %g %g %g %g %g", lo[1], hi[1], lo[2], hi[2],
                 lo[3], hi[3], lo[4], hi[4], lo[5], hi[5], lo[6], hi[6], lo[7], hi[7]);
        $finish;
      end
      #(dut.STEP_NS);
    end
  end
endmodule
