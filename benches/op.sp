* balun_lna operating point: supply current, VCE and the arm currents
vvdd vdd 0 {vdd}
* Take iref_nom from the design point through the parameters that astavi netlist writes
iiref 0 irefs {iref_nom*iref_scale}
viref irefs iref 0
vs src 0 dc 0 ac 1
rs src inx 50
cin inx in 1
xdut in outp outn iref vdd 0 balun_lna
cop outp op 1
rop op 0 50
con outn on 1
ron on 0 50
.control
op
let idd_ma = 1e3*(-i(vvdd) + i(viref))
let iref_ua = 1e6*i(viref)
let vce_ce = v(xdut.cce) - v(xdut.ece)
let vce_cb = v(xdut.ccb) - v(xdut.ecb)
let vce_ce_v = vce_ce
let vce_cb_v = vce_cb
let vce_max_v = vce_ce
if vce_cb > vce_ce
  let vce_max_v = vce_cb
end
let ce_cb_ratio = (v(vdd) - v(xdut.cce))/(v(vdd) - v(xdut.ccb))
let vds_sink_ce_v = v(xdut.ece)
let vds_sink_cb_v = v(xdut.ecb)
let v_inverter_out_v = v(xdut.o1)
let v_base_v = v(xdut.vb)
let iref_headroom_v = v(vdd) - v(iref)
let v_cascode_gate_v = v(xdut.ncas)

* Print only figures of nodes and sources, since signoff renumbers the devices of an extracted netlist;
* astavi.devices prints those of the bias devices on the schematic
print idd_ma vce_max_v vce_ce_v vce_cb_v ce_cb_ratio vds_sink_ce_v vds_sink_cb_v v_inverter_out_v v_base_v
print iref_ua
print iref_headroom_v v_cascode_gate_v
.endc
.end
