#!/usr/bin/env python3
"""Loop stability of the four PTAT stages, Tian's method"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import decks, measure, spice
from rumtrim.benchenv import Corner

CODES = (0, 16, 31)
STAGES = (1, 2, 3, 4)
MARGIN_LINE = re.compile(r"^pm_stage(\d)_deg = ([-+0-9.eE]+)$", re.MULTILINE)


def reference_copy(code, dvdd):
    """The reference built from its cells, with a zero probe between vout and fb of every stage."""
    lines = [
        "xbias VDD 0 pbias pcas kick pbias_cmp pcas_cmp isq_bias",
        "xjunction VDD 0 pbias pcas vbe ctat_junction",
        "xdivider vbe o0 0 vdiv",
    ]
    for stage in STAGES:
        if stage < 4:
            lines.append(f"xstage{stage} VDD 0 pbias pcas o{stage - 1} o{stage} f{stage} kick ptat_stage")
        else:
            bits = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(4, -1, -1))
            lines.append(f"xstage4 VDD 0 DVDD pbias pcas o3 o4 f4 {bits} low kick ptat_trim_stage")
        lines.append(f"vprobe{stage} o{stage} f{stage} dc 0 ac 0")
        lines.append(f"iprobe{stage} 0 o{stage} dc 0 ac 0")
    lines += [
        "xcomparator VDD 0 DVDD pbias_cmp pcas_cmp o4 VTRIM low low comparator_out trim_comparator",
        "cload o4 0 1p",
        f"vhigh high_drive 0 {dvdd:g}",
        "rhigh high_drive high 1k",
        "rlow low 0 1k",
    ]
    return lines


def control():
    lines = [".control", spice.CONTINUATION_OPTRAN]
    for stage in STAGES:
        run = 2 * (stage - 1)
        voltage_plot, current_plot = f"ac{run + 1}", f"ac{run + 2}"
        lines += [
            f"* inject voltage, then current, in the loop of stage {stage}",
            f"alter vprobe{stage} acmag=1",
            "ac dec 20 1 100meg",
            f"alter vprobe{stage} acmag=0",
            f"alter iprobe{stage} acmag=1",
            "ac dec 20 1 100meg",
            f"alter iprobe{stage} acmag=0",
            f"let ip1 = {voltage_plot}.i(vprobe{stage})",
            f"let vp1 = {voltage_plot}.v(o{stage})",
            f"let ip2 = {current_plot}.i(vprobe{stage})",
            f"let vp2 = {current_plot}.v(o{stage})",
            "let loop = 1 / (1 / (2 * (ip1 * vp2 - vp1 * ip2) + vp1 + ip2) - 1)",
            "let gain_db = db(loop)",
            "let phase = 180 / pi * cph(loop)",
            "meas ac unity when gain_db=0 fall=1",
            "meas ac phase_at_unity find phase at=unity",
            "let pm = 180 + phase_at_unity",
            f'echo "pm_stage{stage}_deg = $&pm"',
        ]
    return lines + [".endc", ".end", ""]


def main():
    corner = Corner.from_environment()
    margins = []
    for code in CODES:
        print(f"loops at code {code}", flush=True)
        lines = decks.preamble(f"rumtrimref loop stability at code {code}", corner)
        lines += [f"vvdd VDD 0 {corner.vdd:g}", f"vdvdd DVDD 0 {corner.dvdd:g}", "vtrim_pin VTRIM 0 {vztc}"]
        lines += reference_copy(code, corner.dvdd)
        # Each ac analysis solves the operating point again: start all eight from the first one's nodes
        nodesets, _ = spice.operating_nodesets(lines, corner.workdir, f"stability_op_code{code}")
        log = spice.run("\n".join(lines + nodesets + control()), corner.workdir, f"stability_code{code}")
        found = dict(MARGIN_LINE.findall(log))
        if sorted(found) != [str(stage) for stage in STAGES]:
            raise spice.SimulationError(f"code {code}: phase margins missing from the log")
        for stage, margin in sorted(found.items()):
            print(f"pm_stage{stage}_code{code}_deg = {float(margin):.2f}")
            margins.append(float(margin))
    print(f"phase_margin_deg = {measure.worst(margins, 'min'):.2f}")


if __name__ == "__main__":
    main()
