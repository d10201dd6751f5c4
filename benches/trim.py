import os
import re
import subprocess
import sys

from kasplen import spice, trim

DECK = """Kasplen trim bench
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vpd pd 0 0
iref vdd nref {iref}
xmref nref nref 0 0 sg13_lv_nmos w=64u l=2u ng=16
xmout ibias nref 0 0 sg13_lv_nmos w=64u l=2u ng=16
{macro}
.control
set num_threads=1
{codes}
.endc
.end
"""

DEFAULT_IREF = "100u"  # as in benches/fixture.inc

CORE = """xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k"""

# The differential macro behind the benches' balun, whose probes give v(rfout)/v(rfin) as the
# differential gain. A second mirror output sinks the reference current of the other half.
DIFFERENTIAL = """.include {root}/circuits/kasplen_diff.sp
xmout2 ibias nref 0 0 sg13_lv_nmos w=64u l=2u ng=16
xdut rfinp rfinn rfoutp rfoutn ibias trim2 trim1 trim0 pd vdd 0 kasplen_diff
vs src 0 dc 0 ac 1
.include {root}/benches/diff/balun.inc"""

# The pins are changed with alter and never with reset, so one mismatch draw holds for every code.
CODE_STEP = """alter vtrim2 dc = {bit2}
alter vtrim1 dc = {bit1}
alter vtrim0 dc = {bit0}
ac lin 1 1e9 1e9
let gain = db(v(rfout)/v(rfin))
echo "code_gain {label} $&gain"
setplot const
"""


def step(code, vdd, label):
    bits = {f"bit{b}": vdd * ((code >> b) & 1) for b in range(3)}
    return CODE_STEP.format(label=label, **bits)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--differential"]):
        sys.exit("usage: python3 benches/trim.py [--differential]")
    macro = DIFFERENTIAL.format(root=os.getcwd()) if argv else CORE
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    iref = spice.reference_current() or DEFAULT_IREF
    try:
        iref_ua = round(spice.number(iref) * 1e6, 6)
    except ValueError as error:
        sys.exit(f"trim: reference current: {error}")

    # CODES 0..7, THEN CODE 0 AGAIN
    steps = [step(code, vdd, str(code)) for code in range(8)] + [step(0, vdd, "repeat")]
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       vdd=vdd, iref=iref, macro=macro, codes="".join(steps))
    with open(os.path.join(run_dir, "trim.sp"), "w") as f:
        f.write(deck)
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "trim.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        sys.exit(f"trim: ngspice failed, see {run_dir}/trim.log")

    gains = {}
    for label, value in re.findall(r"^code_gain (\w+) (\S+)$", result.stdout, re.M):
        gains[label] = float(value)
    table = {code: gains[str(code)] for code in range(8) if str(code) in gains}
    if len(table) != 8 or "repeat" not in gains:
        sys.exit(f"trim: {len(table)} of 8 code gains read, see {run_dir}/trim.log")

    # PRODUCTION TRIM
    # The routine gets the table as a tester would write it, with the current of the operating point.
    table_path = os.path.join(run_dir, "trim_table.txt")
    with open(table_path, "w") as f:
        f.writelines(f"{iref_ua:g} {code} {table[code]:.6f}\n" for code in range(8))
    try:
        code = trim.trim_code(trim.read_gain_table(table_path), iref_ua)
    except (OSError, ValueError) as error:
        sys.exit(f"trim: {error}")

    for number in range(8):
        print(f"gain_code{number}_db = {table[number]:.4f}")
    print(f"repeat_delta_db = {abs(gains['repeat'] - table[0]):.6f}")
    print(f"iref_ua = {iref_ua:g}")
    print(f"code = {code}")
    print(f"end_code = {int(code in (0, 7))}")
    print(f"gain_db = {table[code]:.4f}")


if __name__ == "__main__":
    main()
