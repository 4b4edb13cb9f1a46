"""Figures of the model's long records, which mk/model.mk makes: linearity, spectrum and calibration."""

import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .table import MeasureError, read_values


def linearity(path, samples, amplitude):
    codes, bubbles = model.read_codes(path, samples)
    dnl, inl = model.linearity(codes, amplitude)
    lines = [f"dnl_code{k}_lsb = {value:.4f}" for k, value in enumerate(dnl, 1)]
    lines += [f"inl_t{k}_lsb = {value:.4f}" for k, value in enumerate(inl)]
    lines += [f"dnl_lsb = {np.abs(dnl).max():.4f}", f"inl_lsb = {np.abs(inl).max():.4f}", f"bubbles = {bubbles}"]
    return lines


def spectrum(path, samples, cycles):
    codes, bubbles = model.read_codes(path, samples)
    sinad, enob, sfdr = model.spectrum(codes, cycles)
    return [f"sinad_db = {sinad:.3f}", f"enob = {enob:.4f}", f"sfdr_db = {sfdr:.3f}", f"bubbles = {bubbles}"]


def calibration(folder):
    """One line for each mode over the seeds' logs (seed_N_MODE.log): how many calibrated, how many
    ended with FAULT, and the largest threshold error after calibration."""
    lines = []
    for mode in ("fast", "lp"):
        logs = sorted(Path(folder).glob(f"seed_*_{mode}.log"), key=lambda path: int(re.findall(r"\d+", path.name)[0]))
        if not logs:
            raise MeasureError(f"{folder} holds no {mode} calibration log")
        errors, ready, fault = [], 0, 0
        for log in logs:
            values = read_values(log.read_text())
            if not {"ready", "fault", "error_lsb"} <= values.keys():
                raise MeasureError(f"{log} lacks ready, fault or error_lsb")
            ready += int(values["ready"])
            fault += int(values["fault"])
            errors.append(values["error_lsb"])
        worst = int(np.argmax(errors))
        lines += [f"{mode}: {len(logs)} seeds, READY in {ready}, FAULT in {fault}, threshold error after calibration "
                  f"mean {np.mean(errors):.4f} LSB, largest {errors[worst]:.4f} LSB ({logs[worst].name})"]
    return lines


def main(arguments):
    try:
        if arguments[:1] == ["linearity"] and len(arguments) == 4:
            lines = linearity(arguments[1], int(arguments[2]), float(arguments[3]))
        elif arguments[:1] == ["spectrum"] and len(arguments) == 4:
            lines = spectrum(arguments[1], int(arguments[2]), int(arguments[3]))
        elif arguments[:1] == ["calibration"] and len(arguments) == 2:
            lines = calibration(arguments[1])
        else:
            print("usage: python3 -m meas.records linearity CODES SAMPLES AMPLITUDE | spectrum CODES SAMPLES CYCLES"
                  " | calibration FOLDER", file=sys.stderr)
            return 2
    except (MeasureError, ValueError, OSError) as error:
        print(f"meas.records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
