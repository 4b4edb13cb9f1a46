import math

import numpy as np
import pytest

from meas import model, records
from meas.table import MeasureError

VDD = 1.2


# PREAMPLIFIER

def pole(tau, gain=2.0):
    frequency = np.logspace(6, 11, 201)
    return frequency, gain / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)


def test_time_constant_of_a_single_pole():
    frequency, magnitude = pole(150e-12)
    assert model.corner_time_constant(frequency, magnitude) == pytest.approx(150e-12, rel=0.01)
    frequency, magnitude = pole(300e-12)
    assert model.corner_time_constant(frequency, magnitude) == pytest.approx(300e-12, rel=0.01)


def test_time_constant_needs_the_corner_in_the_sweep():
    frequency, magnitude = pole(1e-15)
    with pytest.raises(MeasureError):
        model.corner_time_constant(frequency, magnitude)
    with pytest.raises(MeasureError):
        model.corner_time_constant(frequency[::-1], magnitude[::-1])


def test_limit_of_a_tanh_transfer():
    inputs = np.linspace(-0.2, 0.2, 401)
    assert model.limit(inputs, 0.4 * np.tanh(2.7 * inputs / 0.4), 2.7) == pytest.approx(0.4, rel=0.01)
    assert model.limit(inputs, 0.8 * np.tanh(2.7 * inputs / 0.8), 2.7) == pytest.approx(0.8, rel=0.01)
    with pytest.raises(MeasureError):
        model.limit(inputs, 2.7 * inputs, 2.7)


def preamp_tables(shares=(0.4, 0.3, 0.2, 0.2), eqb=0.0):
    frequency, _ = pole(1e-12)
    taus, gains = (50e-12, 300e-12, 150e-12, 200e-12, 120e-12), (1.0, 1.9, 2.8, 2.6, 2.6)
    ac = {"frequency": frequency}
    for k, (tau, gain) in enumerate(zip(taus, gains)):
        ac[f"gain{k}"] = pole(tau, gain)[1]
    inputs = np.linspace(-0.2, 0.2, 401)
    dc, previous = {"in0": inputs}, inputs
    for k, (gain, level) in enumerate(zip(gains[1:], (0.8, 0.45, 0.55, 0.55)), 1):
        previous = level * np.tanh(gain * previous / level)
        dc[f"out{k}"] = previous
    equalised, previous = {"in0": np.array([0.02, 0.02]), "eqb": np.array([VDD, eqb])}, 0.02
    for k, (gain, share) in enumerate(zip(gains[1:], shares), 1):
        previous = previous * gain * share
        equalised[f"out{k}"] = np.array([0.0, previous])
    return ac, dc, equalised


def test_preamp_parameters():
    values = model.preamp(*preamp_tables(), VDD, "_fast")
    assert values["input_tau_fast"] == pytest.approx(50e-12, rel=0.01)
    assert values["stage1_tau_fast"] == pytest.approx(300e-12, rel=0.01)
    assert values["stage4_tau_fast"] == pytest.approx(120e-12, rel=0.01)
    assert values["stage2_gain_fast"] == pytest.approx(2.8, rel=1e-3)
    assert values["stage2_swing_fast"] == pytest.approx(0.45, rel=0.01)
    assert values["stage1_equalised_fast"] == pytest.approx(0.4, rel=1e-3)
    assert values["stage3_equalised_fast"] == pytest.approx(0.2, rel=1e-3)


def test_preamp_needs_the_equalisers_on():
    with pytest.raises(MeasureError):
        model.preamp(*preamp_tables(eqb=VDD), VDD, "_fast")
    with pytest.raises(MeasureError):
        model.preamp(*preamp_tables(shares=(0.4, 1.2, 0.2, 0.2)), VDD, "_fast")


# LATCH

def test_regeneration_law_with_an_offset():
    levels = np.array([-0.04, -0.012, -0.005, -0.002, 0.001, 0.009, 0.035])
    offset, tau, intercept = -0.007, 60e-12, 520e-12
    times = intercept - tau * np.log(np.abs(levels - offset))
    found = model.regeneration(levels, times, levels > offset)
    assert found[0] == pytest.approx(offset, abs=2e-4)
    assert found[1] == pytest.approx(tau, rel=0.02)
    order = np.arange(levels.size)[::-1]
    assert model.regeneration(levels[order], times[order], (levels > offset)[order])[1] == pytest.approx(tau, rel=0.02)


def test_regeneration_needs_both_signs_in_order():
    levels = np.array([0.001, 0.01, 0.03])
    with pytest.raises(MeasureError):
        model.regeneration(levels, [400e-12, 300e-12, 250e-12], [True, True, True])
    with pytest.raises(MeasureError):
        model.regeneration(levels, [400e-12, 300e-12, 250e-12], [True, False, True])


def release_record(peak=0.05, tau=200e-12, second=0.0):
    time = np.arange(0, 6e-9, 5e-12)
    clock = VDD * ((time > 0.5e-9) & (time < 1.75e-9))
    record = {"time": time, "clock": clock}
    for n, start in ((1, 2.5e-9), (2, 2.54e-9)):
        record[f"eqb_{n}"] = VDD * (time > start)
        x = np.clip(time - start, 0, None) / tau
        record[f"stage4_{n}"] = peak * (x / 2) ** 2 * np.exp(2 - x) + (second if n == 2 else 0.0)
    return record


def test_release_transient():
    assert model.release(release_record(), VDD) == pytest.approx((0.05, 200e-12), rel=0.02)
    assert model.release(release_record(-0.03, 400e-12), VDD) == pytest.approx((-0.03, 400e-12), rel=0.02)


def test_release_needs_a_release_and_a_long_record():
    record = release_record()
    record["eqb_2"] = np.zeros(record["time"].size)
    with pytest.raises(MeasureError):
        model.release(record, VDD)
    with pytest.raises(MeasureError):
        model.release(release_record(tau=1.5e-9), VDD)


# TRIM AND OFFSET

def trim_tables(weight=0.9e-3, tau=3e-9, slope=1.9, delay=0.0):
    codes = np.arange(32.0)
    dc = {"code": codes, "out1": 0.001 - slope * weight * codes}
    time = np.arange(0, 60e-9, 50e-12)
    moved = np.where(time > 1e-9 + delay, 1 - np.exp(-(time - 1e-9 - delay) / tau), 0.0)
    tran = {"time": time, "out1": 0.001 - slope * weight * 31 * moved}
    return dc, tran


def test_trim_weights_and_settling():
    values = model.trim(*trim_tables(), 1.9, 0.3e-9, "_fast")
    assert values["trim_weight0_fast"] == pytest.approx(0.9e-3, rel=1e-3)
    assert values["trim_weight4_fast"] == pytest.approx(16 * 0.9e-3, rel=1e-3)
    assert values["trim_tau_fast"] == pytest.approx(3e-9 - 0.3e-9, rel=0.02)
    assert values["trim_delay_fast"] == pytest.approx(0.0, abs=0.05e-9)


def test_trim_dead_time():
    values = model.trim(*trim_tables(tau=5e-9, delay=15e-9), 1.9, 1.4e-9, "_lp")
    assert values["trim_delay_lp"] == pytest.approx(15e-9, abs=0.1e-9)
    assert values["trim_tau_lp"] == pytest.approx(5e-9 - 1.4e-9, rel=0.03)


def test_trim_needs_its_sign_and_its_codes():
    with pytest.raises(MeasureError):
        model.trim(*trim_tables(weight=-0.9e-3), 1.9, 0.3e-9, "_fast")
    dc, tran = trim_tables()
    dc["code"] = dc["code"][::-1]
    with pytest.raises(MeasureError):
        model.trim(dc, tran, 1.9, 0.3e-9, "_fast")
    with pytest.raises(MeasureError):
        model.trim(*trim_tables(tau=40e-9), 1.9, 0.3e-9, "_fast")


def test_offsets_are_added_to_the_input():
    sweep = np.linspace(-0.005, 0.005, 41)
    shifts = [0.0, 1e-3, -2e-3, 0.0, 0.5e-3, 0.0, -0.25e-3]
    table = {"in0": sweep}
    for k, shift in enumerate(shifts):
        table[f"out_{k}"] = 37 * (sweep - shift)
    assert model.offsets(table) == pytest.approx([-shift for shift in shifts], abs=1e-6)
    table["out_3"] = np.full(sweep.size, 0.1)
    with pytest.raises(MeasureError):
        model.offsets(table)


# FIGURES

def test_worst_delay_in_both_orders():
    delays = dict(zip(model.DELAY_NAMES, (0.2, 0.3, 0.25, 0.1)))
    assert model.worst_delay(delays, model.DELAY_NAMES, "x") == 0.3
    assert model.worst_delay(dict(zip(model.DELAY_NAMES[::-1], (0.2, 0.3, 0.25, 0.1))), model.DELAY_NAMES, "x") == 0.3
    assert model.worst_delay(delays, model.UP_NAMES, "x") == 0.25
    with pytest.raises(MeasureError):
        model.worst_delay({"delay_centre_up_ns": 0.2}, model.DELAY_NAMES, "x")


def test_delay_error():
    assert model.delay_error_pct(0.33, 0.30) == pytest.approx(10.0)
    assert model.delay_error_pct(0.27, 0.30) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        model.delay_error_pct(0.3, 0.0)


def test_spectrum_of_a_sine_with_known_noise():
    count, cycles = 4096, 1021
    phase = 2 * np.pi * cycles * np.arange(count) / count
    noise = np.random.default_rng(1).normal(0, 0.01, count)
    sinad, enob, sfdr = model.spectrum(np.sin(phase) + noise, cycles)
    assert sinad == pytest.approx(10 * math.log10(0.5 / 0.01 ** 2), abs=0.2)
    assert enob == pytest.approx((sinad - 1.76) / 6.02)
    assert sfdr > sinad
    with pytest.raises(MeasureError):
        model.spectrum(np.sin(phase), 1024)
    with pytest.raises(MeasureError):
        model.spectrum(0.01 * np.sin(phase) + np.sin(2 * np.pi * 7 * np.arange(count) / count), cycles)


def test_ideal_quantiser_reaches_three_bits():
    count, cycles = 1024, 511
    sine = 0.1 * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    codes = np.sum(sine[:, None] > (np.arange(7) - 3) * model.LSB, axis=1)
    assert 2.85 < model.enob(codes, cycles) < 3.05


def test_linearity_of_a_ramp_with_one_late_transition():
    count, amplitude = 8800, 0.11
    ramp = -amplitude + 2 * amplitude * np.arange(count) / count
    thresholds = (np.arange(7) - 3) * model.LSB
    thresholds[4] += 0.005
    codes = np.sum(ramp[:, None] > thresholds[None, :], axis=1)
    dnl, inl = model.linearity(codes, amplitude)
    assert inl[4] == pytest.approx(0.2, abs=0.01)
    assert dnl[3] == pytest.approx(0.2, abs=0.01) and dnl[4] == pytest.approx(-0.2, abs=0.01)
    assert np.abs(np.delete(inl, 4)).max() < 0.01
    with pytest.raises(MeasureError):
        model.linearity(codes[count // 4:], amplitude)
    with pytest.raises(MeasureError):
        model.linearity(codes[::-1], amplitude)


def test_codes_and_bubbles(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0000000\n0000111\n0010111\n1111111\n")
    codes, bubbles = model.read_codes(path, 4)
    assert list(codes) == [0, 3, 4, 7] and bubbles == 1
    with pytest.raises(MeasureError):
        model.read_codes(path, 5)
    path.write_text("0000000\n00x0111\n0010111\n1111111\n")
    with pytest.raises(MeasureError):
        model.read_codes(path, 4)
    with pytest.raises(MeasureError):
        model.read_codes(tmp_path / "missing.txt", 4)


def test_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, {"latch_tau": 6.4e-11, "time_step": 2e-11}, "written here\nat typ")
    assert path.read_text() == "# written here\n# at typ\nlatch_tau = 6.4e-11\ntime_step = 2e-11\n"


def test_calibration_summary_in_both_orders(tmp_path):
    for seed, fast, lp in ((1, 0.04, 0.10), (2, 0.12, 0.05), (3, 0.02, 0.30)):
        (tmp_path / f"seed_{seed}_fast.log").write_text(f"ready = 1\nfault = 0\nerror_lsb = {fast}\n")
        (tmp_path / f"seed_{seed}_lp.log").write_text(f"ready = 1\nfault = {int(seed == 3)}\nerror_lsb = {lp}\n")
    lines = records.calibration(tmp_path)
    assert "largest 0.1200 LSB (seed_2_fast.log)" in lines[0] and "FAULT in 0" in lines[0]
    assert "largest 0.3000 LSB (seed_3_lp.log)" in lines[1] and "FAULT in 1" in lines[1]
    (tmp_path / "seed_4_lp.log").write_text("ready = 1\n")
    with pytest.raises(MeasureError):
        records.calibration(tmp_path)


def latch_record(t0=200e-12, tau=60e-12, intercept=520e-12, offset=-0.007, rise=70e-12, fall=140e-12,
                 low=0.74e-9, high=0.78e-9, levels=(0.001, 0.004, 0.009, 0.03, -0.002, -0.005, -0.012, -0.04)):
    """A record of the latch deck's eight slices that follows the regeneration law exactly."""
    time = np.arange(0, 9.5e-9, 2e-12)
    edges, tracks = [0.6e-9, 4.85e-9, 8.1e-9], [1.85e-9, 6.1e-9]
    level = np.zeros(time.size)
    for start, end in zip(edges, tracks + [time[-1] + 1]):
        level[(time > start) & (time < end)] = VDD
    record = {"time": time, "clock": level, "source": np.interp(time + 100e-12, time, level)}
    for n in range(1, 9):
        qp, qn, out, eqb = (np.full(time.size, VDD) for _ in range(4))
        stage4 = np.zeros(time.size)
        state = False
        out[:] = 0.0
        for index, edge in enumerate(edges):
            value = (-0.3 if n <= 4 else 0.3) if index != 1 else levels[n - 1]
            stage4[(time > edge - 1e-9) & (time < edge + 0.2e-9)] = value
            positive = value > offset
            decided = t0 if index != 1 else intercept - tau * math.log(abs(value - offset))
            window = (time > edge + decided) & (time < edge + 1.25e-9)
            (qn if positive else qp)[window] = 0.0
            eqb[window] = 0.0
            if index < 2:
                eqb[(time > edge + decided) & (time < tracks[index] + (high if positive else low))] = 0.0
            if positive != state:
                out[time > edge + decided + (rise if positive else fall)] = VDD if positive else 0.0
                state = positive
        record.update({f"qp_{n}": qp, f"qn_{n}": qn, f"out_{n}": out, f"eqb_{n}": eqb, f"stage4_{n}": stage4})
    return record


def test_latch_parameters():
    values, clock = model.latch(latch_record(), VDD)
    assert values["latch_t0"] == pytest.approx(200e-12, abs=3e-12)
    assert values["latch_tau"] == pytest.approx(60e-12, rel=0.05)
    assert values["latch_offset"] == pytest.approx(-0.007, abs=5e-4)
    assert values["latch_swing"] == pytest.approx(math.exp((520e-12 - 200e-12) / 60e-12), rel=0.2)
    assert values["srlatch_rise"] == pytest.approx(70e-12, abs=3e-12)
    assert values["srlatch_fall"] == pytest.approx(140e-12, abs=3e-12)
    assert values["equaliser_release_low"] == pytest.approx(0.74e-9, abs=3e-12)
    assert values["equaliser_release_high"] == pytest.approx(0.78e-9, abs=3e-12)
    assert clock["clock_rise"] == pytest.approx(100e-12, abs=3e-12)


def test_latch_needs_its_edges_and_a_bracketed_threshold():
    record = latch_record()
    record["clock"] = np.where(record["time"] > 8e-9, 0.0, record["clock"])
    with pytest.raises(MeasureError):
        model.latch(record, VDD)
    with pytest.raises(MeasureError):
        model.latch(latch_record(levels=(0.001, 0.004, 0.009, 0.03, 0.002, 0.005, 0.012, 0.04)), VDD)


def test_latch_leaves_out_a_hung_decision_on_the_threshold():
    record = latch_record()
    window = (record["time"] > 4.85e-9 + 0.5e-9) & (record["time"] < 4.85e-9 + 0.6e-9)
    record["qp_6"] = np.where(window, 0.4, record["qp_6"])
    record["qn_6"] = np.where(window, 0.4, record["qn_6"])
    assert model.latch(record, VDD)[0]["latch_tau"] == pytest.approx(60e-12, rel=0.05)
    record = latch_record()
    record["qp_6"] = np.where((record["time"] > 0.9e-9) & (record["time"] < 1.0e-9), 0.4, record["qp_6"])
    with pytest.raises(MeasureError):
        model.latch(record, VDD)
