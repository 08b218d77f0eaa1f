"""Run a bench deck in ngspice on stand-in cells, for known-answer tests of its measures."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def inline(path, keep_cells):
    """Deck text with bench includes inlined and cell includes dropped, stand-ins take their place."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = words[1]
            if target.startswith("cells/") and not keep_cells:
                continue
            lines += inline(ROOT / target, keep_cells).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def run(bench, stand_ins, workdir, temp=27, vdd=1.2, std_cells=False):
    """Figures printed by the bench, its exit code and its output."""
    deck = ROOT / "benches" / bench
    title, body = inline(deck, keep_cells=False).split("\n", 1)
    header = [
        title,
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option seed=1",
    ]
    if std_cells:
        header.append(f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    (workdir / "run.sp").write_text("\n".join(header) + "\n" + stand_ins + "\n" + body + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {KIT}/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True, timeout=300
    )
    output = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.returncode, output
