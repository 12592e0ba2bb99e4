// chola_reset_tb: reset test of the test-mode sequencer (rtl/chola_seq.sv, alone, as the flow builds it), in
// Icarus. Every case is its own instance, so that each starts unknown: the flops have no initial value and
// every input (CLK, RST_N, TEST, PD) is X at time 0. RST_N is then asserted with a real edge, X -> 0 or
// X -> 1 -> 0, with CLK still X or already running through the edge; TEST and PD take their case's values
// (each of 0 and 1) in reset, the clock runs, RST_N is released between two edges, and the clock runs on
// for more than two phases of 16 clocks.
//
// Output bits: sel, the sequencer's port, and the outputs of its flops, cnt[3:0] and phase. The flops'
// outputs count as outputs here because every later sel is made from them: a flop that the reset missed
// shows at once, not only when its X reaches sel 16 clocks later.
//
// The bits are read 1 us after the reset edge (CLK X or running, TEST and PD still X), 0.1 ms after each of
// 3 rising edges in reset, 1 us after the release and 0.1 ms after each of 40 rising edges after it. A bit
// that is X or Z counts as an unknown. Prints "reset_unknowns = N" and "reset_checks = M" (bits read);
// stops ($fatal) when a case's flops are not all X just before its reset edge (the case would not start
// unknown), on a count of bits other than EXPECTED_CHECKS, or on a run past its time limit.

`timescale 1ns / 1ps

module chola_reset_tb;
  localparam real T_CLK_NS = 1.0e6;     // CLK 1 kHz
  localparam real EARLY_NS = 0.25e6;    // first rising edge of a clock running before the reset edge
  localparam real ONE_NS = 1.6e6;       // RST_N X -> 1 in the cases with X -> 1 -> 0
  localparam real RESET_NS = 2.6e6;     // RST_N -> 0: between two edges of an early clock (high from 2.25 ms)
  localparam real INPUTS_NS = 2.7e6;    // TEST and PD take their case's values
  localparam real LATE_NS = 3.0e6;      // a clock still X starts low here, its first rising edge at 3.25 ms
  localparam real READ_NS = 1.0e3;      // after an asynchronous pin
  localparam real SAMPLE_NS = 0.1e6;    // after a rising edge
  localparam int IN_RESET = 3;          // rising edges read in reset
  localparam int AFTER = 40;            // rising edges read after the release
  localparam int CASES = 16;            // edge kind x clock x TEST x PD
  localparam int BITS = 6;              // sel, phase, cnt[3:0]
  localparam int EXPECTED_CHECKS = CASES * BITS * (1 + IN_RESET + 1 + AFTER);
  localparam real LIMIT_NS = 1.0e9;

  int checks = 0, unknowns = 0, finished = 0;

  // Read one case's bits: each is a check; an X or Z bit is an unknown.
  task automatic look(input int c, input logic [BITS-1:0] bits, input string where);
    for (int b = 0; b < BITS; b++) begin
      checks++;
      if ($isunknown(bits[b])) begin
        unknowns++;
        $display("UNKNOWN case %0d at %.3f ms, %s: {sel, phase, cnt} %b", c, $realtime * 1e-6, where, bits);
      end
    end
  endtask

  for (genvar c = 0; c < CASES; c++) begin : tc
    localparam bit ONE_FIRST = (c / 1) % 2;   // RST_N X -> 1 -> 0, else X -> 0
    localparam bit EARLY = (c / 2) % 2;       // CLK running through the reset edge, else X until after it
    localparam bit TEST_V = (c / 4) % 2;
    localparam bit PD_V = (c / 8) % 2;
    logic clk, rst_n, test, pd, sel;          // X at time 0: no initial values
    chola_seq u (.clk(clk), .rst_n(rst_n), .test(test), .pd(pd), .sel(sel));

    initial begin  // from X: the first edge is X -> 1 (early) or X -> 0 (late)
      if (EARLY) #(EARLY_NS);
      else begin
        #(LATE_NS);
        clk = 1'b0;
        #(EARLY_NS);
      end
      forever begin
        clk = 1'b1;
        #(T_CLK_NS / 2);
        clk = 1'b0;
        #(T_CLK_NS / 2);
      end
    end

    initial begin
      if (ONE_FIRST) begin
        #(ONE_NS);
        rst_n = 1'b1;
        #(RESET_NS - ONE_NS);
      end else
        #(RESET_NS);
      if (!(&{$isunknown(u.phase), $isunknown(u.cnt[3]), $isunknown(u.cnt[2]), $isunknown(u.cnt[1]),
              $isunknown(u.cnt[0])}))
        $fatal(1, "chola_reset_tb: case %0d does not start unknown: phase %b, cnt %b", c, u.phase, u.cnt);
      rst_n = 1'b0;
      #(READ_NS);
      look(c, {sel, u.phase, u.cnt}, "reset edge");
      #(INPUTS_NS - RESET_NS - READ_NS);
      test = TEST_V;
      pd = PD_V;
      repeat (IN_RESET) begin
        @(posedge clk);
        #(SAMPLE_NS);
        look(c, {sel, u.phase, u.cnt}, "in reset");
      end
      @(negedge clk);
      #(SAMPLE_NS);
      rst_n = 1'b1;
      #(READ_NS);
      look(c, {sel, u.phase, u.cnt}, "released");
      repeat (AFTER) begin
        @(posedge clk);
        #(SAMPLE_NS);
        look(c, {sel, u.phase, u.cnt}, "after release");
      end
      finished++;
    end
  end

  initial begin
    wait (finished == CASES);
    $display("chola_reset_tb: %0d cases (RST_N X -> 0 and X -> 1 -> 0, CLK X and running, TEST and PD 0 and 1)",
             CASES);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_checks = %0d", checks);
    if (checks != EXPECTED_CHECKS)
      $fatal(1, "chola_reset_tb: %0d bits read, %0d expected", checks, EXPECTED_CHECKS);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "chola_reset_tb: not done after %.1f s of simulated time", LIMIT_NS * 1e-9);
  end
endmodule
