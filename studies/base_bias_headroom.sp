* Base bias of the balun at ss_cold: replica and PMOS mirror against an rppd from vdd
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.temp -40
.param vsup=1.08 scale=0.9 ibias=20u rlev=12.5k rsupply=5k
vdd vdd 0 {vsup}

* Plan: PMOS mirror into a replica npn13G2 unit and an rppd level resistor
iin pd 0 {ibias*scale}
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmpc vba pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xqr vba vba el 0 npn13G2 Nx=1
vrep el elr 0
xrl elr 0 0 rppd w=0.5u l={(rlev-140)*0.506/260*1e-6} b=0
xqa1 vdd vba ea 0 npn13G2 Nx=1
xqa2 vdd vba ea 0 npn13G2 Nx=1
xqa3 vdd vba ea 0 npn13G2 Nx=1
xqa4 vdd vba ea 0 npn13G2 Nx=1
xqa5 vdd vba ea 0 npn13G2 Nx=1
xqa6 vdd vba ea 0 npn13G2 Nx=1
xqa7 vdd vba ea 0 npn13G2 Nx=1
xqa8 vdd vba ea 0 npn13G2 Nx=1

* Fix: rppd from vdd to the base node
xrs vdd vbb 0 rppd w=0.5u l={(rsupply-140)*0.506/260*1e-6} b=0
xqb1 vdd vbb eb 0 npn13G2 Nx=1
xqb2 vdd vbb eb 0 npn13G2 Nx=1
xqb3 vdd vbb eb 0 npn13G2 Nx=1
xqb4 vdd vbb eb 0 npn13G2 Nx=1
xqb5 vdd vbb eb 0 npn13G2 Nx=1
xqb6 vdd vbb eb 0 npn13G2 Nx=1
xqb7 vdd vbb eb 0 npn13G2 Nx=1
xqb8 vdd vbb eb 0 npn13G2 Nx=1

* Emitter sinks of 12 mirror units each, from one reference diode of 2 units
iref 0 nb {50u*scale}
xmr1 nb nb 0 0 sg13_lv_nmos w=8u l=1u ng=2
xmr2 nb nb 0 0 sg13_lv_nmos w=8u l=1u ng=2
xsa1 ea nb 0 0 sg13_lv_nmos w=96u l=1u ng=24
xsb1 eb nb 0 0 sg13_lv_nmos w=96u l=1u ng=24

.control
op
let plan_base_v = v(vba)
let plan_emitter_v = v(ea)
let plan_pmos_vsd_v = v(vdd) - v(vba)
let plan_pmos_vdsat_v = @n.xmpc.nsg13_lv_pmos[vdss]
let plan_replica_ua = 1e6*i(vrep)
let plan_sink_vdsat_v = @n.xsa1.nsg13_lv_nmos[vdss]
let plan_sink_ma = 1e3*@n.xsa1.nsg13_lv_nmos[ids]
let fix_base_v = v(vbb)
let fix_emitter_v = v(eb)
let fix_sink_vdsat_v = @n.xsb1.nsg13_lv_nmos[vdss]
let fix_sink_ma = 1e3*@n.xsb1.nsg13_lv_nmos[ids]
print plan_base_v plan_emitter_v plan_pmos_vsd_v plan_pmos_vdsat_v plan_replica_ua plan_sink_vdsat_v plan_sink_ma
print fix_base_v fix_emitter_v fix_sink_vdsat_v fix_sink_ma
.endc
.end
