import os
import re
import sys

from kasplen import devices, spice

DECK = """Kasplen noise bench
.include {header}
.include {netlist}
.include {root}/benches/fixture.inc
{reference}
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include {root}/benches/trim_search.inc
.include {root}/benches/noise_figure.inc
.control

* NOISE FACTOR TERMS
* Each term is the output noise power of its devices over that of the source resistor at 290 K,
* at 0.1, 2.4 and 5 GHz (points 0, 46 and 98).
let src = 4*1.380649e-23*290*50*onoise_spectrum^2/inoise_spectrum^2
{powers}
{terms}

* EVERY SOURCE IN A TERM
* The terms and the source must add up to the whole output noise, so that a noisy device that no
* group holds shows here instead of being left out.
let noise_claimed = onoise_rs^2{claimed}
let noise_unclaimed = vecmax(abs(onoise_spectrum^2 - noise_claimed)/onoise_spectrum^2)
echo "noise_unclaimed $&noise_unclaimed"
.endc
.end
"""

TERM = """let term_now = power_{term}/src
let t0 = term_now[0]
let t1 = term_now[46]
let t2 = term_now[98]
echo "term_0g1_{term} = $&t0"
echo "term_2g4_{term} = $&t1"
echo "term_5g_{term} = $&t2"
"""

# The bench's own mirror is part of the reference term, and the mixer load is a term of its own.
BENCH_NOISE = {
    "ref": ["onoise_n.xmref.nsg13_lv_nmos", "onoise_n.xmout.nsg13_lv_nmos"],
    "mixer": ["onoise_rmix"],
}
UNCLAIMED_LIMIT = 1e-6


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        groups = devices.read_groups(netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"noise: {error}")

    # DECK FROM THE GROUPS
    powers, terms = devices.noise_lines(groups, extra=BENCH_NOISE)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=os.getcwd(),
                       reference=spice.reference_line(),
                       powers="\n".join(powers), terms="".join(TERM.format(term=term) for term in terms),
                       claimed="".join(f" + power_{term}" for term in terms))
    stdout = spice.run("noise", run_dir, deck)
    with open(os.path.join(run_dir, "noise.log")) as f:
        klu = re.search(r"using klu", f.read(), re.I)
    if klu:
        sys.exit(f"noise: ngspice ran with KLU, which breaks .noise, see {run_dir}/noise.log")

    # CHECKS
    expected = ["trim_code", "nf_max_db", "nf_max_2g5_db", "nf_1g_db", "nf_2g4_db"]
    expected += [f"term_{point}_{term}" for term in terms for point in ("0g1", "2g4", "5g")]
    figures = spice.figures("noise", run_dir, stdout, expected)
    unclaimed = re.search(r"^noise_unclaimed (\S+)$", stdout, re.M)
    if not unclaimed or not float(unclaimed[1]) < UNCLAIMED_LIMIT:
        sys.exit(f"noise: the terms leave out part of the output noise "
                 f"({unclaimed[1] if unclaimed else 'not printed'}), see {run_dir}/noise.log")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
