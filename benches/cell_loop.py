"""cell_loop: the gm cells' drain-regulation loops measured in place, in the trimmed chip, by Tian's method.

Loops (R14). Every cell side closes a loop from its booster output y (ya, yb) to the gate of M4. In copies
of the cells (NAME_lb; no product netlist changes) M4's gate moves to a node g, with a 0 V source from y to
g and a current source into y; a copy of cells/filter.spice (filter_lb) uses the copies for the cells of
IN_PLACE only, and a copy of chola_core uses it; the bench sources are the harness's. The trim is the
harness's (27 C, 1.8 V), then the corner; each loop is then Tian's two .ac runs with every other break
closed; PM is read from 5 times the scale's centre up (margin() says why). Prints trim_code, pm1_deg to pm8_deg
(worst over the loops measured at that I_REF), pm_deg (worst of all, the row cell_stability),
pm_<cell>_deg (worst over both sides and the scales measured) and fu_<cell>_hz there.
The bias generator has no loop to break: its vb, vcas and vcm are diode-connected stacks, one node each.

gm, gm*Rout, the lag of gm and the saturation margins are cell_gm's (benches/cell_gm.py).
"""

import re

import numpy as np

from chola import measure
from chola.bench import ROOT, Chip, Corner, note, say, sources, stopwatch, subckt

# R14's set: the three cells on y and gm_a1p, the ladder cell with least margin side by side, both sides, at the
# four scales: 32 loops, 64 .ac, and 40 more for the ladder at 8 nA. Each .ac recomputes the ~1600-device operating point; from scratch that is 20 to
# 30 s of gmin stepping, so the first .ac at a scale pins its operating point (Chip.pin_op) and the other fifteen
# converge from it in ~2 s each (cell_loop at tt, 2026-12-23: 4 .ac in 7 s).
# At 8 nA, where every loop had its least margin, the other ladder cells of the schematic too (gm_in, drawn, and
# the replica inside the drawn servo are simulated extracted, and their devices have the layout's names).
R14 = ("gm_c2", "gm_c4", "gm_load", "gm_a1p")
LADDER = tuple(f"gm_a{i}{s}" for i in range(1, 6) for s in "pn" if (i, s) != (1, "p")) + ("gm_d",)
IN_PLACE = {1: R14, 2: R14, 4: R14, 8: R14 + LADDER}
AC = "ac dec 20 1 1meg"          # 121 points; the booster loops cross between ~10 kHz and ~200 kHz


def broken(netlist, name):
    """The cell's subcircuit from the run's netlist, renamed NAME_lb, with both loops broken for Tian:
    M4's gate moved from y to g, a 0 V source from y to g and a current source into y (ac 0 until used)."""
    text = re.sub(rf"(?i)^\.subckt\s+{name}\b", f".subckt {name}_lb", subckt(netlist, name))
    for side in "ab":
        text, found = re.subn(rf"(?im)^(XM4{side}\s+\S+\s+)y{side}\b", rf"\g<1>g{side}", text)
        if found != 1:
            raise SystemExit(f"{name}: no single M4{side} gate on y{side} to break")
        text = re.sub(r"(?im)^\.ends\b", f"Vtb{side} y{side} g{side} dc 0 ac 0\nItb{side} 0 y{side} dc 0 ac 0\n.ends", text)
    return text


def swap(text, pattern, old, new):
    """Replace the subcircuit name `old` by `new` on the single instance line matching pattern."""
    text, found = re.subn(rf"(?im)^({pattern}\s.*\s){old}(\s*(;.*)?)$", rf"\g<1>{new}\g<2>", text)
    if found != 1:
        raise SystemExit(f"no single {pattern} instance of {old} to replace")
    return text


def chip_lines(netlist, names):
    """Broken copies of the named cells, a copy of cells/filter.spice (filter_lb) in which only their
    instances use them, and a copy of chola_core whose Xfilt is filter_lb."""
    filt = re.sub(r"(?im)^\.subckt\s+filter\b", ".subckt filter_lb", (ROOT / "cells" / "filter.spice").read_text())
    for name in names:
        filt = swap(filt, f"X{name}", name, f"{name}_lb")
    top = swap((ROOT / "cells" / "chola_core.spice").read_text(), "Xfilt", "filter", "filter_lb")
    return [broken(netlist, name) for name in names] + [filt, top]


def margin(f, t, n):
    """(crossing, PM) of an in-place loop. In place a ladder cell's side-a loop also runs through the ladder
    (its output state node, the neighbour cell, its own input): below and around the filter's band T is
    ~ -|T| (the ladder's lossless integrator pair), not the booster's +|T|. So PM is read from 5 times the
    scale's centre (15 n Hz) up, and it is an error if |T| falls below 1 anywhere beneath that."""
    keep = f >= 5 * 15.0 * n
    if np.any(np.abs(t[~keep]) < 1):
        raise SystemExit(f"|T| falls below 1 under {5 * 15.0 * n:g} Hz: the crossing is not the booster's")
    return measure.phase_margin(f[keep], t[keep])


def tian(chip, name, side, pin=False):
    """Loop gain of one cell side in the chip (all other breaks closed): two .ac runs. pin: the first is the
    first at these conditions, and its operating point is pinned (Chip.pin_op) for every later run."""
    path = f"xchip.xfilt.x{name}"
    runs = []
    for v, i in ((1, 0), (0, 1)):
        chip.ng.cmd(f"alter @v.{path}.vtb{side}[acmag]={v}")
        chip.ng.cmd(f"alter @i.{path}.itb{side}[acmag]={i}")
        chip.ng.cmd(AC)
        runs.append((chip.ng.vec(f"v({path}.y{side})"), chip.ng.vec(f"v.{path}.vtb{side}#branch")))
        if pin and v:
            chip.pin_op()
    chip.ng.cmd(f"alter @i.{path}.itb{side}[acmag]=0")
    (a, b), (c, d) = runs
    return chip.ng.vec("frequency").real, measure.tian_loop_gain(a, b, c, d)


def in_place(corner, netlist, clock):
    """Trim, then the loops of IN_PLACE."""
    names = sorted({name for group in IN_PLACE.values() for name in group})
    chip = Chip(corner, "cell_loop: CHOLA after trim, booster outputs broken", chip_lines(netlist, names) + sources(),
                parents=())
    clock("chip loaded")
    code, _ = chip.trim()
    chip.restore()
    chip.alter("alter @vsp[acmag]=0")     # the sensor's drive, which the trim's .ac needs, off: only the break drives
    say("trim_code", code)
    clock(f"trim search ({len(chip.responses)} .ac)")
    per_scale, per_cell, runs = {}, {}, 0
    for n, group in IN_PLACE.items():
        chip.alter(f"alter iref dc={n}e-9")
        first = True
        for name in group:
            for side in "ab":
                f, t = tian(chip, name, side, pin=first)
                first = False
                fu, pm = margin(f, t, n)
                runs += 2
                note(f"{name} side {side} at {n} nA: PM {pm:.2f} deg at {fu / 1e3:.2f} kHz; T(1 Hz) {abs(t[0]):.3g}"
                     f" at {np.degrees(np.angle(t[0])):.0f} deg")
                if pm < per_cell.get(name, (np.inf,))[0]:
                    per_cell[name] = (pm, fu, side, n)
                per_scale[n] = min(per_scale.get(n, np.inf), pm)
            clock(f"{name} at {n} nA (4 .ac)")
    for n in per_scale:
        say(f"pm{n}_deg", per_scale[n])
    say("pm_deg", min(per_scale.values()))
    for name, (pm, fu, side, n) in per_cell.items():
        say(f"pm_{name.removeprefix('gm_')}_deg", pm)
        say(f"fu_{name.removeprefix('gm_')}_hz", fu)
    note(f"{runs} .ac for the loops, {len(chip.responses)} for the trim")


def main():
    clock = stopwatch()
    corner = Corner()
    in_place(corner, open(corner.netlist).read(), clock)


if __name__ == "__main__":
    main()
