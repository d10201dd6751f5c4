import math
import os
import re
import subprocess
import sys

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such (vector|command)|undefined parameter|unable to open", re.I | re.M)


def reference_current():
    """The bench's reference current: a row's `at` sets it, and benches/fixture.inc holds the default."""
    return os.environ.get("SIGNOFF_IREF", "")


def reference_line():
    """A .param line for a deck that includes the fixture after the header, where the fixture's
    own default would otherwise take the place of the row's current."""
    current = reference_current()
    return f".param iref={current}" if current else ""


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number such as 50u or 1.2meg; anything after the scale letters is refused."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\s*", text, re.I)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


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
