"""The records on the real-number model that CI does not run (make records, mk/records.mk; docs/records.md).

    python3 tools/model_records.py RECORD OUT RUNS [RUNS ...] [--jobs N]

RECORD is thd, noise, trim or all; OUT the folder that each record's files go to, OUT/BENCH/CORNER/FILE with
BENCH thd_model, noise_model or trim_model (tools/plots.py finds them there); RUNS the folders of signoff's runs
that the records read (chola.curves.find_runs: a run is found by its bench and corner under any of them):

    model CORNER   chola.params and command.log: the model's parameters at the corner, measured by the model bench
                   (benches/model.py) at the code its trim search found, and that code and the model's fc printed
    thd CORNER     command.log: the transistors' thd_db and thd_y_db at 100 mV (the thd bench)
    noise tt       noise.csv: the transistors' .noise after trim, at OUT and referred to INP - INN
    trim_curve tt  trim_curve.csv: fc at each code on the transistors at tt (make trim-curve)

The model runs in Icarus (model/chola.sv through tools/chola/model.py), up to N runs at once (default 3), with
I_REF 2 nA and V_REF 200 mV as the transistor benches have them:

thd    At each corner, with that corner's parameters and code, a sine of each of AMPLITUDES (peak, INP - INN)
       at the model's own fc, 12 periods from rest at a 20 us step; THD at OUT and at y over the last 4
       periods (measure.thd_db, harmonics 2 to 10), as the thd bench on transistors. The 4 periods before them
       give THD again (settle_db: the difference, how far the record had settled); y's range over the last 4
       periods, the largest deviation of any state over the run (x_peak_v), and left_tables = 1 where a state
       or y left the cells' law's +-0.5 V or y the output buffer's sweep: there the model runs outside what was
       measured. thd_model/CORNER/thd.csv; thd_model/CORNER/thd_tr.csv the transistors' point at 100 mV.
noise  At tt: the transistors' input-referred density (noise.csv's in_v_rthz, 3 to 300 Hz) as a record of
       Gaussian noise (chola.spectrum.shaped_noise, seed NOISE_SEED, 0 outside 3 to 300 Hz) of NOISE_SETTLE +
       NOISE_LENGTH s at a 50 us step, fed to the model; the output's averaged periodogram over the last
       NOISE_LENGTH s (Hann segments of NOISE_SEGMENT s, half overlapping) against the transistors' output
       density (onoise) and against what the model's own |H| makes of the input (|H_model|^2 x the input's
       density, |H_model| from its pulse response). noise_model/tt/spectrum.csv (every bin from 3 to 300 Hz)
       and bands.csv (tenth-decade bands).
trim   At each corner, the model's pulse response (model/chola_fc_tb.sv, 20 mV, 0.2 ms, to 0.25 s at a 50 us
       step) at each of the 32 codes: fc (measure.fc_hz), the trim curve's figures (chola.curves.trim_figures)
       and fc at the code the bench trimmed against the bench's own. The parameters are measured at the
       trimmed code; the other codes are carried by the model's trim law I_T = I_REF x 5 (32 + code) / 720
       through the servo's table (gm_u against gm_t = I_T / V_REF). trim_model/CORNER/trim_curve.csv; at tt
       beside the transistors' curve.

Prints each record's figures as `name = value` lines, and the seconds each took.
"""

import concurrent.futures
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chola import curves, measure, model, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
IREF = 2e-9
BITS = 5
AMPLITUDES = (0.010, 0.020, 0.050, 0.100, 0.150, 0.200, 0.300, 0.400)   # V peak, INP - INN
THD_PERIODS, THD_MEASURED, THD_STEP_NS = 12, 4, 20000                     # as benches/thd.py: 12 periods, last 4
THD_TR_AMPLITUDE = 0.1                                                    # the thd bench's amplitude
THD_LIMITS = (-40.0, -46.0)                                               # the THD row and its stretch goal (dB)
NOISE_SEED = 1
NOISE_STEP_NS = 50000                        # 20 kHz: the input's band ends at 300 Hz
NOISE_SETTLE, NOISE_LENGTH, NOISE_SEGMENT = 1.0, 16.0, 2.0                # s: dropped, analysed, one segment
NOISE_BAND = (3.0, 300.0)                    # Hz: where .noise gives the density (benches/noise.py)
NOISE_BANDS = NOISE_BAND[0] * 10 ** (np.arange(21) / 10)                  # tenth-decade bands, 3 to 300 Hz
TRIM_STEP_NS, TRIM_STOP = 50000, 0.25
F_AC = np.logspace(0, 3, 301)                # the benches' .ac grid: 100 points a decade, 1 Hz to 1 kHz

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)")


def say(name, value, unit=""):
    text = f"{value:.6g}" if isinstance(value, float) else str(value)
    print(f"{name} = {text}" + (f"  ({unit})" if unit else ""), flush=True)


def printed(path, names):
    """The figures `names` that a bench printed (signoff's command.log: `name = value` lines)."""
    got = {}
    for line in Path(path).read_text().splitlines():
        m = FIGURE.match(line)
        if m:
            got[m.group(1)] = m.group(2)
    missing = [n for n in names if n not in got]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}: the bench did not finish")
    try:
        return {n: float(got[n]) for n in names}
    except ValueError:
        raise SystemExit(f"{path}: a figure of {', '.join(names)} is no number") from None


def found(runs, bench, filename, corners):
    try:
        return curves.corner_runs(runs, bench, filename, corners)
    except ValueError as error:
        raise SystemExit(f"model_records: {error}") from None


def corner_params(runs, corners):
    """{corner: (chola.params, trim code, the model's fc, the transistors' fc)} from the model bench's runs."""
    out = {}
    for corner, path in found(runs, "model", "chola.params", corners).items():
        fig = printed(path.parent / "command.log", ("trim_code", "fc_model_hz", "fc_tr_hz"))
        out[corner] = (path, int(fig["trim_code"]), fig["fc_model_hz"], fig["fc_tr_hz"])
    return out


def pool_map(jobs, tasks):
    """Run the callables in tasks, up to jobs at once; their results in order. The first failure stops it."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [f.result() for f in futures]


def timed(fn, *args):
    def run():
        start = time.time()
        return fn(*args), time.time() - start
    return run


# ---- THD against amplitude ------------------------------------------------------------------------
def left_tables(params, folder):
    """1 if a node of the last drive run in folder left the range its parameters were measured over: a state
    or y beyond the cells' law's grid (law_v: +-0.5 V about the operating point, where the model holds the law
    at its end), or y beyond the output buffer's sweep (ybuf_in); else 0. (The model warns once when a value
    leaves a table, but that warning is spent at t = 0, on the monitor buffer's table while PD is still unknown
    and V_TUNE 0, so the drive bench's peaks are read instead.)"""
    p = model.read_params(params)
    peaks = model.drive_peaks(folder)
    y = p["ydc_v"] + peaks[-1]
    out = np.any(peaks < p["law_v"][0]) or np.any(peaks > p["law_v"][-1])
    out = out or y[0] < p["ybuf_in"][0] or y[1] > p["ybuf_in"][-1]
    return int(out)


def thd_run(params, folder, code, fc, amp):
    t, _, out, y = model.drive(params, folder, code, IREF, THD_PERIODS / fc, amp=amp, freq=fc, step_ns=THD_STEP_NS)
    h = measure.harmonics(t, out, fc, THD_MEASURED, 3)
    earlier = t <= t[-1] - THD_MEASURED / fc + 1e-12
    last = t >= t[-1] - THD_MEASURED / fc
    thd = measure.thd_db(t, out, fc, THD_MEASURED)
    return {"thd_db": thd, "thd_y_db": measure.thd_db(t, y, fc, THD_MEASURED),
            "gain": abs(h[0]) / amp, "hd2_db": 20 * np.log10(abs(h[1]) / abs(h[0])),
            "hd3_db": 20 * np.log10(abs(h[2]) / abs(h[0])),
            "settle_db": abs(measure.thd_db(t[earlier], out[earlier], fc, THD_MEASURED) - thd),
            "y_min_v": float(y[last].min()), "y_max_v": float(y[last].max()), "left_tables": left_tables(params, folder),
            "x_peak_v": float(np.max(abs(model.drive_peaks(folder)[:-1])))}


def thd_tasks(out, pars):
    tasks, keys = [], []
    for corner, (params, code, fc, _) in pars.items():
        for amp in AMPLITUDES:
            folder = out / "thd_model" / corner / "runs" / f"a{1e3 * amp:g}mv"
            tasks.append(timed(thd_run, params, folder, code, fc, amp))
            keys.append((corner, amp))
    return keys, tasks


def thd_report(out, pars, runs, keys, results):
    tr = {corner: printed(path, ("thd_db", "thd_y_db", "fc_hz"))
          for corner, path in found(runs, "thd", "command.log", tuple(pars)).items()}
    print("== thd: THD at OUT against the input's peak amplitude (INP - INN) at the model's fc, on the model")
    for corner, (params, code, fc, _) in pars.items():
        rows = [(amp, *results[keys.index((corner, amp))]) for amp in AMPLITUDES]
        amps = np.array([r[0] for r in rows])
        got = {name: np.array([r[1][name] for r in rows]) for name in rows[0][1]}
        seconds = np.array([r[2] for r in rows])
        folder = out / "thd_model" / corner
        curves.write_csv(folder / "thd.csv", [("amp_v", amps), *got.items(), ("seconds", seconds)])
        curves.write_csv(folder / "thd_tr.csv", [("amp_v", [THD_TR_AMPLITUDE]), ("thd_db", [tr[corner]["thd_db"]]),
                                                 ("thd_y_db", [tr[corner]["thd_y_db"]])])
        say(f"thd_{corner}_code", code)
        say(f"thd_{corner}_fc_hz", fc)
        for amp, fig, sec in rows:
            say(f"thd_{corner}_{1e3 * amp:g}mv_db", fig["thd_db"])
        for amp, fig, sec in rows:
            say(f"thd_{corner}_{1e3 * amp:g}mv_y_db", fig["thd_y_db"])
            say(f"thd_{corner}_{1e3 * amp:g}mv_hd2_hd3_db", f"{fig['hd2_db']:.2f}/{fig['hd3_db']:.2f}")
            say(f"thd_{corner}_{1e3 * amp:g}mv_gain", fig["gain"])
            say(f"thd_{corner}_{1e3 * amp:g}mv_y_range_v", f"{fig['y_min_v']:.4f}/{fig['y_max_v']:.4f}")
            say(f"thd_{corner}_{1e3 * amp:g}mv_x_peak_v", fig["x_peak_v"])
            say(f"thd_{corner}_{1e3 * amp:g}mv_left_tables", fig["left_tables"])
            say(f"thd_{corner}_{1e3 * amp:g}mv_settle_db", fig["settle_db"])
        inside = got["left_tables"] == 0
        say(f"thd_{corner}_inside_tables_up_to_mv", f"{1e3 * amps[inside].max():g}" if inside.any() else "none")
        at = int(np.argmin(abs(amps - THD_TR_AMPLITUDE)))
        say(f"thd_{corner}_tr_100mv_db", tr[corner]["thd_db"])
        say(f"thd_{corner}_tr_100mv_y_db", tr[corner]["thd_y_db"])
        say(f"thd_{corner}_model_minus_tr_100mv_db", got["thd_db"][at] - tr[corner]["thd_db"])
        for limit in THD_LIMITS:
            cross = spectrum.thd_limit_amplitude(amps, got["thd_db"], limit)
            say(f"thd_{corner}_amp_at_{-limit:g}db_mv", "above the sweep" if cross is None else f"{1e3 * cross:.1f}")
        if inside.any():
            say(f"thd_{corner}_settle_db_inside_tables", float(np.max(got["settle_db"][inside])))
        say(f"thd_{corner}_seconds", float(seconds.sum()))


# ---- the long noise spectrum ------------------------------------------------------------------------
def noise_run(params, folder, code, density):
    fs = 1e9 / NOISE_STEP_NS
    n = int(round((NOISE_SETTLE + NOISE_LENGTH) * fs))
    f_in, s_in = density
    u = spectrum.shaped_noise(f_in, s_in, fs, n, NOISE_SEED)
    t, u_rec, out, _ = model.drive(params, folder, code, IREF, (n - 0.75) / fs, samples=u, step_ns=NOISE_STEP_NS)
    if t.size != n or np.max(abs(u_rec - u)) > 1e-8 * max(1.0, np.max(abs(u))):
        raise RuntimeError(f"the noise bench read {t.size} of {n} samples, or not the samples given")
    warned = left_tables(params, folder)
    keep = t >= NOISE_SETTLE
    seg = int(round(NOISE_SEGMENT * fs))
    f, p_out, count = spectrum.periodogram(out[keep], fs, seg)
    _, p_in, _ = spectrum.periodogram(u[keep], fs, seg)
    h, _ = model.pulse_response(params, Path(folder) / "pulse", code, IREF, F_AC, stop=TRIM_STOP,
                                step_ns=NOISE_STEP_NS)
    return {"f": f, "p_out": p_out, "p_in": p_in, "count": count, "h": h, "n": n, "fs": fs,
            "rms_in": float(np.std(u[keep])), "peak_in": float(np.max(abs(u[keep]))), "left_tables": warned}


def noise_report(out, pars, runs, result, seconds):
    params, code, fc, _ = pars["tt"]
    path = found(runs, "noise", "noise.csv", ("tt",))["tt"]
    tr = curves.read_csv(path, ("f_hz", "onoise_v_rthz", "mag", "in_v_rthz"), axis="f_hz")
    trfig = printed(path.parent / "command.log", ("in_noise_mv", "out_noise_mv", "fc_hz", "trim_code"))
    f, p_out, p_in = result["f"], result["p_out"], result["p_in"]
    band = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
    fb = f[band]
    log_interp = lambda x, fx, y: np.exp(np.interp(np.log(x), np.log(fx), np.log(y)))
    tr_on = log_interp(fb, tr["f_hz"], tr["onoise_v_rthz"])
    target_in = log_interp(fb, tr["f_hz"], tr["in_v_rthz"])
    mag_m = measure.mag_at(F_AC, result["h"], fb)
    expect = mag_m * target_in
    folder = out / "noise_model" / "tt"
    curves.write_csv(folder / "spectrum.csv", [
        ("f_hz", fb), ("out_v_rthz", np.sqrt(p_out[band])), ("tr_onoise_v_rthz", tr_on),
        ("expected_v_rthz", expect), ("in_v_rthz", np.sqrt(p_in[band])), ("in_target_v_rthz", target_in),
        ("mag_model", mag_m)])
    centres, m_out, bins = spectrum.band_means(fb, p_out[band], NOISE_BANDS)
    _, m_tr, _ = spectrum.band_means(fb, tr_on ** 2, NOISE_BANDS)
    _, m_exp, _ = spectrum.band_means(fb, expect ** 2, NOISE_BANDS)
    _, m_in, _ = spectrum.band_means(fb, p_in[band], NOISE_BANDS)
    _, m_tin, _ = spectrum.band_means(fb, target_in ** 2, NOISE_BANDS)
    curves.write_csv(folder / "bands.csv", [
        ("f_hz", centres), ("out_v_rthz", np.sqrt(m_out)), ("tr_onoise_v_rthz", np.sqrt(m_tr)),
        ("expected_v_rthz", np.sqrt(m_exp)), ("in_v_rthz", np.sqrt(m_in)), ("in_target_v_rthz", np.sqrt(m_tin)),
        ("bins", bins)])
    db = lambda a, b: 10 * np.log10(a / b)
    vs_tr, vs_exp, vs_in = db(m_out, m_tr), db(m_out, m_exp), db(m_in, m_tin)
    rms_m = spectrum.band_rms(f, p_out, *NOISE_BAND)
    rms_tr = measure.noise_rms(tr["f_hz"], tr["onoise_v_rthz"], *NOISE_BAND)
    gain_m = float(measure.mag_at(F_AC, result["h"], fc)[0])
    print("== noise: the transistors' input-referred .noise density as a seeded record, through the model at tt")
    say("noise_code", code)
    say("noise_seed", NOISE_SEED)
    say("noise_step_us", NOISE_STEP_NS / 1e3)
    say("noise_record_s", result["n"] / result["fs"])
    say("noise_analysed_s", NOISE_LENGTH)
    say("noise_resolution_hz", float(f[1] - f[0]))
    say("noise_segments", result["count"])
    say("noise_input_rms_mv", 1e3 * result["rms_in"])
    say("noise_input_rms_target_mv", 1e3 * measure.noise_rms(tr["f_hz"], tr["in_v_rthz"], *NOISE_BAND))
    say("noise_input_peak_mv", 1e3 * result["peak_in"])
    say("noise_left_tables", result["left_tables"])
    say("noise_input_band_db_max", float(np.max(abs(vs_in))))
    say("noise_out_rms_model_mv", 1e3 * rms_m)
    say("noise_out_rms_tr_mv", 1e3 * rms_tr)
    say("noise_out_rms_tr_printed_mv", trfig["out_noise_mv"])
    say("noise_out_rms_model_vs_tr_db", 20 * np.log10(rms_m / rms_tr))
    say("noise_in_rms_model_mv", 1e3 * rms_m / gain_m)
    say("noise_in_rms_tr_mv", trfig["in_noise_mv"])
    say("noise_band_vs_tr_db_mean", float(np.mean(vs_tr)))
    say("noise_band_vs_tr_db_max", float(vs_tr[np.argmax(abs(vs_tr))]))
    say("noise_band_vs_tr_db_max_hz", float(centres[np.argmax(abs(vs_tr))]))
    say("noise_band_vs_expected_db_mean", float(np.mean(vs_exp)))
    say("noise_band_vs_expected_db_max", float(vs_exp[np.argmax(abs(vs_exp))]))
    for c, a, b in zip(centres, vs_tr, vs_exp):
        say(f"noise_band_{c:.3g}hz_vs_tr_vs_expected_db", f"{a:+.2f}/{b:+.2f}")
    say("noise_seconds", seconds)


# ---- the trim curve ------------------------------------------------------------------------------
def trim_run(params, folder, code):
    h, _ = model.pulse_response(params, folder, code, IREF, F_AC, stop=TRIM_STOP, step_ns=TRIM_STEP_NS)
    return measure.fc_hz(F_AC, h)


def trim_tasks(out, pars):
    tasks, keys = [], []
    for corner, (params, *_rest) in pars.items():
        for code in range(2 ** BITS):
            tasks.append(timed(trim_run, params, out / "trim_model" / corner / "runs" / f"code{code}", code))
            keys.append((corner, code))
    return keys, tasks


def trim_report(out, pars, runs, keys, results):
    tr_path = found(runs, "trim_curve", "trim_curve.csv", ("tt",))["tt"]
    tr = curves.read_csv(tr_path, ("code", "fc_hz"), axis="code")
    print("== trim: fc against the trim code on the model, from its pulse response at each code")
    for corner, (params, code, fc_bench, fc_tr) in pars.items():
        codes = np.arange(2 ** BITS)
        fc = np.array([results[keys.index((corner, c))][0] for c in codes])
        seconds = np.array([results[keys.index((corner, c))][1] for c in codes])
        law = fc[code] * (32 + codes) / (32 + code)
        curves.write_csv(out / "trim_model" / corner / "trim_curve.csv",
                         [("code", codes), ("fc_hz", fc), ("law_fc_hz", law), ("seconds", seconds)])
        got = curves.trim_figures(codes, fc, BITS)
        say(f"trim_{corner}_code", code)
        say(f"trim_{corner}_fc_at_code_hz", fc[code])
        say(f"trim_{corner}_fc_bench_model_hz", fc_bench)
        say(f"trim_{corner}_fc_bench_tr_hz", fc_tr)
        for name in ("monotonic", "fc_first_hz", "fc_mid_hz", "fc_last_hz", "range_lo_pct", "range_hi_pct",
                     "step_max_pct", "step_max_code", "step_min_pct", "step_min_code"):
            say(f"trim_{corner}_{name}", got[name])
        say(f"trim_{corner}_vs_law_pct_max", float(np.max(abs(100 * (fc / law - 1)))))
        say(f"trim_{corner}_code_nearest", int(min(codes, key=lambda c: (abs(fc[c] - 30.0), c))))
        say(f"trim_{corner}_seconds", float(seconds.sum()))
        if corner == "tt":
            if not np.array_equal(tr["code"], codes):
                raise SystemExit(f"{tr_path}: not the codes 0 to {2 ** BITS - 1}")
            diff = 100 * (fc / tr["fc_hz"] - 1)
            k = int(np.argmax(abs(diff)))
            step_m = 100 * (fc[1:] / fc[:-1] - 1)
            step_t = 100 * (tr["fc_hz"][1:] / tr["fc_hz"][:-1] - 1)
            j = int(np.argmax(abs(step_m - step_t)))
            say("trim_tt_vs_tr_pct_at_code", f"{diff[code]:+.4f}")
            say("trim_tt_vs_tr_pct_max", f"{diff[k]:+.3f} at code {k}")
            say("trim_tt_vs_tr_pct_code0_code31", f"{diff[0]:+.3f}/{diff[-1]:+.3f}")
            say("trim_tt_step_vs_tr_max", f"{step_m[j] - step_t[j]:+.3f} points at code {j} to {j + 1}")
            say("trim_tt_tr_ratio_31_0", float(tr["fc_hz"][-1] / tr["fc_hz"][0]))
            say("trim_tt_model_ratio_31_0", float(fc[-1] / fc[0]))


def main(argv):
    args = list(argv)
    jobs = 3
    if "--jobs" in args:
        k = args.index("--jobs")
        try:
            jobs = int(args[k + 1])
        except (IndexError, ValueError):
            raise SystemExit(__doc__) from None
        del args[k:k + 2]
    if len(args) < 3 or args[0] not in ("thd", "noise", "trim", "all") or jobs < 1:
        raise SystemExit(__doc__)
    record, out, runs = args[0], Path(args[1]).resolve(), args[2:]
    wanted = ("thd", "noise", "trim") if record == "all" else (record,)
    pars = corner_params(runs, ("tt",) if wanted == ("noise",) else CORNERS)
    # every input is found before anything runs
    if "thd" in wanted:
        found(runs, "thd", "command.log", CORNERS)
    if "noise" in wanted:
        noise_path = found(runs, "noise", "noise.csv", ("tt",))["tt"]
        tr = curves.read_csv(noise_path, ("f_hz", "in_v_rthz"), axis="f_hz")
        inside = (tr["f_hz"] >= NOISE_BAND[0] * (1 - 1e-9)) & (tr["f_hz"] <= NOISE_BAND[1] * (1 + 1e-9))
        density = (tr["f_hz"][inside], tr["in_v_rthz"][inside])
    if "trim" in wanted:
        found(runs, "trim_curve", "trim_curve.csv", ("tt",))
    for p, *_ in pars.values():
        print(f"note: parameters {p}")
    start = time.time()
    tasks, slices = [], {}
    if "noise" in wanted:                       # the longest run first
        slices["noise"] = (len(tasks), None)
        tasks.append(timed(noise_run, pars["tt"][0], out / "noise_model" / "tt" / "run", pars["tt"][1], density))
    for name, make in (("thd", thd_tasks), ("trim", trim_tasks)):
        if name in wanted:
            keys, more = make(out, pars)
            slices[name] = (len(tasks), keys)
            tasks += more
    print(f"note: {len(tasks)} model runs, {jobs} at once", flush=True)
    results = pool_map(jobs, tasks)
    if "thd" in wanted:
        first, keys = slices["thd"]
        thd_report(out, pars, runs, keys, results[first:first + len(keys)])
    if "noise" in wanted:
        noise_report(out, pars, runs, *results[slices["noise"][0]])
    if "trim" in wanted:
        first, keys = slices["trim"]
        trim_report(out, pars, runs, keys, results[first:first + len(keys)])
    say(f"{record}_wall_seconds", time.time() - start)


if __name__ == "__main__":
    main(sys.argv[1:])
