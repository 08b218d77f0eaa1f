import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "sequencer_dout_early.patch"

# deliberate test bug for the reset test: COUNT is left out of the reset
COUNT_UNRESET = """\
Deliberate test bug: COUNT keeps no reset value, so its 12 bits stay unknown until a level ends.

--- a/rtl/test_sequencer.sv
+++ b/rtl/test_sequencer.sv
@@ -200,7 +200,6 @@
       pipe_counted <= 2'b00;
       pipe_last    <= 2'b00;
       ones         <= '0;
-      COUNT        <= '0;
       COUNT_VALID  <= 1'b0;
     end else begin
       if (step_edge) begin
"""


def copy_tree(destination, parts=("rtl", "tb", "flow")):
    for part in parts:
        shutil.copytree(ROOT / part, destination / part)
    return destination


def apply_patch(tree, patch_text):
    subprocess.run(["patch", "-p1"], cwd=tree, input=patch_text, text=True, check=True, capture_output=True)


def run_script(tree, script, work):
    return subprocess.run(["bash", str(tree / script)], cwd=tree, env=environment(work), text=True,
                          capture_output=True, timeout=300)


def environment(work):
    env = dict(os.environ)
    env["SIGNOFF_DIR"] = str(work)
    return env


def figure(output, name):
    found = re.findall(rf"^{name} = (-?\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


# logic benches

def test_sequencer_bench_passes(tmp_path):
    result = run_script(ROOT, "tb/run_sequencer.sh", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    levels = re.findall(r"^level \d+: (\d+) uV", (tmp_path / "sim.log").read_text(), re.MULTILINE)
    assert len(levels) == 11
    assert {"0", "85", "170", "255", "340"} <= set(levels)


def test_reset_leaves_nothing_unknown(tmp_path):
    result = run_script(ROOT, "tb/run_reset.sh", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    assert figure(result.stdout, "high_outputs") == 0


def test_early_dout_fault_is_caught(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    apply_patch(tree, FAULT.read_text())
    result = run_script(tree, "tb/run_sequencer.sh", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    # every one of the 11 levels reports before its last jot reaches DOUT
    assert figure(result.stdout, "failures") >= 11


def test_reset_counts_an_unreset_output(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    apply_patch(tree, COUNT_UNRESET)
    result = run_script(tree, "tb/run_reset.sh", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    # 12 bits at each of the four checks
    assert figure(result.stdout, "unknown_outputs") == 48


@pytest.mark.parametrize("script", ["tb/run_sequencer.sh", "tb/run_reset.sh"])
def test_missing_rtl_fails(tmp_path, script):
    tree = copy_tree(tmp_path / "tree", parts=("tb",))
    result = run_script(tree, script, tmp_path / "work")
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", ["tb/run_sequencer.sh", "tb/run_reset.sh"])
def test_garbled_rtl_fails(tmp_path, script):
    tree = copy_tree(tmp_path / "tree")
    rtl = tree / "rtl" / "test_sequencer.sv"
    rtl.write_text(rtl.read_text()[:3000])
    result = run_script(tree, script, tmp_path / "work")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_without_count_line_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    bench = tree / "tb" / "sequencer_tb.sv"
    bench.write_text(bench.read_text().replace('"failures = %0d"', '"failure count %0d"'))
    result = run_script(tree, "tb/run_sequencer.sh", tmp_path / "work")
    assert result.returncode != 0
    assert result.stdout == ""


# flow figures

def write_flow_run(folder, drc=3, antenna=2, slow=(2.5, 0.3, 1), fast=(3.1, -0.05, 0)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    entry = "  violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    (folder / "5_route_drc.rpt").write_text(entry * drc)
    for name, (setup, hold, electrical) in (("slow", slow), ("fast", fast)):
        (folder / f"sta_{name}.log").write_text(
            f"OpenSTA\nslack (MET)\nsetup_slack_ns {setup:.4f}\nhold_slack_ns {hold:.4f}\n"
            f"electrical_violations {electrical}\n")
    return folder


def run_figures(folder, sta=("slow", "fast")):
    arguments = [sys.executable, str(ROOT / "flow" / "figures.py"),
                 "--route-metrics", str(folder / "5_2_route.json"),
                 "--drc-report", str(folder / "5_route_drc.rpt")]
    for name in sta:
        arguments += ["--sta", str(folder / f"sta_{name}.log")]
    return subprocess.run(arguments, text=True, capture_output=True)


def test_flow_figures_known_answer(tmp_path):
    result = run_figures(write_flow_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 6", "setup_slack_ns = 2.500", "hold_slack_ns = -0.050"]


def test_flow_figures_missing_sta_log(tmp_path):
    folder = write_flow_run(tmp_path)
    (folder / "sta_fast.log").unlink()
    result = run_figures(folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("slack", ["INF", "1000000015047466219876688855040.0000", "2.5.0"])
def test_flow_figures_garbled_slack(tmp_path, slack):
    folder = write_flow_run(tmp_path)
    log = folder / "sta_slow.log"
    log.write_text(log.read_text().replace("setup_slack_ns 2.5000", f"setup_slack_ns {slack}"))
    result = run_figures(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_flow_figures_sta_warning(tmp_path):
    folder = write_flow_run(tmp_path)
    log = folder / "sta_fast.log"
    log.write_text("Warning: constraint.sdc line 9, port 'nokit' not found.\n" + log.read_text())
    result = run_figures(folder)
    assert result.returncode != 0


def test_flow_figures_drc_report_disagrees(tmp_path):
    folder = write_flow_run(tmp_path)
    (folder / "5_route_drc.rpt").write_text("")
    result = run_figures(folder)
    assert result.returncode != 0


def test_flow_figures_missing_metric(tmp_path):
    folder = write_flow_run(tmp_path, drc=0)
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    result = run_figures(folder)
    assert result.returncode != 0
