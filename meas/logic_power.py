"""The offset search's power from VDDD in the steady state after READY, from the flow.

flow/run.sh runs the routed block in Icarus after READY in each mode, the input swinging across
full scale every sample, and reads its power in OpenSTA on the typical Liberty (1.2 V, 25 C):
power_ready_fast_uw and power_ready_lp_uw. Its figures are kept in build/flow_ready with a
digest of every project file that the flow reads; a digest that differs runs the flow again, and
a lock lets the runs of one sign-off share one flow run.
"""

import fcntl
import hashlib
import os
import subprocess
from pathlib import Path

from .table import MeasureError, need, read_values

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ("rtl", "flow", "model/comparator.sv", "model/params/typ.txt")
FIGURES = {1: "power_ready_fast_uw", 0: "power_ready_lp_uw"}


def digest(root=ROOT):
    """SHA-256 over the flow's inputs in the project, path and contents, and the flow's home."""
    files = []
    for name in INPUTS:
        path = root / name
        if path.is_dir():
            files += sorted(item for item in path.rglob("*") if item.is_file())
        elif path.is_file():
            files.append(path)
        else:
            raise MeasureError(f"the flow's input {name} is missing")
    sha = hashlib.sha256(os.environ.get("FLOW_HOME", "/opt/orfs/flow").encode())
    for path in files:
        sha.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return sha.hexdigest()


def flow_figures(root=ROOT):
    """The flow's figures for the tree as it stands, running the flow when none are kept."""
    folder = root / "build" / "flow_ready"
    folder.mkdir(parents=True, exist_ok=True)
    kept = folder / "figures.txt"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        key = digest(root)
        if kept.is_file() and kept.read_text().splitlines()[:1] == [f"inputs {key}"]:
            return read_values(kept.read_text())
        run = folder / "run"
        with open(folder / "flow.err", "w") as errors:
            done = subprocess.run(["bash", str(root / "flow" / "run.sh")], cwd=root, stdout=subprocess.PIPE,
                                  stderr=errors, text=True, env={**os.environ, "SIGNOFF_DIR": str(run)})
        if done.returncode != 0:
            raise MeasureError(f"the flow stopped (exit {done.returncode}), see {folder / 'flow.err'}")
        if digest(root) != key:
            raise MeasureError("the flow's inputs changed while it ran")
        kept.write_text(f"inputs {key}\n{done.stdout}")
        return read_values(done.stdout)


def ready_power_uw(mode, figures=None):
    """VDDD power after READY in fast (mode 1) or LP (mode 0) mode, in uW."""
    figures = flow_figures() if figures is None else figures
    return need(figures, FIGURES[mode])[0]
