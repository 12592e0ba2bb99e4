"""servo_loop: the V_TUNE servo's loop, broken where it closes (the OTA's output vc, which the 31 cells' M2
and M3 gates hang on, to the replica's M2 and M3 gates) and measured by Tian's method on the whole chip after
trim, at I_REF = 1, 2, 4 and 8 nA. Prints pm_deg (worst), pm1_deg .. pm8_deg and each crossing (fu*_hz).

The break is in a copy, servo_lb, of the servo subcircuit as the run simulates it (the schematic, whose replica
hangs on servo_core's vcr port, or the extracted layout, whose replica devices have their gates on vc): the
replica's gates move to a node vcr, with a 0 V source from vc to vcr and a current source into vc; chola_core's
copy instantiates servo_lb. Bench instruments only.
"""

import re

from chola import measure
from chola.bench import ROOT, Chip, Corner, say, sources, subckt

SCALES = (1, 2, 4, 8)


def broken_servo(netlist):
    """servo_lb: the run's servo with the replica's gates on vcr and the break between vc and vcr."""
    head, *body = subckt(netlist, "servo").splitlines()
    lines, moved = [re.sub(r"(?i)^\.subckt\s+servo\b", ".subckt servo_lb", head) + " vcr"], 0
    for line in body:
        words = line.split()
        if words and words[-1].lower() == "servo_core":          # schematic: vco and vcr ports of servo_core
            if [w.lower() for w in words[11:13]] != ["vc", "vc"]:
                raise SystemExit("servo: servo_core is not tied vc, vc")
            words[12] = "vcr"
            line, moved = " ".join(words), moved + 1
        elif words and words[0][0] in "xXmM" and len(words) > 5 and "fet" in words[5].lower() and words[2] == "vc":
            words[2] = "vcr"                                      # extracted: a replica device's gate on vc
            line, moved = " ".join(words), moved + 1
        elif re.match(r"(?i)^\.ends", line):
            lines += ["Vsl vc vcr dc 0 ac 0", "Isl 0 vc dc 0 ac 0"]
        lines.append(line)
    if moved == 0:
        raise SystemExit("servo: no replica gate on vc to break")
    return lines


def broken_core():
    """chola_core with servo_lb, and the VCM pin's reference (vcmgen Xvcmp) on the load side of the break too:
    its stack is a slave of vc, and the pin carries V_REF's common mode into the replica, a second way from vc
    back to the OTA. Left on vc, that way bypassed the break and the loop read -6.6 at 0.01 Hz (6a77be7, tt)."""
    text = (ROOT / "cells" / "chola_core.spice").read_text()
    text, found = re.subn(r"(?im)^(Xservo\s.*\s)servo\s*$", r"\1vcr servo_lb", text)
    if found != 1:
        raise SystemExit("chola_core: no single servo instance")
    text, found = re.subn(r"(?im)^(Xvcmp\s+VCM\s+)vc(\s.*\svcmgen\s*)$", r"\1vcr\2", text)
    if found != 1:
        raise SystemExit("chola_core: no single VCM-pin vcmgen (Xvcmp) on vc")
    return text.splitlines()


def main():
    corner = Corner()
    lines = broken_servo(open(corner.netlist).read()) + broken_core()
    chip = Chip(corner, "servo_loop: CHOLA after trim", lines + sources(), parents=("filter",))
    code, _ = chip.trim()
    chip.restore()
    chip.ng.cmd("alter @vsp[acmag]=0")      # the sensor's AC drive off: Tian's two runs must be the loop's only sources
    say("trim_code", code)
    worst = []
    for n in SCALES:
        chip.ng.cmd(f"alter iref dc={n}e-9")
        runs = []
        for v, i in ((1, 0), (0, 1)):
            chip.ng.cmd(f"alter @v.xchip.xservo.vsl[acmag]={v}")
            chip.ng.cmd(f"alter @i.xchip.xservo.isl[acmag]={i}")
            chip.ng.cmd("ac dec 20 0.01 100k")
            runs.append((chip.ng.vec("v(xchip.vc)"), chip.ng.vec("v.xchip.xservo.vsl#branch")))
        f = chip.ng.vec("frequency").real
        (a, b), (c, d) = runs
        fu, pm = measure.phase_margin(f, measure.tian_loop_gain(a, b, c, d))
        say(f"pm{n}_deg", pm)
        say(f"fu{n}_hz", fu)
        worst.append(pm)
    say("pm_deg", min(worst))


if __name__ == "__main__":
    main()
