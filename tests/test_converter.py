import numpy as np
import pytest

from meas import codes, converter, logic_power
from meas.table import MeasureError

VDD = 1.2
PERIOD = 2.5e-9


def write_run(folder, shifts=np.zeros(7), ready_low_at=None, samples=64, span=0.11, flip=False):
    start = 10e-9 + PERIOD / 2
    time = np.arange(0, start + (samples + 2) * PERIOD, 10e-12)
    clock = VDD * ((time % PERIOD) >= PERIOD / 2)
    ramp = np.interp(time, [start, start + (samples - 1) * PERIOD, start + (samples - 0.5) * PERIOD,
                            start + (samples - 0.5) * PERIOD + 30e-12], [-span, span, span, -span])
    edges = start + np.arange(samples + 2) * PERIOD
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)
    level = np.interp(edges, time, ramp)[index]
    level = np.where(time < edges[0] + 0.4e-9, -span, level)
    outputs = [VDD * (level > threshold + shift) for threshold, shift in zip(codes.THRESHOLDS, shifts)]
    if flip:
        outputs = outputs[::-1]
    ready = np.full(time.size, VDD)
    if ready_low_at is not None:
        ready[time > ready_low_at] = 0
    constant = np.ones(time.size)
    supply = -1e-3 * (1 + (time > start + 20 * PERIOD))
    columns = [time, clock, ramp, ready, np.zeros(time.size), *outputs, start * constant, samples * constant,
               PERIOD * constant, VDD * constant, 0.9 * constant, supply, -10e-6 * constant]
    names = "time v(clk) v(ramp) v(ready) v(fault) " + " ".join(f"v(t{k})" for k in range(7))
    names += " v(win_t1) v(win_n) v(win_p) v(vdda) v(refp_src) i(vvdda) i(vvrefp)"
    (folder / "codes.txt").write_text(names + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in zip(*columns)))


def figures(lines):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines if "=" in line}


def test_clean_ramp_has_no_error(tmp_path):
    write_run(tmp_path)
    found = figures(converter.report(tmp_path, VDD))
    assert found["code_errors"] == 0
    assert found["error_lsb"] < 0.15


def test_shifted_threshold_is_caught_and_placed(tmp_path):
    shifts = np.zeros(7)
    shifts[5] = 0.010
    write_run(tmp_path, shifts)
    found = figures(converter.report(tmp_path, VDD))
    assert found["code_errors"] >= 1
    assert found["threshold_t5_lsb"] == pytest.approx(0.4, abs=0.1)
    assert found["error_lsb"] == found["threshold_t5_lsb"]
    assert found["threshold_t1_lsb"] < 0.15


def test_reversed_outputs_are_errors(tmp_path):
    write_run(tmp_path, flip=True)
    assert figures(converter.report(tmp_path, VDD))["code_errors"] > 10


def test_ready_low_during_the_ramp_fails(tmp_path):
    write_run(tmp_path, ready_low_at=100e-9)
    with pytest.raises(MeasureError):
        converter.report(tmp_path, VDD)


def test_missing_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "codes.txt").unlink()
    with pytest.raises(MeasureError):
        converter.report(tmp_path, VDD)


def test_power_is_the_mean_over_the_ramp(tmp_path):
    write_run(tmp_path)
    found = figures(converter.report(tmp_path, VDD))
    # 1 mA for 20 of 63 periods, then 2 mA, at 1.2 V, and 10 uA from 0.9 V
    expected = 1.2 * (20 * 1 + 43 * 2) / 63 + 0.009
    assert found["power_analog_mw"] == pytest.approx(expected, rel=0.02)
    assert found["power_analog_mw"] > 1.2 * 1.5
    assert "power_mw" not in found


FLOW = {"power_ready_fast_uw": 30.0, "power_ready_lp_uw": 12.5}


def test_whole_power_adds_the_mode_s_logic_figure_at_typ():
    fast = figures(converter.whole_power(5.0, {"SIGNOFF_CORNER": "typ", "SIGNOFF_MODE": "1", "SIGNOFF_FCLK": "4e8"}, FLOW))
    assert fast == pytest.approx({"power_logic_mw": 0.030, "power_mw": 5.030})
    lp = figures(converter.whole_power(1.7, {"SIGNOFF_CORNER": "typ", "SIGNOFF_MODE": "0", "SIGNOFF_FCLK": "1e8"}, FLOW))
    assert lp == pytest.approx({"power_logic_mw": 0.0125, "power_mw": 1.7125})


def test_whole_power_is_not_given_away_from_typ():
    assert converter.whole_power(5.0, {"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_MODE": "1", "SIGNOFF_FCLK": "4e8"}, FLOW) == []


@pytest.mark.parametrize("environ", [
    {"SIGNOFF_CORNER": "typ", "SIGNOFF_MODE": "1", "SIGNOFF_FCLK": "5e8"},
    {"SIGNOFF_CORNER": "typ", "SIGNOFF_FCLK": "4e8"},
])
def test_whole_power_needs_a_flow_run_of_the_same_clock(environ):
    with pytest.raises(MeasureError):
        converter.whole_power(5.0, environ, FLOW)


def test_whole_power_needs_the_mode_s_flow_figure():
    with pytest.raises(MeasureError):
        converter.whole_power(1.7, {"SIGNOFF_CORNER": "typ", "SIGNOFF_MODE": "0", "SIGNOFF_FCLK": "1e8"},
                              {"power_ready_fast_uw": 30.0})


def test_flow_digest_follows_the_rtl(tmp_path):
    for name in logic_power.INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "flow").mkdir()
    (tmp_path / "rtl" / "offset_search.sv").write_text("module offset_search; endmodule\n")
    (tmp_path / "flow" / "run.sh").write_text("exit 0\n")
    (tmp_path / "model" / "comparator.sv").write_text("\n")
    (tmp_path / "model" / "params" / "typ.txt").write_text("\n")
    before = logic_power.digest(tmp_path)
    assert logic_power.digest(tmp_path) == before
    (tmp_path / "rtl" / "offset_search.sv").write_text("module offset_search; wire a; endmodule\n")
    assert logic_power.digest(tmp_path) != before
    (tmp_path / "model" / "comparator.sv").unlink()
    with pytest.raises(MeasureError):
        logic_power.digest(tmp_path)


def test_missing_window_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "codes.txt"
    lines = path.read_text().split("\n")
    lines[0] = lines[0].replace("v(win_n)", "v(other)")
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        converter.report(tmp_path, VDD)
