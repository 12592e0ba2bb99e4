"""The CHOLA chip as the whole-circuit benches drive it: sources, loads, the corner, and the trim search.

A bench is one ngspice run (one mismatch sample keeps its draw across alter and reset): the trim code is
found at 27 C and 1.8 V by a search over TRIM (measure.nearest_code), the corner's temperature and supply are restored, and
then the bench measures. Sources and loads follow the plan (architecture.md, "Benches"):
  sensor   differential, 20 kOhm and 100 pF a side, referred to VCM (INN is INP mirrored about VCM) through a
           common-mode source Vscm (0 V, AC 0 unless a bench drives it: the rejection bench's common mode)
  I_REF    a current source into IREF with 1 TOhm across it
  V_REF    VREFP = VCM + 100 mV and VREFN = VCM - 100 mV, each through 10 kOhm
  OUT      10 pF and 1 GOhm; digital pins (PD, TEST, SEL, TRIM) through 1 kOhm; supply through 1 Ohm
SEL is the sequencer's output: with TEST low it is 0, as its reset leaves it; the chip bench runs the
sequencer itself through d_cosim.
"""

import atexit
import re
import os
import sys
import time
from pathlib import Path

import numpy as np

from chola import measure, spice

ROOT = Path(__file__).resolve().parents[2]
TRIM_TEMP, TRIM_VDD, TARGET_HZ = 27.0, 1.8, 30.0
BITS = 5
# Where the trim search starts: the code that the typical part of each process corner takes (tt 11, ss_cold 15 or
# 16, ff_hot 7 or 8 in the CI runs of 1afce70 and d7c75f7; ss and ff come with high and low capacitors there). Any
# start finds the same code (measure.nearest_code, tests); one in the final pair saves one .ac of three.
TRIM_START = {"tt": 11, "ss": 15, "ff": 7}
TAPPED = {"y": "xchip.y", "x2": "xchip.xfilt.x2", "x4": "xchip.xfilt.x4"}   # y = 0.944 x2 + 0.245 x4 in the ideal ladder
REPLICA_X = "xchip.vtmon"   # the replica's input-pair drain (gm_rep port xa, the test monitor): V_TUNE = V(VDD) - V(REPLICA_X)


class Corner:
    """What signoff says of the run: header and netlist files, temperature, supply, seed, folder."""

    def __init__(self):
        env = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.header, self.netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        self.vdd, self.temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
        self.seed = env.get("SIGNOFF_SEED", "")
        self.process = env.get("SIGNOFF_PROCESS", "")
        self.trim_start = TRIM_START.get(self.process, TRIM_START["tt"])   # where the trim search starts
        self.folder = Path(env.get("SIGNOFF_DIR", "."))
        self.name = env.get("SIGNOFF_CORNER", "")


def sources(iref="dc 2e-9", sensor="dc 0 ac 0.5", test="0", sel="0", pd="0", supply="{vdd}",
            vrefp="0.1", vrefn="-0.1", trim="0", common="dc 0 ac 0"):
    """The bench around chola_core, as deck lines. Each argument is a source's value (sensor: the INP half;
    trim: each TRIM bit's, which set_code alters; common: the sensor's common mode about the VCM pin, in series
    between the pin and the sensor's two halves, their resistors and capacitors)."""
    return [
        f"Vsup vsup 0 {supply}", "Rsup vsup VDD 1",
        f"Iref 0 IREF {iref}", "Rshunt IREF 0 1T",
        f"Vrp vrp_s VCM {vrefp}", "Rrp vrp_s VREFP 10k",
        f"Vrn vrn_s VCM {vrefn}", "Rrn vrn_s VREFN 10k",
        f"Vscm scm VCM {common}",
        f"Vsp sp scm {sensor}", "Esn sn scm sp scm -1",
        "Rsp sp INP 20k", "Csp INP scm 100p", "Rsn sn INN 20k", "Csn INN scm 100p",
        f"Vpd pd_s 0 {pd}", "Rpd pd_s PD 1k",
        f"Vtest test_s 0 {test}", "Rtest test_s TEST 1k",
        f"Vsel sel_s 0 {sel}", "Rsel sel_s SEL 1k",
        *[f"Vtrim{b} trim{b}_s 0 {trim}" for b in range(BITS)],
        *[f"Rtrim{b} trim{b}_s TRIM{b} 1k" for b in range(BITS)],
        "Cload OUT 0 10p", "Rload OUT 0 1G",
        "Xchip VDD 0 INP INN VCM OUT IREF VREFP VREFN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST SEL chola_core",
    ]


def deck(corner, title, lines, parents=("filter", "chola_core"), klu=True):
    """Deck text: the run's header and cells, the parents above the listed cells, and the bench lines.
    KLU solves the ~1600-device operating point in half the time of the default solver; it breaks .noise,
    so a noise bench asks for the default (klu=False)."""
    # keepopinfo: every .ac also leaves its operating point as a plot (Chip.ac reads V_TUNE and VCM from it).
    head = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', ".option keepopinfo"]
    head += [".option klu"] * klu
    head += [f'.include "{ROOT / "cells" / (name + ".spice")}"' for name in parents]
    return "\n".join(head + list(lines) + [".end"]) + "\n"


class Chip:
    """One ngspice run of the chip at a corner."""

    def __init__(self, corner, title, lines, parents=("filter", "chola_core"), klu=True):
        self.corner = corner
        self.ng = spice.Ngspice()
        # ngspice's own lines go to ngspice.log in the run's folder, whatever happens.
        atexit.register(lambda: (corner.folder / "ngspice.log").write_text("\n".join(self.ng.log()) + "\n"))
        self.text = deck(corner, title, lines, parents, klu)
        self.ng.load(self.text)
        self.state = []             # the bench's own alter commands since load (pin_op replays them)
        self.temp, self.vdd = None, None
        self.code = None
        self.vhigh = corner.vdd
        self.responses = {}         # code: (f, h) of each .ac the trim search ran, at 27 C and 1.8 V
        self.nodes = {}             # code: the output node y and the tapped states x2, x4 of those runs
        self.last_nodes = None      # the same, of the last .ac
        self.ops = {}               # code: V_TUNE (mV) and VCM (V) at the operating point of those runs
        self.last_op = None         # the same, of the last .ac

    def at(self, temp, vdd):
        """Move the run to a temperature and supply (logic highs follow the supply)."""
        self.ng.cmd(f"option temp={temp:g}")
        self.ng.cmd(f"alter vsup dc={vdd:g}")
        self.temp, self.vdd = temp, vdd
        self.vhigh = vdd
        if self.code is not None:
            self.set_code(self.code)

    def set_code(self, code):
        if not 0 <= code < 2 ** BITS:
            raise ValueError(f"trim code {code} out of range")
        self.code = code
        for bit in range(BITS):
            self.ng.cmd(f"alter vtrim{bit} dc={self.vhigh if code >> bit & 1 else 0:g}")

    def alter(self, line):
        """An alter command of the bench's that sets the present conditions (I_REF, a source's AC drive):
        run now, and again after pin_op."""
        self.ng.cmd(line)
        self.state.append(line)

    def last_op_plot(self, kind=""):
        """The name of the newest operating-point plot (opN; of an op or, with keepopinfo, an .ac) whose
        setplot line holds kind, or None."""
        plots = [re.match(r"\s*(?:Current\s+)?(op(\d+))\s", line) for line in self.ng.cmd("setplot") if kind in line]
        plots = [m for m in plots if m]
        return max(plots, key=lambda m: int(m[2]))[1] if plots else None

    def pin_op(self):
        """Reload the circuit with a .nodeset on every node at the last operating point (of the last op or
        .ac, which must be at the present conditions), then restore those conditions: temperature, supply,
        code and the bench's alters (Chip.alter). Every later operating point at the same conditions then
        converges from the nodesets by Newton's method, without the gmin stepping that each one otherwise
        needs (whole chip at tt: ~4 s against ~30 s, the same node voltages within 0.1 uV, hand run
        2026-12-23); at other conditions the nodesets are a poor start and the next pin_op replaces them.
        For a run without mismatch only: a reload would draw a sample anew."""
        if re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(?!0\b)", Path(self.corner.header).read_text()):
            raise SystemExit("pin_op: a mismatch sample would be drawn anew by the reload")
        plot = self.last_op_plot()
        if plot is None:
            raise SystemExit("pin_op: no operating point to pin")
        nodes = [name for name in self.ng.vectors(plot) if "#" not in name and name.lower() not in ("0", "gnd")]
        if not nodes:
            raise SystemExit(f"pin_op: the operating point {plot} holds no node voltage")
        values = [(name, float(self.ng.vec(f"{plot}.{name}").real[0])) for name in nodes]
        sets = [".nodeset " + " ".join(f"v({name})={value:.12g}" for name, value in values[i:i + 20])
                for i in range(0, len(values), 20)]
        head, end = self.text.rsplit(".end", 1)
        self.ng.cmd("destroy all")
        self.ng.cmd("remcirc")
        self.ng.load(head + "\n".join(sets) + "\n.end" + end)
        if self.temp is not None:
            self.at(self.temp, self.vdd)
        elif self.code is not None:
            self.set_code(self.code)
        for line in self.state:
            self.ng.cmd(line)
        return len(values)

    def ac(self, start=1.0, stop=1000.0, per_decade=100):
        """(f, h): V(OUT) / V(INP - INN) from an .ac at the present conditions."""
        self.ng.cmd(f"ac dec {per_decade} {start:g} {stop:g}")
        f = self.ng.vec("frequency").real
        h = self.ng.vec("v(out)") / (self.ng.vec("v(inp)") - self.ng.vec("v(inn)"))
        self.last_nodes = {name: self.ng.vec(f"v({node})") for name, node in TAPPED.items()}
        self.last_op = self.ac_op()
        return f, h

    def ac_op(self):
        """V_TUNE (mV) and VCM (V) at the operating point of the last .ac (its 'AC Operating Point' plot)."""
        plot = self.last_op_plot("AC Operating Point")
        if plot is None:
            raise SystemExit("the .ac left no operating-point plot (keepopinfo)")
        value = lambda node: float(self.ng.vec(f"{plot}.v({node})").real[0])
        return {"vtune_mv": 1e3 * (value("vdd") - value(REPLICA_X)), "vcm_v": value("vcm")}

    def fc(self):
        f, h = self.ac()
        return measure.fc_hz(f, h)

    def trim(self):
        """The code whose fc at 27 C and 1.8 V is nearest 30 Hz (measure.nearest_code: fc rises with code;
        the code a binary search over TRIM finds, from two to four .ac instead of six). Leaves the run at
        that code and at 27 C, 1.8 V. Returns (code, {code: fc})."""
        self.at(TRIM_TEMP, TRIM_VDD)

        def fc_at(code):
            self.set_code(code)
            self.responses[code] = self.ac()
            self.nodes[code] = self.last_nodes
            self.ops[code] = self.last_op
            return measure.fc_hz(*self.responses[code])

        best, seen = measure.nearest_code(fc_at, TARGET_HZ, BITS, start=self.corner.trim_start)
        self.set_code(best)
        return best, seen

    def restore(self):
        """Back to the corner's temperature and supply, the code held."""
        self.at(self.corner.temp, self.corner.vdd)

    def at_trim_conditions(self):
        """True where the corner's temperature and supply are the trim's (27 C, 1.8 V): there the trim
        search's .ac at the code found is already the response at the corner."""
        return (self.corner.temp, self.corner.vdd) == (TRIM_TEMP, TRIM_VDD)

    def op(self, *names):
        """Operating-point voltages of the named nodes."""
        self.ng.cmd("op")
        return {name: float(self.ng.vec(f"v({name})").real[0]) for name in names}

    def vtune_mv(self, *others):
        """V_TUNE at the operating point (VDD minus the replica's drain, in mV), and the named nodes' voltages."""
        v = self.op("VDD", REPLICA_X, *others)
        return 1e3 * (v["VDD"] - v[REPLICA_X]), {name: v[name] for name in others}


def say(name, value, unit=""):
    """One figure for signoff: 'name = number'. A figure that is not a finite number stops the bench."""
    if value is None or not np.isfinite(value):
        raise SystemExit(f"{name} has no value")
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""))
    sys.stdout.flush()


def stopwatch():
    """clock(what): prints a note with the seconds since the last call and since the first."""
    start = time.time()
    last = [start]

    def clock(what):
        now = time.time()
        note(f"{what}: {now - last[0]:.1f} s (total {now - start:.1f} s)")
        last[0] = now
    return clock


def subckt(text, name):
    """A subcircuit's text, .subckt to .ends, from a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SystemExit(f"{name} is not in the netlist")
    return match[0]


def subckt_lines(netlist, name):
    """The words of each line of a subcircuit's body."""
    return [line.split() for line in subckt(netlist, name).splitlines()[1:] if line.strip() and not line.startswith("*")]


def replica(netlist, at="xchip.xservo."):
    """Where the servo's replica is in the run's netlist, schematic or extracted (flat, nets named xcore_...),
    for a servo instance whose vectors start with `at`: (the drain-current vectors of the rep node's diodes,
    of the replica's M4b and of its M5b, the prefix of the replica's own nodes)."""
    def fets(lines, prefix, d, g, s=None):
        # an extraction may swap a device's drain and source: match either way (callers take |id|)
        found = [f"@m.{prefix}{w[0].lower()}.m{w[5]}[id]" for w in lines
                 if len(w) > 5 and "fet" in w[5] and w[2] == g
                 and (d in (w[1], w[3])) and (s is None or {w[1], w[3]} == {d, s})]
        if not found:
            raise SystemExit(f"the servo's replica: no device with drain {d} and gate {g}")
        return found
    servo = subckt_lines(netlist, "servo")
    if any(w[-1].lower() == "servo_core" for w in servo):
        core = subckt_lines(netlist, "servo_core")
        rep = subckt_lines(netlist, "gm_rep")
        return (fets(core, f"{at}xcore.", "rep", "rep"), fets(rep, f"{at}xcore.xrep.", "xb", "yb", "out"),
                fets(rep, f"{at}xcore.xrep.", "out", "vcas"), f"{at}xcore.xrep.")
    return (fets(servo, at, "xcore_rep", "xcore_rep"),
            fets(servo, at, "xcore_xrep_xb", "xcore_xrep_yb", "xcore_rep"),
            fets(servo, at, "xcore_rep", "vcas"), f"{at}xcore_xrep_")


def note(text):
    print(f"note: {text}")
    sys.stdout.flush()
