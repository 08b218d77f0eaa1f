"""Decision threshold of the channel at the CTIA input, both banks.

The bench runs the reduced channel (bias, CTIA, CDS bank and quantizer) in one ngspice transient with the
phases driven straight from the bench, bank A's jots in even periods and bank B's in odd ones. ngspice runs
in pipe mode and pauses at every DOUT read, where the search reads the decision two periods after its jot
and the preamp 2 output difference just before the STROBE that made it, and sets the next jot's step.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

from enaquil.convert_check import WaveformError, bit_of, levels_at, read_waveform
from enaquil.pattern import PERIOD_S, READ_AT_S, RESET_AT_S, RESET_RAMP_S, REST_LEVEL_V, STEP_AT_S, STEP_EDGE_S
from enaquil.search import MAX_PERIODS, ProbeError, SearchError, find_threshold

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
PRELATCH_NS = STROBE_NS[0] - 5

# The core's nets are labelled in its layout too, so the probe works on the extracted netlist.
CORE_CELL = "qcore"
CORE_INSTANCE = "xquantizer.xcore"
PRELATCH_NETS = ("pre2p", "pre2n")

# The reference settings are the project's (method=gear reltol=1e-4) with the step capped at 5 ns.
# The fast ones run at reltol 1e-3 but return to 1e-4 from just before STROBE rises until DOUT has
# changed, because at 1e-3 the StrongARM decided up to 17 uV wrong and some steps there failed. The
# operating point is found at 1e-4 too, since some mismatch samples find none at 1e-3.
# ENAQUIL_THRESHOLD_SIM=reference runs the comparison again after a circuit change.
SIM_SETTINGS = {
    "fast": {"tstep_ns": 20, "tmax_ns": 20, "reltol": "1e-3", "decision_reltol": "1e-4", "decision_ns": (775, 900)},
    "reference": {"tstep_ns": 5, "tmax_ns": 5, "reltol": None, "decision_reltol": None, "decision_ns": None},
}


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


def pwl_lines(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    for time, value in points:
        lines.append(f"+ {round(time * 1e9, 3):.10g}n {value}")
    lines.append("+ )")
    return lines


def phase_source(name, windows_s, inverted=False):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [(time, high if is_high else low) for time, is_high in phase_points(windows_s)]
    lines = pwl_lines(f"v{name}", f"{name}_src", points)
    lines.append(f"r{name} {name}_src {name} {{rlogic}}")
    return "\n".join(lines) + "\n"


def step_gate_points(periods):
    """0 to 1 where a jot falls, back to 0 where the next reset restores the level, as in the jot pattern."""
    points = [(0.0, 0)]
    for p in range(periods):
        start = p * PERIOD_S
        if p > 0:
            points += [(start + RESET_AT_S, 1), (start + RESET_AT_S + RESET_RAMP_S, 0)]
        points += [(start + STEP_AT_S, 0), (start + STEP_AT_S + STEP_EDGE_S, 1)]
    return points


def read_time(period):
    """DOUT read of the jot of period."""
    return (period + 2) * PERIOD_S + READ_AT_S


def pause_time(period):
    """Pause in period, after its DOUT read and before its own jot falls."""
    return period * PERIOD_S + READ_AT_S + EDGE_S


def prelatch_time(period):
    """Just before the STROBE that decides the jot of period."""
    return (period + 1) * PERIOD_S + PRELATCH_NS * 1e-9


def subcircuit_lines(text, name):
    """Element lines of one .subckt in a netlist, continuations joined, or None where it is not defined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    body = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = []
        elif keyword == ".ends":
            return body
        else:
            body.append(line)
    return None


def check_extracted_core(netlist):
    """The quantizer core must be the one extracted from its layout in this run, never the schematic.

    The threshold rows are bound on the drawn core, whose routing capacitance lowers alpha, so the deck
    includes no core of its own and fails where the netlist that signoff hands over lacks the extracted one.
    """
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"{netlist} is missing")
    body = subcircuit_lines(path.read_text(errors="replace"), CORE_CELL)
    if body is None:
        raise SimulationError(f"{netlist} defines no {CORE_CELL}, so there is no extracted core to judge")
    capacitors = [line for line in body if line.lstrip()[:1].lower() == "c"]
    if not capacitors:
        raise SimulationError(f"{CORE_CELL} in {netlist} carries no wiring capacitance, so it is not extracted")
    return len(capacitors)


def header_parameters(header):
    """.param lines of the header, which the deck states again after the pins so that a swept pin wins."""
    path = Path(header)
    if not path.is_file():
        raise SimulationError(f"{header} is missing")
    return [line.strip() for line in path.read_text().splitlines() if line.lower().startswith(".param")]


def prelatch_vectors():
    return tuple(f"v({CORE_INSTANCE}.{net})" for net in PRELATCH_NETS)


def deck_text(title, periods, header, netlist, settings):
    cells = ROOT / "cells"
    positive, negative = prelatch_vectors()
    stop_ns = periods * PERIOD_S * 1e9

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
    step_gate = "\n".join(pwl_lines("vstep_gate", "step_gate", step_gate_points(periods)))
    return f"""{title}

.include {header}
.include {netlist}
.include {cells / "ctia.sp"}
.include {cells / "quantizer.sp"}
.include {ROOT / "benches" / "pins.inc"}
{chr(10).join(header_parameters(header))}

* The drawn core's resistor segments leave gmin and source stepping without an operating point in some
* mismatch samples, and the transient fallback then fails too. 1 pA/V from every node to ground lets gmin
* stepping converge, and is far below the gate leakage that the summing node already carries.
.option rshunt=1e12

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
* The search sets each step with alter on vstep while step_gate is low, between the reset and the fall.
vstep step 0 0
{step_gate}
bjot jot_src 0 v = {REST_LEVEL_V} - v(step) * v(step_gate)
rjot jot_src jot {{jot_rs}}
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
xctia vdd 0 jot vref vinjh vinjl clr rst rstb inj injb istep istepb ctia_out vbp vbpc vbn vbnc ctia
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

.save v(dout) {positive} {negative}
.tran {settings["tstep_ns"]}n {stop_ns:.0f}n 0 {settings["tmax_ns"]}n

.end
"""


FAILURES = ("error", "timestep too small", "aborted", "no such command", "singular")
OPERATING_POINT_FOUND = ("transient op finished successfully", "source stepping completed", "gmin stepping completed")


def failure_line(output):
    """The first line of ngspice output that voids the run, or None.

    A singular matrix met while the operating point is still being searched for, by a stepping method
    that is then given up, is no failure where a later method of the same search converges.
    """
    lowered = [line.lower() for line in output]
    found = [i for i, line in enumerate(lowered) if any(note in line for note in OPERATING_POINT_FOUND)]
    last_found = found[-1] if found else -1
    for i, line in enumerate(lowered):
        if "singular matrix" in line and i < last_found:
            continue
        if any(failure in line for failure in FAILURES):
            return output[i]
    return None


class NgspiceSession:
    """ngspice in pipe mode, one command batch at a time, its output kept in a log."""

    def __init__(self, directory, log_name):
        self.directory = Path(directory)
        self.log = (self.directory / log_name).open("w")
        self.batches = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"],
            cwd=self.directory,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )

    def command(self, *lines):
        self.batches += 1
        marker = f"enaquil_sync_{self.batches}"
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {marker}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has ended, see {self.log.name}") from None

        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line.rstrip("\n"))
        else:
            raise SimulationError(f"ngspice ended during {lines[-1]!r}, see {self.log.name}")

        failure = failure_line(output)
        if failure is not None:
            raise SimulationError(f"{failure.strip()} (see {self.log.name})")
        return output

    def value(self, expression):
        for line in self.command(f"print {expression}"):
            name, equals, number = line.partition(" = ")
            if equals and name.strip() == expression:
                try:
                    return float(number)
                except ValueError:
                    break
        raise SimulationError(f"ngspice printed no value for {expression}, see {self.log.name}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


class ChannelSession:
    """The channel for find_threshold: one transient, paused at each period's DOUT read.

    Another bench hands over its own deck, its name and the DOUT and pre-latch vectors of the channel
    that it searches.
    """

    def __init__(self, directory, header, netlist, vdd, setting, periods=MAX_PERIODS + 1, deck=None, name=None,
                 dout="v(dout)", prelatch=None):
        self.directory = Path(directory)
        self.vdd = vdd
        self.name = name or f"threshold_{setting}"
        self.settings = SIM_SETTINGS[setting]
        self.periods = periods
        self.dout = dout
        self.prelatch = prelatch or prelatch_vectors()
        self.deck = self.directory / f"{self.name}.sp"
        if deck is None:
            title = f"Enaquil threshold search, {setting} settings"
            deck = deck_text(title, periods, header, netlist, self.settings)
        self.deck.write_text(deck)
        self.ngspice = None
        self.started = False
        self.period = None
        self.waveforms = None

    def start(self):
        for name in ("dout.txt", "prelatch.txt"):
            (self.directory / name).unlink(missing_ok=True)
        self.ngspice = NgspiceSession(self.directory, f"{self.name}.log")
        self.ngspice.command(f"source {self.deck.name}")

    def close(self):
        if self.ngspice is not None:
            self.ngspice.close()

    def run_to(self, period):
        if period >= self.periods:
            raise SimulationError(f"the deck holds {self.periods} periods, the search asked for {period + 1}")
        if self.settings["decision_ns"] and period > 0:
            opens, closes = self.settings["decision_ns"]
            self._advance((period - 1) * PERIOD_S + opens * 1e-9, STROBE_NS[0] * 1e-9 - opens * 1e-9)
            self.ngspice.command(f"option reltol={self.settings['decision_reltol']}")
            self._advance((period - 1) * PERIOD_S + closes * 1e-9, EDGE_S + 20e-9)
            self.ngspice.command(f"option reltol={self.settings['reltol']}")
        self._advance(pause_time(period), STEP_AT_S - READ_AT_S - EDGE_S)
        if self.period is None and self.settings["reltol"]:
            self.ngspice.command(f"option reltol={self.settings['reltol']}")
        self.period = period
        self.waveforms = None

    def _advance(self, until, slack):
        """Run on to the first time point after until, which must come within slack."""
        if not self.started:
            self.ngspice.command(f"stop when time > {until:.12g}", "run")
            self.started = True
        else:
            self.ngspice.command("delete all", f"stop when time > {until:.12g}", "resume")
        reached = self.ngspice.value("time[length(time)-1]")
        if not until < reached <= until + slack:
            raise SimulationError(f"ngspice paused at {reached * 1e6:.4f} us, not just after {until * 1e6:.4f} us")

    def set_step(self, step_uv):
        self.ngspice.command(f"alter vstep dc = {step_uv * 1e-6:.9e}")

    def decision(self, period):
        if self.waveforms is None:
            positive, negative = self.prelatch
            self.ngspice.command(
                f"let prelatch = {positive} - {negative}", f"wrdata dout.txt {self.dout}", "wrdata prelatch.txt prelatch"
            )
            try:
                self.waveforms = (
                    read_waveform(self.directory / "dout.txt"),
                    read_waveform(self.directory / "prelatch.txt"),
                )
            except WaveformError as error:
                raise SimulationError(str(error)) from None
        dout, prelatch = self.waveforms
        try:
            (level,) = levels_at(*dout, [read_time(period)])
            (prelatch_v,) = levels_at(*prelatch, [prelatch_time(period)])
        except WaveformError as error:
            raise SimulationError(f"jot of period {period}: {error}") from None
        bit = bit_of(level, self.vdd)
        if bit is None:
            raise SimulationError(f"DOUT at {level:.3f} V for the jot of period {period}")
        return bit, float(prelatch_v)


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
        history = ", ".join(f"{step:.2f} uV: {bit}" for step, bit in bank.probes)
        lines.append(f"bank {label} probes: {history}")
        lines.append(
            f"bank {label} pre-latch: estimate {bank.estimate_uv:.2f} uV from the window probes, "
            f"crossing {bank.crossing_uv:.2f} uV between the bracket's ends"
        )
    return lines


def failure_lines(error):
    """Printed figures of a search that found no crossing.

    The simulations ran, so this is a measured failure rather than a crash: the channel has no threshold
    between -340 and +680 uV, which also puts it out of the window. No threshold is printed, so no
    statistic over samples can pass on such a channel.
    """
    return [f"no threshold: {error}", "in_window = 0", "bracketed = 0"]


def run_search(directory, header, netlist, vdd, setting):
    """Search result, or the SearchError that ended it, and the simulated periods."""
    channel = ChannelSession(directory, header, netlist, vdd, setting)
    channel.start()
    try:
        result = find_threshold(channel)
        return result, result.periods
    except ProbeError:
        raise
    except SearchError as error:
        return error, channel.period
    finally:
        channel.close()


def repeat_at_reference(label, log, run, setting, stopped=SimulationError, fallbacks=("reference",)):
    """run(setting), repeated with each of the fallback settings in turn where a run stops early.

    A failed step at a looser setting is no measurement, so the figures then come from the run that went
    through alone. The note names the log rather than quoting ngspice, because signoff voids a run whose
    output carries an ngspice error. log(setting) is the run's log. Returns the run's result and the
    settings that made it.
    """
    chain = [setting] + [fallback for fallback in fallbacks if fallback != setting]
    for index, chosen in enumerate(chain):
        try:
            return run(chosen), chosen
        except stopped:
            if index == len(chain) - 1:
                raise
            print(f"{label}: the {chosen} settings stopped early, see {log(chosen)}; repeated at the {chain[index + 1]} settings", file=sys.stderr)


def measure(directory, header, netlist, vdd, setting="fast"):
    """One sample's search at the given settings, repeated at the reference where they stop early.

    Returns the result (a Threshold or the SearchError of a search that found no crossing), the
    simulated periods and the settings that made it.
    """
    (result, periods), setting = repeat_at_reference(
        "threshold",
        lambda chosen: Path(directory) / f"threshold_{chosen}.log",
        lambda chosen: run_search(directory, header, netlist, vdd, chosen),
        setting,
    )
    return result, periods, setting


def bench_environment():
    """Run folder, header, netlist and supply that signoff hands a command bench; KeyError or ValueError."""
    os.environ["PDK_ROOT"]
    return (
        os.environ["SIGNOFF_DIR"],
        os.environ["SIGNOFF_HEADER"],
        os.environ["SIGNOFF_NETLIST"],
        float(os.environ["SIGNOFF_VDD"]),
    )


def main():
    try:
        directory, header, netlist, vdd = bench_environment()
    except (KeyError, ValueError) as error:
        print(f"threshold: environment not set: {error}", file=sys.stderr)
        return 1
    setting = os.environ.get("ENAQUIL_THRESHOLD_SIM", "fast")
    if setting not in SIM_SETTINGS:
        print(f"threshold: ENAQUIL_THRESHOLD_SIM={setting} is not one of {', '.join(SIM_SETTINGS)}", file=sys.stderr)
        return 1

    write_spiceinit(directory)
    try:
        check_extracted_core(netlist)
        result, periods, setting = measure(directory, header, netlist, vdd, setting)
    except (ProbeError, SimulationError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    lines = failure_lines(result) if isinstance(result, SearchError) else figure_lines(result)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print("\n".join(lines))
    simulated_us = pause_time(periods) * 1e6
    print(f"{periods + 1} periods, {simulated_us:.2f} us simulated, {cpu:.0f} s of ngspice CPU, {setting} settings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
