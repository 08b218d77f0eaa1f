"""Decision threshold of the channel at the CTIA input, both banks.

The bench runs the reduced channel (bias, CTIA, CDS bank and quantizer) in ngspice with the phases driven
straight from the bench. Each transient carries one batch of probes, bank A's jots in even periods and bank
B's in odd ones, and DOUT is read in the middle of its window two periods after each jot.
"""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from enaquil.convert_check import WaveformError, bit_of, levels_at, read_waveform
from enaquil.pattern import PERIOD_S, READ_AT_S, REST_LEVEL_V, jot_points, pwl_source
from enaquil.search import SearchError, find_threshold

ROOT = Path(__file__).resolve().parents[1]
EDGE_S = 1e-9
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Phase windows in ns, (rise, fall) within one period.
# RDA and RDB rise one edge after CLR has fallen, so a bank never meets a quantizer input being cleared.
CLR_NS = (0, 60)
RST_NS = (40, 160)
SHR_NS = (40, 460)
SHS_NS = (480, 940)
READ_NS = (62, 999)
STROBE_NS = (780, 860)


class SimulationError(Exception):
    pass


def phase_points(windows):
    """(time, high) with 1 ns edges for a list of (rise, fall) times; a window from t <= 0 starts high."""
    points = []
    for rise, fall in windows:
        if rise <= 0:
            points.append((0.0, True))
        else:
            points += [(rise, False), (rise + EDGE_S, True)]
        points += [(fall, True), (fall + EDGE_S, False)]
    if not points or points[0][0] > 0:
        points.insert(0, (0.0, False))
    return points


def windows(window_ns, periods, first=0, every=1, from_start=False):
    """Absolute (rise, fall) of a phase in periods first, first + every, ... below periods."""
    rise, fall = window_ns
    result = [((p * 1000 + rise) * 1e-9, (p * 1000 + fall) * 1e-9) for p in range(first, periods, every)]
    if from_start and first == 0:
        result[0] = (0.0, result[0][1])
    return result


def phase_source(name, windows_s, inverted=False):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    lines = [f"v{name} {name}_src 0 pwl("]
    for time, is_high in phase_points(windows_s):
        lines.append(f"+ {round(time * 1e9, 3):.10g}n {high if is_high else low}")
    lines.append("+ )")
    lines.append(f"r{name} {name}_src {name} {{rlogic}}")
    return "\n".join(lines) + "\n"


def schedule(steps_a, steps_b):
    """Jot step of every period in uV and the period of each probe, per bank."""
    pairs = max(len(steps_a), len(steps_b))
    steps = []
    for j in range(pairs):
        steps.append(steps_a[j] if j < len(steps_a) else 0.0)
        steps.append(steps_b[j] if j < len(steps_b) else 0.0)
    periods_a = [2 * j for j in range(len(steps_a))]
    periods_b = [2 * j + 1 for j in range(len(steps_b))]
    return steps, periods_a, periods_b


def read_time(period):
    return (period + 2) * PERIOD_S + READ_AT_S


def deck_text(title, steps_uv, stop_s, header, netlist, dout_file):
    periods = len(steps_uv)
    jot = jot_points([(REST_LEVEL_V, step * 1e-6) for step in steps_uv])
    cells = ROOT / "cells"

    # The first period starts inside RST and SHR, so the operating point has the reset loop closed.
    phases = "".join(
        [
            phase_source("clr", windows(CLR_NS, periods)),
            phase_source("strobe", windows(STROBE_NS, periods)),
            phase_source("rst", windows(RST_NS, periods, from_start=True)),
            phase_source("rstb", windows(RST_NS, periods, from_start=True), inverted=True),
            phase_source("shra", windows(SHR_NS, periods, 0, 2, from_start=True)),
            phase_source("shsa", windows(SHS_NS, periods, 0, 2)),
            phase_source("shrb", windows(SHR_NS, periods, 1, 2)),
            phase_source("shsb", windows(SHS_NS, periods, 1, 2)),
            phase_source("rda", windows(READ_NS, periods, 1, 2)),
            phase_source("rdb", windows(READ_NS, periods, 0, 2)),
        ]
    )
    return f"""{title}

.include {header}
.include {netlist}
.include {cells / "ctia.sp"}
.include {cells / "qcore.sp"}
.include {cells / "quantizer.sp"}
.include {ROOT / "benches" / "pins.inc"}

vvdd vdd 0 {{vdd}}
iibias vdd ibias {{ibias_pin}}

* analog pins
vvref vref_src 0 {{vref_pin}}
rvref vref_src vref {{ranalog}}
vvinjh vinjh_src 0 {{vinjh_pin}}
rvinjh vinjh_src vinjh {{ranalog}}
vvinjl vinjl_src 0 {{vinjl_pin}}
rvinjl vinjl_src vinjl {{ranalog}}
vvthp vthp_src 0 {{vthcm_pin + vthdiff_pin/2}}
rvthp vthp_src vthp {{ranalog}}
vvthn vthn_src 0 {{vthcm_pin - vthdiff_pin/2}}
rvthn vthn_src vthn {{ranalog}}

* jot model
{pwl_source("vjot", "jot_src", jot)}rjot jot_src jot {{jot_rs}}
cjot jot 0 {{jot_c}}

* test mode off
vinj inj_src 0 0
rinj inj_src inj {{rlogic}}
vinjb injb_src 0 {{vdd}}
rinjb injb_src injb {{rlogic}}
vistep istep_src 0 0
ristep istep_src istep {{rlogic}}
vistepb istepb_src 0 {{vdd}}
ristepb istepb_src istepb {{rlogic}}

* phases, bank A fills in even periods
{phases}
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl rst rstb inj injb istep istepb ctia_out vbp vbpc vbn vbnc ctia
xbank vdd 0 ctia_out shra shsa shrb shsb rda rdb read_p read_n cds_bank
xquantizer vdd 0 read_p read_n vref clr strobe vthp vthn vbpre dout quantizer

* estimated wire loads, as in the channel
cw_ctia_out ctia_out 0 15f
cw_read_p read_p 0 10f
cw_read_n read_n 0 10f
cw_vbpre vbpre 0 20f

* DOUT load
xdout_load dout_b dout vdd 0 sg13g2_inv_1
cdout dout 0 10f

.save v(dout)

.control
tran 5n {stop_s * 1e9:.0f}n
wrdata {dout_file} v(dout)
.endc

.end
"""


class ChannelProbe:
    """probe(steps_a, steps_b) for find_threshold, one ngspice transient per call."""

    def __init__(self, directory, header, netlist, vdd):
        self.directory = Path(directory)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.batches = 0
        self.simulated_s = 0.0

    def __call__(self, steps_a, steps_b):
        self.batches += 1
        name = f"batch{self.batches}"
        steps, periods_a, periods_b = schedule(steps_a, steps_b)
        reads = [read_time(p) for p in periods_a + periods_b]
        stop = max(reads) + 20e-9

        # Periods after the last probe hold the jot at rest while the quantizer decides.
        steps += [0.0] * (math.ceil(stop / PERIOD_S) - len(steps))

        dout_file = f"{name}_dout.txt"
        (self.directory / dout_file).unlink(missing_ok=True)
        deck = self.directory / f"{name}.sp"
        title = f"Enaquil threshold, probe batch {self.batches}"
        deck.write_text(deck_text(title, steps, stop, self.header, self.netlist, dout_file))
        self.run(deck)
        self.simulated_s += stop

        try:
            levels = levels_at(*read_waveform(self.directory / dout_file), reads)
        except WaveformError as error:
            raise SimulationError(f"{deck.name}: {error}") from None

        bits = []
        for period, level in zip(periods_a + periods_b, levels):
            bit = bit_of(level, self.vdd)
            if bit is None:
                raise SimulationError(f"{deck.name}: DOUT at {level:.3f} V for the jot of period {period}")
            bits.append(bit)
        return bits[: len(periods_a)], bits[len(periods_a) :]

    def run(self, deck):
        log = deck.with_suffix(".log")
        done = subprocess.run(
            ["ngspice", "-b", deck.name, "-o", log.name], cwd=self.directory, capture_output=True, text=True
        )
        if done.returncode != 0:
            raise SimulationError(f"{deck.name}: ngspice exit {done.returncode}, see {log}")
        text = log.read_text(errors="replace") if log.is_file() else ""
        for line in text.splitlines():
            lowered = line.lower()
            if "error" in lowered or "timestep too small" in lowered or "aborted" in lowered:
                raise SimulationError(f"{deck.name}: {line.strip()}")


def write_spiceinit(directory):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"] + [f"osdi {osdi / model}" for model in OSDI_MODELS]
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


def figure_lines(result):
    """Printed figures of a search that bracketed in both banks."""
    lines = [
        f"threshold_uv = {result.threshold_uv:.1f}",
        f"in_window = {result.in_window}",
        "bracketed = 1",
        f"threshold_a_uv = {result.bank_a.threshold_uv:.1f}",
        f"threshold_b_uv = {result.bank_b.threshold_uv:.1f}",
    ]
    for label, bank in (("a", result.bank_a), ("b", result.bank_b)):
        history = ", ".join(f"{step:g} uV: {bit}" for step, bit in bank.probes)
        lines.append(f"bank {label} probes: {history}")
    return lines


def failure_lines(error):
    """Printed figures of a search that found no crossing.

    The simulations ran, so this is a measured failure rather than a crash: the channel has no threshold
    between -340 and +680 uV, which also puts it out of the window. No threshold is printed, so no
    statistic over samples can pass on such a channel.
    """
    return [f"no threshold: {error}", "in_window = 0", "bracketed = 0"]


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print(f"threshold: environment not set: {error}", file=sys.stderr)
        return 1

    write_spiceinit(directory)
    probe = ChannelProbe(directory, header, netlist, vdd)
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        lines = figure_lines(find_threshold(probe))
    except SearchError as error:
        lines = failure_lines(error)
    except SimulationError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start

    print("\n".join(lines))
    print(f"{probe.batches} transients, {probe.simulated_s * 1e6:.2f} us simulated, {cpu:.0f} s of ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
