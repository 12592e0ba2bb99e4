#!/usr/bin/env python3
"""Writes the VLPT transconductor cells (cells/gm_*.spice) and the ladder (cells/filter.spice).

Every gm cell is the same circuit; only the series length of its triode input devices, the side that
carries its dummy, and the mirror width change with its coefficient. The files it writes say that they
are generated; edit this file and run `make cells`, never the outputs.

Units: lengths and widths in um (the kit's ngspice models run with scale 1e-6), currents as noted.
"""

import math
import sys
from pathlib import Path

# ---- Ladder (orthonormal, equal node capacitance) --------------------------------------------------
# dx/dt = ws (A x + B u), y = 0.944 x2 + 0.245 x4. A is tridiagonal: +a_i from x(i+1) into x(i), -a_i
# back; -D on x6. The sign of B is moved into gm_in (inputs swapped) so both taps are positive (R9).
# tools/chola/ladder.py derives these numbers from H(s) again, and its test holds this table to them.
A = (1.1818, 1.6268, 2.0173, 2.4438, 4.0516)
D = 5.9
B = 3.4351
TAPS = {2: 0.9440, 4: 0.2446}
LOAD = 8.0             # gm_load in gm_u (4 before R16): y's pole is gm_load / C_y, and part of C_y does not scale with it

GM_U = 3.0e-9          # A/V: one normalised unit, ws * C_NODE
C_NODE = 20.0e-12      # F on every state node: MIM + input gates + dummies + wiring (R1)
WS = 149.98            # rad/s, puts the -3 dB geometric centre of H(s/ws) at 30 Hz

# ---- Devices --------------------------------------------------------------------------------------
L_UNIT = 490.0         # um of 0.42 um wide pfet_01v8 in series for gm_u at V_TUNE ~ 45 mV, V_ov 0.3 V
L_MAX = 20.0           # the W = 0.42 um bin spans L 8 to 20 um; longer is a series stack
W1 = 0.42              # every input device, dummy and the replica: one width, one mobility law (R10)
CGG_PER_UM = 3.1e-15   # F/um of a 0.42 um wide unit in triode (62 fF for 0.42 x 20 um, tt, one .op)
I_B = 200e-12          # A per regulation branch at I_REF = 2 nA (vb mirrors I_REF / 10)
I4_UNIT = 630e-12      # A through M4 and the mirror of a gm_u cell at 2 nA, tt (I1 ~ 830 pA - I_B)
CF_SIGNAL = 100e-15    # F, Y-to-X lead on the side that carries the signal: PM >= 45 deg at 8 nA, least lag at 30 Hz
CF_QUIET = 250e-15     # F, on a side whose x carries a dummy, or no signal: more margin, no lag cost
# gm_a1n's side a (vcml on its gate, the dummy on its x, driving the mirror, not a state), the slowest x of the n
# cells: with the bias law of cells/vcmgen.spice its drain conductance g_x ~ beta (V_S - V_TUNE / 2) no longer grows
# with I_REF, and at 8 nA it read 42.0 deg at ff_hot at 250 fF, 52.3 at 400 fF (cell_loop, docs/failures.md 51).
# The other n cells' side a keep 66 deg or more at 250 fF; a larger CF_a there cost the supply rejection (CK_b).
# gm_in's side a (the mirror's side): cut so that the two sides' leads charge alike under the common mode (side
# a's y moves by 1 / gm4 + 1 / gm6 per unit of stack current, side b's by 1 / gm4 alone; docs/failures.md 43, 54)
SIDE_A_LEAD = {"gm_a1n": 400e-15, "gm_in": 130e-15}   # side a's lead where it is not CF_QUIET or CF_SIGNAL
# What else each state node carries, beyond the input gates and wiring: the writing cells' outputs, which the
# regulation loop of the side whose M4 drives the output makes a capacitance C_loop ~ gm4 / w_loop ~ CF g_x / gm2:
# ~3.4 fF per fF of that side's lead and unit of k at tt, 30 Hz (R16; docs/failures.md 19, 30). OUT_LOAD is each
# node's share at 30 Hz, where the filter works (nodes bench, tt, 27 C: the node totals minus what the MIMs, gates
# and wiring were sized for, iterated once; again after the positive cells' quiet leads were cut, R3), from which
# the MIMs are sized; and once more after x6's writers' leads were cut (R16). The shares differ (0.7 pF on x1,
# 4.2 pF on x6) and move with corner and temperature (+7% at 0 C, -7% at 70 C, tt), so the nodes drift apart by ~1.7%
# off 27 C (row node_match, open: docs/failures.md 30). Refitted after the leads below were raised for the new bias
# law (docs/failures.md 51): each share less the node's shortfall from 20 pF in the nodes bench at tt, 2 nA. gm_in's
# side-b lead, raised for the common mode (docs/failures.md 54), put ~2 pF more on x6 (22.03 pF in the CI run of
# 4d02c71); a refit for it is not in (docs/failures.md 57).
OUT_LOAD = {"x1": 0.746e-12, "x2": 1.149e-12, "x3": 1.455e-12, "x4": 1.615e-12, "x5": 2.181e-12, "x6": 4.142e-12}
# Leads of the sides whose M4 drives y. y has no MIM: it is the outputs of gm_c2, gm_c4 and gm_load, gm_load's
# gates and wiring, and its pole gm_load / C_y was ~275 Hz (C_y 6.4 pF: ~3.2 pF gm_c2's side b, ~1.4 pF gm_load's,
# ~0.9 pF gm_c4's). These leads are cut as far as those loops keep their margin at 8 nA in place (tt: gm_c2 side b
# 78.6 deg at 60 fF, 44.2 deg at 45 fF; gm_load side b 111.6 deg at 70 fF, 1.4 deg at 40 fF with LOAD 4; gm_c4 side
# b 68.7 deg at 100 fF), and LOAD is 8, so that y's pole passes 20 fc (R16; docs/failures.md 29).
# The quiet side b of the positive cells and of gm_in drives the output too, and its lead sets their Re(Y_out):
# at 30 Hz the booster, past its pole, sees x's conductance through the lead, a loss ~ w^2 CF^2 g_x / gm2^2 that
# the 250 fF of CF_QUIET made 2 to 3 times the negative cells' (gm / Re(Y_out) 476 to 602 at 1 nA, tt). These
# leads are cut as far as that side's loop keeps ~50 deg at 8 nA at ff_hot (side by side: gm_a1p 49.3 deg at
# 185 fF, 46.3 at 170; gm_a2p to gm_a5p and gm_in 52 to 62 deg), the small-k cells, whose x is slowest, least
# (docs/failures.md 34). With the bias law of cells/vcmgen.spice, g_x ~ beta (V_S - V_TUNE / 2) no longer grows with
# I_REF and the loops at 8 nA lost ~10 deg (gm_a1p side b 41.3 deg at 185 fF at ff_hot): raised ~20% (gm_a1p 47.7
# deg at 230 fF, cell_loop at ff_hot; docs/failures.md 51).
# gm_in's side b is raised instead, to balance SIDE_A_LEAD's for the common mode (docs/failures.md 54; its loop 91.8 deg).
QUIET_LEAD = {"gm_c2": 60e-15, "gm_c4": 100e-15, "gm_a1p": 230e-15, "gm_a2p": 185e-15, "gm_a3p": 160e-15,
              "gm_a4p": 140e-15, "gm_a5p": 105e-15, "gm_in": 250e-15}
# The signal side b of x6's negative writers, gm_d and gm_a5n, drives x6 too: x6 carried the largest share (5.3 pF
# after the R3 cuts, 7.2 before) and set node_match. These leads are cut towards their margin at 8 nA (side b
# alone, scratch copy of cell_loop before MP went to 16 um: gm_d 48.6 deg at 60 fF at ff_hot, 31.8 deg at 50 fF at
# tt; gm_a5n 48.9 deg at 65 fF at ff_hot) and kept 5 fF above it; cell_loop measures both in place at 8 nA
# (docs/failures.md 30, attempt 3). Raised 15 fF each for the new bias law (gm_d 37.5 deg at 65 fF at ff_hot, 8 nA;
# docs/failures.md 51).
SIGNAL_LEAD = {"gm_load": 70e-15, "gm_d": 80e-15, "gm_a5n": 85e-15}
X6_WRITERS = ("gm_d", "gm_a5n")
Y_WRITERS = ("gm_c2", "gm_c4", "gm_load")
OUT_WHY = "quiet side that drives the output: its lead sets Re(Y_out) at 30 Hz; cut as far as its loop allows (R3)"
# The replica's stack is this much shorter than L_UNIT: the servo sets its large-signal gm over V_REF (inputs at
# VCM +- 100 mV), which the triode stack's curvature puts 0.59% (tt), 0.32% (ss_cold) and 0.82% (ff_hot) below
# the small-signal gm at VCM that the slaves run at (DC sweep of one 25-unit stack at each corner's VCM and
# V_TUNE); the cells read 0.62 / 0.67 / 1.22% high against it (cell_loop, CI run of 26fae5c). Shortening the
# replica moves every slave's gm down alike (R10, docs/failures.md 25). 0.85% left the cells -0.47 to +0.40% off
# over the corners (signoff run, 2026-12-23); 0.685% centres that spread, with DELTA_L below.
# The replica's drains also sat 0.16% of V_TUNE off the slaves' (-0.16% at tt and ss_cold, +0.27% at ff_hot): its
# cascode M3 was drawn as three 4/0.8 fingers, another W bin of the kit's model than the slaves' one 12/0.8 device,
# so the same I_B left M2 another V_SD. Drawn as one 12/0.8 finger (layout/servo.tcl) it tracks them, and the cells
# read -0.36 to +0.24% over the three corners (cell_gm, docs/failures.md 25, attempt 3).
REP_SHORT = 0.00685
# Supply ripple (R21: the states, vcml and every x follow VDD). Side a's booster output y_a is the mirror diode's
# V_GS4 above VSS, while x_a sits V_TUNE below VDD, so its lead CF_a carries j w CF_a v_dd into y_a. The booster
# takes that current off M3, so x_a moves by j w CF_a v_dd / gm2 and the triode stack's drain conductance
# (~ beta V_S, against gm = beta V_TUNE) turns it into j w CF_a v_dd g_ds / gm2 through the mirror into out: a
# capacitance of 1 to 8 pF to VSS on each state node at 1 nA, ~1 / I_REF (scratch probe, docs/failures.md 40).
# CK_b (k_b, the I_B sink's cascode source, to VDD) takes the same current off side b's sink, so side b's booster
# gives up as much, x_b moves as x_a does and the mirror cancels the two. k_b is off the booster's path (its pole
# gm8 / C_K lowers the sink's output impedance only where y_b's own capacitance already rules). Side b's y rides on
# out, with M4b's body effect: it moves (n - 1) v_dd against x_b, which its booster pays for through CF_b and
# y_b's own ~60 fF; CK_b is larger by that. What is left, j w CF_a v_dd not passed through the loop, is about
# what each state node's wiring to VSS already draws. A MIM from M2a's drain to VSS, or from x_b to VSS, did the
# same and cost the loops 20 to 30 deg (docs/failures.md 41, 42).
# gm_in (drawn, both inputs signal, the layout's own couplings) was nulled by hand in the scratch probe.
BODY = 0.19            # n - 1 of M4 at tt: y_b moves 0.187 V per V of supply against x_b (scratch probe)
C_Y_OWN = 60e-15       # F on y_b besides CF_b that its booster charges (M3's drain, M4's gate, MP and M8)
# gm_in's: the hand null's 60 fF at CF_b 90 fF, plus BODY on the 160 fF more of CF_b that balances its leads
# (docs/failures.md 54; psr -23.4 dB at tt with it, 55).
SUPPLY_TRIM = {"gm_in": 90e-15}   # extra on CK_b, F, in place of BODY's rule
# Length of MP, the booster output's power-down switch. Off, at 70 C on ff, its drain conductance (DIBL) at 0.42/4
# was 0.11 pS, as much as the two cascodes on y together, and halved the booster's DC gain: gm / Re(Y_out) of
# every cell fell below 1000 at 1 nA (docs/failures.md 34). 16 um in every cell and the replica: its off current
# (0.65 pA at ff_hot) passes M2 beside I_B and moves V_SG2, so a replica left at 4 um read every cell's gm 0.2%
# high at ff_hot.
L_MP = 16.0
# A unit's gm goes as 1 / (L - dL): the series stacks of 15 to 20 um units read higher the shorter their units,
# by dL 0.23 um at tt, 0.55 um at ss_cold and 0.06 um at ff_hot (fitted to the fifteen cells' gm errors of that
# run, within 0.09%). Each stack's units are drawn DELTA_L x (1 - L / L_rep) longer, so that at dL = DELTA_L every
# stack has the replica's relative error; gm_in (drawn, 17.83 um units) keeps its length and the residue, at most
# 0.27% at ss_cold. 0.41 um is the value that makes the worst cell least over the three corners.
DELTA_L = 0.41
L_REP = (1 - REP_SHORT) * L_UNIT / math.ceil((1 - REP_SHORT) * L_UNIT / L_MAX - 1e-9)   # the replica's unit, unrounded


def junction(w):
    """ad, as, pd, ps for a single finger: 0.29 um of diffusion beyond the gate."""
    return f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def fet(name, d, g, s, b, kind, w, l, why=""):
    line = f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w:.4g} l={l:.4g} {junction(w)}"
    return line + (f" ; {why}" if why else "")


def mim(name, top, bottom, farads, why=""):
    """cap_mim_m3_1 as squares: C = 2 fF/um2 * (w + 0.15)(l + 0.15) at the nominal corner."""
    side = math.sqrt(farads / 2e-15) - 0.15
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}" + (f" ; {why}" if why else "")


def stack(k, scale=1.0, dl=0.0):
    """Units in series and their length for a coefficient k (in gm_u): L = scale x L_UNIT / k, each unit then
    dl x (1 - unit / the replica's unit) longer (DELTA_L)."""
    total = scale * L_UNIT / k
    units = math.ceil(total / L_MAX - 1e-9)
    unit = total / units
    return units, round((unit + dl * (1 - unit / L_REP)) / 0.005) * 0.005


def series(prefix, top, bottom, gate, units, length, note):
    lines, node = [], top
    for i in range(units):
        nxt = bottom if i == units - 1 else f"{prefix}_{i + 1}"
        lines.append(fet(f"X{prefix}_{i}", nxt, gate, node, "vdd", "pfet", W1, length, note if i == 0 else ""))
        node = nxt
    return lines


def cell(name, k, signal, about, monitor=False, scale=1.0):
    """One VLPT cell. signal: 'p' (state on inp, positive, through the mirror), 'n' (state on inn,
    negative, direct), 'pn' (both inputs carry signal: gm_in), '' (DC only: the replica).
    monitor: side a's drain is a port too (the replica's, for V_TUNE's test monitor).
    scale: the input stacks' length against L_UNIT / k (the replica's predistortion)."""
    units, lu = stack(k, scale, 0.0 if name in ("gm_in", "gm_rep") else DELTA_L)
    i4 = max(k * (I4_UNIT + I_B) - I_B, 0.3 * I4_UNIT)
    wm = max(2.0, round(2.0 * i4 / I4_UNIT * 2) / 2)        # mirror width: one current density in all cells
    lines = [f"* {name}: {about}",
             f"* Generated by tools/gen_cells.py; do not edit. gm = {k:g} gm_u = {k * GM_U * 1e9:.4g} nA/V at the servo's V_TUNE.",
             f"* Input devices: {units} x (0.42 x {lu:g} um) in series = {units * lu:.1f} um"
             + (f" ({scale:g} L_UNIT / k: REP_SHORT, the replica's predistortion)." if scale != 1.0 else
                " (L_UNIT / k)." if name == "gm_in" else " (L_UNIT / k; units DELTA_L-corrected)."),
             f".subckt {name} inp inn out vc vb vdc vcas pd vdd vss" + " xa" * monitor]
    if monitor:
        lines.insert(-1, "* xa, side a's drain, is a port: V_TUNE = VDD - V(xa); the test buffer's gate is its only load.")
    leads = {}
    for side, gate, drive in (("a", "inp", "za"), ("b", "inn", "out")):
        # The lead is small only where the signal passes; elsewhere (dummy side, gm_in, replica) it is large.
        quiet = not ((signal == "p" and side == "a") or (signal == "n" and side == "b"))
        lines.append(f"* side {side}: M1{side} on {gate}, drain x{side} held at VDD - V_TUNE")
        lines += series(f"M1{side}", "vdd", f"x{side}", gate, units, lu,
                        "triode input unit; series length sets gm = beta V_TUNE")
        lines.append(fet(f"XM2{side}", f"w{side}", "vc", f"x{side}", "vdd", "pfet", 4, 20,
                         "common-gate sense, I_B; 80 um2 keeps V_SG2 spread ~0.65 mV; x = V_C + V_SG2"))
        # M3 is one 12/0.8 device in every cell and in the drawn replica and gm_in: W = 4 fingers are another W bin
        # of the model, and move x by ~0.1 mV against V_C (docs/failures.md 25, attempt 3)
        lines.append(fet(f"XM3{side}", f"y{side}", "vdc", f"w{side}", "vdd", "pfet", 12, 0.8,
                         "cascode; W/L 75x M2's, so at vdc = V_C it leaves V_SD2 ~ 140 mV at any V_TUNE"))
        lines.append(fet(f"XM8{side}", f"y{side}", "vcas", f"k{side}", "vss", "nfet", 2, 4,
                         "cascode of the I_B sink: raises the booster's output resistance"))
        lines.append(fet(f"XM7{side}", f"k{side}", "vb", "vss", "vss", "nfet", 2, 20,
                         "I_B = I_REF / 10; 40 um2 keeps its mismatch ~1.5% (0.13 V x 1.5% offset)"))
        lines.append(fet(f"XM4{side}", f"x{side}", f"y{side}", drive, "vss", "nfet", 1, 2,
                         "regulating device: carries I1 - I_B out of x"))
        lines.append(fet(f"XMP{side}", f"y{side}", "pd", "vss", "vss", "nfet", W1, L_MP,
                         "pd high: parks the booster output at VSS (M4 off), else only off drains hold it; "
                         "L = 16: off, its drain conductance (DIBL) was half of y's at ff_hot at L = 4 (R3)"))
        if not quiet:
            why = "lead from x to the booster output on the signal side: PM >= 45 deg at 8 nA, least lag at 30 Hz"
        elif signal == "":
            why = "lead from x to the booster output; the replica carries no signal, so both sides take the larger lead"
        elif signal == "pn":
            why = "both inputs carry signal, and each x carries the other input's dummy: the larger lead"
        else:
            why = "larger lead on the quiet side: its x carries the dummy's load"
        # QUIET_LEAD and SIGNAL_LEAD name side b's lead, the side whose M4 drives the cell's output
        # SIDE_A_LEAD names side a's where it departs from them
        table = (QUIET_LEAD if quiet else SIGNAL_LEAD) if side == "b" else SIDE_A_LEAD
        lead = table.get(name, CF_QUIET if quiet else CF_SIGNAL)
        if side == "b" and name in table:
            if name in Y_WRITERS:
                why = "the side whose M4 drives y: its lead sets its share of y's capacitance; cut for y's pole (R16)"
            elif name in X6_WRITERS:
                why = "signal side that drives x6: its lead sets x6's share of loop-induced capacitance; cut (R16)"
            else:
                why = OUT_WHY
        lines.append(mim(f"XCF{side}", f"y{side}", f"x{side}", lead, why))
        leads[side] = lead
    if signal:
        # the supply's path through side a's lead, undone (BODY above); the replica carries no signal
        extra = SUPPLY_TRIM.get(name, BODY * (leads["b"] + C_Y_OWN))
        lines.append(mim("XCKb", "kb", "vdd", leads["a"] + extra,
                         "supply: takes CF_a's ripple current off side b's sink, so x_b moves as x_a does"))
    lines.append("* low-voltage cascode mirror: side a's current is mirrored into out and subtracted")
    lines.append(fet("XM5a", "za", "vcas", "pa", "vss", "nfet", wm, 4, "mirror cascode, same density in every cell"))
    lines.append(fet("XM6a", "pa", "za", "vss", "vss", "nfet", wm, 10, f"mirror input, {wm:g} x 10 um: ~{i4 * 1e12:.0f} pA"))
    lines.append(fet("XM5b", "out", "vcas", "pb", "vss", "nfet", wm, 4, "output cascode: gm*Rout >= 1000 (R3)"))
    lines.append(fet("XM6b", "pb", "za", "vss", "vss", "nfet", wm, 10, "mirror output"))
    # Gate-drain feedthrough of a triode stack is half its gate capacitance; a dummy of half the length
    # on the same input, its channel on the other side's x, cancels it (second review, case 1). It goes
    # only on the side that carries no signal, so the signal side's x stays fast.
    dummies = {"p": [("inp", "xb")], "n": [("inn", "xa")], "pn": [("inp", "xb"), ("inn", "xa")], "": []}[signal]
    half_units, half_lu = stack(2 * k)
    for gate, x in dummies:
        lines.append(f"* dummy on {gate}: {half_units} x (0.42 x {half_lu:g} um), source and drain on {x}")
        for i in range(half_units):
            lines.append(fet(f"XMD{x}_{i}", x, gate, x, "vdd", "pfet", W1, half_lu,
                             "cancels M1's gate-drain feedthrough" if i == 0 else ""))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cells():
    """(name, k, signal side, what it does, input node, reference node, output node)."""
    table = []
    for i, a in enumerate(A, start=1):
        table.append((f"gm_a{i}p", a, "p", f"+a{i}: x{i + 1} into x{i}", f"x{i + 1}", "vcm", f"x{i}"))
        table.append((f"gm_a{i}n", a, "n", f"-a{i}: x{i} into x{i + 1}", "vcm", f"x{i}", f"x{i + 1}"))
    table.append(("gm_d", D, "n", "-D: damping of x6", "vcm", "x6", "x6"))
    table.append(("gm_in", B, "pn", "-B: sensor into x6, inputs swapped (R9)", "inn", "inp", "x6"))
    for node, tap in TAPS.items():
        table.append((f"gm_c{node}", tap * LOAD, "p", f"tap {tap:g} x LOAD: x{node} into y", f"x{node}", "vcm", "y"))
    table.append(("gm_load", LOAD, "n", "load of y: y = 0.944 x2 + 0.245 x4", "vcm", "y", "y"))
    return table


def gate_load(k, signal_input):
    """Gate capacitance that a cell of coefficient k puts on its signal input (stack + its dummy)."""
    return CGG_PER_UM * W1 / 0.42 * (L_UNIT / k) * (1.5 if signal_input else 1.0)


def filter_netlist(table):
    loads = {f"x{i}": 0.0 for i in range(1, 7)}
    for name, k, signal, _, inp, inn, out in table:
        for node in (inp, inn):
            if node in loads:
                loads[node] += gate_load(k, True)
    wire = 0.2e-12      # estimated wiring on each state node until layout
    lines = ["* filter: the sixth-order orthonormal gm-C ladder of CHOLA (15 VLPT cells, six state nodes)",
             "* Generated by tools/gen_cells.py; do not edit.",
             f"* Each state node totals C_NODE = {C_NODE * 1e12:g} pF: MIM + input gates + dummies + the writing cells'",
             f"* outputs + {wire * 1e12:g} pF wiring (R1); the ac bench prints each node's total (node_c*_pf).",
             "* The MIMs' bottom plates are on VDD, the rail that the cells' reference vcml and their input devices'",
             "* sources follow: supply ripple then moves each state with its cells' reference, not against it (R21).",
             ".subckt filter inp inn y vcm vc vb vdc vcas pd vdd vss"]
    for name, k, signal, about, inp, inn, out in table:
        lines.append(f"X{name} {inp} {inn} {out} vc vb vdc vcas pd vdd vss {name} ; {about}")
    for node, gates in loads.items():
        farads = C_NODE - gates - wire - OUT_LOAD[node]
        lines.append(mim(f"XC{node}", node, "vdd", farads,
                         f"{farads * 1e12:.3f} pF = {C_NODE * 1e12:g} pF - {gates * 1e12:.3f} pF gates - "
                         f"{OUT_LOAD[node] * 1e12:.3f} pF of cell outputs - wiring; bottom plate on VDD (R21)"))
        lines.append(f"CW{node} {node} vss {wire:g} ; estimated wiring")
    lines.append("CWy y vss 0.1p ; estimated wiring of y to the mux and buffer")
    lines.append(".ends filter")
    return "\n".join(lines) + "\n"


def main(folder):
    folder = Path(folder)
    table = cells()
    for name, k, signal, about, *_ in table:
        (folder / f"{name}.spice").write_text(cell(name, k, signal, about))
    (folder / "gm_rep.spice").write_text(cell("gm_rep", 1.0, "", "servo replica: one gm_u at V_REF", monitor=True,
                                              scale=1 - REP_SHORT))
    (folder / "filter.spice").write_text(filter_netlist(table))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells")
