"""Running the model's block decks in ngspice on the model bench's corner, cells and wiring."""

import re
import subprocess
from pathlib import Path

from .table import MeasureError

ERROR = re.compile(r"(?im)^\s*(error\b|.*\bsimulation interrupted\b|.*\btimestep too small\b|.*\bno simulations run\b"
                   r"|.*\bis not available\b)")


def deck(template, header, params):
    """The run deck: the template's title line, the corner's header and the parameters, then the
    rest of the template."""
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{template} does not start with a title line")
    settings = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], header.rstrip(), *settings, *lines[1:]]) + "\n"


def run(template, folder, header, params, files):
    """Runs the template in its own folder, beside the named files, and returns its log.

    An ngspice error, a stopped run or a non-zero exit status is a MeasureError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck(template, header, params))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    found = ERROR.search(text)
    if status != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {status}"
        raise MeasureError(f"{folder / 'run.log'}: {reason}")
    return text
