Kasplen operating point
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 vdd 0 kasplen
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
echo "node_rfin_v = $&v_rfin"
echo "node_out_v = $&v_out"
echo "node_vbp_v = $&v_vbp"
* the bench supply also feeds the 100 uA reference of the bias generator
let bench_supply_ma = -i(vdd)*1e3
echo "bench_supply_ma = $&bench_supply_ma"

* DEVICES
let m1_ma = @n.xdut.xm1.nsg13_lv_nmos[ids]*1e3
let m1_ms = @n.xdut.xm1.nsg13_lv_nmos[gm]*1e3
let m2_ma = @n.xdut.xm2.nsg13_lv_nmos[ids]*1e3
let m2_ms = @n.xdut.xm2.nsg13_lv_nmos[gm]*1e3
let m3_ma = @n.xdut.xm3.nsg13_lv_nmos[ids]*1e3
let m3_ms = @n.xdut.xm3.nsg13_lv_nmos[gm]*1e3
let bleed_ma = (@n.xdut.xmb0.nsg13_lv_pmos[ids] + @n.xdut.xmb1.nsg13_lv_pmos[ids] + @n.xdut.xmb2.nsg13_lv_pmos[ids] + @n.xdut.xmb4.nsg13_lv_pmos[ids])*1e3
let bleed_ms = (@n.xdut.xmb0.nsg13_lv_pmos[gm] + @n.xdut.xmb1.nsg13_lv_pmos[gm] + @n.xdut.xmb2.nsg13_lv_pmos[gm] + @n.xdut.xmb4.nsg13_lv_pmos[gm])*1e3
echo "m1_ma = $&m1_ma"
echo "m1_ms = $&m1_ms"
echo "m2_ma = $&m2_ma"
echo "m2_ms = $&m2_ms"
echo "m3_ma = $&m3_ma"
echo "m3_ms = $&m3_ms"
echo "bleed_ma = $&bleed_ma"
echo "bleed_ms = $&bleed_ms"
.endc
.end
