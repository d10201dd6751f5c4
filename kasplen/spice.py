import math
import os
import re
import subprocess
import sys

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such (vector|command)|undefined parameter|unable to open", re.I | re.M)


def run(bench, run_dir, deck):
    """Write the deck into the run folder, run ngspice on it, and return its output; exit on an error."""
    with open(os.path.join(run_dir, f"{bench}.sp"), "w") as f:
        f.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = os.path.join(run_dir, f"{bench}.log")
    with open(log, "w") as f:
        f.write(output)
    if result.returncode != 0 or ERROR.search(output):
        sys.exit(f"{bench}: ngspice failed, see {log}")
    return result.stdout


def figures(bench, run_dir, stdout, expected):
    """The 'name = value' lines, each printed once, with every expected name finite."""
    found = {}
    log = os.path.join(run_dir, f"{bench}.log")
    for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M):
        if name in found:
            sys.exit(f"{bench}: {name} printed twice, see {log}")
        found[name] = float(value)
    missing = [name for name in expected if name not in found or not math.isfinite(found[name])]
    if missing:
        sys.exit(f"{bench}: {', '.join(missing)} missing or not finite, see {log}")
    return found
