* balun_lna gain by .ac, .sp and transient sines in one run: three 50 ohm ports with DC blocks
vvdd vdd 0 {vdd}
* Take iref_nom from the design point through the parameters that astavi netlist writes
iiref 0 irefs {iref_nom*iref_scale}
viref irefs iref 0

* The DC blocks are 1 nF, because with 1 F on the outputs ngspice's transient stops (timestep too
* small). At tt they read 0.0016 dB under 1 F ones at 3 GHz, and the three methods share them.
vp1 p1 0 dc 0 ac 1 sin(0 1m 0.5e9) portnum 1 z0 50
cin p1 in 1n
xdut in outp outn iref vdd 0 balun_lna
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cop outp p2 1n
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
con outn p3 1n

* Copy the EMF of the input port, which has no node of its own
vemf emf 0 sin(0 1m 0.5e9)
remf emf 0 1k
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set ext = .dat
let amplitude = 1e-3
let settle = 20e-9
let window = 20e-9
let index = 0

* Sweep .ac and .sp over the band in 0.5 GHz steps, which hold the transient frequencies
ac lin 6 0.5e9 3e9
wrdata tran_ac.dat v(outp) v(outn)
sp lin 6 0.5e9 3e9
wrdata tran_sp.dat S_2_1 S_3_1

* Drive each sine for the settling time and a window of whole periods, 100 fixed steps a period
foreach frequency 0.5e9 1.5e9 3e9
  let step = 1/(100*$frequency)
  let stop = settle + window
  alter @vp1[sin] = [ 0 $&amplitude $frequency ]
  alter @vemf[sin] = [ 0 $&amplitude $frequency ]
  tran $&step $&stop 0 $&step
  linearize v(outp) v(outn) v(emf)
  * Write tran_0.dat, tran_1.dat and tran_2.dat; $ext ends the vector's name
  wrdata tran_$&index$ext v(outp) v(outn) v(emf)
  let index = index + 1
end
.endc
.end
