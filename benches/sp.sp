* balun_lna S-parameters: three 50 ohm ports (in, outp, outn) with ideal DC blocks
vvdd vdd 0 {vdd}
* Take iref_nom from the design point through the parameters that astavi netlist writes
iiref 0 irefs {iref_nom*iref_scale}
viref irefs iref 0
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cin p1 in 1
xdut in outp outn iref vdd 0 balun_lna
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cop outp p2 1
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
con outn p3 1
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The band, 0.5 to 3 GHz in 50 MHz steps, for S11, gain and the imbalances
sp lin 51 0.5e9 3e9
wrdata band.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
* 0.1 to 20 GHz in 100 MHz steps for stability
sp lin 200 0.1e9 20e9
wrdata wide.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
