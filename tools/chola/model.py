"""The real-number model (model/chola.sv) from Python: its parameter file, and runs of it in Icarus.

The parameter file is what benches/model.py measures at a corner; its keys are the model's (model/chola.sv
reads them and stops on any key it does not know or does not get):
    corner NAME | vdd_v V | ydc_v V             the corner; VDD; V(y) at the operating point
    cap I J F (I, J = 1..7)                      the nodes' capacitance matrix, x1..x6 and y
    cond I S                                     each node's own conductance
    coef CELL k | ratio CELL r                   each cell's design coefficient and measured ratio
    law_v N v..                                  the grid of the cells' large-signal laws (V)
    law CELL N F..                               cell CELL's law on that grid (unit slope at 0)
    servo_gmt N .. | servo_gmu N .. | servo_vtune N ..   gm_u and V_TUNE against gm_t = I_T / V_REF
    bias_iref N .. | bias_vcm N ..               VCM against I_REF
    ybuf_in N .. | ybuf_out N ..                 OUT against V(y), SEL low
    vtbuf_in N .. | vtbuf_out N ..               OUT against VDD - V_TUNE, SEL and TEST high
"""

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
NODES = 7
# Each cell's input node, output node (1..7 = x1..x6, y; 0 = the sensor, INP - INN) and sign, as model/chola.sv
# has them (cells/filter.spice: gm_in's inputs are swapped, R9)
WIRING = {"gm_a1p": (2, 1, 1), "gm_a1n": (1, 2, -1), "gm_a2p": (3, 2, 1), "gm_a2n": (2, 3, -1),
          "gm_a3p": (4, 3, 1), "gm_a3n": (3, 4, -1), "gm_a4p": (5, 4, 1), "gm_a4n": (4, 5, -1),
          "gm_a5p": (6, 5, 1), "gm_a5n": (5, 6, -1), "gm_d": (6, 6, -1), "gm_in": (0, 6, -1),
          "gm_c2": (2, 7, 1), "gm_c4": (4, 7, 1), "gm_load": (7, 7, -1)}
CELLS = tuple(WIRING)
TABLES = (("servo_gmt", "servo_gmu", "servo_vtune"), ("bias_iref", "bias_vcm"), ("ybuf_in", "ybuf_out"),
          ("vtbuf_in", "vtbuf_out"))
SOURCES = ("model/chola.sv", "rtl/chola_seq.sv")
I_T_NUM, I_T_DEN = 5, 720       # I_T = I_REF x 5 (32 + code) / 720, as the servo sets it (model/chola.sv)


def i_t(iref, code):
    """The trimmed current the servo holds its replica at."""
    return iref * I_T_NUM * (32 + code) / I_T_DEN


def _row(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a table needs at least 2 finite values")
    return f"{values.size} " + " ".join(f"{x:.12e}" for x in values)


def write_params(path, p, header=()):
    """Write dict p (the keys above; cap a 7 x 7 array, cond 7 values, coef/ratio/law dicts by cell) to path.
    header: comment lines put first."""
    cap = np.asarray(p["cap"], dtype=float)
    cond = np.asarray(p["cond"], dtype=float)
    if cap.shape != (NODES, NODES) or cond.shape != (NODES,):
        raise ValueError("cap must be 7 x 7 and cond 7 values")
    if not (np.all(np.isfinite(cap)) and np.all(np.isfinite(cond))):
        raise ValueError("cap or cond holds nan or inf")
    lines = [f"# {line}" for line in header]
    lines += [f"corner {p['corner']}", f"vdd_v {p['vdd_v']:.12e}", f"ydc_v {p['ydc_v']:.12e}"]
    lines += [f"cap {i + 1} {j + 1} {cap[i, j]:.12e}" for i in range(NODES) for j in range(NODES)]
    lines += [f"cond {i + 1} {cond[i]:.12e}" for i in range(NODES)]
    for cell in CELLS:
        lines += [f"coef {cell} {p['coef'][cell]:.12e}", f"ratio {cell} {p['ratio'][cell]:.12e}"]
    lines.append("law_v " + _row(p["law_v"]))
    for cell in CELLS:
        if len(p["law"][cell]) != len(p["law_v"]):
            raise ValueError(f"law of {cell} is not on law_v's grid")
        lines.append(f"law {cell} " + _row(p["law"][cell]))
    for group in TABLES:
        for key in group:
            if len(p[key]) != len(p[group[0]]):
                raise ValueError(f"{key} and {group[0]} differ in length")
            lines.append(f"{key} " + _row(p[key]))
    Path(path).write_text("\n".join(lines) + "\n")


def laws(v, f, grid):
    """The cells' laws on the model's grid from one cell's measured law f at the points v (its input on inp,
    unit slope at 0): (F_one, F_diff). F_one = f through the points (measure.pchip, slope continuous): the law
    of every cell with one input on a node, on either pin (each side of a cell is its own triode device and
    booster, and the side whose gate rises loses current, so in the model's i = s k r gm_u F a cell fed on its
    inn has the same F). F_diff(u) = F_one(u / 2) - F_one(-u / 2): the law of gm_in, whose two sides see
    +u/2 and -u/2 of the sensor's differential u."""
    from chola import measure
    v, f, grid = (np.asarray(a, dtype=float) for a in (v, f, grid))
    if not (np.allclose(v, -v[::-1]) and np.allclose(grid, -grid[::-1])):
        raise ValueError("laws: the points and the grid must be symmetric about 0")
    law_one = measure.pchip(v, f, grid)
    law_diff = measure.pchip(v, f, grid / 2) - measure.pchip(v, f, -grid / 2)
    return law_one, law_diff


def read_params(path):
    """The dict that write_params wrote (for the records and for checks)."""
    p = {"coef": {}, "ratio": {}, "law": {}, "cap": np.zeros((NODES, NODES)), "cond": np.zeros(NODES)}
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "corner":
            p["corner"] = w[1]
        elif w[0] == "cap":
            p["cap"][int(w[1]) - 1, int(w[2]) - 1] = float(w[3])
        elif w[0] == "cond":
            p["cond"][int(w[1]) - 1] = float(w[2])
        elif w[0] in ("coef", "ratio"):
            p[w[0]][w[1]] = float(w[2])
        elif w[0] == "law":
            p["law"][w[1]] = np.array([float(x) for x in w[3:]])
        elif len(w) == 2:
            p[w[0]] = float(w[1])
        else:
            p[w[0]] = np.array([float(x) for x in w[2:]])
    return p


def compile_tb(tb, folder, step_ns=None):
    """Compile the model, the sequencer and the bench tb (a path under ROOT) into folder; the .vvp's path.
    step_ns: the model's step, where the bench takes one (its STEP_NS parameter)."""
    folder = Path(folder).resolve()          # run_vvp runs in folder: the .vvp's path must not be relative
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / (Path(tb).stem + ".vvp")
    step = [f"-P{Path(tb).stem}.STEP_NS={step_ns:g}"] if step_ns else []
    cmd = ["iverilog", "-g2012", *step, "-o", str(vvp), *(str(ROOT / s) for s in SOURCES), str(ROOT / tb)]
    run = subprocess.run(cmd, capture_output=True, text=True)
    if run.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed ({run.returncode}): {run.stdout}{run.stderr}")
    return vvp


def run_vvp(vvp, args, folder):
    """Run a compiled bench with plusargs; its printout. A non-zero exit or a $fatal fails."""
    run = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, cwd=folder)
    text = run.stdout + run.stderr
    if run.returncode != 0 or "FATAL" in text:
        raise RuntimeError(f"vvp {Path(vvp).name} failed ({run.returncode}): {text[-2000:]}")
    return text


def pulse_response(params, folder, code, iref, f, amp=0.02, width=2e-4, stop=0.25, step_ns=None, vvp=None):
    """The model's V(OUT) / V(INP - INN) at frequencies f, from its response to a pulse of height amp (V)
    and width (s), recorded to stop (s) (model/chola_fc_tb.sv). Returns (h, record) with record the
    (t, u, out) arrays. vvp: a bench compiled before (compile_tb), else it is compiled into folder."""
    from chola import measure
    folder = Path(folder)
    vvp = vvp or compile_tb("model/chola_fc_tb.sv", folder, step_ns)
    out = folder / "model_pulse.txt"
    out.unlink(missing_ok=True)
    run_vvp(vvp, [f"+chola_params={Path(params).resolve()}", f"+out={out.resolve()}", f"+code={code}",
                  f"+iref={iref:.9e}", f"+amp={amp:.9e}", f"+width={width:.9e}", f"+stop={stop:.9e}"], folder)
    if not out.is_file():
        raise RuntimeError("the model bench wrote no record")
    data = np.loadtxt(out, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise RuntimeError(f"{out}: expected 3 columns and at least 100 lines, got {data.shape}")
    t, u, v = data.T
    return measure.sampled_response(t, u, v, f), (t, u, v)


def drive(params, folder, code, iref, stop, amp=None, freq=None, samples=None, step_ns=None, vvp=None):
    """The model driven by a sine u = amp sin(2 pi freq t) from t = 0, or by samples (V, one a model step, the
    k-th applied from (k + 1/2) steps), recorded to stop (s) (model/chola_drive_tb.sv). Returns the arrays
    (t, u, out, y): time, INP - INN, OUT and V(y), one row a step. samples must cover the record. vvp: the
    bench compiled before (compile_tb, at step_ns), else it is compiled into folder. The model's printout is
    left in folder/model_drive.log (where a value left a table's range, the model says so there once)."""
    folder = Path(folder).resolve()
    if (samples is None) == (amp is None or freq is None):
        raise ValueError("drive: give either amp and freq, or samples")
    vvp = vvp or compile_tb("model/chola_drive_tb.sv", folder, step_ns)
    out = folder / "model_drive.txt"
    out.unlink(missing_ok=True)
    (folder / "model_drive.log").unlink(missing_ok=True)
    args = [f"+chola_params={Path(params).resolve()}", f"+out={out}", f"+code={code}", f"+iref={iref:.9e}",
            f"+stop={stop:.9e}"]
    if samples is None:
        args += [f"+amp={amp:.9e}", f"+freq={freq:.9e}"]
    else:
        samples = np.asarray(samples, dtype=float)
        if samples.ndim != 1 or not np.all(np.isfinite(samples)):
            raise ValueError("drive: samples must be a 1-D array of finite values")
        source = folder / "model_input.txt"
        np.savetxt(source, samples, fmt="%.9e")
        args.append(f"+input={source}")
    (folder / "model_drive.log").write_text(run_vvp(vvp, args, folder))   # the model's printout: its warnings
    if not out.is_file():
        raise RuntimeError("the model's drive bench wrote no record")
    data = np.loadtxt(out, ndmin=2)
    step = (step_ns or 20000.0) * 1e-9
    if data.shape[1] != 4 or data.shape[0] < int(stop / step):
        raise RuntimeError(f"{out}: expected 4 columns and {int(stop / step)} lines, got {data.shape}")
    return tuple(data.T)


def drive_peaks(folder):
    """The lowest and highest deviation (V) of each node x1 .. x6, y over the last drive run in folder, from the
    bench's printout: a 7 x 2 array."""
    log = Path(folder) / "model_drive.log"
    if not log.is_file():
        raise RuntimeError(f"{log} is missing: the drive bench did not finish")
    text = log.read_text()
    lines = [line for line in text.splitlines() if line.startswith("chola_drive_tb: peak v:")]
    if len(lines) != 1:
        raise RuntimeError(f"{folder}/model_drive.log: no peak line: the drive bench did not finish")
    try:
        peaks = np.array([float(w) for w in lines[0].split(":", 2)[2].split()])
    except ValueError:
        raise RuntimeError(f"{folder}/model_drive.log: the peak line is garbled") from None
    if peaks.size != 2 * NODES or not np.all(np.isfinite(peaks)):
        raise RuntimeError(f"{folder}/model_drive.log: {peaks.size} peaks, not {2 * NODES}")
    return peaks.reshape(NODES, 2)


def linear_response(p, gm_u, f):
    """The small-signal V(OUT) / V(INP - INN) of the model's equations with parameters p at gm_u (S), at the
    frequencies f, solved in the frequency domain: C s v = G v + b u, OUT = ybuf's slope at ydc times v7."""
    coef, ratio = p["coef"], p["ratio"]
    G = -np.diag(np.asarray(p["cond"], dtype=float))
    b = np.zeros(NODES)
    for name, (src, dst, sign) in WIRING.items():
        slope = np.interp(0.0, p["law_v"], np.gradient(p["law"][name], p["law_v"]))
        gm = sign * coef[name] * ratio[name] * gm_u * slope
        if src == 0:
            b[dst - 1] += gm
        else:
            G[dst - 1, src - 1] += gm
    out = np.interp(p["ydc_v"], p["ybuf_in"], np.gradient(p["ybuf_out"], p["ybuf_in"]))
    cap = np.asarray(p["cap"], dtype=float)
    return np.array([out * np.linalg.solve(2j * np.pi * fk * cap - G, b)[6] for fk in np.atleast_1d(f)])


def ideal_params(c_node=20e-12, c_y=5e-12, vdd=1.8, ydc=1.2):
    """The ideal ladder (tools/chola/ladder.py) as model parameters: equal node capacitance, no node loss,
    every ratio 1, linear cells and buffers, gm_u = gm_t. At I_T / V_REF = ws C_node the model's response
    is scaled H with y's pole at 8 gm_u / c_y. For tests and for the logic bench's model."""
    from gen_cells import cells
    coef = {name: k for name, k, *_ in cells()}
    cap = np.zeros((NODES, NODES))
    np.fill_diagonal(cap, [c_node] * 6 + [c_y])
    grid = np.linspace(-1.0, 1.0, 21)
    gmt = np.logspace(-11, -7, 41)
    iref = np.logspace(-10.5, -7.5, 13)
    return {"corner": "ideal", "vdd_v": vdd, "ydc_v": ydc, "cap": cap, "cond": np.zeros(NODES),
            "coef": coef, "ratio": {c: 1.0 for c in CELLS}, "law_v": grid, "law": {c: grid for c in CELLS},
            "servo_gmt": gmt, "servo_gmu": gmt, "servo_vtune": 15e6 * gmt,
            "bias_iref": iref, "bias_vcm": vdd - 0.9 - 0.03 * np.log(iref / 2e-9),
            "ybuf_in": np.array([-1.0, vdd + 1.0]), "ybuf_out": np.array([-1.0, vdd + 1.0]) - 0.2,
            "vtbuf_in": np.array([-1.0, vdd + 1.0]), "vtbuf_out": np.array([-1.0, vdd + 1.0]) - 0.4}


if __name__ == "__main__":
    # python3 -m chola.model FILE: the ideal parameters (ideal_params) into FILE, for the logic bench's model
    import sys
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m chola.model FILE")
    write_params(sys.argv[1], ideal_params(), header=(
        "Generated by tools/chola/model.py (python3 -m chola.model FILE); do not edit.",
        "The ideal ladder as the model's parameters (ideal_params): no figure measured on transistors."))
