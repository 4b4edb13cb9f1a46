import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = """* slice, extracted by Magic
.subckt slice INP OUT VDDA VSS
X0 out inp tail VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 tail inp out VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X2 out inp tail VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0 ps=0 w=1u l=0.13u pre_layout=0
X5 out out VDDA VDDA sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X6 out out VDDA VDDA sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X7 out out VDDA VDDA sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X4 VDDA out VSS rppd l=10u w=1u b=0
Cw0 out VSS 1e-15
Rfloat0 net_1 0 1e15
.ends slice
"""
# the two cards as the kit writes them, shortened
MODELS = """.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ wot           = -1e-08                       dlq           = '-1.3721e-08 -((1-pre_layout)*2e-08 )'     dwq           = -1e-08
+ cfrw          =  '2e-16 / ng'

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ cfrw          =  '3e-16 / ng'

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ wot           =  1.5e-08                     dlq           = '-9.5922e-08 -((1-pre_layout)*3e-08 )'      dwq           =  1.5e-08
+ cfrw          =  '1e-16 / ng'
"""


def run(tmp_path, models=MODELS):
    source = tmp_path / "slice.spice"
    source.write_text(EXTRACTED)
    cards = tmp_path / "parm.lib"
    cards.write_text(models)
    target = tmp_path / "merged" / "slice.spice"
    done = subprocess.run([sys.executable, ROOT / "scripts" / "merge_fingers.py", "--models", cards, source, target],
                          capture_output=True, text=True)
    return done, target


def merge(tmp_path):
    done, target = run(tmp_path)
    assert done.returncode == 0, done.stderr
    return target.read_text().splitlines()


def test_parallel_fingers_become_one_device_of_ng_fingers(tmp_path):
    devices = [line for line in merge(tmp_path) if line.startswith("XM")]
    assert len(devices) == 3
    # the second finger is drawn the other way round, so its junctions swap ends
    assert devices[0] == ("XM0 out inp tail VSS sg13_lv_nmos w=2u ad=6e-13 as=4e-13 pd=6e-06 ps=4e-06 "
                          "l=0.13u pre_layout=0 ng=2")
    assert devices[1].startswith("XM1 out inp tail VSS sg13_lv_nmos w=2u ") and devices[1].endswith(" ng=1")
    assert devices[2].startswith("XM2 VDDA out out VDDA sg13_lv_pmos w=3u ad=6e-13 as=6e-13 ")


def test_outer_fringe_of_the_dropped_fingers(tmp_path):
    capacitors = [line for line in merge(tmp_path) if line.startswith("Cfringe")]
    # one finger of 1u less 10 nm at 0.2 fF/um each side for the NMOS; two fingers of 1u plus 15 nm
    # at 0.1 fF/um for the diode-connected PMOS, whose capacitor from gate to out would be shorted
    assert capacitors == ["Cfringe_drain0 inp out 1.98e-16", "Cfringe_source0 inp tail 1.98e-16",
                          "Cfringe_drain2 out VDDA 2.03e-16"]


def test_dummies_dropped_and_the_rest_kept(tmp_path):
    lines = merge(tmp_path)
    assert not any("VSS VSS VSS VSS" in line for line in lines)
    assert "X4 VDDA out VSS rppd l=10u w=1u b=0" in lines
    assert "Cw0 out VSS 1e-15" in lines and "Rfloat0 net_1 0 1e15" in lines
    assert lines[0] == "* slice, extracted by Magic"
    assert "6 fingers in 3 devices of ng fingers, 3 capacitors" in lines[1] and "1 dummies" in lines[1]
    assert lines[2].startswith(".subckt slice") and lines[-1] == ".ends slice"


@pytest.mark.parametrize("change", [
    ("'2e-16 / ng'", "2e-16"),
    ("'1e-16 / ng'", "'1e-16 / (ng*m)'"),
    ("wvaro         =  0.0                         wvarl", "wvaro         =  1e-9                        wvarl"),
    ("dwq           = -1e-08", "dwx           = -1e-08"),
    (".model sg13g2_lv_pmos_psp psp103va", ".model sg13g2_lv_pmos_other psp103va"),
])
def test_cards_of_another_form_stop_the_merge(tmp_path, change):
    models = MODELS.replace(*change)
    assert models != MODELS
    done, target = run(tmp_path, models)
    assert done.returncode != 0 and "merge_fingers:" in done.stderr
    assert not target.exists()


def test_kit_cards_by_default(tmp_path):
    source = tmp_path / "slice.spice"
    source.write_text(EXTRACTED)
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, ROOT / "scripts" / "merge_fingers.py", source, target],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert [line for line in target.read_text().splitlines() if line.startswith("Cfringe")] == [
        "Cfringe_drain0 inp out 1.98e-16", "Cfringe_source0 inp tail 1.98e-16", "Cfringe_drain2 out VDDA 2.03e-16"]
