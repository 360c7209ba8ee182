"""Sources, loads and presets around jiarect_analog for the RF benches."""
import math
import os
from pathlib import Path
from dataclasses import dataclass, field

from . import preset, spice

SOURCE_R = 50.0
SOURCE_PEAK = math.sqrt(8 * SOURCE_R * 1e-3)   # 0 dBm available
L_EXT = 14.5e-9
L_Q = 8.0
L_BOND = 1.0e-9
R_BOND = 0.15
C_PAD = 150e-15
R_RAIL = 100.0
R_CLOCK = 1e3
CLOCK_PERIOD = 1e-6 / (1 + 100e-6)
FADE_EDGE = 50e-9
FADE_HOLD = 1.0           # s, far past any run


# starting guesses of VOUT and RF peak swing at 0 dBm, 100 kOhm, code 8; the operating-point
# search moves from here. tt and ff_hot are the settled points of the rounds of `signoff sim`
# startup runs (schematic, 4.408 V and 4.555 V), ss_cold lies between the VOUTs that the rounds
# there swung through. From (4.5, 0.76) the point at ss_cold was not found in twenty rounds (VOUT
# swung +/-0.2 V with the gates lagging); from (4.08, 0.752) it was, in twelve (4.002 V), and tt
# and ff_hot took 7 and 8 rounds (notes: chain-operating-point)
GUESS = {"tt": (4.41, 0.742), "ss_cold": (4.08, 0.752), "ff_hot": (4.55, 0.712)}


# The comparator's SR latch from a defined state in every whole-circuit deck that starts from
# presets: left free, the operating point holds it half-way, drawing 3.7 uA from VDDI, so that
# VDDI stands about 100 mV low at the start and climbs over microseconds (1.554 to 1.62 V over
# 1.5 us at tt), pulling the code drivers' levels and the bank's hold node with it (notes:
# stress-rail-latch, search-hold-creep)
LATCH = {"xtop.xcmp.sq": 0.0}


def guess():
    return GUESS.get(spice.corner(), GUESS["tt"])


@dataclass
class Setup:
    rload: float = 100e3
    code: int = 8
    l_scale: float = 1.0
    # the corner's control rail, as signoff sets it
    vdd: float = field(default_factory=lambda: float(os.environ.get("SIGNOFF_VDD", "1.8")))
    rf_scale: float = 1.0           # source amplitude relative to 0 dBm
    rf_delay: float = 0.0
    rf_fade: tuple = ()             # (t_down, t_up): the RF off from t_down, back from t_up, s
    vdd_ramp: float = 0.0           # control rail ramped from 0 over this time, s (0: DC)
    logic: str = "sources"          # 'sources': D, RST_S, AZ, STB from the bench; 'cosim': lines given
    logic_lines: str = ""
    extra: str = ""
    presets: dict = field(default_factory=dict)


def rf_source(setup):
    l_ext = L_EXT * setup.l_scale
    r_loss = 2 * math.pi * spice.FREQ * l_ext / L_Q
    amp = SOURCE_PEAK * setup.rf_scale
    if setup.rf_fade:
        if setup.rf_delay:
            raise ValueError("an RF fade starts with the carrier on: no rf_delay with it")
        # the carrier's amplitude falls to zero over 50 ns from t_down and returns over 50 ns
        # from t_up, as a tag passing out of and back into the field. ngspice's pwl() carries
        # its last segment's slope on past its last point, so a flat segment to FADE_HOLD ends it
        down, up = setup.rf_fade
        envelope = (f"pwl(time, 0, 1, {down:.4e}, 1, {down + FADE_EDGE:.4e}, 0, {up:.4e}, 0, "
                    f"{up + FADE_EDGE:.4e}, 1, {FADE_HOLD:.4e}, 1)")
        source = (f"Brf rfs 0 v = {amp:.6f} * {envelope} * "
                  f"sin(2 * pi * {spice.FREQ} * (time - {setup.rf_delay}))")
    else:
        source = f"Vrf rfs 0 dc 0 sin(0 {amp:.6f} {spice.FREQ} {setup.rf_delay})"
    return f"""* 0 dBm from 50 Ohm, L_ext of Q 8, bond wire and pad
{source}
Rsrc rfs port {SOURCE_R}
Lext port lx {l_ext:.6e}
Rext lx lb {r_loss:.4f}
Lbond lb lp {L_BOND}
Rbond lp RFIN {R_BOND}
Cpad RFIN 0 {C_PAD}
"""


def load_step(at, rload_before, rload_after):
    """Extra lines: the load steps from rload_before to rload_after (Setup.rload) at `at`.

    A second resistor in parallel with Rload is switched off, so the load is rload_before up
    to `at` and rload_after from 10 ns later.
    """
    parallel = 1 / (1 / rload_before - 1 / rload_after)
    return f"""* load step at {at * 1e6:.2f} us: {rload_before:.4g} Ohm to {rload_after:.4g} Ohm
Rstep VOUT vstep {parallel:.6g}
Sstep vstep 0 lstep 0 stepsw
Vlstep lstep 0 pwl(0 1 {at:.4e} 1 {at + 10e-9:.4e} 0)
.model stepsw sw vt=0.5 vh=0 ron=0.01 roff=1e13
"""


def rails(setup):
    vdd_line = (f"Vdd vdds 0 pwl(0 0 {setup.vdd_ramp:.4e} {setup.vdd})" if setup.vdd_ramp > 0
                else f"Vdd vdds 0 {setup.vdd}")
    return f"""* control rail and clock through their source impedances
{vdd_line}
Rrail vdds VDD {R_RAIL}
Vck cks 0 pulse(0 {setup.vdd} 100n 5n 5n {CLOCK_PERIOD / 2 - 5e-9:.6e} {CLOCK_PERIOD:.6e})
Rck cks CKI {R_CLOCK}
Cck CKI 0 2p
"""


def code_bits(code, prefix="xtop"):
    """The code lines' logic side: a set bit at the VDDI node of the top `prefix`, through 1 kOhm."""
    return [f"Ed{bit} ld{bit} 0 {prefix}.vddi 0 1\nRd{bit} ld{bit} D{bit} 1k" if (code >> bit) & 1
            else f"Vd{bit} ld{bit} 0 0\nRd{bit} ld{bit} D{bit} 1k" for bit in range(4)]


def code_sources(code):
    """The logic side of the drivers, held by the bench at the logic's own rail.

    The logic runs on VDDI, so a high line follows the top's VDDI node (at ff_hot a source at VDD
    would put 1.98 V on the drivers' 1.8 V gates); it also follows VDDI up a rail ramp.
    """
    lines = ["* logic side of the drivers, held by the bench at VDDI's level"] + code_bits(code)
    lines.append("Ers lrs 0 xtop.vddi 0 1\nRrs lrs RST_S 1k\nEaz laz 0 xtop.vddi 0 1\nRaz laz AZ 1k")
    lines.append("Vst lst 0 0\nRst lst STB 1k")
    return "\n".join(lines) + "\n"


def top(setup):
    logic = code_sources(setup.code) if setup.logic == "sources" else setup.logic_lines
    return f"""{rf_source(setup)}
{rails(setup)}
{logic}
Xtop RFIN VOUT VDD 0 CKI CK RSTN CMP D0 D1 D2 D3 RST_S AZ STB jiarect_analog
Rload VOUT 0 {setup.rload}
"""


def includes():
    # kit standard cells that the top uses and no listed cell does
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise spice.SimulationError(f"missing kit standard cells {cells}")
    return (spice.header()
            + f".include {cells}\n"
            + f".include {spice.ROOT}/cells/sbg_rectifier.spice\n"
            + f".include {spice.ROOT}/cells/output_hold.spice\n"
            + f".include {spice.ROOT}/cells/jiarect_analog.spice\n")


def rf_presets(point, code, vddi=1.75, gate_scale=1.0, prefix="xtop"):
    """Presets of the RF path: rectifier nodes from the operating point, bank plates, output stack."""
    entries = preset.rectifier(f"{prefix}.xrect", point.nodes, gate_scale)
    vout = point.nodes[10]["s"]
    entries["VOUT"] = vout
    # output stack and its diode chain at the chain's even split: twelve equal devices, taps
    # co1 and co2 after the fourth and the eighth (thirds to 0.2 mV at 4.6 V, every corner)
    for index in range(1, 12):
        name = {4: "co1", 8: "co2"}.get(index, f"od{index}")
        entries[f"{prefix}.xhold.{name}"] = vout * (12 - index) / 12
    for bit in range(4):
        entries[f"{prefix}.xbank.p{bit}"] = 0.0 if (code >> bit) & 1 else vddi / 2
    entries[f"{prefix}.xbank.vh"] = vddi / 2
    return entries
