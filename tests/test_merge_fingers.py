import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = """* slice, extracted by Magic
.subckt slice INP OUT VDDA VSS
X0 out inp tail VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 tail inp out VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X2 out inp tail VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0 ps=0 w=1u l=0.13u pre_layout=0
X4 VDDA out VSS rppd l=10u w=1u b=0
Cw0 out VSS 1e-15
Rfloat0 net_1 0 1e15
.ends slice
"""


def merge(tmp_path, *options):
    source = tmp_path / "slice.spice"
    source.write_text(EXTRACTED)
    target = tmp_path / "merged" / "slice.spice"
    done = subprocess.run([sys.executable, ROOT / "scripts" / "merge_fingers.py", *options, source, target],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target.read_text().splitlines()


def test_parallel_fingers_become_one_device(tmp_path):
    lines = merge(tmp_path)
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 2
    # the second finger is drawn the other way round, so its junctions swap ends
    assert devices[0] == ("XM0 out inp tail VSS sg13_lv_nmos w=1u ad=3e-13 as=2e-13 pd=3e-06 ps=2e-06 "
                          "l=0.13u pre_layout=0 m=2")
    assert devices[1].startswith("XM1 out inp tail VSS sg13_lv_nmos w=2u ") and devices[1].endswith(" m=1")


def test_long_devices_keep_their_fingers(tmp_path):
    devices = [line for line in merge(tmp_path, "--as-ng", "0.1u") if line.startswith("XM")]
    assert devices[0] == ("XM0 out inp tail VSS sg13_lv_nmos w=2u ad=6e-13 as=4e-13 pd=6e-06 ps=4e-06 "
                          "l=0.13u pre_layout=0 ng=2")


def test_dummies_dropped_and_the_rest_kept(tmp_path):
    lines = merge(tmp_path)
    assert not any("VSS VSS VSS VSS" in line for line in lines)
    assert "X4 VDDA out VSS rppd l=10u w=1u b=0" in lines
    assert "Cw0 out VSS 1e-15" in lines and "Rfloat0 net_1 0 1e15" in lines
    assert lines[0] == "* slice, extracted by Magic"
    assert "3 fingers in 2 devices, 1 dummies" in lines[1]
    assert lines[2].startswith(".subckt slice") and lines[-1] == ".ends slice"
