"""The datasheet's curves, drawn from the curve files that the benches leave in their run folders.

    python3 tools/plots.py OUT_DIR FOLDER [FOLDER ...] [--only NAME,NAME]

Each FOLDER is searched for the benches' run folders (.../spec/BENCH/RUN, chola.curves.find_runs): a whole signoff
run (build/signoff/chola), the --out folder of a hand run (signoff sim ... --out DIR), a folder of several, or a
run folder itself. The docs/img/ PNGs are this script's output from the runs that docs/datasheet.md names
(`make plots`, from the hand runs of `make curve-runs` and `make trim-curve`). Needs matplotlib, which only this
script imports; CI does not run it. A curve whose file is missing, found twice or garbled stops the script before
anything is drawn. The PNGs (OUT_DIR/NAME.png), each from the files named:

    response_tt        ac tt: response.csv (f_hz, mag, mag_scaled_h)
    response_corners   ac tt, ss_cold, ff_hot: response.csv
    impulse_tt         chip tt: impulse.csv (t_s, out_v, ref_v)
    scales_tt          scales tt: scales.csv (f_hz, mag_1na .. mag_8na)
    noise_tt           noise tt: noise.csv (f_hz, onoise_v_rthz, in_v_rthz)
    startup_tt         startup tt: startup.csv and startup_pd.csv (t_s, vdd_v, vtune_v, out_v, pd_v)
    fc_vs_code_tt      trim_curve tt: trim_curve.csv (code, fc_hz)
    rejection_tt       rejection tt: rejection.csv (f_hz, mag_sig, mag_psr, mag_psr_vss, mag_cm)
The model's records (make records, tools/model_records.py), drawn only when named by --only (make record-plots):
    thd_vs_amplitude   thd_model tt, ss_cold, ff_hot: thd.csv (amp_v, thd_db, left_tables) and thd_tr.csv (the
                       transistors' point at 100 mV: amp_v, thd_db)
    noise_spectrum_tt  noise_model tt: spectrum.csv and bands.csv (f_hz, out_v_rthz, tr_onoise_v_rthz,
                       expected_v_rthz)
    fc_vs_code_model   trim_model tt, ss_cold, ff_hot: trim_curve.csv (code, fc_hz); trim_curve tt: trim_curve.csv
The transistors' THD range record (make thd-range), drawn only when named by --only:
    thd_range          thd_range tt, ss_cold, ff_hot and the slow, 70 C cases at 1.62 and 1.98 V (run folders
                       ss_cold_temp_70.0_vdd_1.62 and _1.98, as signoff sim --at names them): thd_range.csv
                       (iref_na, amp_mv, thd_db)
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chola import curves, measure  # noqa: E402

CORNERS = {"tt": "tt, 27 C, 1.8 V", "ss_cold": "ss_cold, 0 C, 1.62 V", "ff_hot": "ff_hot, 70 C, 1.98 V"}
SCALES = (1, 2, 4, 8)
# The THD range record's cases (make thd-range): the corners, and slow transistors at 70 C at both supply ends
THD_RANGE_CASES = {**CORNERS, "ss_cold_temp_70.0_vdd_1.62": "slow, 70 C, 1.62 V",
                   "ss_cold_temp_70.0_vdd_1.98": "slow, 70 C, 1.98 V"}
SIZE, DPI = (6.4, 3.6), 100
# The model records' curves, drawn only when asked for by name (--only; make record-plots)
MODEL_CURVES = ("thd_vs_amplitude", "noise_spectrum_tt", "fc_vs_code_model")
# The transistor records drawn only when asked for by name (--only), as the model's
RECORD_CURVES = ("thd_range",)
# What each curve reads: (bench, run names, file, columns, axis column that must rise or None[, fewest rows])
NEEDS = {
    "response_tt": [("ac", ("tt",), "response.csv", ("f_hz", "mag", "mag_scaled_h"), "f_hz")],
    "response_corners": [("ac", tuple(CORNERS), "response.csv", ("f_hz", "mag", "mag_scaled_h"), "f_hz")],
    "impulse_tt": [("chip", ("tt",), "impulse.csv", ("t_s", "out_v", "ref_v"), None)],
    "scales_tt": [("scales", ("tt",), "scales.csv", ("f_hz",) + tuple(f"mag_{n}na" for n in SCALES), "f_hz")],
    "noise_tt": [("noise", ("tt",), "noise.csv", ("f_hz", "onoise_v_rthz", "in_v_rthz"), "f_hz")],
    "startup_tt": [("startup", ("tt",), name, ("t_s", "vdd_v", "vtune_v", "out_v", "pd_v"), None)
                   for name in ("startup.csv", "startup_pd.csv")],
    "fc_vs_code_tt": [("trim_curve", ("tt",), "trim_curve.csv", ("code", "fc_hz"), "code")],
    "rejection_tt": [("rejection", ("tt",), "rejection.csv", ("f_hz", "mag_sig", "mag_psr", "mag_psr_vss", "mag_cm"),
                      "f_hz")],
    "thd_vs_amplitude": [("thd_model", tuple(CORNERS), "thd.csv", ("amp_v", "thd_db", "left_tables"), "amp_v", 5),
                         ("thd_model", tuple(CORNERS), "thd_tr.csv", ("amp_v", "thd_db"), None, 1)],
    "noise_spectrum_tt": [("noise_model", ("tt",), name, ("f_hz", "out_v_rthz", "tr_onoise_v_rthz", "expected_v_rthz"),
                           "f_hz") for name in ("spectrum.csv", "bands.csv")],
    "fc_vs_code_model": [("trim_model", tuple(CORNERS), "trim_curve.csv", ("code", "fc_hz"), "code"),
                         ("trim_curve", ("tt",), "trim_curve.csv", ("code", "fc_hz"), "code")],
    "thd_range": [("thd_range", tuple(THD_RANGE_CASES), "thd_range.csv", ("iref_na", "amp_mv", "thd_db"), None, 8)],
}


def load(folders, names):
    """{(bench, run, file): {column: array}} of every file the named curves read; stops on the first fault."""
    data = {}
    try:
        for name in names:
            for bench, runs, filename, columns, axis, *fewest in NEEDS[name]:
                for run, path in curves.corner_runs(folders, bench, filename, runs).items():
                    data[bench, run, filename] = curves.read_csv(path, columns, axis=axis, min_rows=(fewest or [10])[0])
    except ValueError as error:
        raise SystemExit(f"plots: {error}") from None
    return data


def figure(plt, rows=1, cols=1, **kw):
    return plt.subplots(rows, cols, **{"figsize": SIZE, "dpi": DPI, **kw})


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / f"{name}.png")
    print(f"{out / name}.png")


def db(x):
    return 20 * np.log10(x)


def draw(plt, name, data, out):
    if name == "response_tt":
        r = data["ac", "tt", "response.csv"]
        fig, ax = figure(plt)
        ax.semilogx(r["f_hz"], db(r["mag"]), label="CHOLA, schematic, tt, after trim")
        ax.semilogx(r["f_hz"], db(r["mag_scaled_h"]), "--", label="scaled H(s)")
        ax.set(xlabel="frequency (Hz)", ylabel="|V(OUT) / V(INP-INN)| (dB)", ylim=(-60, 10))
        ax.legend(loc="upper right")
    elif name == "response_corners":
        fig, (ax, err) = figure(plt, 1, 2, gridspec_kw={"width_ratios": (1, 1)})
        for corner, label in CORNERS.items():
            r = data["ac", corner, "response.csv"]
            ax.semilogx(r["f_hz"], db(r["mag"]), label=label)
            band = (r["f_hz"] >= 9) & (r["f_hz"] <= 60)           # 0.3 to 2 fc, the shape row's band
            err.semilogx(r["f_hz"][band], db(r["mag"][band] / r["mag_scaled_h"][band]), label=label)
        r = data["ac", "tt", "response.csv"]
        ax.semilogx(r["f_hz"], db(r["mag_scaled_h"]), "k--", lw=1, label="scaled H(s)")
        ax.set(xlabel="frequency (Hz)", ylabel="|V(OUT) / V(INP-INN)| (dB)", ylim=(-60, 10))
        ax.legend(loc="lower center", fontsize="x-small", title="trim at 27 C, 1.8 V, then", title_fontsize="x-small")
        err.axhline(0, color="k", ls="--", lw=1)
        err.set(xlabel="frequency (Hz), 0.3 to 2 x 30 Hz", ylabel="|V(OUT) / V(INP-INN)| / |H| (dB)", ylim=(-1, 1))
        err.set_xticks([10, 20, 30, 40, 60], ["10", "20", "30", "40", "60"])
        err.minorticks_off()
    elif name == "impulse_tt":
        c = data["chip", "tt", "impulse.csv"]
        t, v, ref = c["t_s"], c["out_v"], c["ref_v"]
        pre = t < t[0] + 0.015                            # the bench's window starts 15 ms before the pulse (benches/chip.py)
        fig, ax = figure(plt)
        ax.plot(1e3 * t, 1e3 * (v - v[pre].mean()), label="V(OUT), whole chip with its logic, tt")
        ax.plot(1e3 * t, 1e3 * (ref - ref[pre].mean()), "--", label="scaled H(s), same pulse")
        ax.set(xlabel="time (ms)", ylabel="output change (mV)")
        ax.legend(loc="lower right")
    elif name == "scales_tt":
        s = data["scales", "tt", "scales.csv"]
        f = s["f_hz"]
        fig, ax = figure(plt)
        for n in SCALES:
            line, = ax.semilogx(f, db(s[f"mag_{n}na"]), label=f"I_REF {n} nA")
            ax.semilogx(f, db(abs(measure.scaled_h(f * 2 / n))), "--", lw=1, color=line.get_color())
        ax.set(xlabel="frequency (Hz)", ylabel="|V(OUT) / V(INP-INN)| (dB)", ylim=(-60, 10))
        ax.legend(loc="lower left", ncol=2, fontsize="small", title="tt; dashed: H(s) at n x 15 Hz", title_fontsize="small")
    elif name == "noise_tt":
        n = data["noise", "tt", "noise.csv"]
        fig, ax = figure(plt)
        ax.loglog(n["f_hz"], 1e6 * n["in_v_rthz"], label="referred to INP-INN: onoise / |H(f)|")
        ax.loglog(n["f_hz"], 1e6 * n["onoise_v_rthz"], label="at OUT (onoise)")
        ax.set(xlabel="frequency (Hz)", ylabel="noise density (uV/rtHz)")
        ax.legend(loc="upper left", fontsize="small")
    elif name == "startup_tt":
        fig, axes = figure(plt, 2, 2, sharex="col", gridspec_kw={"height_ratios": (3, 2)})
        cases = (("startup.csv", "from 0 V: 1 ms ramp, PD low at 2 ms"),
                 ("startup_pd.csv", "settled: PD high from 1 to 101 ms"))
        for col, (filename, title) in enumerate(cases):
            s = data["startup", "tt", filename]
            ms = 1e3 * s["t_s"]
            top, low = axes[0][col], axes[1][col]
            top.plot(ms, s["vdd_v"], label="VDD")
            top.plot(ms, s["pd_v"], label="PD")
            top.plot(ms, s["out_v"], label="OUT")
            low.plot(ms, 1e3 * s["vtune_v"], color="C3", label="V_TUNE")
            low.set_ylim(-5, max(100.0, 3e3 * s["vtune_v"][-1]))   # the spikes while VDD or PD moves run off the top
            top.set_title(title, fontsize="small")
            top.set_ylim(-0.1, 2.1)
            low.set_xlabel("time (ms)")
        axes[0][0].set_ylabel("V")
        axes[1][0].set_ylabel("V_TUNE (mV)")
        axes[0][0].legend(loc="center right", fontsize="x-small")
    elif name == "fc_vs_code_tt":
        t = data["trim_curve", "tt", "trim_curve.csv"]
        code, fc = t["code"], t["fc_hz"]
        fig, (ax, step) = figure(plt, 1, 2, gridspec_kw={"width_ratios": (3, 2)})
        ax.plot(code, fc, "o-", ms=3)
        ax.axhline(30.0, color="k", ls="--", lw=1)
        ax.set(xlabel="trim code", ylabel="fc (Hz), 27 C, 1.8 V, tt")
        step.plot(code[:-1] + 0.5, 100 * (fc[1:] / fc[:-1] - 1), "o", ms=3, label="transistors")
        step.plot(code[:-1] + 0.5, 100 / (32 + code[:-1]), "k--", lw=1, label="I_T law: 1 / (32 + c)")
        step.set(xlabel="step from code c to c + 1", ylabel="fc step (%)")
        step.legend(loc="upper right", fontsize="x-small")
    elif name == "rejection_tt":
        r = data["rejection", "tt", "rejection.csv"]
        f = r["f_hz"]
        fc = measure.fc_hz(f, r["mag_sig"])
        fig, ax = figure(plt)
        ax.semilogx(f, db(r["mag_psr"] / r["mag_sig"]), label="supply, OUT against VCM (psr)")
        ax.semilogx(f, db(r["mag_psr_vss"] / r["mag_sig"]), ":", label="supply, OUT against VSS")
        ax.semilogx(f, db(r["mag_cm"] / r["mag_sig"]), label="sensor common mode (cmrr)")
        ax.axhline(-20, color="C0", ls="--", lw=1)
        ax.axhline(-40, color="C2", ls="--", lw=1)
        ax.axvspan(0.5 * fc, 2 * fc, color="0.9", zorder=0)
        ax.set(xlabel="frequency (Hz); shaded: 0.5 to 2 fc", ylabel="gain over the signal's (dB)", ylim=(-70, 20))
        ax.legend(loc="lower left", fontsize="small", title="tt, I_REF 2 nA, after trim; dashed: rows",
                  title_fontsize="small")
    elif name == "thd_vs_amplitude":
        fig, ax = figure(plt)
        for k, (corner, label) in enumerate(CORNERS.items()):
            m = data["thd_model", corner, "thd.csv"]
            inside = m["left_tables"] == 0
            ax.semilogx(1e3 * m["amp_v"], m["thd_db"], "-", color=f"C{k}", lw=1)
            ax.semilogx(1e3 * m["amp_v"][inside], m["thd_db"][inside], "o", ms=4, color=f"C{k}", label=f"model, {label}")
            ax.semilogx(1e3 * m["amp_v"][~inside], m["thd_db"][~inside], "o", ms=4, mfc="white", color=f"C{k}")
        ax.plot([], [], "o", ms=4, mfc="white", color="0.4", label="model, a node beyond its tables")
        for k, (corner, marker) in enumerate(zip(CORNERS, "sD^")):
            tr = data["thd_model", corner, "thd_tr.csv"]
            ax.semilogx(1e3 * tr["amp_v"], tr["thd_db"], marker, ms=9 - 2 * k, mfc="none", mew=1.5, color=f"C{k}",
                        label=f"transistors, {corner} (thd bench)")
        ax.axhline(-40, color="k", ls="--", lw=1)
        ax.axhline(-46, color="k", ls=":", lw=1)
        ax.text(390, -39.5, "limit -40 dB", fontsize="x-small", va="bottom", ha="right")
        ax.text(390, -45.5, "stretch -46 dB", fontsize="x-small", va="bottom", ha="right")
        ax.set(xlabel="input amplitude, peak INP - INN (mV), at fc", ylabel="THD at OUT (dB)")
        ax.set_xticks([10, 20, 50, 100, 200, 400], ["10", "20", "50", "100", "200", "400"])
        ax.minorticks_off()
        ax.legend(loc="upper left", fontsize="x-small", ncol=2)
    elif name == "noise_spectrum_tt":
        s, b = data["noise_model", "tt", "spectrum.csv"], data["noise_model", "tt", "bands.csv"]
        fig, (ax, ratio) = figure(plt, 1, 2, gridspec_kw={"width_ratios": (3, 2)})
        ax.loglog(s["f_hz"], 1e6 * s["out_v_rthz"], color="0.75", lw=0.6, label="model at OUT, each bin")
        ax.loglog(b["f_hz"], 1e6 * b["out_v_rthz"], "o", ms=4, color="C0", label="model, tenth-decade bands")
        ax.loglog(s["f_hz"], 1e6 * s["tr_onoise_v_rthz"], color="C1", label="transistors, .noise at OUT")
        ax.loglog(s["f_hz"], 1e6 * s["expected_v_rthz"], "k--", lw=0.8, label="input record's density x |H_model|")
        ax.set(xlabel="frequency (Hz)", ylabel="noise density at OUT (uV/rtHz)")
        ax.set_yticks([20, 30, 50, 100, 150], ["20", "30", "50", "100", "150"])
        ax.yaxis.set_minor_formatter(plt.NullFormatter())
        ax.legend(loc="lower center", fontsize="x-small")
        ratio.semilogx(b["f_hz"], 20 * np.log10(b["out_v_rthz"] / b["tr_onoise_v_rthz"]), "o-", ms=4,
                       label="model / transistors")
        ratio.semilogx(b["f_hz"], 20 * np.log10(b["out_v_rthz"] / b["expected_v_rthz"]), "s--", ms=3,
                       label="model / input x |H_model|")
        ratio.axhline(0, color="k", lw=1)
        ratio.set(xlabel="frequency (Hz), bands", ylabel="density ratio (dB)", ylim=(-3, 3))
        ratio.legend(loc="upper left", fontsize="x-small")
    elif name == "fc_vs_code_model":
        fig, (ax, diff) = figure(plt, 1, 2, gridspec_kw={"width_ratios": (3, 2)})
        for k, (corner, label) in enumerate(CORNERS.items()):
            t = data["trim_model", corner, "trim_curve.csv"]
            ax.plot(t["code"], t["fc_hz"], "-", color=f"C{k}", label=f"model, {label}")
        t, m = data["trim_curve", "tt", "trim_curve.csv"], data["trim_model", "tt", "trim_curve.csv"]
        ax.plot(t["code"], t["fc_hz"], "o", ms=3, mfc="none", color="C0", label="transistors, tt, 27 C, 1.8 V")
        ax.axhline(30.0, color="k", ls="--", lw=1)
        ax.set(xlabel="trim code", ylabel="fc (Hz), I_REF 2 nA")
        ax.legend(loc="upper left", fontsize="x-small")
        diff.plot(m["code"], 100 * (m["fc_hz"] / t["fc_hz"] - 1), "o-", ms=3, color="C0")
        diff.axhline(0, color="k", lw=1)
        diff.set(xlabel="trim code", ylabel="fc model / fc transistors - 1 at tt (%)")
    elif name == "thd_range":
        fig, axes = figure(plt, 1, len(THD_RANGE_CASES), sharey=True, figsize=(11, 3.6))
        for ax, (corner, label) in zip(axes, THD_RANGE_CASES.items()):
            r = data["thd_range", corner, "thd_range.csv"]
            for k, n in enumerate(SCALES):
                at = r["iref_na"] == n
                order = np.argsort(r["amp_mv"][at])
                ax.semilogx(r["amp_mv"][at][order], r["thd_db"][at][order], "o-", ms=3, color=f"C{k}",
                            label=f"{n} nA, {15 * n} Hz")
            ax.axhline(-40, color="k", ls="--", lw=1)
            ax.set(title=label, xlabel="peak INP - INN (mV), at fc")
            ax.set_xticks([50, 100, 200, 400], ["50", "100", "200", "400"])
            ax.minorticks_off()
        axes[0].set(ylabel="THD at OUT (dB)", ylim=(-65, -15))
        axes[0].legend(loc="upper left", fontsize="x-small")
    else:
        raise SystemExit(f"plots: no curve {name}")
    for ax in fig.axes:
        ax.grid(True, which="both", alpha=0.3)
    save(fig, out, name)
    plt.close(fig)


def main(argv):
    args = list(argv)
    only = [name for name in NEEDS if name not in MODEL_CURVES + RECORD_CURVES]
    if "--only" in args:
        k = args.index("--only")
        if k + 1 >= len(args):
            raise SystemExit(__doc__)
        only = args[k + 1].split(",")
        del args[k:k + 2]
        if unknown := [name for name in only if name not in NEEDS]:
            raise SystemExit(f"plots: no curve {', '.join(unknown)}; the curves are {', '.join(NEEDS)}")
    if len(args) < 2:
        raise SystemExit(__doc__)
    out, folders = Path(args[0]), args[1:]
    data = load(folders, only)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    for name in only:
        draw(plt, name, data, out)


if __name__ == "__main__":
    main(sys.argv[1:])
