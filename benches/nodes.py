"""nodes: each state node's total capacitance at 30 Hz, after trim, at the corner's temperature and at 0 C
and 70 C (R1, R16). About a quarter of each node's 20 pF is the writing cells' loop-induced output
capacitance, which moves with the loops; the common trim takes out what the nodes share, not their spread.

For each temperature, six .ac runs at 30 Hz, each with a 1 A AC current into one state node (a 0 A probe
source on each node, in a copy of cells/filter.spice: a bench instrument, in no product netlist): their
node voltages are the columns of Z(jw), and Y = Z^-1 holds each node's total admittance on its diagonal,
C_i = Im(Y_ii) / w, and on its ladder entries the transconductances in place, -Re(Y_ij). Prints
node_c<i>_pf at the corner's temperature, and at each temperature T (t0, t27 or the corner's, t70) the least
and greatest node (c_min_<T>_pf, c_max_<T>_pf) and their spread (c_spread_<T>_pct, (max - min) / mean),
the mean (c_mean_<T>_pf), the largest |C_i / mean - 1| over the temperatures (c_err_pct, row node_match), and the largest error of an in-place ladder coefficient against its design
ratio to a1, |(-Re Y_ij / -Re Y_12) / (a_ij / a_1) - 1| over the ten couplings (coef_err_<T>_pct).
"""

import re

import numpy as np

from chola import measure
from chola.bench import ROOT, Chip, Corner, say, sources
from gen_cells import A

F_PROBE = 30.0
TEMPS = (0.0, 70.0)


def probed_filter():
    text = (ROOT / "cells" / "filter.spice").read_text()
    probes = "\n".join(f"Ipr{i} 0 x{i} dc 0 ac 0" for i in range(1, 7))
    text, found = re.subn(r"(?im)^\.ends\b", probes + "\n.ends", text)
    if found != 1:
        raise SystemExit("cells/filter.spice: no single .ends")
    return text.splitlines()


def admittance(chip):
    """Y at F_PROBE: six .ac at one operating point, pinned after the first (Chip.pin_op)."""
    columns = []
    for i in range(1, 7):
        chip.ng.cmd(f"alter @i.xchip.xfilt.ipr{i}[acmag]=1")
        chip.ng.cmd(f"ac lin 1 {F_PROBE:g} {F_PROBE:g}")
        columns.append([complex(chip.ng.vec(f"v(xchip.xfilt.x{j})")[0]) for j in range(1, 7)])
        chip.ng.cmd(f"alter @i.xchip.xfilt.ipr{i}[acmag]=0")
        if i == 1:
            chip.pin_op()
    return measure.node_admittance(np.array(columns).T)


def main():
    corner = Corner()
    chip = Chip(corner, "nodes: CHOLA after trim", probed_filter() + sources(), parents=("chola_core",))
    code, _ = chip.trim()
    say("trim_code", code)
    chip.alter("alter @vsp[acmag]=0")
    w = 2 * np.pi * F_PROBE
    worst = 0.0
    for temp in (corner.temp,) + tuple(t for t in TEMPS if t != corner.temp):
        chip.at(temp, corner.vdd)
        y = admittance(chip)
        c = y.diagonal().imag / w * 1e12
        tag = f"t{temp:g}"
        if temp == corner.temp:
            for i, value in enumerate(c, start=1):
                say(f"node_c{i}_pf", value)
        say(f"c_min_{tag}_pf", c.min())
        say(f"c_max_{tag}_pf", c.max())
        say(f"c_mean_{tag}_pf", c.mean())
        say(f"c_spread_{tag}_pct", 100 * (c.max() - c.min()) / c.mean())
        worst = max(worst, 100 * np.max(np.abs(c / c.mean() - 1)))
        # couplings: +a_k from x(k+1) into x(k) is Y[k-1, k]; -a_k from x(k) into x(k+1) is Y[k, k-1]
        gm = {(k - 1, k): -y[k - 1, k].real for k in range(1, 6)} | {(k, k - 1): y[k, k - 1].real for k in range(1, 6)}
        unit = gm[(0, 1)] / A[0]
        say(f"coef_err_{tag}_pct", max(abs(value / (A[max(i, j) - 1] * unit) - 1) * 100 for (i, j), value in gm.items()))
    say("c_err_pct", worst)


if __name__ == "__main__":
    main()
