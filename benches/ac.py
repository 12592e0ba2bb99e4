"""ac: the chip's transfer V(OUT)/V(INP-INN) after trim, at the corner's temperature and supply.

Prints trim_code, fc_hz (rows fc, fc_mismatch), shape_err_db (row shape), gain_err30_db, peak_db, the phase
error against scaled H at fc and at 2 fc (phase_err_fc_deg, phase_err_2fc_deg: negative where OUT lags),
the output node's lag behind the sum of the states it taps (y_lag_fc_deg, y_lag_2fc_deg: y against
0.944 x2 + 0.245 x4, R16) and the single pole that lag implies at fc (y_pole_hz), vtune_mv and vcm_v (from the .ac's own operating point), and the
trim search (fc at each code tried, 27 C and 1.8 V). Where the corner's temperature and supply are the
trim's, the search's own .ac at the code found is the response (the same circuit at the same operating
point). It writes the response after trim, with scaled H beside it, to response.csv in the run's folder
(tools/plots.py draws it). The state nodes' capacitances are the nodes bench's.
"""

import numpy as np

from chola import measure
from chola.bench import Chip, Corner, note, say, sources
from gen_cells import TAPS


def main():
    corner = Corner()
    chip = Chip(corner, "ac: CHOLA after trim", sources())
    code, seen = chip.trim()
    note("trim search at 27 C, 1.8 V: " + ", ".join(f"code {c}: {fc:.3f} Hz" for c, fc in sorted(seen.items())))
    chip.restore()
    if chip.at_trim_conditions():
        (f, h), nodes, op = chip.responses[code], chip.nodes[code], chip.ops[code]
    else:
        f, h = chip.ac()
        nodes, op = chip.last_nodes, chip.last_op
    fc = measure.fc_hz(f, h)
    say("trim_code", code)
    say("fc_hz", fc)
    say("shape_err_db", measure.shape_err_db(f, h, fc))
    say("gain_err30_db", measure.gain_err_db(f, h, 30.0))
    say("peak_db", 20 * np.log10(abs(h).max()))
    say("phase_err_fc_deg", measure.phase_err_deg(f, h, fc))
    say("phase_err_2fc_deg", measure.phase_err_deg(f, h, 2 * fc))
    taps = sum(weight * nodes[f"x{node}"] for node, weight in TAPS.items())
    lag = measure.lag_deg(f, nodes["y"], taps, fc)
    say("y_lag_fc_deg", lag)
    say("y_lag_2fc_deg", measure.lag_deg(f, nodes["y"], taps, 2 * fc))
    say("y_pole_hz", measure.pole_hz(fc, lag))
    href = measure.scaled_h(f)
    np.savetxt(corner.folder / "response.csv", np.column_stack([f, abs(h), np.angle(h, deg=True), abs(href)]),
               delimiter=",", header="f_hz,mag,phase_deg,mag_scaled_h", comments="")
    say("vtune_mv", op["vtune_mv"])
    say("vcm_v", op["vcm_v"])


if __name__ == "__main__":
    main()
