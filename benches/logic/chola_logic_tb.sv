// chola_logic_tb: self-checking bench of the test-mode sequencer (rtl/chola_seq.sv) inside the real-number
// model of the IP (model/chola.sv, u_seq), in Icarus. It drives the chip's pins as a chip's simulation would:
// CLK 1 kHz, I_REF 2 nA sourced into IREF, V_REF = VREFP - VREFN = 200 mV about VCM, a trim code held, and a
// 20 mV peak differential sine at 30 Hz about VCM on INP and INN, so that the y path moves. The model reads
// its parameters from +chola_params=FILE (benches/logic.sh gives tests/cases/model_ideal.params).
//
// What it checks, every check counted (the list at EXPECTED_CHECKS):
//   - TEST low selects y (SEL = 0: OUT = dut.out_y) at once, between two clock edges, from a V_TUNE phase;
//   - TEST high alternates y and V_TUNE every 16 clocks, starting with y: the SEL that each rising edge meets
//     is recorded and cut into phases, and each phase's value and exact length in clocks is checked;
//   - PD high selects y and holds the count: SEL falls at once, and after PD falls the V_TUNE phase that PD
//     cut runs only its remaining clocks; with PD high the model parks OUT and VCM at 0 V;
//   - RST_N low selects y without a clock edge (asynchronous), from the middle of a V_TUNE phase, and clears
//     the phase before any edge (released before the next edge, SEL stays low and a full y phase follows);
//   - before every rising edge OUT is the selected source (out_y with SEL low, out_vt with SEL high), and the
//     two differ by at least MARGIN_V, so that the check tells them apart.
// An asynchronous pin is moved 0.1 ms after a falling edge and read 1 us later; the count of rising edges is
// checked not to have moved in between. SEL and OUT are read 0.1 ms before each rising edge: the SEL that the
// edge meets. No clock edge shares a time with a model step (the first rising edge at 0.25 ms, the steps on a
// 20 us grid).
//
// Prints "failures = N" and "checks = M". Stops ($fatal) when it cannot run: the model not ready after its
// first step (the model itself stops on a bad parameter file), a count of checks other than EXPECTED_CHECKS,
// or a run past its time limit.

`timescale 1ns / 1ps

module chola_logic_tb;
  // ---- the bench's inputs
  localparam real T_CLK_NS = 1.0e6;         // CLK 1 kHz
  localparam real CLK_START_NS = 0.25e6;    // first rising edge: off the model's 20 us step grid
  localparam real SAMPLE_NS = 0.1e6;        // SEL and OUT read 0.1 ms before each rising edge
  localparam real MOVE_NS = 0.1e6;          // an asynchronous pin moved 0.1 ms after a falling edge
  localparam real ASYNC_NS = 1.0e3;         // and read 1 us later
  localparam real IREF_A = 2.0e-9;          // the 30 Hz scale
  localparam real VREF_V = 0.1;             // VREFP = VCM + 100 mV, VREFN = VCM - 100 mV
  localparam real SIG_V = 0.02;             // peak differential sensor signal
  localparam real SIG_HZ = 30.0;
  localparam real SRC_NS = 10.0e3;          // the sensor and references are updated every 10 us
  localparam logic [4:0] CODE = 5'd16;      // the trim code, mid-range
  localparam int DWELL = 16;                // 2^N clocks a phase, N = 4 (rtl/chola_seq.sv)
  localparam real MARGIN_V = 0.1;           // least |out_vt - out_y| for the OUT check to have teeth
  localparam real LIMIT_NS = 2.0e9;         // the run's time limit (it ends at 0.236 s)
  localparam real PI = 3.14159265358979;

  // Checks each part makes (2 a sample of SEL and OUT, 1 a phase, 1 a phase count):
  //   reset, TEST low, 3 clocks: 3 x 2 + 1 phase + 1 count                                        =   8
  //   RST_N released, TEST low, 5 clocks: 5 x 2 + 1 + 1                                           =  12
  //   TEST high: SEL low at once; 120 clocks: 120 x 2 + 8 phases + 1                              = 250
  //   TEST low mid V_TUNE: SEL high before; SEL, OUT, no edge; 3 clocks: 3 x 2 + 1 + 1            =  12
  //   TEST high again, 21 clocks: 21 x 2 + 2 + 1                                                  =  45
  //   PD high mid V_TUNE: SEL high before; SEL, OUT, VCM, no edge; 20 clocks: 20 x 2 + 1 + 1;
  //     count and phase held; PD low: SEL high at once, no edge, VCM back; 31 clocks: 31 x 2 + 3 + 1 = 118
  //   RST_N low mid V_TUNE: SEL high before; SEL, OUT, count and phase clear, no edge; RST_N high:
  //     SEL low, no edge; 34 clocks: 34 x 2 + 3 + 1                                               =  80
  localparam int EXPECTED_CHECKS = 8 + 12 + 250 + 12 + 45 + 118 + 80;

  real INP, INN, VCM, OUT, IREF, VREFP, VREFN;
  logic [4:0] TRIM;
  logic PD, TEST, CLK, RST_N;

  chola dut (.INP(INP), .INN(INN), .VCM(VCM), .OUT(OUT), .IREF(IREF), .VREFP(VREFP), .VREFN(VREFN),
             .TRIM(TRIM), .PD(PD), .TEST(TEST), .CLK(CLK), .RST_N(RST_N));

  // ---- clock: free-running from the start; edges counts its rising edges
  int edges = 0;
  initial begin
    CLK = 1'b0;
    #(CLK_START_NS);
    forever begin
      CLK = 1'b1;
      edges++;
      #(T_CLK_NS / 2);
      CLK = 1'b0;
      #(T_CLK_NS / 2);
    end
  end

  // ---- sensor and references about VCM, updated off the model's step grid (5 us + k 10 us)
  real u;
  initial begin
    IREF = IREF_A;
    INP = 0.0; INN = 0.0; VREFP = VREF_V; VREFN = -VREF_V;
    #(SRC_NS / 2);
    forever begin
      u = SIG_V * $sin(2.0 * PI * SIG_HZ * $realtime * 1e-9);
      INP = VCM + u / 2;
      INN = VCM - u / 2;
      VREFP = VCM + VREF_V;
      VREFN = VCM - VREF_V;
      #(SRC_NS);
    end
  end

  // ---- checks
  int checks = 0, failures = 0;
  real least_margin = 1e9;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f ms: %s", $realtime * 1e-6, what);
    end
  endtask

  // OUT against the model's rule, 2 checks: PD low, OUT is the source SEL selects and the two sources differ
  // by MARGIN_V; PD high, OUT and VCM are parked at 0 V.
  task automatic check_out(input string where);
    real m;
    if (PD === 1'b0) begin
      check(dut.sel === 1'b0 ? OUT == dut.out_y : dut.sel === 1'b1 ? OUT == dut.out_vt : 1'b0,
            $sformatf("%s: OUT %.6f V with SEL %b (out_y %.6f V, out_vt %.6f V)", where, OUT, dut.sel,
                      dut.out_y, dut.out_vt));
      m = dut.out_vt - dut.out_y;
      m = m < 0 ? -m : m;
      if (m < least_margin) least_margin = m;
      check(m >= MARGIN_V, $sformatf("%s: out_y %.6f V and out_vt %.6f V closer than %.3f V", where, dut.out_y,
                                     dut.out_vt, MARGIN_V));
    end else begin
      check(OUT == 0.0, $sformatf("%s: OUT %.6f V with PD high, not parked at 0 V", where, OUT));
      check(VCM == 0.0, $sformatf("%s: VCM %.6f V with PD high, not parked at 0 V", where, VCM));
    end
  endtask

  // The SEL that each of the next n rising edges meets (read SAMPLE_NS before the edge), into rec[0:n-1];
  // OUT checked at each. A phase of 16 clocks is then 16 edges met with one SEL, the last of them the one
  // that toggles it.
  logic rec[0:255];
  task automatic record(input int n, input string where);
    real wait_ns;
    if (n > 256) $fatal(1, "chola_logic_tb: record of %0d clocks is longer than rec", n);
    for (int i = 0; i < n; i++) begin
      // the next rising edge is at CLK_START_NS + k T_CLK_NS
      wait_ns = CLK_START_NS + ($floor(($realtime - CLK_START_NS) / T_CLK_NS) + 1.0) * T_CLK_NS - SAMPLE_NS
                - $realtime;
      if (wait_ns <= 0.0) $fatal(1, "chola_logic_tb: %s: too late to read SEL before the edge", where);
      #(wait_ns);
      rec[i] = dut.sel;
      check_out($sformatf("%s, clock %0d", where, i + 1));
      @(posedge CLK);
    end
  endtask

  // rec[0:n-1] cut into runs of equal SEL; the runs must be want[0], want[1].. clocks long, alternating from
  // SEL = first (the last run is where the record ends). One check a wanted phase and one on their number.
  // (The runs' queues are the module's: Icarus 13 stops with a segmentation fault on a queue declared in an
  // automatic task.)
  int want[$];
  int run_len[$];
  logic run_val[$];
  task automatic check_phases(input int n, input logic first, input string where);
    int total, i;
    logic v;
    total = 0;
    foreach (want[j]) total += want[j];
    if (total != n) $fatal(1, "chola_logic_tb: %s: the wanted phases add to %0d clocks, not %0d", where, total, n);
    run_len.delete();
    run_val.delete();
    i = 0;
    while (i < n) begin
      int len;
      len = 0;
      while (i + len < n && rec[i + len] === rec[i]) len++;
      run_val.push_back(rec[i]);
      run_len.push_back(len);
      i += len;
    end
    v = first;
    foreach (want[j]) begin
      if (j < run_len.size())
        check(run_val[j] === v && run_len[j] == want[j],
              $sformatf("%s: phase %0d is SEL %b for %0d clocks, wanted SEL %b for %0d", where, j + 1, run_val[j],
                        run_len[j], v, want[j]));
      else
        check(1'b0, $sformatf("%s: phase %0d (SEL %b for %0d clocks) never came", where, j + 1, v, want[j]));
      v = ~v;
    end
    check(run_len.size() == want.size(), $sformatf("%s: %0d phases, wanted %0d", where, run_len.size(),
                                                   want.size()));
  endtask

  // Wait to 0.1 ms after the next falling edge: the time an asynchronous pin is moved.
  task automatic between_edges();
    @(negedge CLK);
    #(MOVE_NS);
  endtask

  int e0;
  logic [3:0] cnt0;
  logic phase0;

  initial begin
    TRIM = CODE;
    PD = 1'b0;
    TEST = 1'b0;
    RST_N = 1'b0;
    #(dut.STEP_NS * 1.5);
    if (!dut.ready) $fatal(1, "chola_logic_tb: the model has not read its parameters");
    $display("chola_logic_tb: CLK 1 kHz, I_REF %.3g A, V_REF %.3g V, TRIM %0d, dwell %0d clocks", IREF_A,
             2 * VREF_V, CODE, DWELL);

    // reset, TEST low
    record(3, "reset, TEST low");
    want = '{3};
    check_phases(3, 1'b0, "reset, TEST low");

    // RST_N released, TEST low: y
    between_edges();
    RST_N = 1'b1;
    record(5, "TEST low");
    want = '{5};
    check_phases(5, 1'b0, "TEST low");

    // TEST high: y and V_TUNE alternate, 16 clocks each, starting with y; the record ends 8 clocks into the
    // eighth phase (V_TUNE)
    between_edges();
    TEST = 1'b1;
    #(ASYNC_NS);
    check(dut.sel === 1'b0, $sformatf("TEST high: SEL %b before any edge, wanted 0 (y first)", dut.sel));
    record(7 * DWELL + 8, "TEST high");
    want = '{DWELL, DWELL, DWELL, DWELL, DWELL, DWELL, DWELL, 8};
    check_phases(7 * DWELL + 8, 1'b0, "TEST high");

    // TEST low from the middle of a V_TUNE phase: y at once, with no clock edge
    between_edges();
    check(dut.sel === 1'b1, $sformatf("TEST low: SEL %b before, wanted 1 (mid V_TUNE)", dut.sel));
    e0 = edges;
    TEST = 1'b0;
    #(ASYNC_NS);
    check(dut.sel === 1'b0, $sformatf("TEST low: SEL %b 1 us after TEST fell, wanted 0", dut.sel));
    check(OUT == dut.out_y, $sformatf("TEST low: OUT %.6f V 1 us after TEST fell, out_y %.6f V", OUT, dut.out_y));
    check(edges == e0, "TEST low: a clock edge came before SEL was read");
    record(3, "TEST low again");
    want = '{3};
    check_phases(3, 1'b0, "TEST low again");

    // TEST high again: a new session starts with a full y phase; the record ends 5 clocks into V_TUNE
    between_edges();
    TEST = 1'b1;
    record(DWELL + 5, "TEST high again");
    want = '{DWELL, 5};
    check_phases(DWELL + 5, 1'b0, "TEST high again");

    // PD high 5 clocks into a V_TUNE phase: y at once, OUT and VCM parked; 20 clocks with the count held
    between_edges();
    check(dut.sel === 1'b1, $sformatf("PD high: SEL %b before, wanted 1 (mid V_TUNE)", dut.sel));
    cnt0 = dut.u_seq.cnt;
    phase0 = dut.u_seq.phase;
    e0 = edges;
    PD = 1'b1;
    #(ASYNC_NS);
    check(dut.sel === 1'b0, $sformatf("PD high: SEL %b 1 us after PD rose, wanted 0", dut.sel));
    check(OUT == 0.0, $sformatf("PD high: OUT %.6f V 1 us after PD rose, wanted 0 V (parked)", OUT));
    check(VCM == 0.0, $sformatf("PD high: VCM %.6f V 1 us after PD rose, wanted 0 V (parked)", VCM));
    check(edges == e0, "PD high: a clock edge came before SEL was read");
    record(20, "PD high");
    want = '{20};
    check_phases(20, 1'b0, "PD high");
    check(dut.u_seq.cnt === cnt0, $sformatf("PD high: count %b after 20 clocks, held at %b", dut.u_seq.cnt, cnt0));
    check(dut.u_seq.phase === phase0, $sformatf("PD high: phase %b after 20 clocks, held at %b", dut.u_seq.phase,
                                                phase0));
    // PD low: the V_TUNE phase resumes and runs its remaining 11 clocks, then y and V_TUNE alternate again
    between_edges();
    e0 = edges;
    PD = 1'b0;
    #(ASYNC_NS);
    check(dut.sel === 1'b1, $sformatf("PD low: SEL %b 1 us after PD fell, wanted 1 (V_TUNE resumed)", dut.sel));
    check(edges == e0, "PD low: a clock edge came before SEL was read");
    check(VCM > 0.5, $sformatf("PD low: VCM %.6f V 1 us after PD fell, wanted the bias's (above 0.5 V)", VCM));
    record((DWELL - 5) + DWELL + 4, "PD released");
    want = '{DWELL - 5, DWELL, 4};
    check_phases((DWELL - 5) + DWELL + 4, 1'b1, "PD released");

    // RST_N low 4 clocks into a V_TUNE phase: y at once and the phase cleared, with no clock edge; released
    // before the next edge, SEL stays low and a full y phase follows
    between_edges();
    check(dut.sel === 1'b1, $sformatf("RST_N low: SEL %b before, wanted 1 (mid V_TUNE)", dut.sel));
    e0 = edges;
    RST_N = 1'b0;
    #(ASYNC_NS);
    check(dut.sel === 1'b0, $sformatf("RST_N low: SEL %b 1 us after RST_N fell, wanted 0", dut.sel));
    check(OUT == dut.out_y, $sformatf("RST_N low: OUT %.6f V, out_y %.6f V", OUT, dut.out_y));
    check(dut.u_seq.cnt === '0, $sformatf("RST_N low: count %b with no edge, wanted 0", dut.u_seq.cnt));
    check(dut.u_seq.phase === 1'b0, $sformatf("RST_N low: phase %b with no edge, wanted 0", dut.u_seq.phase));
    check(edges == e0, "RST_N low: a clock edge came before SEL was read");
    #(MOVE_NS);
    RST_N = 1'b1;
    #(ASYNC_NS);
    check(dut.sel === 1'b0, $sformatf("RST_N released: SEL %b with no edge since RST_N fell, wanted 0", dut.sel));
    check(edges == e0, "RST_N released: a clock edge came between RST_N falling and SEL read");
    record(2 * DWELL + 2, "after RST_N");
    want = '{DWELL, DWELL, 2};
    check_phases(2 * DWELL + 2, 1'b0, "after RST_N");

    $display("chola_logic_tb: least |out_vt - out_y| %.4f V (MARGIN_V %.3f V)", least_margin, MARGIN_V);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (checks != EXPECTED_CHECKS)
      $fatal(1, "chola_logic_tb: %0d checks ran, %0d expected", checks, EXPECTED_CHECKS);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "chola_logic_tb: not done after %.1f s of simulated time", LIMIT_NS * 1e-9);
  end
endmodule
