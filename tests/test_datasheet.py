import hashlib
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def tree(tmp_path):
    """A git tree with the configurations and no runs."""
    (tmp_path / "signoff").mkdir()
    for name in ["sumflash.limits.toml", "sumflash.toml"]:
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    return tmp_path


def test_no_runs_fails(tmp_path):
    root = tree(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT, "--root", root], capture_output=True, text=True)
    assert done.returncode == 1
    assert "report.json is missing" in done.stderr
    assert not (root / "doc" / "datasheet.md").exists()


def test_report_of_other_sources_refused(tmp_path):
    source = tmp_path / "spice" / "latch.spice"
    source.parent.mkdir()
    source.write_text(".subckt latch\n.ends\n")
    digest = hashlib.sha256(source.read_bytes()).hexdigest()
    report = tmp_path / "build" / "signoff" / "sumflash" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"inputs": {"spice/latch.spice": digest}}))
    assert datasheet.checked_report(tmp_path, "sumflash")["inputs"]
    source.write_text(".subckt latch\n* changed\n.ends\n")
    with pytest.raises(datasheet.RunError, match="other sources"):
        datasheet.checked_report(tmp_path, "sumflash")


def test_undecided_step_leaves_no_worst(tmp_path):
    sweep = tmp_path / "build" / "datasheet" / "delay_fast"
    decided = sweep / "typ_fclk_400000000.0_mode_1.0_over_0.002"
    undecided = sweep / "typ_fclk_400000000.0_mode_1.0_over_0.0005_temp_27.0"
    for folder in (decided, undecided):
        folder.mkdir(parents=True)
    decided.joinpath("run.log").write_text(
        "delay_centre_up_ns = 0.2\ndelay_centre_down_ns = 0.25\n"
        "delay_outer_up_ns = 0.21\ndelay_outer_down_ns = 0.26\ndelay_ns = 0.26\n")
    undecided.joinpath("run.log").write_text("delay_centre_up_ns = 0.7\ndelay_outer_up_ns = 0.4\n")
    points = datasheet.overdrive_sweep(tmp_path, "fast")
    assert points == [(0.5, None, 2), (2.0, 0.26, 4)]


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(datasheet.RunError, match="holds no run"):
        datasheet.overdrive_sweep(tmp_path, "lp")


def test_views_follow_the_netlist():
    values = [{"row": "delay_fast", "netlist": "schematic"}, {"row": "headroom", "netlist": "schematic"},
              {"row": "model_delay", "netlist": "schematic"}, {"row": "delay_fast", "netlist": "layout"}]
    assert datasheet.converter_view(values[:1], "extracted") == "extracted"
    assert datasheet.converter_view(values[3:]) == "extracted"
    assert datasheet.row_view("headroom", values[1], "extracted", "headroom") == "schematic"
    assert datasheet.row_view("model_delay", values[2], "extracted", "model") == "model"
    with pytest.raises(datasheet.RunError, match="no delay_fast"):
        datasheet.converter_view(values[1:3])


def test_slice_view_from_the_configuration(tmp_path):
    root = tree(tmp_path)
    assert datasheet.slice_view(root) == "extracted"
    (root / "signoff" / "sumflash.toml").write_text('include = "signoff/sumflash.limits.toml"\n')
    assert datasheet.slice_view(root) == "schematic"


def test_row_met_on_fewer_seeds_names_the_wider_miss():
    rows = datasheet.limits(ROOT)
    assert datasheet.wider_rows(rows) == {"offset_raw_lp": "offset_raw_lp_60"}
    order = datasheet.ordered(rows)
    assert order.index("offset_raw_lp_60") == order.index("offset_raw_lp") + 1
    report = {"checks": {"spec": {"items": [{"name": "offset_raw_lp", "status": "pass"},
                                            {"name": "offset_raw_lp_60", "status": "fail", "pending": True}]}}}
    lines = {line[0]: line[-1] for line in datasheet.characteristics(rows, [], report)}
    assert lines[rows["offset_raw_lp"]["about"]] == "met; the 60-seed row misses"
    assert lines[rows["offset_raw_lp_60"]["about"]] == "open, listed"
    report["checks"]["spec"]["items"][1]["status"] = "pass"
    lines = {line[0]: line[-1] for line in datasheet.characteristics(rows, [], report)}
    assert lines[rows["offset_raw_lp"]["about"]] == "met"
