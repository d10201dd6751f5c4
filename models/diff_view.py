import argparse
import itertools
import os
import sys

from kasplen import iip2, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "models", "kasplen.osdi")
LEVEL_DBM = -25  # each tone before the balun, as in the differential IIP2 bench

# The balun, the mixer loads, the differential probes and the two-tone run are the transistor
# bench's own files, so that the two readings differ only in the halves. The imbalance is set after
# the balun's include, because ngspice keeps the last value of a parameter.
DECK = """Kasplen differential view behind an imbalanced balun
{card}
.param vdd=1.2 tone_dbm={level}
vdd vdd 0 {{vdd}}
vpd pd 0 0
nkasplenp rfinp rfoutp pd vdd 0 kasplen_fit
nkasplenn rfinn rfoutn pd vdd 0 kasplen_fit
.include {root}/benches/diff/balun_imbalance.inc
.param imbalance_db={imbalance_db} imbalance_deg={imbalance_deg}
.control
pre_osdi {osdi}
.endc
.include {root}/benches/two_tone.inc
.end
"""


def differential_iip2(card, imbalance_db, imbalance_deg, folder, osdi=OSDI, level_dbm=LEVEL_DBM):
    """(low, high): IIP2 in dBm of the difference and the sum product at the differential output.

    Two instances of the view with this card (a .model line named kasplen_fit) sit behind the ideal
    balun with an amplitude imbalance in dB (RFINP larger) and a phase imbalance in degrees at
    2.05 GHz (RFINP lagging), and two tones at 2.0 and 2.1 GHz of level_dbm each drive the balun.
    With no imbalance the products cancel down to the run's own floor.
    """
    if not os.path.isfile(osdi):
        raise ValueError(f"{osdi} is missing; build it with 'make model'")
    os.makedirs(folder, exist_ok=True)
    spice.run("diff_view", folder, DECK.format(card=card.strip(), level=level_dbm, root=ROOT, osdi=osdi,
                                               imbalance_db=imbalance_db, imbalance_deg=imbalance_deg))
    return iip2.figures(os.path.join(folder, "iip2.dat"), level_dbm)


def main():
    parser = argparse.ArgumentParser(description="IIP2 of two views behind an imbalanced balun.")
    parser.add_argument("card", help="model_parameters.inc of a model bench run")
    parser.add_argument("--imbalance-db", type=float, nargs="+", default=[0.5], help="amplitude imbalance (dB)")
    parser.add_argument("--imbalance-deg", type=float, nargs="+", default=[0.0], help="phase imbalance (degrees)")
    parser.add_argument("--level", type=float, default=LEVEL_DBM, help=f"each tone before the balun ({LEVEL_DBM} dBm)")
    parser.add_argument("--out", default="build/diff_view")
    args = parser.parse_args()

    try:
        with open(args.card) as f:
            card = f.read()
        print("imbalance_db imbalance_deg iip2_low_dbm iip2_high_dbm")
        for amplitude, phase in itertools.product(args.imbalance_db, args.imbalance_deg):
            folder = os.path.join(args.out, f"{amplitude:g}db_{phase:g}deg")
            low, high = differential_iip2(card, amplitude, phase, folder, level_dbm=args.level)
            print(f"{amplitude:g} {phase:g} {low:.2f} {high:.2f}")
    except (OSError, ValueError) as error:
        sys.exit(f"diff_view: {error}")


if __name__ == "__main__":
    main()
