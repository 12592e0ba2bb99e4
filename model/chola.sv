// chola: real-number model of the CHOLA IP (filter, servo, bias, output path and sequencer) for a chip's
// digital simulation. Pins as the chip's: analog pins are reals (volts; IREF in amperes, sourced into the
// pin), the logic pins logic. The sequencer inside is rtl/chola_seq.sv, as on the chip.
//
// Its numbers are not typed here: they come from block simulations at one corner, which the bench model
// (benches/model.py) runs on the netlists that sign-off simulates and writes to a parameter file, named by
// the plusarg +chola_params=FILE. The model stops ($fatal) on a missing file, an unknown key or a key
// that the file does not set.
//
// Equations (SI units; node 1..6 = the ladder's states x1..x6, node 7 = the output node y; v = each node's
// deviation from its operating point):
//   servo   I_T = I_REF * 5 * (32 + TRIM) / 720, the trimmed current that the replica is held at;
//           gm_t = I_T / V_REF with V_REF = VREFP - VREFN: the gm that the servo asks of the replica.
//           gm_u = servo_gmu(gm_t) and V_TUNE = servo_vtune(gm_t), tables from a DC sweep of I_REF on the
//           bias generator and servo (the replica's own current over V_REF, and VDD - V(vtmon)): gm_u
//           equals gm_t while the servo holds, and the table carries where V_TUNE leaves its range.
//   cells   cell c (15 of them) carries i_c = s_c * k_c * r_c * gm_u * F_c(v_src) into its output node:
//           s_c the sign the ladder gives it, k_c its coefficient (the design's, written beside the
//           measured numbers from tools/gen_cells.py), r_c its measured ratio (in place, in the trimmed
//           chip: the node admittance matrix at 30 Hz, -Re Y_dst,src / (s k gm_u)), F_c the cell's
//           large-signal law (a DC sweep of a copy of the cell, normalised to unit slope at 0).
//   nodes   C dv/dt = sum of the cells' currents - g .* v, with C the 7 x 7 capacitance matrix of the
//           nodes in place (Im Y / w at 30 Hz: MIMs, gates, wiring, couplings and the loops' part) and g
//           each node's own conductance left after its cells' gm (Re Y_ii, less the self-fed cell's gm
//           on x6 and y).
//   output  V(y) = ydc + v7; OUT = ybuf(V(y)) with SEL low, vtbuf(VDD - V_TUNE) with SEL high (TEST
//           high): tables from DC sweeps of the output buffer, the monitor buffer and the mux into the
//           bench's load (10 pF, 1 GOhm). VCM = vcm(I_REF), from the same sweep as the servo's tables.
//   PD      high: I_REF is diverted, so gm_u = 0, the states are discharged, VCM and OUT are parked at
//           VSS. The chip differs here since its references were redrawn (cells/vcmgen.spice,
//           cells/vcboost.spice): it parks OUT (cells/outbuf.spice) and V_C, while VCM, vcml and the
//           states hold on their MIMs. The servo's and the references' settling after a release
//           (startup bench, ~50 to 95 ms at 2 nA) is not modelled: the states restart from 0 at once.
// Integration: the trapezoidal (bilinear) rule at a fixed step STEP_NS on the charges q = C v,
//   q[n+1] = q[n] + h/2 (i(v[n], u[n]) + i(v[n+1], u[n+1])),
// its implicit v[n+1] found by three fixed-point passes from a forward-Euler guess (each pass shrinks the
// error by h/2 |C^-1 dI/dv| ~ 0.04 at the y node's pole of ~600 Hz and h = 20 us).

`timescale 1ns / 1ps

module chola #(
    parameter real STEP_NS = 20000.0  // 20 us: 1,700 steps a period at 30 Hz
) (
    input  real        INP,    // V, sensor +
    input  real        INN,    // V, sensor -
    output real        VCM,    // V, the sensor's common mode (VDD - V_SG, from the bias generator)
    output real        OUT,    // V, buffered y or, in test mode, the V_TUNE monitor
    input  real        IREF,   // A, bias current sourced into the pin
    input  real        VREFP,  // V
    input  real        VREFN,  // V
    input  logic [4:0] TRIM,
    input  logic       PD,
    input  logic       TEST,
    input  logic       CLK,
    input  logic       RST_N
);

  localparam int N = 7;       // x1..x6 and y
  localparam int CELLS = 15;
  localparam int TMAX = 128;  // longest table

  // ---- the ladder's structure: each cell's input node (0: the sensor, INP - INN), output node and sign
  //      (cells/filter.spice; order as tools/gen_cells.py lists them)
  string cell_name[CELLS] = '{"gm_a1p", "gm_a1n", "gm_a2p", "gm_a2n", "gm_a3p", "gm_a3n", "gm_a4p", "gm_a4n",
                             "gm_a5p", "gm_a5n", "gm_d", "gm_in", "gm_c2", "gm_c4", "gm_load"};
  int  src[CELLS] = '{2, 1, 3, 2, 4, 3, 5, 4, 6, 5, 6, 0, 2, 4, 7};
  int  dst[CELLS] = '{1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 6, 7, 7, 7};
  real sgn[CELLS] = '{1, -1, 1, -1, 1, -1, 1, -1, 1, -1, -1, -1, 1, 1, -1};  // gm_in's inputs swapped (R9)

  // ---- parameters (from the file)
  real k[CELLS], r[CELLS];              // coefficient and measured ratio
  real cap[1:N][1:N], cinv[1:N][1:N];   // capacitance matrix and its inverse
  real g[1:N];                          // each node's own conductance
  real vdd, ydc;
  string corner;
  // Tables, one row each, with their lengths: a row's x and y are two rows of equal length. law_v is the
  // grid of every cell's law; row LAW + c is cell c's F_c.
  localparam int LAW_V = 0, SERVO_GMT = 1, SERVO_GMU = 2, SERVO_VTUNE = 3, BIAS_IREF = 4, BIAS_VCM = 5,
                 YBUF_IN = 6, YBUF_OUT = 7, VTBUF_IN = 8, VTBUF_OUT = 9, LAW = 10, ROWS = LAW + CELLS;
  string row_name[LAW] = '{"law_v", "servo_gmt", "servo_gmu", "servo_vtune", "bias_iref", "bias_vcm",
                          "ybuf_in", "ybuf_out", "vtbuf_in", "vtbuf_out"};
  real tab[ROWS][TMAX];
  int  len[ROWS];

  // ---- state and the values the bench may probe (hierarchical names)
  real v[1:N];            // node deviations (V)
  real gm_u, vtune;       // S, V
  real out_y, out_vt;     // OUT with SEL low and with SEL high
  logic sel;

  chola_seq u_seq (.clk(CLK), .rst_n(RST_N), .test(TEST), .pd(PD), .sel(sel));

  // ---------------------------------------------------------------- tables
  // Piecewise-linear in row xr (ascending) to row yr, held at the ends (leaving the swept range is warned once).
  bit warned_range = 0;
  function real pwl(input int xr, input int yr, input real x);
    int i, n, lo, hi, mid;
    n = len[xr];
    if (x <= tab[xr][0] || x >= tab[xr][n-1]) begin
      if (!warned_range && (x < tab[xr][0] || x > tab[xr][n-1])) begin
        $display("chola model: warning: %g outside %s's range %g to %g (held at the end)", x, row_name[xr],
                 tab[xr][0], tab[xr][n-1]);
        warned_range = 1;
      end
      return x <= tab[xr][0] ? tab[yr][0] : tab[yr][n-1];
    end
    lo = 0;                       // bisection: tab[xr][lo] < x <= tab[xr][hi]
    hi = n - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (tab[xr][mid] < x) lo = mid;
      else hi = mid;
    end
    i = hi;
    return tab[yr][i-1] + (tab[yr][i] - tab[yr][i-1]) * (x - tab[xr][i-1]) / (tab[xr][i] - tab[xr][i-1]);
  endfunction

  // ---------------------------------------------------------------- the parameter file
  task automatic read_row(input int fd, input int row, input string key);
    int got, n;
    real x;
    got = $fscanf(fd, "%d", n);
    if (got != 1 || n < 2 || n > TMAX) $fatal(1, "chola model: table %s: bad length", key);
    for (int i = 0; i < n; i++) begin
      got = $fscanf(fd, "%g", x);
      if (got != 1) $fatal(1, "chola model: table %s: value %0d unreadable", key, i);
      tab[row][i] = x;
    end
    len[row] = n;
  endtask

  task automatic read_params();
    string path, key, name, rest;
    int fd, got, i, j, c, row;
    real x;
    bit seen_cap[1:N][1:N], seen_g[1:N], seen_k[CELLS], seen_r[CELLS];
    bit seen_vdd, seen_ydc;
    if (!$value$plusargs("chola_params=%s", path)) $fatal(1, "chola model: no +chola_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "chola model: cannot read %s", path);
    for (row = 0; row < ROWS; row++) len[row] = 0;
    forever begin
      got = $fscanf(fd, "%s", key);
      if (got != 1) break;
      if (key.substr(0, 0) == "#") begin
        got = $fgets(rest, fd);
        continue;
      end
      row = -1;
      for (int m = 0; m < LAW; m++) if (row_name[m] == key) row = m;
      if (row >= 0) read_row(fd, row, key);
      else if (key == "corner") got = $fscanf(fd, "%s", corner);
      else if (key == "vdd_v") begin got = $fscanf(fd, "%g", vdd); seen_vdd = 1; end
      else if (key == "ydc_v") begin got = $fscanf(fd, "%g", ydc); seen_ydc = 1; end
      else if (key == "cap") begin
        got = $fscanf(fd, "%d %d %g", i, j, x);
        if (got != 3 || i < 1 || i > N || j < 1 || j > N) $fatal(1, "chola model: bad cap line");
        cap[i][j] = x; seen_cap[i][j] = 1;
      end else if (key == "cond") begin
        got = $fscanf(fd, "%d %g", i, x);
        if (got != 2 || i < 1 || i > N) $fatal(1, "chola model: bad cond line");
        g[i] = x; seen_g[i] = 1;
      end else if (key == "coef" || key == "ratio" || key == "law") begin
        got = $fscanf(fd, "%s", name);
        c = -1;
        for (int m = 0; m < CELLS; m++) if (cell_name[m] == name) c = m;
        if (c < 0) $fatal(1, "chola model: %s of an unknown cell %s", key, name);
        if (key == "coef") begin got = $fscanf(fd, "%g", x); k[c] = x; seen_k[c] = 1; end
        else if (key == "ratio") begin got = $fscanf(fd, "%g", x); r[c] = x; seen_r[c] = 1; end
        else read_row(fd, LAW + c, {"law ", name});
      end
      else $fatal(1, "chola model: unknown key %s in %s", key, path);
      if (got < 1) $fatal(1, "chola model: value of %s unreadable", key);
    end
    $fclose(fd);
    if (!seen_vdd || !seen_ydc) $fatal(1, "chola model: vdd_v or ydc_v missing");
    for (i = 1; i <= N; i++) begin
      if (!seen_g[i]) $fatal(1, "chola model: cond %0d missing", i);
      for (j = 1; j <= N; j++) if (!seen_cap[i][j]) $fatal(1, "chola model: cap %0d %0d missing", i, j);
    end
    for (c = 0; c < CELLS; c++) begin
      if (!seen_k[c] || !seen_r[c]) $fatal(1, "chola model: coef or ratio of %s missing", cell_name[c]);
      if (len[LAW + c] != len[LAW_V]) $fatal(1, "chola model: law of %s missing or not on law_v's grid", cell_name[c]);
    end
    // each x row ascending, its y row as long
    check_axis(LAW_V, LAW_V);
    check_axis(SERVO_GMT, SERVO_GMU);
    check_axis(SERVO_GMT, SERVO_VTUNE);
    check_axis(BIAS_IREF, BIAS_VCM);
    check_axis(YBUF_IN, YBUF_OUT);
    check_axis(VTBUF_IN, VTBUF_OUT);
    $display("chola model: %s read (corner %s)", path, corner);
  endtask

  task automatic check_axis(input int xr, input int yr);
    if (len[xr] < 2 || len[yr] != len[xr]) $fatal(1, "chola model: table %s or %s missing or unequal", row_name[xr], row_name[yr]);
    for (int i = 1; i < len[xr]; i++)
      if (!(tab[xr][i] > tab[xr][i-1])) $fatal(1, "chola model: table %s is not ascending at %0d", row_name[xr], i);
  endtask

  // Gauss-Jordan with partial pivoting: cinv = cap^-1.
  task automatic invert_cap();
    real a[1:N][1:2*N];
    real p, f;
    int best;
    for (int i = 1; i <= N; i++)
      for (int j = 1; j <= 2 * N; j++) a[i][j] = j <= N ? cap[i][j] : (j - N == i ? 1.0 : 0.0);
    for (int col = 1; col <= N; col++) begin
      best = col;
      for (int i = col + 1; i <= N; i++) if ((a[i][col] < 0 ? -a[i][col] : a[i][col]) > (a[best][col] < 0 ? -a[best][col] : a[best][col])) best = i;
      if (a[best][col] == 0.0) $fatal(1, "chola model: the capacitance matrix is singular");
      for (int j = 1; j <= 2 * N; j++) begin p = a[col][j]; a[col][j] = a[best][j]; a[best][j] = p; end
      p = a[col][col];
      for (int j = 1; j <= 2 * N; j++) a[col][j] = a[col][j] / p;
      for (int i = 1; i <= N; i++) if (i != col) begin
        f = a[i][col];
        for (int j = 1; j <= 2 * N; j++) a[i][j] = a[i][j] - f * a[col][j];
      end
    end
    for (int i = 1; i <= N; i++) for (int j = 1; j <= N; j++) cinv[i][j] = a[i][N + j];
  endtask

  // ---------------------------------------------------------------- servo, bias, output path
  function real gm_target();  // gm_t = I_T / V_REF
    real i_t, v_ref;
    i_t = IREF * 5.0 * (32 + TRIM) / 720.0;
    v_ref = VREFP - VREFN;
    return (v_ref > 0.0 && i_t > 0.0) ? i_t / v_ref : 0.0;
  endfunction

  // ---------------------------------------------------------------- the step
  real h, u_now;
  real q[1:N], q_try[1:N];          // charges now and at the next step
  real v_next[1:N];                 // node voltages at the next step (iterated)
  real i_now[1:N], i_next[1:N];     // node currents now and at the next step
  real x[1:N], i_node[1:N];         // what node_currents reads and writes
  logic known;
  event stepped;   // a step is done
  bit ready = 0;   // the parameter file has been read

  // i_node = the cells' currents into each node less g .* x, at input u
  task node_currents(input real u);
    real vin;
    for (int n = 1; n <= N; n++) i_node[n] = -g[n] * x[n];
    for (int c = 0; c < CELLS; c++) begin
      vin = src[c] == 0 ? u : x[src[c]];
      i_node[dst[c]] += sgn[c] * k[c] * r[c] * gm_u * pwl(LAW_V, LAW + c, vin);
    end
  endtask

  // v_next = C^-1 q_try
  task volts();
    for (int i = 1; i <= N; i++) begin
      v_next[i] = 0.0;
      for (int j = 1; j <= N; j++) v_next[i] += cinv[i][j] * q_try[j];
    end
  endtask

  initial begin
    read_params();
    invert_cap();
    ready = 1;
    h = STEP_NS * 1e-9;
    for (int n = 1; n <= N; n++) begin v[n] = 0.0; q[n] = 0.0; end
    u_now = 0.0;
    forever begin
      // an unknown PD or TRIM gives no gm (the sequencer's pins reach only the mux)
      known = !$isunknown(PD) && !$isunknown(TRIM);
      if (!known || PD) begin
        gm_u = 0.0;
        vtune = 0.0;
        for (int n = 1; n <= N; n++) begin v[n] = 0.0; q[n] = 0.0; end
      end else begin
        gm_u = pwl(SERVO_GMT, SERVO_GMU, gm_target());
        vtune = pwl(SERVO_GMT, SERVO_VTUNE, gm_target());
      end
      for (int n = 1; n <= N; n++) x[n] = v[n];
      node_currents(u_now);
      for (int n = 1; n <= N; n++) i_now[n] = i_node[n];
      #(STEP_NS);
      u_now = INP - INN;
      if (known && !PD) begin
        // forward-Euler guess, then three trapezoidal passes
        for (int n = 1; n <= N; n++) q_try[n] = q[n] + h * i_now[n];
        volts();
        repeat (3) begin
          for (int n = 1; n <= N; n++) x[n] = v_next[n];
          node_currents(u_now);
          for (int n = 1; n <= N; n++) i_next[n] = i_node[n];
          for (int n = 1; n <= N; n++) q_try[n] = q[n] + 0.5 * h * (i_now[n] + i_next[n]);
          volts();
        end
        for (int n = 1; n <= N; n++) begin q[n] = q_try[n]; v[n] = v_next[n]; end
      end
      -> stepped;
    end
  end

  // ---------------------------------------------------------------- pins
  // After every step and on every change of the pins that select or park.
  always @(stepped or sel or PD or IREF) if (ready) begin
    out_y = pwl(YBUF_IN, YBUF_OUT, ydc + v[7]);
    out_vt = pwl(VTBUF_IN, VTBUF_OUT, vdd - vtune);
    if (PD === 1'b0) begin
      VCM = pwl(BIAS_IREF, BIAS_VCM, IREF);
      OUT = sel ? out_vt : out_y;
    end else begin
      VCM = 0.0;  // parked at VSS; an unknown PD parks too
      OUT = 0.0;
    end
  end

endmodule
