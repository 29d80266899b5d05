"""Decks of the whole reference"""

from .spice import ROOT

TOP = ROOT / "netlist" / "rumtrimref.spice"
TARGET = ROOT / "netlist" / "target.spice"
COSIM = ROOT / "build" / "cosim" / "sar_trim_cosim.so"

CLOCK_PERIOD_US = 10.0
TRIM_ENABLE_US = 12.0
PRETRIM_US = (8.0, 11.0)
FINAL_US = (185.0, 195.0)
STOP_US = 200.0
# Largest time step of the search: the clock and bridge edges are breakpoints and the step control
# resolves each strobe, so between edges the step may grow to 200 ns (the same code and final VREF
# as with 20 ns steps, at two thirds of the time)
MAX_STEP_NS = 200.0

REFERENCE = "xreference VDD DVDD 0 VREF VTRIM CMP_CLK CMP_EN CMP_OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF rumtrimref"


def preamble(title, corner, temperature=None):
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {TOP}",
        f".include {TARGET}",
        ".option method=gear reltol=1e-4 cshunt=1e-15",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    return lines


def trim_search(corner, temperature=None):
    """Tester, SAR in d_cosim and the reference, from reset to a held code."""
    if not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM} is not built (make cosim)")
    dvdd = corner.dvdd
    half_period = CLOCK_PERIOD_US / 2
    lines = preamble("rumtrimref trim search", corner, temperature)
    lines += [
        "",
        "* supplies",
        f"vvdd VDD 0 {corner.vdd:g}",
        f"vdvdd DVDD 0 {dvdd:g}",
        "",
        "* tester: zero-TC voltage through 1 kohm, clock, reset and enable with 10 ns edges",
        "vtester tester 0 {vztc}",
        "rtester tester VTRIM 1k",
        f"vclock clock_source 0 pulse(0 {dvdd:g} {CLOCK_PERIOD_US:g}u 10n 10n {half_period - 0.01:g}u {CLOCK_PERIOD_US:g}u)",
        "rclock clock_source CLK 1k",
        f"vreset reset_source 0 pwl(0 0 3u 0 3.01u {dvdd:g})",
        "rreset reset_source RST_N 1k",
        f"venable enable_source 0 pwl(0 0 {TRIM_ENABLE_US:g}u 0 {TRIM_ENABLE_US + 0.01:g}u {dvdd:g})",
        "renable enable_source TRIM_EN 1k",
        "",
        "* pad loads",
        "cclock CLK 0 50f",
        "creset RST_N 0 50f",
        "cenable TRIM_EN 0 50f",
        "",
        "* fuse block at midscale",
        f"vfuse4 FUSE4 0 {dvdd:g}",
        "vfuse3 FUSE3 0 0",
        "vfuse2 FUSE2 0 0",
        "vfuse1 FUSE1 0 0",
        "vfuse0 FUSE0 0 0",
        "",
        "* SAR logic, bridged at DVDD levels",
        "ainputs [CLK RST_N TRIM_EN CMP_OUT FUSE4 FUSE3 FUSE2 FUSE1 FUSE0]"
        " [d_clk d_rst d_en d_cmp d_f4 d_f3 d_f2 d_f1 d_f0] logic_in",
        f".model logic_in adc_bridge in_low={dvdd / 2:g} in_high={dvdd / 2:g}",
        "asar [d_clk d_rst d_en d_cmp d_f4 d_f3 d_f2 d_f1 d_f0]"
        " [d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_cclk d_cen] sar",
        f'.model sar d_cosim simulation="{COSIM}"',
        "aoutputs [d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_cclk d_cen]"
        " [TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF CODE4 CODE3 CODE2 CODE1 CODE0 DONE CMP_CLK CMP_EN] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={dvdd:g} t_rise=2n t_fall=2n",
        "",
        "* reference with the 1 pF load",
        REFERENCE,
        "cload VREF 0 1p",
        "",
        ".control",
        "save VREF CODE4 CODE3 CODE2 CODE1 CODE0 DONE HALF CMP_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0",
        f"tran 20n {STOP_US:g}u 0 {MAX_STEP_NS:g}n",
        "wrdata search_wave.dat v(VREF) v(CMP_EN) v(DONE) v(HALF) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)",
        f"meas tran vref_pretrim avg v(VREF) from={PRETRIM_US[0]:g}u to={PRETRIM_US[1]:g}u",
        f"meas tran vref_final avg v(VREF) from={FINAL_US[0]:g}u to={FINAL_US[1]:g}u",
    ]
    for name in ("CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "DONE", "HALF"):
        lines.append(f"meas tran {name.lower()}_level find v({name}) at={FINAL_US[1]:g}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SEARCH_FIGURES = ("vref_pretrim", "vref_final", "code4_level", "code3_level", "code2_level",
                  "code1_level", "code0_level", "done_level", "half_level")


def temperature_sweep(corner, code, table, step=5):
    """The reference at a fixed code, swept from 125 C down to -40 C into a wrdata table."""
    lines = preamble(f"rumtrimref temperature sweep at code {code}", corner)
    lines += [
        f"vvdd VDD 0 {corner.vdd:g}",
        f"vdvdd DVDD 0 {corner.dvdd:g}",
        "vtrim_pin VTRIM 0 {vztc}",
        *static_trim_sources(code, corner.dvdd),
        REFERENCE,
        "cload VREF 0 1p",
        ".control",
        "save VREF",
        f"dc temp 125 -40 -{step}",
        f"wrdata {table} v(VREF)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def static_trim_sources(code, dvdd, half=False):
    """Fuse-block levels on the trim pins, with the comparator powered down."""
    lines = ["* fuse levels on the trim pins, comparator powered down"]
    for bit in range(4, -1, -1):
        level = dvdd if (code >> bit) & 1 else 0.0
        lines.append(f"vtrim{bit} TRIM{bit} 0 {level:g}")
    lines += [
        f"vhalf HALF 0 {dvdd if half else 0.0:g}",
        "vcmp_clk CMP_CLK 0 0",
        "vcmp_en CMP_EN 0 0",
    ]
    return lines
