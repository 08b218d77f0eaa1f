"""Column of 64 channels on one bias block, simulated as two real channels and one group for the other 62.

The victim sits at the far end of the column (slot 64) with its neighbour beside it (slot 63), and the group
in the middle of the shared lines (slot 32), where its current gives the same drop at the far end as 62
channels spread along the line. Every shared line is a ladder of metal segments, each a stretch of channel
slots between the members or at most eight of them.
"""

from pathlib import Path
from typing import NamedTuple

from enaquil import group
from enaquil.pattern import PERIOD_S, REST_LEVEL_V, UV_PER_ELECTRON, jot_points, pwl_source
from enaquil.threshold import (
    CLR_NS,
    READ_NS,
    RST_NS,
    SHR_NS,
    SHS_NS,
    STROBE_NS,
    phase_source,
    pwl_lines,
    step_gate_points,
    windows,
)

ROOT = Path(__file__).resolve().parents[1]

SLOTS = 64
PITCH_UM = 70.0
GROUP_UNITS = 62

# Sheet resistance at the top of its range (SG13G2 Process Specification, section 2.13), so every
# corner sees the largest drop.
SHEET_OHM = {"Metal2": 0.103, "TopMetal2": 0.0145}

# Estimated capacitance: area to the substrate, and per edge the fringe plus the coupling to the
# neighbouring line at its spacing, from the kit's extraction rules for Magic.
AREA_AF_PER_UM2 = {"Metal2": 18.2, "TopMetal2": 3.2}
EDGE_AF_PER_UM = {"Metal2": 75.0, "TopMetal2": 60.0}


class Line(NamedTuple):
    node: str
    layer: str
    width_um: float

    def resistance(self, length_um):
        return SHEET_OHM[self.layer] * length_um / self.width_um

    def capacitance(self, length_um):
        per_um = AREA_AF_PER_UM2[self.layer] * self.width_um + 2 * EDGE_AF_PER_UM[self.layer]
        return per_um * length_um * 1e-18


TIMING_BUS = ("rst", "shr", "shs", "bank", "clr", "strobe", "inj", "istep")

# The supply is a top-metal pair. 30 um would keep the far end within 20 mV, but the far channel's
# ground then moves against the jot's by about 45 uV between its two samples, so it is twice as wide.
# VINJH and VINJL carry 64 pF of Cinj within the 70 ns budget with the 1 kohm pin drive, and the rest is
# Metal2 of a plain width.
SUPPLY_LINES = (Line("vdd", "TopMetal2", 60.0), Line("vss", "TopMetal2", 60.0))
ANALOG_LINES = (
    Line("vref", "Metal2", 2.0),
    Line("vinjh", "Metal2", 4.0),
    Line("vinjl", "Metal2", 4.0),
    Line("vthp", "Metal2", 2.0),
    Line("vthn", "Metal2", 2.0),
)
BUS_LINES = tuple(Line(name, "Metal2", 1.0) for name in TIMING_BUS)
SHARED_LINES = SUPPLY_LINES + ANALOG_LINES + BUS_LINES

# each channel's own pair of bias currents from the block at the pins
BIAS_LINE = Line("", "Metal2", 0.3)

# A column's injection pins need a stronger drive than the single channel's 1 kohm: all 64 plates
# switch together, and the line's dip from each ISTEP edge must be gone before RST opens.
INJECT_DRIVE_OHM = 250

CHANNEL_PORTS = "VDD VSS IREF IPRE JOT VREF VINJH VINJL VTHP VTHN RST SHR SHS BANK CLR STROBE INJ ISTEP DOUT".split()
CELL_FILES = ("channel.sp", "ctia.sp", "quantizer.sp")


class Member(NamedTuple):
    name: str
    slot: int
    units: int


VICTIM = Member("victim", 64, 1)
NEIGHBOUR = Member("neighbour", 63, 1)
GROUP = Member("group", 32, GROUP_UNITS)
MEMBERS = (VICTIM, NEIGHBOUR, GROUP)


class BenchDeck(NamedTuple):
    """A deck without its control block, and the control lines before tran, tran and after it."""

    circuit: str
    setup: list
    tran: str
    measures: list


# lines and members


def line_node(line, slot):
    """Node of a shared line at a channel slot; slot 0 is the column's pin."""
    if slot == 0:
        return "0" if line.node == "vss" else line.node
    return f"{line.node}_{slot}"


def line_sections(taps, slots=SLOTS, longest=8):
    """(first slot, last slot) of each section of a line: one per tap, and runs of at most longest slots
    between taps, where no channel hangs on the line that the bench simulates."""
    sections, start = [], 1
    for tap in sorted(set(taps)) + ([] if slots in taps else [slots]):
        while tap - start + 1 > longest:
            sections.append((start, start + longest - 1))
            start += longest
        if tap >= start:
            sections.append((start, tap))
            start = tap + 1
    return sections


def line_elements(line, taps, pitch_um=PITCH_UM):
    """The line as segments of its metal, each ending at a tap or holding up to eight empty slots.

    The supply rails run from tap to tap. Between taps a rail section is well under an ohm and a fraction
    of a picofarad, a femtosecond node that stops the transient, while on the chip the channels along the
    rail hold it with their own capacitance, which the group carries here.
    """
    longest = SLOTS if line in SUPPLY_LINES else 8
    elements = []
    for first, last in line_sections(taps, longest=longest):
        length_um = (last - first + 1) * pitch_um
        before, after = line_node(line, first - 1), line_node(line, last)
        elements.append(f"rl_{line.node}_{last} {before} {after} {line.resistance(length_um):.6g}")
        elements.append(f"cl_{line.node}_{last} {after} 0 {line.capacitance(length_um):.6g}")
    return elements


def bias_line_elements(member, pitch_um=PITCH_UM):
    """A member's two current lines from the bias block, as one pi section each.

    The group's 62 lines run to slots 1 to 62, so together they are 62 lines of the mean length in
    parallel.
    """
    if member.units == 1:
        length_um = member.slot * pitch_um
    else:
        length_um = (member.units + 1) / 2 * pitch_um
    resistance = BIAS_LINE.resistance(length_um) / member.units
    capacitance = BIAS_LINE.capacitance(length_um) * member.units
    elements = []
    for current in ("iref", "ipre"):
        near, far = f"{current}_{member.name}_pin", f"{current}_{member.name}"
        elements += [
            f"rb_{current}_{member.name} {near} {far} {resistance:.6g}",
            f"cb_{current}_{member.name}_pin {near} 0 {capacitance / 2:.6g}",
            f"cb_{current}_{member.name} {far} 0 {capacitance / 2:.6g}",
        ]
    return elements


def supply_nodes(member):
    return line_node(SUPPLY_LINES[0], member.slot), line_node(SUPPLY_LINES[1], member.slot)


def member_nodes(member, ports=CHANNEL_PORTS, lines=SHARED_LINES):
    """The member's node for each port: the shared line at its slot, or a node of its own."""
    shared = {line.node: line for line in lines}
    nodes = []
    for port in ports:
        line = shared.get(port.lower())
        nodes.append(f"{port.lower()}_{member.name}" if line is None else line_node(line, member.slot))
    return nodes


def group_name(cell):
    return f"{cell}_group"


def instance_line(member, cell="channel", ports=None):
    nodes = member_nodes(member) if ports is None else ports
    name = cell if member.units == 1 else group_name(cell)
    return f"x{member.name} {' '.join(nodes)} {name}"


def jot_elements(member, periods):
    """The member's jot source, through the bench's jot model scaled to its units.

    periods holds (reset level in V, electrons) for each period.
    """
    points = jot_points([(level, electrons * UV_PER_ELECTRON * 1e-6) for level, electrons in periods])
    source = pwl_source(f"vjot_{member.name}", f"jot_{member.name}_src", points).rstrip("\n")
    return [
        source,
        f"rjot_{member.name} jot_{member.name}_src jot_{member.name} {{jot_rs/{member.units}}}",
        f"cjot_{member.name} jot_{member.name} 0 {{jot_c*{member.units}}}",
    ]


def dout_load_elements(member):
    """A logic input and its wire on DOUT, 62 of them on the group's."""
    vdd, vss = supply_nodes(member)
    inverter = "sg13g2_inv_1" if member.units == 1 else group_name("sg13g2_inv_1")
    return [
        f"xdout_load_{member.name} dout_{member.name}_b dout_{member.name} {vdd} {vss} {inverter}",
        f"cdout_{member.name} dout_{member.name} {vss} {10 * member.units}f",
    ]


def analog_pin_elements(ramp_ns=None):
    """The tester's analog pins, each behind the pin drive, rising with the supply where it powers up."""
    levels = {
        "vref": "{vref_pin}",
        "vinjh": "{vinjh_pin}",
        "vinjl": "{vinjl_pin}",
        "vthp": "{vthcm_pin + vthdiff_pin/2}",
        "vthn": "{vthcm_pin - vthdiff_pin/2}",
    }
    elements = []
    for node, level in levels.items():
        drive = "{rinject}" if node in ("vinjh", "vinjl") else "{ranalog}"
        source = level if ramp_ns is None else power_up_ramp(level, ramp_ns)
        elements += [f"v{node} {node}_src 0 {source}", f"r{node} {node}_src {node} {drive}"]
    return elements


def write_groups(directory, netlist, cells, extra_sources=()):
    """Each named cell flattened to 62 units from the netlist that signoff hands over, into group.sp."""
    sources = [Path(netlist), *extra_sources] + [ROOT / "cells" / name for name in CELL_FILES]
    text = "\n".join(group.flatten(sources, cell, GROUP_UNITS, group_name(cell)) for cell in cells)
    path = Path(directory) / "group.sp"
    path.write_text(text)
    return path


def tolerances(units):
    """ngspice's absolute current and charge tolerances for a circuit whose largest member is units channels.

    The group carries 62 channels' currents and charges, so the defaults of 1 pA and 10 fC are scaled with
    it, which halves the column runs' time.
    """
    return f".option abstol={units * 1e-12:.3g} chgtol={units * 1e-14:.3g}"


def deck_head(title, header, netlist, groups, header_params, bias=True, extra_includes=(), units=GROUP_UNITS):
    """Title, models, cells, pins, tolerances and the column's bias block."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / 'cells' / name}" for name in CELL_FILES),
        *(f".include {path}" for path in extra_includes),
        f".include {groups}",
        f".include {ROOT / 'benches' / 'pins.inc'}",
        f".param rinject = {INJECT_DRIVE_OHM:g}",
        *header_params,
        tolerances(units),
    ]
    if bias:
        lines += column_bias_elements()
    return lines


def column_bias_elements():
    """The bias block with its three output pairs, and each member's current lines."""
    lines = [f".include {ROOT / 'benches' / 'column_bias.inc'}"]
    for member in MEMBERS:
        lines += bias_line_elements(member)
    return lines


# conversions

FLUSH_PERIODS = 4
POWER_UP_NS = 10
POWER_UP_STEP_NS = 0.5


def power_up_ramp(level, ramp_ns=POWER_UP_NS):
    """A straight ramp from 0 to level, drawn with a corner every 0.5 ns.

    Each corner is a breakpoint, so that the transient can't take a step of a nanosecond across the
    ramp. With the corners at the ends alone, the column's runs stopped with a step too small during
    the ramp (at 5 to 8 ns, reported at node ibias) at one corner and supply or another, as the phase
    logic's gates and the constant-gm core woke up inside one long step; with a corner every 0.5 ns,
    24 cases at the four corners and 1.08 to 1.32 V ran through the power-up.
    """
    if level.startswith("{") and level.endswith("}"):
        level = level[1:-1]
    steps = round(ramp_ns / POWER_UP_STEP_NS)
    corners = " ".join(f"{k * ramp_ns / steps:g}n {{({level})*{k / steps:g}}}" for k in range(1, steps + 1))
    return f"pwl(0 0 {corners})"
VICTIM_ELECTRONS = (0, 0, 1, 1, 2, 2)
NEIGHBOUR_ELECTRONS = (1, 2, 0, 2, 0, 1)
GROUP_ELECTRONS = (2, 0, 2, 0, 2, 0)
READ_AT_S = 360e-9


def conversion_electrons(jots=len(VICTIM_ELECTRONS)):
    """Electrons of the victim, its neighbour and the group for each of jots periods.

    Six jots give the victim each level once with the group at 0 e- and once at 2 e-, and longer runs
    repeat the pattern.
    """
    if jots < 1:
        raise ValueError(f"{jots} jots")
    repeats = -(-jots // len(VICTIM_ELECTRONS))
    return tuple(tuple((pattern * repeats)[:jots]) for pattern in (VICTIM_ELECTRONS, NEIGHBOUR_ELECTRONS, GROUP_ELECTRONS))


def conversion_periods(electrons):
    return [(REST_LEVEL_V, 0)] * FLUSH_PERIODS + [(REST_LEVEL_V, count) for count in electrons]


def conversion_reads(jots=len(VICTIM_ELECTRONS)):
    """(member, DOUT read time, expected bit) of every real channel's jot."""
    victim, neighbour, _ = conversion_electrons(jots)
    reads = []
    for member, electrons in ((VICTIM, victim), (NEIGHBOUR, neighbour)):
        for index, count in enumerate(electrons):
            time = (FLUSH_PERIODS + index + 2) * PERIOD_S + READ_AT_S
            reads.append((member.name, time, int(count > 0)))
    return reads


def ibias_elements(level, units=1, node="vdd", bias="ibias"):
    """The tester's IBIAS current source, with an output resistance of 100 Mohm (0.1 % of its current).

    An ideal source left IBIAS a node of gates alone, where the column's runs stopped at slow_cold.
    """
    return [f"i{bias} {node} {bias} {level}", f"r{bias} {node} {bias} {1e8 / units:.6g}"]


def power_up_elements():
    """The corner's supply set at the column's pins, from power-up.

    The source drives the pin node itself, since a series resistor there would leave a node of a few
    femtoseconds between it and the rail, which the transient can't step over. The ramp takes 10 ns: in
    ramps of 100 ns to 3 us the constant-gm core started at about 0.7 V at slow_cold, with 64 slots on
    it, and that step stopped the transient every time. Slow ramps are the start-up bench's. The analog
    pins rise with the supply, as they do on the chip.
    """
    return [
        "* supply and bias current from power-up at the column's pins",
        f"vsupply vdd 0 {power_up_ramp('vdd')}",
        *ibias_elements(power_up_ramp("ibias_pin")),
    ]


def channel_column_elements():
    """Shared lines, analog pins, the three members and their DOUT loads."""
    elements = ["* shared lines"]
    for line in SHARED_LINES:
        elements += line_elements(line, [member.slot for member in MEMBERS])
    elements += ["", "* analog pins"] + analog_pin_elements(POWER_UP_NS)
    elements += ["", "* members"] + [instance_line(member) for member in MEMBERS]
    for member in MEMBERS:
        elements += dout_load_elements(member)
    return elements


# After the conversions the whole column goes into test mode, as the test sequencer drives it: INJ
# rises at 80 ns inside RST, and ISTEP rises at 480 ns of each period and falls at 80 ns of the next. The
# first injection is discarded, and the third is read from the far channel's hold capacitors.
INJECT_PERIODS = 3
INJECT_STEP_V = 5e-3
INJECT_MID_V = 0.30


def injection_sources(first):
    start = first * PERIOD_S * 1e9
    inj = f"vinj inj_src 0 pwl(0 0 {start + 80:.0f}n 0 {start + 81:.0f}n {{vdd}})"
    points = ["0 0"]
    for period in range(first, first + INJECT_PERIODS):
        begin = period * PERIOD_S * 1e9
        points += [f"{begin + 480:.0f}n 0", f"{begin + 481:.0f}n {{vdd}}", f"{begin + 1080:.0f}n {{vdd}}", f"{begin + 1081:.0f}n 0"]
    return [inj, "rinj inj_src inj {rlogic}", f"vistep istep_src 0 pwl({' '.join(points)})", "ristep istep_src istep {rlogic}"]


def conversion_deck(title, header, netlist, groups, header_params, jots=len(VICTIM_ELECTRONS)):
    """Deck of the column's run: conversions, then test mode. Also returns the jots' window for the power."""
    first_inject = FLUSH_PERIODS + jots + 2
    last = first_inject + INJECT_PERIODS - 1
    stop_s = (last + 1) * PERIOD_S
    hold_at = last * PERIOD_S + 980e-9
    sources = []
    for member, electrons in zip(MEMBERS, conversion_electrons(jots)):
        periods = conversion_periods(electrons)
        sources += jot_elements(member, periods + [(REST_LEVEL_V, 0)] * (last + 1 - len(periods)))
    bank = "a" if last % 2 == 0 else "b"
    holds = {"hold_r": f"xvictim.xbank.hold_r{bank}", "hold_s": f"xvictim.xbank.hold_s{bank}"}
    pins = {"pin_h": "vinjh_src", "pin_l": "vinjl_src"}
    lines = deck_head(title, header, netlist, groups, header_params) + [
        f".param vinjh_pin = {INJECT_MID_V + INJECT_STEP_V / 2}",
        f".param vinjl_pin = {INJECT_MID_V - INJECT_STEP_V / 2}",
        f".include {ROOT / 'benches' / 'timing.inc'}",
        *power_up_elements(),
        "* normal mode, then test mode",
        *injection_sources(first_inject),
        *channel_column_elements(),
        "* jots",
        *sources,
        ".save v(dout_victim) v(dout_neighbour) i(vsupply) v(vdd) v(strobe) v(strobe_64) "
        + " ".join(f"v({node})" for node in list(holds.values()) + list(pins.values())),
        ".end",
    ]
    first, last_jot = FLUSH_PERIODS * PERIOD_S, (FLUSH_PERIODS + jots) * PERIOD_S
    measures = [
        "wrdata dout.txt v(dout_victim) v(dout_neighbour)",
        "let supply_charge = 1e30",
        f"meas tran supply_charge integ i(vsupply) from={first * 1e9:.0f}n to={last_jot * 1e9:.0f}n",
        "let supply_v = v(vdd)[length(v(vdd)) - 1]",
        'echo "supply_charge_c = $&supply_charge"',
        'echo "supply_v = $&supply_v"',
        "* STROBE's edge at the far channel against the pin's",
        "let strobe_pin = 1e30",
        "let strobe_far = 1e30",
        "let half_supply = supply_v / 2",
        f"meas tran strobe_pin when v(strobe)=$&half_supply rise={FLUSH_PERIODS + 1}",
        f"meas tran strobe_far when v(strobe_64)=$&half_supply rise={FLUSH_PERIODS + 1}",
        'echo "strobe_pin_s = $&strobe_pin"',
        'echo "strobe_far_s = $&strobe_far"',
        "* the far channel's last injection",
    ]
    for name, node in {**holds, **pins}.items():
        measures += [f"let {name} = 1e30", f"meas tran {name} find v({node}) at={hold_at * 1e9:.0f}n", f'echo "{name}_v = $&{name}"']
    bench_deck = BenchDeck("\n".join(lines) + "\n", [], f"tran 1n {stop_s * 1e9:.0f}n 0 10n uic", measures)
    return bench_deck, last_jot - first


# group against one channel

GROUP_PERIODS = 6
GROUP_WINDOW = (4, 6)
GROUP_ELECTRONS_EACH = 2
GROUP_CURRENTS = (("supply", "vmeter_vdd"), ("vref", "vvref"), ("vthp", "vvthp"))


def scaled_timing(units):
    """The timing bus of benches/timing.inc with its drivers and lines scaled to units channels."""
    lines = []
    for line in (ROOT / "benches" / "timing.inc").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("r") and words[-1] == "{rlogic}":
            line = " ".join(words[:-1] + [f"{{rlogic/{units}}}"])
        elif words and words[0].lower().startswith("c") and len(words) == 4:
            line = " ".join(words[:-1] + [f"{{{words[-1]}*{units}}}"])
        lines.append(line)
    return lines


def alone_deck(title, header, netlist, groups, header_params, member):
    """One member on its own pins, for the group check.

    Every driver and load is scaled to the member's units, the bias block too, so that the group's run is
    62 times the channel's in every part.
    """
    units = member.units
    stop_s = GROUP_PERIODS * PERIOD_S
    first, last = (period * PERIOD_S for period in GROUP_WINDOW)
    nodes = []
    for port in CHANNEL_PORTS:
        if port == "VDD":
            nodes.append("vdd_member")
        elif port == "VSS":
            nodes.append("0")
        elif port in ("IREF", "IPRE", "JOT", "DOUT"):
            nodes.append(f"{port.lower()}_{member.name}")
        else:
            nodes.append(port.lower())
    slot = f"xslot vdd 0 srcg srcc sinkg sinkc iref_{member.name} ipre_{member.name} bias_slot units={units}"
    pins = [
        line.replace("{ranalog}", f"{{ranalog/{units}}}").replace("{rinject}", f"{{rinject/{units}}}")
        for line in analog_pin_elements(POWER_UP_NS)
    ]
    inverter = "sg13g2_inv_1" if units == 1 else group_name("sg13g2_inv_1")
    lines = deck_head(title, header, netlist, groups, header_params, bias=False, units=units) + [
        f"vsupply vdd 0 {power_up_ramp('vdd')}",
        "vmeter_vdd vdd vdd_member 0",
        *ibias_elements(power_up_ramp(f"ibias_pin*{units}"), units),
        f"xcolumn_bias vdd 0 ibias srcg srcc sinkg sinkc {'column_bias' if units == 1 else group_name('column_bias')}",
        slot,
        *scaled_timing(units),
        "vinj inj_src 0 0",
        f"rinj inj_src inj {{rlogic/{units}}}",
        "vistep istep_src 0 0",
        f"ristep istep_src istep {{rlogic/{units}}}",
        *pins,
        instance_line(member, ports=nodes),
        f"xdout_load dout_{member.name}_b dout_{member.name} vdd_member 0 {inverter}",
        f"cdout dout_{member.name} 0 {10 * units}f",
        *jot_elements(member, [(REST_LEVEL_V, 0)] * 4 + [(REST_LEVEL_V, GROUP_ELECTRONS_EACH)] * (GROUP_PERIODS - 4)),
        ".save " + " ".join(f"i({source})" for _, source in GROUP_CURRENTS),
        ".end",
    ]
    measures = []
    for name, source in GROUP_CURRENTS:
        measures += [
            f"let {name}_abs = abs(i({source}))",
            f"let {name}_charge = 1e30",
            f"meas tran {name}_charge integ {name}_abs from={first * 1e9:.0f}n to={last * 1e9:.0f}n",
            f'echo "{name}_charge_c = $&{name}_charge"',
        ]
    return BenchDeck("\n".join(lines) + "\n", [], f"tran 1n {stop_s * 1e9:.0f}n 0 2n uic", measures)


# start-up of the column bias with the column's loads

# Each member's load: its own bias levels and the devices on them, an OTA and the preamp tails, with a
# unit sink on VBN and a unit preamp device on VBPRE whose currents are measured.
STARTUP_LOAD = """* load of one channel on the column bias, for the start-up bench
.subckt channel_load VDD VSS IREF IPRE VREF SINK_UNIT PRE_UNIT
xbias VDD VSS IREF IPRE vbp vbpc vbn vbnc vbpre channel_bias
xota VDD VSS VREF out out vbp vbpc vbn vbnc ctia_ota
xtails VSS vbpre VDD VDD sg13_lv_pmos w=2u l=2u m=12
xsink_unit SINK_UNIT vbn VSS VSS sg13_lv_nmos w=4u l=1u
xpre_unit PRE_UNIT vbpre VDD VDD sg13_lv_pmos w=2u l=2u
.ends channel_load
"""
STARTUP_LEVELS = ("sink", "pre")
STARTUP_TAIL_S = 10e-6


def startup_deck(title, header, netlist, groups, header_params, ramp_us, load):
    """The column bias and its members' loads under a supply ramp, beside one channel's bias started on.

    Every current is measured through a zero-volt source from the unit device's drain to the member's
    own rail.
    """
    ramp = "pwl(0 0 {t_ramp_start} 0 {t_ramp_end} %s)"
    lines = deck_head(title, header, netlist, groups, header_params, bias=False, extra_includes=[load]) + [
        ".param t_ramp_start = 1u",
        ".param t_ramp_end = {t_ramp_start + ramp_us * 1u}",
        "* column from the ramp",
        f"vsupply vdd 0 {ramp % '{vdd}'}",
        f"vvref_src vref_src 0 {ramp % '{vref_pin}'}",
        "rvref vref_src vref {ranalog}",
        *ibias_elements(ramp % "{ibias_pin}"),
        *column_bias_elements(),
    ]
    with_vref = SUPPLY_LINES + ANALOG_LINES[:1]
    for line in with_vref:
        lines += line_elements(line, [member.slot for member in MEMBERS])
    for member in MEMBERS:
        vdd, vss = supply_nodes(member)
        vref = line_node(ANALOG_LINES[0], member.slot)
        lines += [
            instance_line(member, "channel_load", [vdd, vss, f"iref_{member.name}", f"ipre_{member.name}", vref,
                                                    f"sink_{member.name}", f"pre_{member.name}"]),
            f"vsink_{member.name} sink_{member.name} {vdd} 0",
            f"vpre_{member.name} pre_{member.name} {vss} 0",
        ]
    lines += [
        "* one channel's bias started on, the reference",
        "vsupply_on vdd_on 0 {vdd}",
        *ibias_elements("{ibias_pin}", node="vdd_on", bias="ibias_on"),
        "vvref_on vref_on 0 {vref_pin}",
        "xcolumn_bias_on vdd_on 0 ibias_on srcg_on srcc_on sinkg_on sinkc_on column_bias",
        "xslot_on vdd_on 0 srcg_on srcc_on sinkg_on sinkc_on iref_on ipre_on bias_slot units=1",
        "xload_on vdd_on 0 iref_on ipre_on vref_on sink_on pre_on channel_load",
        "vsink_on sink_on vdd_on 0",
        "vpre_on pre_on 0 0",
        ".save " + " ".join(startup_vectors()),
        ".end",
    ]
    stop_s = 1e-6 + ramp_us * 1e-6 + STARTUP_TAIL_S
    measures = [f"wrdata currents.txt {' '.join(startup_vectors())}"]
    return BenchDeck("\n".join(lines) + "\n", [], f"tran 10n {stop_s * 1e9:.0f}n 0 20n", measures)


def startup_vectors():
    names = [member.name for member in MEMBERS] + ["on"]
    return [f"i(v{level}_{name})" for level in STARTUP_LEVELS for name in names] + ["v(vdd)"]


# threshold on the reduced column

# Each member's CTIA, CDS bank and quantizer on its own bias levels, with the phases driven from the
# bench as in the threshold bench.
REDUCED_CHANNEL = """* reduced channel of the column threshold bench
.subckt reduced_channel VDD VSS IREF IPRE JOT VREF VINJH VINJL VTHP VTHN CLR RST RSTB INJ INJB ISTEP ISTEPB
+ SHRA SHSA SHRB SHSB RDA RDB STROBE DOUT
xbias VDD VSS IREF IPRE vbp vbpc vbn vbnc vbpre channel_bias
xctia VDD VSS JOT VREF VINJH VINJL CLR RST RSTB INJ INJB ISTEP ISTEPB ctia_out vbp vbpc vbn vbnc ctia
xbank VDD VSS ctia_out SHRA SHSA SHRB SHSB RDA RDB read_p read_n cds_bank
xquantizer VDD VSS read_p read_n VREF CLR STROBE VTHP VTHN vbpre DOUT quantizer
cw_ctia_out ctia_out VSS 15f
cw_read_p read_p VSS 10f
cw_read_n read_n VSS 10f
cw_vbpre vbpre VSS 20f
.ends reduced_channel
"""
REDUCED_PORTS = (
    "VDD VSS IREF IPRE JOT VREF VINJH VINJL VTHP VTHN CLR RST RSTB INJ INJB ISTEP ISTEPB "
    "SHRA SHSA SHRB SHSB RDA RDB STROBE DOUT"
).split()
# phases driven from the bench, and the test-mode inputs held in normal mode
BENCH_PHASES = ("clr", "strobe", "rst", "rstb", "shra", "shsa", "shrb", "shsb", "rda", "rdb")
HELD_LOW = ("inj", "istep")
HELD_HIGH = ("injb", "istepb")


def phase_drive_elements(member):
    """Each phase from its bench source through the logic drive, scaled to the member's units."""
    elements = []
    for name in BENCH_PHASES:
        elements.append(f"r{name}_{member.name} {name}_src {name}_{member.name} {{rlogic/{member.units}}}")
    for name in HELD_LOW:
        elements.append(f"r{name}_{member.name} low_src {name}_{member.name} {{rlogic/{member.units}}}")
    for name in HELD_HIGH:
        elements.append(f"r{name}_{member.name} high_src {name}_{member.name} {{rlogic/{member.units}}}")
    return elements


def reduced_column_elements(phase_sources, victim_jot, other_periods):
    """The reduced column: lines, pins, members and their drives; the victim's jot is the search's."""
    taps = [member.slot for member in MEMBERS]
    elements = ["* shared lines"]
    for line in SUPPLY_LINES + ANALOG_LINES:
        elements += line_elements(line, taps)
    elements += [
        "vvdd vdd 0 {vdd}",
        *ibias_elements("{ibias_pin}"),
        *analog_pin_elements(),
        "* phases from the bench, as in the threshold bench",
        phase_sources,
        "vlow low_src 0 0",
        "vhigh high_src 0 {vdd}",
        "* members",
    ]
    for member in MEMBERS:
        elements += phase_drive_elements(member)
        nodes = member_nodes(member, REDUCED_PORTS, SUPPLY_LINES + ANALOG_LINES)
        elements.append(instance_line(member, "reduced_channel", nodes))
        elements += dout_load_elements(member)
        if member is not VICTIM:
            elements += jot_elements(member, other_periods)
    elements += ["* the victim's jot, set by the search", victim_jot]
    return elements


def threshold_deck(title, header, netlist, groups, header_params, reduced, periods, other_electrons, settings):
    """The reduced column for a threshold search of the victim, the others stepping by other_electrons."""
    stop_ns = periods * PERIOD_S * 1e9
    phases = {
        "clr": windows(CLR_NS, periods),
        "strobe": windows(STROBE_NS, periods),
        "rst": windows(RST_NS, periods, from_start=True),
        "shra": windows(SHR_NS, periods, 0, 2, from_start=True),
        "shsa": windows(SHS_NS, periods, 0, 2),
        "shrb": windows(SHR_NS, periods, 1, 2),
        "shsb": windows(SHS_NS, periods, 1, 2),
        "rda": windows(READ_NS, periods, 1, 2),
        "rdb": windows(READ_NS, periods, 0, 2),
    }
    sources = []
    for name, spans in phases.items():
        sources += phase_source(name, spans).splitlines()[:-1]
    sources += phase_source("rstb", phases["rst"], inverted=True).splitlines()[:-1]
    victim_jot = "\n".join(
        [
            "vstep step 0 0",
            *pwl_lines("vstep_gate", "step_gate", step_gate_points(periods)),
            f"bjot jot_victim_src 0 v = {REST_LEVEL_V} - v(step) * v(step_gate)",
            "rjot_victim jot_victim_src jot_victim {jot_rs}",
            "cjot_victim jot_victim 0 {jot_c}",
        ]
    )
    others = [(REST_LEVEL_V, other_electrons)] * periods
    lines = deck_head(title, header, netlist, groups, header_params, extra_includes=[reduced]) + [
        "* 1 pA/V from every node to ground, as in the threshold bench, for the operating point",
        ".option rshunt=1e12",
        *reduced_column_elements("\n".join(sources), victim_jot, others),
        ".save v(dout_victim) v(xvictim.xquantizer.xcore.pre2p) v(xvictim.xquantizer.xcore.pre2n)",
        f".tran {settings['tstep_ns']}n {stop_ns:.0f}n 0 {settings['tmax_ns']}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"
