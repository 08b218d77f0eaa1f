"""Command benches of the column: conversions and power, test-mode gain, group currents, start-up, threshold."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from enaquil import column
from enaquil.group import GroupError
from enaquil.convert_check import WaveformError, bit_of, levels_at, read_waveforms
from enaquil.model import read_figures
from enaquil.pattern import PERIOD_S, REST_LEVEL_V
from enaquil.search import ProbeError, SearchError, find_threshold
from enaquil.threshold import (
    SIM_SETTINGS,
    ChannelSession,
    NgspiceSession,
    SimulationError,
    bench_environment,
    check_extracted_core,
    header_parameters,
    repeat_at_reference,
    write_spiceinit,
)
from enaquil.whole_channel import SPICEINIT_EXTRA, StoppedEarly, measure_output, run_transient

NOMINAL_GAIN = 10
GAIN_GUARD = 0.1
SETTLE_BAND = 0.02
LAST_STRETCH_S = 1e-6


class ColumnError(Exception):
    pass


# runs

# The whole-channel benches' decision window, but gear throughout: the column stopped 5 ns after STROBE
# at slow_cold where the trapezoidal rule ran outside the window. The reference is reltol 1e-4 throughout.
RUN_SETTINGS = {
    "fast": {"window_ns": (775, 900), "inside": ("reltol=1e-4",), "outside": ("reltol=1e-3",)},
    "reference": {"window_ns": None, "inside": (), "outside": ()},
}


def spiceinit(directory):
    """The kit's models and the printing settings of signoff's own deck runs, as the whole-channel benches."""
    write_spiceinit(directory)
    with (Path(directory) / ".spiceinit").open("a") as handle:
        handle.write("\n".join(SPICEINIT_EXTRA) + "\n")


def run_deck(name, directory, bench_deck, setting):
    """Output of the deck's measures after one run at the given settings."""
    directory = Path(directory)
    run = f"{name}_{setting}"
    circuit = bench_deck.circuit.rstrip("\n")
    if not circuit.endswith(".end"):
        raise ColumnError(f"the {name} deck does not end with .end")
    (directory / f"{run}.sp").write_text(circuit[: -len(".end")] + f".{bench_deck.tran}\n.end\n")
    ngspice = NgspiceSession(directory, f"{run}.log")
    try:
        run_transient(ngspice, f"{run}.sp", bench_deck.setup, bench_deck.tran, RUN_SETTINGS[setting])
        return measure_output(ngspice, bench_deck.measures, name, directory / f"{run}.log")
    finally:
        ngspice.close()


def measure_deck(name, directory, make_deck, setting):
    """The deck's output, repeated at the reference settings where the given ones stop early."""
    return repeat_at_reference(
        name,
        lambda chosen: Path(directory) / f"{name}_{chosen}.log",
        lambda chosen: run_deck(name, directory, make_deck(), chosen),
        setting,
        StoppedEarly,
    )


# figures from waveforms and measures


def printed(figures, name):
    """A figure that the deck's measures printed, as a number; ColumnError where it is missing or garbled."""
    if name not in figures:
        raise ColumnError(f"the measures printed no {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise ColumnError(f"{name} = {figures[name]!r} is not a number") from None


def conversions_correct(times, douts, reads, vdd):
    """Count of reads whose DOUT level is the expected bit; a level between the rails counts as wrong."""
    correct, lines = 0, []
    for member, time, expected in reads:
        (level,) = levels_at(times, douts[member], [time])
        bit = bit_of(level, vdd)
        correct += int(bit == expected)
        lines.append(f"{member} at {time * 1e6:.2f} us: DOUT {level:.3f} V, expected {expected}")
    return correct, lines


def power_per_channel_uw(supply_charge_c, supply_v, duration_s, channels=column.SLOTS):
    """Average power of the whole column over the window, per channel, from the charge the pin delivered."""
    if not (math.isfinite(supply_charge_c) and abs(supply_charge_c) < 1):
        raise ColumnError(f"supply charge {supply_charge_c!r} is not a measure")
    if supply_charge_c >= 0:
        raise ColumnError("the supply pin delivered no charge")
    return -supply_charge_c * supply_v / duration_s / channels * 1e6


def injected_gain(hold_r, hold_s, pin_h, pin_l):
    """Signed gain of the injected step, which must be within 10 % of ten times the step at the pins."""
    values = (hold_r, hold_s, pin_h, pin_l)
    if not all(math.isfinite(value) and abs(value) < 1e29 for value in values):
        raise ColumnError("a hold or pin measure did not run")
    step_in, step_out = pin_h - pin_l, hold_s - hold_r
    if step_in == 0:
        raise ColumnError("the injection pins carry no step")
    if abs(abs(step_out) - NOMINAL_GAIN * abs(step_in)) > GAIN_GUARD * NOMINAL_GAIN * abs(step_in):
        raise ColumnError(f"output step {step_out * 1e3:.3f} mV is not near ten times {step_in * 1e3:.3f} mV")
    return step_out / step_in


def group_ratios(single, grouped, units=column.GROUP_UNITS):
    """Each of the group's charges against units times one channel's."""
    ratios = {}
    for name, charge in single.items():
        if name not in grouped:
            raise ColumnError(f"the group run printed no {name} charge")
        if not (charge > 0 and grouped[name] > 0):
            raise ColumnError(f"{name} charge of {charge!r} or {grouped[name]!r} is not a measure")
        ratios[name] = grouped[name] / (units * charge)
    return ratios


def settle_time(times, current, ramp_end_s, band=SETTLE_BAND, stretch_s=LAST_STRETCH_S):
    """Time after the ramp's end of the last sample outside band of the current's final value."""
    final = np.mean(current[times >= times[-1] - stretch_s])
    if final == 0:
        raise ColumnError("the current ends at zero")
    outside = np.abs(current - final) > band * abs(final)
    if outside[-1]:
        raise ColumnError("the current is still outside the band at the end of the run")
    last = times[outside].max() if outside.any() else times[0]
    return max(0.0, last - ramp_end_s), final


def startup_figures(times, currents, ramp_end_s, units=column.GROUP_UNITS):
    """Settling time and each member's final current against the started-on channel's.

    currents maps (level, member) to a waveform, with member "on" the reference channel.
    """
    settle, ratios = 0.0, {}
    finals = {}
    for (level, member), current in currents.items():
        seconds, final = settle_time(times, current, ramp_end_s)
        finals[level, member] = final / (units if member == column.GROUP.name else 1)
        if member != "on":
            settle = max(settle, seconds)
    for (level, member), final in finals.items():
        if member != "on":
            ratios[level, member] = final / finals[level, "on"]
    return settle, ratios


# benches


def run_folder_files(directory, netlist, cells, extra=()):
    return column.write_groups(directory, netlist, cells, extra)


def convert_bench(directory, header, netlist, vdd, setting):
    """Conversions of both real channels, six jots each, or ENAQUIL_COLUMN_JOTS of them (make column), then
    the far channel's test-mode gain with the whole column injecting."""
    try:
        jots = int(os.environ.get("ENAQUIL_COLUMN_JOTS", len(column.VICTIM_ELECTRONS)))
    except ValueError as error:
        raise ColumnError(f"ENAQUIL_COLUMN_JOTS: {error}") from None
    groups = column.write_groups(directory, netlist, ["channel", "sg13g2_inv_1"])
    params = header_parameters(header)
    title = f"Enaquil column conversions, {jots} jots a channel"
    bench_deck, window_s = column.conversion_deck(title, header, netlist, groups, params, jots)
    output, setting = measure_deck("column", directory, lambda: bench_deck, setting)
    figures = read_figures(output)
    try:
        times, (victim, neighbour) = read_waveforms(Path(directory) / "dout.txt", 2)
    except WaveformError as error:
        raise ColumnError(str(error)) from None
    reads = column.conversion_reads(jots)
    correct, lines = conversions_correct(times, {"victim": victim, "neighbour": neighbour}, reads, vdd)
    power = power_per_channel_uw(printed(figures, "supply_charge_c"), printed(figures, "supply_v"), window_s)
    skew_ns = (printed(figures, "strobe_far_s") - printed(figures, "strobe_pin_s")) * 1e9
    if not 0 <= skew_ns < 100:
        raise ColumnError(f"STROBE reaches the far channel {skew_ns:.3g} ns after the pin, not a measure")
    values = [printed(figures, f"{name}_v") for name in ("hold_r", "hold_s", "pin_h", "pin_l")]
    gain = injected_gain(*values)
    return lines + [
        f"correct = {correct}",
        f"power_uw = {power:.2f}",
        f"bus_skew_ns = {skew_ns:.3f}",
        f"step_out_mv = {(values[1] - values[0]) * 1e3:.4f}",
        f"gain = {gain:.4f}",
    ], setting


def group_bench(directory, header, netlist, vdd, setting):
    """The group against one channel, both at the reference settings.

    At the fast settings the VREF charge of the two runs differed by 1.4 %, since each run picks its own
    steps through the CLR edges, so this check runs at reltol 1e-4 throughout.
    """
    setting = "reference"
    params = header_parameters(header)
    charges = {}
    for member in (column.VICTIM, column.GROUP):
        folder = Path(directory) / member.name
        folder.mkdir(exist_ok=True)
        spiceinit(folder)
        groups = column.write_groups(folder, netlist, ["channel", "sg13g2_inv_1", "column_bias"])
        title = f"Enaquil group check, {member.units} channel{'s' if member.units > 1 else ''}"
        output, _ = measure_deck(
            f"alone_{member.name}", folder, lambda: column.alone_deck(title, header, netlist, groups, params, member), setting
        )
        figures = read_figures(output)
        charges[member.name] = {name: printed(figures, f"{name}_charge_c") for name, _ in column.GROUP_CURRENTS}
    ratios = group_ratios(charges["victim"], charges["group"])
    return [f"{name} current against 62 channels: {ratio:.5f}" for name, ratio in ratios.items()] + [
        f"current_ratio = {ratio:.5f}" for ratio in ratios.values()
    ], setting


def startup_bench(directory, header, netlist, vdd, setting):
    params = header_parameters(header)
    try:
        ramp_us = float(os.environ["SIGNOFF_RAMP_US"])
    except (KeyError, ValueError) as error:
        raise ColumnError(f"no supply ramp given: {error}") from None
    load = Path(directory) / "channel_load.sp"
    load.write_text(column.STARTUP_LOAD)
    groups = column.write_groups(directory, netlist, ["channel_load"], [load])
    output, setting = measure_deck(
        "column_startup",
        directory,
        lambda: column.startup_deck("Enaquil column start-up", header, netlist, groups, params, ramp_us, load),
        setting,
    )
    vectors = column.startup_vectors()
    try:
        times, waves = read_waveforms(Path(directory) / "currents.txt", len(vectors))
    except WaveformError as error:
        raise ColumnError(str(error)) from None
    currents = {}
    names = [member.name for member in column.MEMBERS] + ["on"]
    for index, (level, member) in enumerate((level, name) for level in column.STARTUP_LEVELS for name in names):
        currents[level, member] = waves[index]
    settle, ratios = startup_figures(times, currents, (1 + ramp_us) * 1e-6)
    lines = [f"{level} unit of the {member}: {ratio:.4f} of the channel started on" for (level, member), ratio in ratios.items()]
    return lines + [f"settle_us = {settle * 1e6:.3f}"] + [f"current_ratio = {ratio:.4f}" for ratio in ratios.values()], setting


# Both searches bracket to 0.5 uV, so that their difference is known to about 1 uV. They run at the
# threshold bench's fast settings, which keep reltol at 1e-4 around every decision, and a search that
# stops early is repeated at its reference settings.
THRESHOLD_RESOLUTION_UV = 0.5
THRESHOLD_PROBES = 24
THRESHOLD_PERIODS = 2 * THRESHOLD_PROBES + 2
OTHER_ELECTRONS = (0, 2)


def bracket(bank):
    zeros = [step for step, bit in bank.probes if bit == 0]
    ones = [step for step, bit in bank.probes if bit == 1]
    return max(zeros), min(ones)


def threshold_search(directory, header, netlist, vdd, setting, groups, reduced, other_electrons):
    name = f"column_threshold_{other_electrons}e_{setting}"
    title = f"Enaquil column threshold, the others at {other_electrons} e-, {setting} settings"
    settings = SIM_SETTINGS[setting]
    deck = column.threshold_deck(
        title, header, netlist, groups, header_parameters(header), reduced, THRESHOLD_PERIODS, other_electrons, settings
    )
    core = "xvictim.xquantizer.xcore"
    channel = ChannelSession(
        directory, header, netlist, vdd, setting, THRESHOLD_PERIODS, deck=deck, name=name,
        dout="v(dout_victim)", prelatch=(f"v({core}.pre2p)", f"v({core}.pre2n)"),
    )
    channel.start()
    try:
        return find_threshold(
            channel, THRESHOLD_PERIODS, resolution_uv=THRESHOLD_RESOLUTION_UV, max_probes=THRESHOLD_PROBES
        )
    finally:
        channel.close()


def threshold_bench(directory, header, netlist, vdd, setting):
    reduced = Path(directory) / "reduced_channel.sp"
    reduced.write_text(column.REDUCED_CHANNEL)
    groups = column.write_groups(directory, netlist, ["reduced_channel", "sg13g2_inv_1"], [reduced])
    lines, thresholds = [], []
    for electrons in OTHER_ELECTRONS:
        try:
            result, setting = repeat_at_reference(
                "column threshold",
                lambda chosen: Path(directory) / f"column_threshold_{electrons}e_{chosen}.log",
                lambda chosen: threshold_search(directory, header, netlist, vdd, chosen, groups, reduced, electrons),
                setting,
            )
        except ProbeError:
            raise
        except SearchError as error:
            return lines + [f"no threshold with the others at {electrons} e-: {error}", "bracketed = 0"], setting
        for label, bank in (("a", result.bank_a), ("b", result.bank_b)):
            low, high = bracket(bank)
            lines.append(f"others at {electrons} e-, bank {label}: 0 at {low:.2f} uV, 1 at {high:.2f} uV")
        lines.append(f"threshold_uv = {result.threshold_uv:.2f}")
        thresholds.append(result.threshold_uv)
    return lines + ["bracketed = 1", f"shift_uv = {abs(thresholds[1] - thresholds[0]):.2f}"], setting


# each bench and whether it holds the quantizer, whose core must be the extracted one
BENCHES = {
    "convert": (convert_bench, True),
    "group": (group_bench, True),
    "startup": (startup_bench, False),
    "threshold": (threshold_bench, True),
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m enaquil.column_bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    (bench,) = arguments
    try:
        directory, header, netlist, vdd = bench_environment()
    except (KeyError, ValueError) as error:
        print(f"column {bench}: environment not set: {error}", file=sys.stderr)
        return 1
    setting = os.environ.get("ENAQUIL_WHOLE_CHANNEL_SIM", "fast")
    if setting not in RUN_SETTINGS:
        print(f"column {bench}: ENAQUIL_WHOLE_CHANNEL_SIM={setting} is not one of {', '.join(RUN_SETTINGS)}", file=sys.stderr)
        return 1
    spiceinit(directory)
    function, holds_core = BENCHES[bench]
    try:
        if holds_core:
            check_extracted_core(netlist)
        lines, setting = function(directory, header, netlist, vdd, setting)
    except (ColumnError, GroupError, SimulationError, SearchError, WaveformError) as error:
        print(f"column {bench}: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print("\n".join(lines))
    print(f"{cpu:.0f} s of ngspice CPU, {setting} settings")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
