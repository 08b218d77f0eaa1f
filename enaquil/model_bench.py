"""Model parameters from block runs at one corner, and the model's threshold against the transistors'."""

import resource
import subprocess
import sys
from pathlib import Path

from enaquil.model import ModelError, from_figures, read_figures
from enaquil.search import ProbeError, SearchError
from enaquil.threshold import (
    SimulationError,
    bench_environment,
    check_extracted_core,
    failure_line,
    header_parameters,
    measure,
    subcircuit_lines,
    write_spiceinit,
)

ROOT = Path(__file__).resolve().parents[1]

# block runs and the figures each must print
BLOCKS = {
    "gain": ("benches/gain.sp", ("gain",)),
    "zero": ("benches/residue.sp", ("cds_short_uv",)),
    "quantizer": ("benches/noise.sp", ("pin_mv", "a1", "gm_ratio", "alpha", "noise_uv")),
}


class BlockError(Exception):
    pass


def block_deck(source, header, netlist):
    """A bench deck on the cells that signoff hands over, its own copies of them dropped."""
    cells = Path(netlist).read_text(errors="replace")
    title, *body = Path(ROOT / source).read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = ROOT / words[1]
            if words[1].startswith("cells/") and subcircuit_lines(cells, target.stem) is not None:
                continue
            line = f".include {target}"
        lines.append(line)

    # the header's parameters last, so that a swept pin overrides the pin file
    end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = header_parameters(header)
    return "\n".join(lines) + "\n"


def run_block(name, directory, header, netlist):
    """Figures of one block run, which must end cleanly and print every figure it is run for."""
    source, wanted = BLOCKS[name]
    deck = Path(directory) / f"model_{name}.sp"
    deck.write_text(block_deck(source, header, netlist))
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True, errors="replace"
    )
    output = result.stdout + result.stderr
    (Path(directory) / f"model_{name}.log").write_text(output)
    failure = failure_line(output.splitlines())
    if result.returncode != 0 or failure is not None:
        reason = failure.strip() if failure else f"exit code {result.returncode}"
        raise BlockError(f"{name} run failed ({reason}), see model_{name}.log")
    figures = read_figures(output.splitlines())
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BlockError(f"{name} run printed no {', '.join(missing)}, see model_{name}.log")
    return figures


def model_figures(directory, header, netlist):
    """The model's parameters at the CTIA input, from this corner's block runs."""
    gain = run_block("gain", directory, header, netlist)
    zero = run_block("zero", directory, header, netlist)
    quantizer = run_block("quantizer", directory, header, netlist)

    # residue prints the zero-electron CDS result over the nominal gain of 10
    try:
        offset_uv = float(zero["cds_short_uv"]) * 10 / float(gain["gain"])
    except (ValueError, ZeroDivisionError):
        raise BlockError(f"no offset from cds_short_uv = {zero['cds_short_uv']} and gain = {gain['gain']}") from None
    return {
        "gain": gain["gain"],
        "offset_uv": f"{offset_uv:.4g}",
        "pin_mv": quantizer["pin_mv"],
        "gm_ratio": quantizer["gm_ratio"],
        "alpha": quantizer["alpha"],
        "a1": quantizer["a1"],
        "noise_uv": quantizer["noise_uv"],
    }


def main():
    try:
        directory, header, netlist, vdd = bench_environment()
    except (KeyError, ValueError) as error:
        print(f"model: environment not set: {error}", file=sys.stderr)
        return 1

    write_spiceinit(directory)
    try:
        check_extracted_core(netlist)
        figures = model_figures(directory, header, netlist)
        model = from_figures(figures)
        model_uv = model.threshold_step_uv()
        result, periods, setting = measure(directory, header, netlist, vdd)
    except (BlockError, ModelError, ProbeError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if isinstance(result, SearchError):
        print(f"model: the transistor search found no threshold: {result}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.5g}")
    print(f"input_threshold_uv = {model.threshold_uv:.2f}")
    print(f"model_uv = {model_uv:.2f}")
    print(f"transistor_uv = {result.threshold_uv:.2f}")
    print(f"error_uv = {abs(model_uv - result.threshold_uv):.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"transistor search: banks {result.bank_a.threshold_uv:.1f} and {result.bank_b.threshold_uv:.1f} uV, "
          f"each bracketed within 5.3 uV, {periods + 1} periods at {setting} settings; {cpu:.0f} s of ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
