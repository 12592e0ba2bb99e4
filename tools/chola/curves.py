"""The curve files that benches leave in their run folders: writing and reading them, finding them in signoff's
folders, and the trim curve's figures. numpy only (tools/plots.py draws; only it imports matplotlib).

A curve file is a CSV: one header line of column names, then one row of numbers a point, every value finite.
signoff keeps each run in a folder of its own, named after the run and under the bench's name:

    build/signoff/chola/spec/ac/tt/response.csv          signoff run: a corner's run
    build/signoff/chola/spec/ac/tt_temp_0/response.csv   the same corner at a row's other temperature
    build/signoff/chola/spec/ac/tt_sample_3/...          a mismatch sample
    OUT/spec/ac/ss_cold/response.csv                     signoff sim ... --corner ss_cold --out OUT

so a run is found by its bench and its name, under whatever folder was given.

Every function checks its input and raises ValueError on a file or data that is missing, garbled or short.
"""

import csv
import re
from pathlib import Path

import numpy as np

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


# ---- curve files -------------------------------------------------------------------------------
def write_csv(path, columns):
    """Writes columns, a sequence of (name, values) of one length each, as a curve file (%.15g). Refuses
    names that are no identifier, columns of other lengths, and values that are not finite real numbers."""
    columns = list(columns)
    if not columns:
        raise ValueError(f"{path}: no columns")
    names = [name for name, _ in columns]
    if len(set(names)) != len(names) or not all(NAME.match(name) for name in names):
        raise ValueError(f"{path}: column names must be distinct identifiers: {names}")
    arrays = []
    for name, values in columns:
        a = np.asarray(values)
        if np.iscomplexobj(a):
            raise ValueError(f"{path}: column {name} is complex; write its magnitude or phase")
        a = a.astype(float)
        if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
            raise ValueError(f"{path}: column {name} must be a 1-D array of finite numbers")
        arrays.append(a)
    if len({a.size for a in arrays}) != 1:
        raise ValueError(f"{path}: columns of different lengths: " + ", ".join(f"{n} {a.size}" for n, a in zip(names, arrays)))
    np.savetxt(path, np.column_stack(arrays), delimiter=",", header=",".join(names), comments="", fmt="%.15g")


def read_csv(path, columns, min_rows=10, axis=None):
    """{name: array} of the named columns of a curve file (others are read and checked too). Raises if the
    file is missing, has no header or a column twice, lacks a named column, has a row of another length or a
    value that is not a finite number, or holds fewer than min_rows rows; with axis, if that column does not
    rise strictly."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run the bench that writes it")
    with open(path, newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows:
        raise ValueError(f"{path} is empty")
    header = [name.strip() for name in rows[0]]
    if len(set(header)) != len(header) or not all(NAME.match(name) for name in header):
        raise ValueError(f"{path}: the first line is no header of column names: {rows[0]}")
    wanted = list(columns) + ([axis] if axis and axis not in columns else [])
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (it has {', '.join(header)})")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}, line {number}: {len(row)} values under {len(header)} columns")
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise ValueError(f"{path}, line {number}: garbled: {','.join(row)}") from None
    data = np.array(values, dtype=float).reshape(len(values), len(header))
    if len(values) < min_rows:
        raise ValueError(f"{path}: {len(values)} rows, at least {min_rows} expected")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds nan or inf")
    out = {name: data[:, header.index(name)] for name in wanted}
    if axis and np.any(np.diff(out[axis]) <= 0):
        raise ValueError(f"{path}: column {axis} must rise strictly")
    return {name: out[name] for name in wanted}


# ---- run folders -------------------------------------------------------------------------------
def find_runs(folders, bench, filename):
    """{run name: path of filename} for every run of bench found under folders. A folder may be a run folder
    itself (.../BENCH/RUN, holding filename), or any folder above run folders (a signoff output folder, its
    spec/, the bench's folder, a folder of several --out folders). A run found twice, in two places, is an
    error: which one was meant is not known."""
    found = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise ValueError(f"{folder}: no such folder")
        if (folder / filename).is_file():
            candidates = [folder / filename]
        else:
            candidates = sorted(folder.rglob(filename))
        for path in candidates:
            if path.parent.parent.name != bench:
                continue
            run = path.parent.name
            if run in found and found[run].resolve() != path.resolve():
                raise ValueError(f"{bench} {run}: found twice, {found[run]} and {path}; give one of them")
            found[run] = path
    return found


def corner_runs(folders, bench, filename, corners):
    """{corner: path} of the named corners' own runs of bench (not their temperature or sample runs); a
    corner missing is an error that names the run to make."""
    found = find_runs(folders, bench, filename)
    missing = [c for c in corners if c not in found]
    if missing:
        raise ValueError(f"no {filename} of bench {bench} at {', '.join(missing)} under {', '.join(map(str, folders))}: "
                         f"run signoff sim CONFIG {bench} --corner {missing[0]} --samples 0 -j 1 --out FOLDER")
    return {c: found[c] for c in corners}


# ---- the trim curve ------------------------------------------------------------------------------
def trim_figures(codes, fc, bits=5):
    """Figures of fc against trim code over every code 0 .. 2^bits - 1, given in any order:
        monotonic       1 if fc rises strictly with code, else 0
        fc_first_hz     fc at code 0; fc_last_hz at the top code; fc_mid_hz at the mid code 2^(bits-1)
        range_lo_pct    fc at code 0 against fc at the mid code, in % (negative below it)
        range_hi_pct    fc at the top code against fc at the mid code, in %
        step_max_pct    the largest step fc(c + 1) / fc(c) - 1, in % (an LSB), and step_max_code its c
        step_min_pct    the smallest (negative where fc falls), and step_min_code its c
    The first of equal steps is named. Raises on a code missing, repeated or out of range, on lengths that
    differ, and on an fc that is not a positive finite number."""
    codes = np.asarray(codes)
    fc = np.asarray(fc, dtype=float)
    top = 2 ** bits - 1
    if codes.ndim != 1 or fc.shape != codes.shape:
        raise ValueError(f"trim_figures: codes and fc must be 1-D and of one length, got {codes.shape} and {fc.shape}")
    if codes.size and not np.all(np.equal(np.mod(codes, 1), 0)):
        raise ValueError("trim_figures: codes must be whole numbers")
    codes = codes.astype(int)
    if sorted(codes.tolist()) != list(range(top + 1)):
        raise ValueError(f"trim_figures: need every code 0 to {top} once, got {sorted(codes.tolist())}")
    if not np.all(np.isfinite(fc)) or np.any(fc <= 0):
        raise ValueError("trim_figures: every fc must be a positive finite number")
    f = fc[np.argsort(codes)]
    steps = 100 * (f[1:] / f[:-1] - 1)
    mid = f[2 ** (bits - 1)]
    k_max, k_min = int(np.argmax(steps)), int(np.argmin(steps))
    return {
        "monotonic": int(np.all(steps > 0)),
        "fc_first_hz": float(f[0]),
        "fc_mid_hz": float(mid),
        "fc_last_hz": float(f[-1]),
        "range_lo_pct": float(100 * (f[0] / mid - 1)),
        "range_hi_pct": float(100 * (f[-1] / mid - 1)),
        "step_max_pct": float(steps[k_max]),
        "step_max_code": k_max,
        "step_min_pct": float(steps[k_min]),
        "step_min_code": k_min,
    }
