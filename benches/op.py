import os
import sys

from kasplen import devices, spice

DECK = """Kasplen operating point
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
.control
set num_threads=1
op
let v_rfin = v(rfin)
let v_out = v(xdut.out)
let v_vbp = v(xdut.vbp)
let v_ibias = v(ibias)
echo "node_rfin_v = $&v_rfin"
echo "node_out_v = $&v_out"
echo "node_vbp_v = $&v_vbp"
echo "node_ibias_v = $&v_ibias"
* the bench supply also feeds the reference of the bias generator
let bench_supply_ma = -i(vdd)*1e3
echo "bench_supply_ma = $&bench_supply_ma"

* BENCH SINK
* VDS - VDSAT of the mirror output that draws the reference out of IBIAS
let sink_ua = @n.xmout.nsg13_lv_nmos[ids]*1e6
let sink_margin_v = @n.xmout.nsg13_lv_nmos[vds] - @n.xmout.nsg13_lv_nmos[vdss]
echo "sink_ua = $&sink_ua"
echo "sink_margin_v = $&sink_margin_v"

* DEVICE GROUPS
{sums}
{prints}
.endc
.end
"""

PRINT = """let {group}_ma = op_{group}_ids*1e3
let {group}_ms = op_{group}_gm*1e3
echo "{group}_ma = $&{group}_ma"
echo "{group}_ms = $&{group}_ms"
"""


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        groups = devices.read_groups(netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"op: {error}")

    # DECK FROM THE GROUPS
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=os.getcwd(),
                       reference=spice.reference_line(),
                       sums="\n".join(devices.op_lines(groups)),
                       prints="".join(PRINT.format(group=group) for group in devices.OP_SUMS))
    stdout = spice.run("op", run_dir, deck)

    # CHECKS
    expected = ["node_rfin_v", "node_out_v", "node_vbp_v", "node_ibias_v", "bench_supply_ma", "sink_ua", "sink_margin_v"]
    expected += [f"{group}_{unit}" for group in devices.OP_SUMS for unit in ("ma", "ms")]
    figures = spice.figures("op", run_dir, stdout, expected)

    for name in expected:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
