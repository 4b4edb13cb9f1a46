"""Codes of the whole-converter benches: code errors, threshold errors and the codes themselves,
and the converter's power.

    python3 -m meas.converter            codes and the analog power (VDDA and VREFP)
    python3 -m meas.converter --logic    the same, and at typical the power of every supply,
                                         VDDD's from the flow's steady state after READY
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import codes, logic_power
from .table import MeasureError, read_wrdata

SETTLE = 0.9  # of a period after the latch edge, where the SR latches hold the decision


def window(table):
    """The first latch edge of the ramp, the number of ramp samples and the sample period, which
    the deck records as constant columns."""
    try:
        start, count, period = (float(table[name][0]) for name in ("v(win_t1)", "v(win_n)", "v(win_p)"))
    except KeyError as error:
        raise MeasureError(f"the record has no column {error}") from None
    if not (period > 0 and count >= 2 and start > 0):
        raise MeasureError("the record's ramp window is not a window")
    return start, int(round(count)), period


def power_mw(table, start, stop):
    """Mean power from VDDA and from VREFP over [start, stop], in mW."""
    keep = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("the record holds no part of the power window")
    time = table["time"][keep]
    drawn = -(table["v(vdda)"][keep] * table["i(vvdda)"][keep] + table["v(refp_src)"][keep] * table["i(vvrefp)"][keep])
    return float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]) * 1e3)


def samples(table, vdd):
    """(inputs, words) of the ramp samples and of the one recovery sample after them."""
    start, count, period = window(table)
    edges, words = codes.decisions(table["time"], table["v(clk)"], [table[f"v(t{k})"] for k in range(7)], vdd, SETTLE * period)
    keep = (edges > start - period / 4) & (edges < start + count * period + period / 4)
    edges, words = edges[keep], words[keep]
    if edges.size != count + 1:
        raise MeasureError(f"{edges.size} latch edges lie in the ramp's window, not {count + 1}")
    ready = codes.sample(table["time"], table["v(ready)"], np.concatenate([[start - period], edges + SETTLE * period]))
    if np.any(ready < vdd / 2):
        raise MeasureError("READY was low during the ramp")
    inputs = codes.sample(table["time"], table["v(ramp)"], edges)
    return inputs, words


def report(folder, vdd):
    table = read_wrdata(Path(folder) / "codes.txt")
    inputs, words = samples(table, vdd)
    start, count, period = window(table)
    ramp = slice(0, inputs.size - 1)
    errors = codes.threshold_errors(inputs[ramp], words[ramp])
    lines = ["codes: " + " ".join(str(code) for code in words.sum(axis=1))]
    lines += [f"threshold_t{k}_lsb = {error:.4f}" for k, error in enumerate(errors)]
    lines += [f"error_lsb = {errors.max():.4f}", f"code_errors = {codes.code_errors(inputs, words)}"]
    lines += [f"power_analog_mw = {power_mw(table, start, start + (count - 1) * period):.4f}"]
    return lines


# CLK in the flow's steady-state runs (flow/activity_tb.sv), by mode
FLOW_FCLK = {1: 400e6, 0: 100e6}


def whole_power(analog_mw, environ, figures=None):
    """power_logic_mw and power_mw (every supply) at typical, where the flow's Liberty holds.
    Elsewhere no line: the power rows bind at typical alone."""
    if environ.get("SIGNOFF_CORNER") != "typ":
        print("meas.converter: power_mw is given at typ alone, where the flow's typical Liberty holds",
              file=sys.stderr)
        return []
    try:
        mode = int(float(environ["SIGNOFF_MODE"]))
        fclk = float(environ["SIGNOFF_FCLK"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"no mode or sample rate for the logic's power: {error}") from None
    if mode not in FLOW_FCLK or abs(fclk / FLOW_FCLK[mode] - 1) > 0.01:
        raise MeasureError(f"the flow's steady state has no run at mode {mode} and {fclk:g} Hz")
    logic_mw = logic_power.ready_power_uw(mode, figures) * 1e-3
    return [f"power_logic_mw = {logic_mw:.4f}", f"power_mw = {analog_mw + logic_mw:.4f}"]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m meas.converter")
    parser.add_argument("--logic", action="store_true", help="add VDDD's power after READY at typical")
    args = parser.parse_args()
    try:
        lines = report(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
        if args.logic:
            analog = float(lines[-1].split("=")[1])
            lines += whole_power(analog, os.environ)
    except (MeasureError, KeyError, OSError) as error:
        print(f"meas.converter: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
