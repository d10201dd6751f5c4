#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TARGETS = [8, 9, 10, 11, 12]

# heading, column and scale
QUANTITIES = [('ID/W uA/um', 'id_w', 1e6), ('gm/W mS/um', 'gm_w', 1e3),
              ('gds/W mS/um', 'gds_w', 1e3), ('gm/gds', 'gm_gds', 1),
              ('Cgs/W fF/um', 'cgs_w', 1e15), ('Cgd/W fF/um', 'cgd_w', 1e15),
              ('Cdb/W fF/um', 'cdb_w', 1e15), ('fT GHz', 'ft', 1e-9), ('VGS V', 'vgs', 1)]


def load(path):
    if not os.path.isfile(path):
        sys.exit('summary.py: ERROR: missing ' + path)
    with open(path) as file:
        rows = [row for row in file if not row.startswith('#')]
    columns = rows[0].strip().split(',')
    data = np.array([[float(x) for x in row.split(',')] for row in rows[1:]])
    if not np.all(np.isfinite(data)):
        sys.exit('summary.py: ERROR: non-finite values in ' + path)
    table = dict(zip(columns, data.T))
    table['gm_gds'] = table['gm_w'] / table['gds_w']
    return table


def main():
    parser = argparse.ArgumentParser(description='Print gm/ID design numbers from the gmid/gmid.py tables.')
    parser.add_argument('--dir', default=os.path.join(HERE, 'tables'), help='table directory')
    parser.add_argument('--L', type=float, default=0.13, help='channel length in um (0.13)')
    args = parser.parse_args()

    print('SG13G2 LV MOS, L = %g um, |VDS| = 0.4 V, 27 C, tt (tables of gmid/gmid.py)' % args.L)
    print('Cgs = Cgs+Cgb (bulk tied to source); fT = gm/(2 pi Cgg)')
    for device in ('sg13_lv_nmos', 'sg13_lv_pmos'):
        table = load(os.path.join(args.dir, '%s_L%g.csv' % (device, args.L)))

        # Interpolate on the strong-inversion side of the peak, where gm/ID falls monotonically.
        peak = int(np.argmax(table['gm_id']))
        gm_id = table['gm_id'][peak:]
        if not np.all(np.diff(gm_id) < 0):
            sys.exit('summary.py: ERROR: %s gm/ID not monotonic above the peak' % device)
        if min(TARGETS) < gm_id[-1] or max(TARGETS) > gm_id[0]:
            sys.exit('summary.py: ERROR: %s targets outside %.2f..%.2f' % (device, gm_id[-1], gm_id[0]))

        # table rows
        print('\n%s  (gm/ID peak %.1f /V at VGS = %.2f V)' % (device, gm_id[0], table['vgs'][peak]))
        print('%-7s' % 'gm/ID' + ''.join('%12s' % heading.split()[0] for heading, _, _ in QUANTITIES))
        print('%-7s' % '1/V' + ''.join('%12s' % (heading.split() + [''])[1] for heading, _, _ in QUANTITIES))
        for target in TARGETS:
            values = [np.interp(target, gm_id[::-1], table[column][peak:][::-1]) * scale
                      for _, column, scale in QUANTITIES]
            print('%-7g' % target + ''.join('%12.4g' % value for value in values))


if __name__ == '__main__':
    main()
