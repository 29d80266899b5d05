"""Trim comparator schematic generator"""
import sys

PORTS = ["vdd", "vss", "dvdd", "pbias", "pcas", "inp", "inn", "clk", "en", "out"]

# name, type, drain, gate, source, bulk, w, l, ng, reason
DEVICES = [
    # preamp tail, 8 units
    ("MT1A", "p", "t1c", "pbias", "vdd", "vdd", "16u", "20u", 1, "tail 8 units: recovers from 20 mV in one phase"),
    ("MT1B", "p", "t1d", "pcas", "t1c", "vdd", "16u", "2u", 1, "tail cascode 8 units"),
    ("MT1S", "p", "tail1", "enb_h", "t1d", "vdd", "2u", "1u", 1, "power-down switch, drop under 10 mV, no pull-down so the tail decays after inp opens"),
    # input pair
    ("MP1", "p", "a1", "gp", "tail1", "tail1", "{wpair}", "{lpair}", 8, "pair 1500 um2: 0.12 mV each, well on source"),
    ("MP2", "p", "a2", "inn", "tail1", "tail1", "{wpair}", "{lpair}", 8, "pair 1500 um2: 0.12 mV each, well on source"),
    # preamp loads, 80 % sink and 20 % diode
    ("MN3S", "n", "a1", "nref", "vss", "vss", "{wsink}", "{lsink}", 1, "sink 320 nA, 640 um2 in strong inversion: 0.09 mV"),
    ("MN4S", "n", "a2", "nref", "vss", "vss", "{wsink}", "{lsink}", 1, "sink 320 nA, 640 um2 in strong inversion: 0.09 mV"),
    ("MN3D", "n", "a1", "a1", "vss", "vss", "{wdio}", "{ldio}", 1, "diode takes the last 80 nA, 180 um2: 0.08 mV, gain near 8"),
    ("MN4D", "n", "a2", "a2", "vss", "vss", "{wdio}", "{ldio}", 1, "diode takes the last 80 nA, 180 um2: 0.08 mV, gain near 8"),
    # sink reference, 2 units
    ("MT3A", "p", "t3c", "pbias", "vdd", "vdd", "4u", "20u", 1, "sink reference 2 units"),
    ("MT3B", "p", "t3d", "pcas", "t3c", "vdd", "4u", "2u", 1, "sink reference cascode 2 units"),
    ("MT3S", "p", "nref", "enb_h", "t3d", "vdd", "2u", "1u", 1, "power-down switch"),
    ("MNR", "n", "nref", "nref", "vss", "vss", "{wref}", "{lsink}", 1, "sink reference diode, ratio 1.6 to sinks"),
    # latch tail, 2 units
    ("MT2A", "p", "t2c", "pbias", "vdd", "vdd", "4u", "20u", 1, "latch tail 2 units"),
    ("MT2B", "p", "t2d", "pcas", "t2c", "vdd", "4u", "2u", 1, "latch tail cascode 2 units"),
    ("MT2S", "p", "tail2", "enb_h", "t2d", "vdd", "2u", "1u", 1, "power-down switch"),
    ("MT2D", "n", "tail2", "enb_h", "vss", "vss", "1u", "1u", 1, "parks latch tail at vss when off"),
    # latch input pair
    ("MP5", "p", "b1", "a1", "tail2", "tail2", "{wp2}", "{lp2}", 1, "latch pair 100 um2: 0.45 mV over preamp gain 7"),
    ("MP6", "p", "b2", "a2", "tail2", "tail2", "{wp2}", "{lp2}", 1, "latch pair 100 um2: 0.45 mV over preamp gain 7"),
    # regenerative pair and reset
    ("MN7", "n", "b1", "b2", "vss", "vss", "{wx}", "{lx}", 1, "cross pair: 100 um2, regenerates from vss"),
    ("MN8", "n", "b2", "b1", "vss", "vss", "{wx}", "{lx}", 1, "cross pair: 100 um2, regenerates from vss"),
    ("MN11", "n", "b1", "rst_h", "vss", "vss", "1u", "0.5u", 1, "reset to vss: clears the last decision"),
    ("MN12", "n", "b2", "rst_h", "vss", "vss", "1u", "0.5u", 1, "reset to vss: clears the last decision"),
    # output hold latch
    ("MPQ", "p", "q", "qb", "vdd", "vdd", "0.5u", "4u", 1, "hold latch pull-up: weak, loses to set"),
    ("MNQ", "n", "q", "qb", "vss", "vss", "1u", "1u", 1, "hold latch"),
    ("MPQB", "p", "qb", "q", "vdd", "vdd", "0.5u", "4u", 1, "hold latch pull-up: weak, loses to set"),
    ("MNQB", "n", "qb", "q", "vss", "vss", "1u", "1u", 1, "hold latch"),
    ("MNQR", "n", "q", "enb_h", "vss", "vss", "1u", "0.5u", 1, "clears the hold latch while off, so it has one state without dvdd"),
    ("MNS1", "n", "qb", "b1", "vss", "vss", "4u", "0.5u", 1, "set: off while b1 is reset, wins at 0.8 V"),
    ("MNR1", "n", "q", "b2", "vss", "vss", "4u", "0.5u", 1, "reset: off while b2 is reset, wins at 0.8 V"),
    # input switch, closed after the first clock edge
    ("MSC", "n", "inp", "conn_h", "gp", "vss", "0.5u", "0.5u", 1, "inp switch: 0.25 um2 keeps injection near 1.5 fC"),
    ("MSH", "n", "gp", "connb_h", "inn", "vss", "1u", "0.5u", 1, "holds the pair gate on inn while inp is open"),
    # connect latch at dvdd, set by clk and en, cleared by en low
    ("MPSA1", "p", "conn_l", "clkgb_l", "dvdd", "dvdd", "2u", "0.5u", 1, "set side nand at dvdd"),
    ("MPSA2", "p", "conn_l", "connb_l", "dvdd", "dvdd", "2u", "0.5u", 1, "set side nand at dvdd"),
    ("MNSA1", "n", "conn_l", "clkgb_l", "ns", "vss", "2u", "0.5u", 1, "set side nand at dvdd"),
    ("MNSA2", "n", "ns", "connb_l", "vss", "vss", "2u", "0.5u", 1, "set side nand at dvdd"),
    ("MPSB1", "p", "connb_l", "en", "dvdd", "dvdd", "2u", "0.5u", 1, "clear side nand at dvdd: en low opens inp first"),
    ("MPSB2", "p", "connb_l", "conn_l", "dvdd", "dvdd", "2u", "0.5u", 1, "clear side nand at dvdd"),
    ("MNSB1", "n", "connb_l", "en", "nr", "vss", "2u", "0.5u", 1, "clear side nand at dvdd"),
    ("MNSB2", "n", "nr", "conn_l", "vss", "vss", "2u", "0.5u", 1, "clear side nand at dvdd"),
    # connect level shifter, the falling side leads so the switches break before make
    ("MNLS1", "n", "connb_h", "conn_l", "vss", "vss", "4u", "0.5u", 1, "shifter pull-down: wins at 1.08 V gate"),
    ("MNLS2", "n", "conn_h", "connb_l", "vss", "vss", "4u", "0.5u", 1, "shifter pull-down: wins at 1.08 V gate"),
    ("MPLS1", "p", "connb_h", "conn_h", "vdd", "vdd", "0.5u", "4u", 1, "shifter pull-up: weak, rises after the other side falls"),
    ("MPLS2", "p", "conn_h", "connb_h", "vdd", "vdd", "0.5u", "4u", 1, "shifter pull-up: weak, rises after the other side falls"),
    ("MPKS", "p", "connb_h", "en_h", "vdd", "vdd", "0.5u", "4u", 1, "keeper: MSH closed while off, also without dvdd"),
    ("MNKS", "n", "conn_h", "enb_h", "vss", "vss", "1u", "0.5u", 1, "keeper: MSC open while off, also without dvdd"),
    # en inverter at dvdd
    ("MPEI", "p", "enb_l", "en", "dvdd", "dvdd", "2u", "0.5u", 1, "dvdd inverter"),
    ("MNEI", "n", "enb_l", "en", "vss", "vss", "1u", "0.5u", 1, "dvdd inverter"),
    # clock gate at dvdd
    ("MPCA", "p", "clkgb_l", "clk", "dvdd", "dvdd", "2u", "0.5u", 1, "clk nand en at dvdd"),
    ("MPCB", "p", "clkgb_l", "en", "dvdd", "dvdd", "2u", "0.5u", 1, "clk nand en at dvdd"),
    ("MNCA", "n", "clkgb_l", "clk", "nc", "vss", "2u", "0.5u", 1, "clk nand en at dvdd"),
    ("MNCB", "n", "nc", "en", "vss", "vss", "2u", "0.5u", 1, "clk nand en at dvdd"),
    ("MPCI", "p", "clkg_l", "clkgb_l", "dvdd", "dvdd", "2u", "0.5u", 1, "dvdd inverter"),
    ("MNCI", "n", "clkg_l", "clkgb_l", "vss", "vss", "1u", "0.5u", 1, "dvdd inverter"),
    # en level shifter
    ("MNLE1", "n", "enb_h", "en", "vss", "vss", "4u", "0.5u", 1, "shifter pull-down: wins at 1.08 V gate"),
    ("MNLE2", "n", "en_h", "enb_l", "vss", "vss", "4u", "0.5u", 1, "shifter pull-down: wins at 1.08 V gate"),
    ("MPLE1", "p", "enb_h", "en_h", "vdd", "vdd", "0.5u", "4u", 1, "shifter pull-up: weak"),
    ("MPLE2", "p", "en_h", "enb_h", "vdd", "vdd", "0.5u", "4u", 1, "shifter pull-up: weak"),
    ("MPKE", "p", "enb_h", "pbias", "vdd", "vdd", "0.5u", "20u", 1, "keeper 25 nA: off when dvdd is absent"),
    ("MNKE", "n", "en_h", "enb_h", "vss", "vss", "1u", "0.5u", 1, "keeper: en_h low while enb_h is high"),
    # clock level shifter
    ("MNLC1", "n", "rstb_h", "clkg_l", "vss", "vss", "4u", "0.5u", 1, "shifter pull-down: wins at 1.08 V gate"),
    ("MNLC2", "n", "rst_h", "clkgb_l", "vss", "vss", "4u", "0.5u", 1, "shifter pull-down: wins at 1.08 V gate"),
    ("MPLC1", "p", "rstb_h", "rst_h", "vdd", "vdd", "0.5u", "4u", 1, "shifter pull-up: weak"),
    ("MPLC2", "p", "rst_h", "rstb_h", "vdd", "vdd", "0.5u", "4u", 1, "shifter pull-up: weak"),
    # output gate and shift to dvdd
    ("MPO1", "p", "outb", "q", "dvdd", "dvdd", "2u", "0.5u", 1, "q nand en at dvdd: shifts down, low when off"),
    ("MPO2", "p", "outb", "en", "dvdd", "dvdd", "2u", "0.5u", 1, "q nand en at dvdd"),
    ("MNO1", "n", "outb", "q", "no", "vss", "2u", "0.5u", 1, "q nand en at dvdd"),
    ("MNO2", "n", "no", "en", "vss", "vss", "2u", "0.5u", 1, "q nand en at dvdd"),
    ("MPOI", "p", "out", "outb", "dvdd", "dvdd", "4u", "0.5u", 1, "output driver at dvdd"),
    ("MNOI", "n", "out", "outb", "vss", "vss", "2u", "0.5u", 1, "output driver at dvdd"),
]

# net, C
WIRES = [("nref", "5f"), ("tail1", "10f"), ("gp", "10f"), ("conn_h", "5f"), ("connb_h", "5f"), ("conn_l", "3f"),
         ("connb_l", "3f"), ("a1", "5f"), ("a2", "5f"), ("tail2", "5f"), ("b1", "3f"), ("b2", "3f"),
         ("q", "3f"), ("qb", "3f"), ("rst_h", "5f"), ("rstb_h", "5f"), ("en_h", "5f"), ("enb_h", "10f"),
         ("out", "10f")]


def expand(value, params):
    for key, val in params.items():
        value = value.replace("{" + key + "}", val)
    return value


def main(path, params):
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    pin = 0

    def label(x, y, net, flip):
        nonlocal pin
        pin += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{pin} lab={net}}}")

    # place ports
    for k, port in enumerate(PORTS):
        pin += 1
        lines.append(f"C {{iopin.sym}} -400 {-400 + 20 * k} 0 0 {{name=p{pin} lab={port}}}")

    # place devices in a grid
    for k, (name, kind, d, g, s, b, w, l, ng, why) in enumerate(DEVICES):
        x = 300 * (k % 8)
        y = 250 * (k // 8)
        w = expand(w, params)
        l = expand(l, params)
        symbol = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
        lines.append(f"T {{{why}}} {x - 60} {y - 80} 0 0 0.15 0.15 {{}}")
        lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 "
                     f"{{name={name} l={l} w={w} ng={ng} m=1 model={symbol} spiceprefix=X}}")
        top, bottom = (s, d) if kind == "p" else (d, s)
        label(x - 20, y, g, False)
        label(x + 20, y - 30, top, True)
        label(x + 20, y + 30, bottom, True)
        label(x + 20, y, b, True)

    # place estimated wire loads
    y0 = 250 * ((len(DEVICES) + 7) // 8) + 100
    lines.append(f"T {{estimated wire loads, routing not drawn}} 0 {y0 - 80} 0 0 0.2 0.2 {{}}")
    for k, (net, cap) in enumerate(WIRES):
        x = 150 * k
        lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y0} 0 0 "
                     f"{{name=CW{k + 1} model=cparasitic C={cap} spiceprefix=X}}")
        label(x, y0 - 30, net, True)
        label(x, y0 + 30, "vss", True)

    lines.append("T {Generated by xschem/generate_trim_comparator.py} -400 -480 0 0 0.2 0.2 {}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}: {len(DEVICES)} devices, {len(WIRES)} wire loads")


SIZES = {"wpair": "75u", "lpair": "20u", "wsink": "6.4u", "lsink": "100u", "wref": "4u", "wdio": "4u",
         "ldio": "45u", "wp2": "10u", "lp2": "10u", "wx": "5u", "lx": "20u"}

if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "xschem/trim_comparator.sch"
    params = dict(SIZES, **dict(arg.split("=") for arg in sys.argv[2:]))
    main(path, params)
