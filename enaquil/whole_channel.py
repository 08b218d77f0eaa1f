"""Whole-channel benches (convert, power, powerup) on the cells that signoff hands over."""

import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from enaquil import convert_check
from enaquil.model import read_figures
from enaquil.pattern import PERIOD_S
from enaquil.threshold import (
    CORE_CELL,
    NgspiceSession,
    SimulationError,
    bench_environment,
    check_extracted_core,
    header_parameters,
    repeat_at_reference,
    subcircuit_lines,
    write_spiceinit,
)

ROOT = Path(__file__).resolve().parents[1]
PIN_FILE = "benches/pins.inc"

# The reference settings are the bench file's own, reltol 1e-4 with the damped trapezoidal rule, except
# that from 775 to 900 ns of every period, around the StrongARM's decision and the DOUT register, they
# switch to gear: with a jot source of 30 kohm and 0.5 pF, and on the channel with the column bias, the
# trapezoidal rule stopped with a step too small just after STROBE rose (slow_cold and fast_hot). The
# fast ones also run at reltol 1e-3 outside that window, as the threshold bench does. The power-up and
# the first period run at the bench file's own settings in both.
SIM_SETTINGS = {
    "fast": {
        "window_ns": (775, 900),
        "inside": ("reltol=1e-4", "method=gear"),
        "outside": ("reltol=1e-3", "method=trap"),
    },
    "reference": {
        "window_ns": (775, 900),
        "inside": ("method=gear",),
        "outside": ("method=trap",),
    },
    # the last resort of a run that stopped at both: gear throughout
    "gear": {"window_ns": None, "inside": (), "outside": (), "start": ("method=gear",)},
}
FALLBACKS = ("reference", "gear")


# figures that the deck always prints, and those it prints only where every conversion was right
@dataclass(frozen=True)
class Bench:
    deck: str
    setting: str
    always: tuple = ()
    optional: tuple = ()


# The power bench stays at the reference settings, because at the fast ones its VREF current read
# 0.33 against 0.14 nA at tt and 0.35 against 0.60 nA at slow_cold.
BENCHES = {
    "convert": Bench("benches/convert.sp", "fast"),
    "power": Bench("benches/power.sp", "reference", ("conversions_correct",), ("power_uw", "vref_na")),
    "powerup": Bench("benches/powerup.sp", "fast", ("flush_wrong", "wrong")),
}

# Printing settings of signoff's own runs of plain decks, which these benches were. numdgt sets the digits
# of wrdata, from which convert_check takes the CDS results.
SPICEINIT_EXTRA = ("set ng_nomodcheck", "set norefvalue", "set numdgt=10")

# a pause lands on the first time point past its time, within one step of the 10 ns ceiling
PAUSE_SLACK_S = 10.5e-9

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class StoppedEarly(SimulationError):
    pass


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def split_control(lines):
    """Circuit lines, and the control block split into the lines before tran, the tran line and the rest."""
    circuit, control, state = [], [], "circuit"
    for line in lines:
        keyword = line.strip().lower()
        if state == "circuit" and keyword == ".control":
            state = "control"
        elif state == "control" and keyword == ".endc":
            state = "done"
        elif state == "control":
            control.append(line)
        else:
            circuit.append(line)
    if state != "done":
        raise SimulationError("the bench has no complete .control block")

    trans = [i for i, line in enumerate(control) if line.split()[:1] == ["tran"]]
    if len(trans) != 1:
        raise SimulationError(f"the bench's .control block holds {len(trans)} tran lines, not one")
    (index,) = trans
    return circuit, control[:index], control[index], control[index + 1 :]


def expand(path, netlist_text, header):
    """A bench file's lines with its own .inc files inlined and the cell files it may use included.

    A cell that the netlist defines comes from the netlist, and the schematic core never enters.
    """
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include":
            lines.append(line)
            continue
        target = words[1]
        if target.startswith("cells/"):
            name = Path(target).stem
            if name != CORE_CELL and subcircuit_lines(netlist_text, name) is None:
                lines.append(f".include {ROOT / target}")
            continue
        lines += expand(target, netlist_text, header)

        # the header's parameters again, so that a swept pin overrides the pin file
        if target == PIN_FILE:
            lines += header_parameters(header)
    return lines


def compose(bench, header, netlist):
    """The deck without its control block, and the control block's lines around tran."""
    source = BENCHES[bench].deck
    netlist_text = Path(netlist).read_text(errors="replace")
    title, *body = expand(source, netlist_text, header)
    circuit, setup, tran, measures = split_control(body)

    # The analysis is a card and starts with run, because an option set while a transient is paused
    # reaches the run only then; a tran command runs on a copy of the options taken when it starts.
    end = max(i for i, line in enumerate(circuit) if line.strip().lower() == ".end")
    circuit.insert(end, f".{tran.strip()}")
    deck = [title, f".include {header}", f".include {netlist}"] + circuit
    return "\n".join(deck) + "\n", setup, tran, measures


def window_pauses(stop_s, settings):
    """(time, options from then on) of every change of settings in a run to stop_s."""
    if not settings["window_ns"]:
        return []
    opens, closes = settings["window_ns"]
    pauses = []
    for period in range(math.ceil(stop_s / PERIOD_S)):
        start = period * PERIOD_S
        if period > 0:
            pauses.append((start + opens * 1e-9, settings["inside"]))
        pauses.append((start + closes * 1e-9, settings["outside"]))
    return [(time, options) for time, options in pauses if time < stop_s]


def run_transient(ngspice, deck, setup, tran, settings):
    """The deck's transient, paused at each change of settings; StoppedEarly where it does not finish."""
    stop_s = spice_number(tran.split()[2])
    started = False
    try:
        ngspice.command(f"source {deck}")
        if setup:
            ngspice.command(*setup)
        if settings.get("start"):
            ngspice.command(*(f"option {option}" for option in settings["start"]))
        for until, options in window_pauses(stop_s, settings):
            if started:
                ngspice.command("delete all", f"stop when time > {until:.12g}", "resume")
            else:
                ngspice.command(f"stop when time > {until:.12g}", "run")
                started = True
            reached = ngspice.value("time[length(time)-1]")
            if not until < reached <= until + PAUSE_SLACK_S:
                raise SimulationError(f"ngspice paused at {reached * 1e6:.4f} us, not just after {until * 1e6:.4f} us")
            ngspice.command(*(f"option {option}" for option in options))
        if started:
            ngspice.command("delete all", "resume")
        else:
            ngspice.command("run")
        reached = ngspice.value("time[length(time)-1]")
    except SimulationError as error:
        raise StoppedEarly(str(error)) from None
    if reached < stop_s * (1 - 1e-9):
        raise StoppedEarly(f"the transient ended at {reached * 1e6:.4f} us of {stop_s * 1e6:.4f} us")
    return stop_s


def measure_output(ngspice, measures, bench, log):
    """Output of the deck's measures; a measure that ends ngspice fails with the deck's own note."""
    try:
        return ngspice.command(*measures) if measures else []
    except SimulationError as error:
        ngspice.close()
        notes = [line.strip() for line in Path(log).read_text().splitlines() if is_note(bench, line)]
        raise SimulationError("; ".join(notes + [str(error)])) from None


def run_bench(bench, directory, header, netlist, setting):
    """Output of the bench's measures after one run at the given settings, and the simulated time."""
    directory = Path(directory)
    name = f"{bench}_{setting}"
    deck, setup, tran, measures = compose(bench, header, netlist)
    (directory / f"{name}.sp").write_text(deck)
    for stale in ("dout.txt", "holds.txt", "waves.txt"):
        (directory / stale).unlink(missing_ok=True)

    ngspice = NgspiceSession(directory, f"{name}.log")
    try:
        stop_s = run_transient(ngspice, f"{name}.sp", setup, tran, SIM_SETTINGS[setting])
        output = measure_output(ngspice, measures, bench, directory / f"{name}.log")
    finally:
        ngspice.close()
    return output, stop_s


def is_note(bench, line):
    """A line that the bench's own measures echo, such as a measure that did not run."""
    return line.startswith(f"{bench}:") or line.startswith(f"{bench} ")


def measure(bench, directory, header, netlist, setting):
    """The bench's output, repeated at the reference and then with gear where the given settings stop."""
    (output, stop_s), setting = repeat_at_reference(
        bench,
        lambda chosen: Path(directory) / f"{bench}_{chosen}.log",
        lambda chosen: run_bench(bench, directory, header, netlist, chosen),
        setting,
        StoppedEarly,
        FALLBACKS,
    )
    return output, stop_s, setting


def figure_lines(bench, output, directory, vdd):
    """The lines that the bench prints, as the plain deck printed them."""
    if bench == "convert":
        try:
            return convert_check.report(directory, vdd)
        except convert_check.WaveformError as error:
            raise SimulationError(str(error)) from None

    always, optional = BENCHES[bench].always, BENCHES[bench].optional
    figures = read_figures(output)
    missing = [name for name in always if name not in figures]
    if missing:
        raise SimulationError(f"the measures printed no {', '.join(missing)}, see {bench}_*.log")
    notes = [line.strip() for line in output if is_note(bench, line)]
    return [f"{name} = {figures[name]}" for name in always + optional if name in figures] + notes


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m enaquil.whole_channel {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    (bench,) = arguments
    try:
        directory, header, netlist, vdd = bench_environment()
    except (KeyError, ValueError) as error:
        print(f"{bench}: environment not set: {error}", file=sys.stderr)
        return 1
    setting = os.environ.get("ENAQUIL_WHOLE_CHANNEL_SIM", BENCHES[bench].setting)
    if setting not in SIM_SETTINGS:
        print(f"{bench}: ENAQUIL_WHOLE_CHANNEL_SIM={setting} is not one of {', '.join(SIM_SETTINGS)}", file=sys.stderr)
        return 1

    write_spiceinit(directory)
    with (Path(directory) / ".spiceinit").open("a") as spiceinit:
        spiceinit.write("\n".join(SPICEINIT_EXTRA) + "\n")
    try:
        check_extracted_core(netlist)
        output, stop_s, setting = measure(bench, directory, header, netlist, setting)
        lines = figure_lines(bench, output, directory, vdd)
    except SimulationError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print("\n".join(lines))
    print(f"{stop_s * 1e6:.0f} us simulated, {cpu:.0f} s of ngspice CPU, {setting} settings")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
