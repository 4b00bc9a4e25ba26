"""The kit's KLayout LVS (run_lvs.py --run_mode=deep), run for its extraction and read from its log.

The kit's LVS exits 0 whether or not the netlists match (design review F3), so the outcome is read from
the log only: "match" or "mismatch"; a log with neither, or no log, is an error, never a pass.
"""
import subprocess
import sys
from pathlib import Path

from .kit import KitError


class LvsError(Exception):
    """The kit's LVS did not run, or its log gives no outcome."""


def outcome(log_text):
    match = "Netlists match" in log_text
    mismatch = "Netlists don't match" in log_text
    if match == mismatch:
        raise LvsError("the kit's LVS log states no single outcome (neither or both of match and mismatch)")
    return "match" if match else "mismatch"


def run(kit, gds, netlist, topcell, run_dir, python=sys.executable, timeout=600):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [python, str(kit.path("run_lvs")), f"--layout={gds}", f"--netlist={netlist}",
           f"--run_dir={run_dir}", f"--topcell={topcell}", "--run_mode=deep"]
    try:
        subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise LvsError(f"the kit's LVS did not finish: {e}") from e
    log = run_dir / f"{topcell}.log"
    if not log.is_file():
        raise LvsError(f"the kit's LVS wrote no log {log}")
    return outcome(log.read_text(errors="replace"))
