* Ideal balun of three 50 ohm ports for the sp post script's hand check: 75 ohm input, outputs +4 and -4 times v(in) behind 25 and 50 ohm
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
rin p1 0 75
ep xp 0 p1 0 4
rp xp p2 25
en xn 0 p1 0 -4
rn xn p3 50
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
