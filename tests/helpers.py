import os
import subprocess
import sys

import numpy as np


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run_cli(module, *args):
    return subprocess.run([sys.executable, "-m", f"kasplen.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures_of(stdout):
    """Parse the 'name = value' lines of a command's output."""
    figures = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    return figures


def write_wrdata(path, names, columns):
    """Write columns in the layout of ngspice 45 wrdata (wr_singlescale, wr_vecnames)."""
    with open(path, "w") as file:
        file.write("".join(f" {name:<15s}" for name in names) + "\n")
        for row in np.column_stack(columns):
            file.write("".join(f"{x:15.8e} " for x in row) + "\n")


def tone_grid(frequency, periods, per_period=100, seed=1):
    """Return a sorted, non-uniform time grid from 0 to periods / frequency."""
    rng = np.random.default_rng(seed)
    count = periods * per_period
    steps = rng.uniform(0.3, 1.7, count)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * periods / frequency])
