* balun_lna two-tone transient near 1 GHz: 50 ohm source and loads with DC blocks
vvdd vdd 0 {vdd}
* Take iref_nom from the design point through the parameters that astavi netlist writes
iiref 0 irefs {iref_nom*iref_scale}
viref irefs iref 0

* Sum the two tones and start them on a raised cosine over 10 ns into the source EMF, v(emf). An
* abrupt start leaves the DC blocks an offset that decays over 100 ns and puts a floor about 106 dB
* under the tones, which the third-order products of the lowest levels would meet.
v1 s1 0 sin(0 1m 1e9)
v2 tones s1 sin(0 1m 1.02e9)
rtones tones 0 1meg
bemf emf 0 v = v(tones)*(time < 10n ? 0.5*(1 - cos(pi*time/10n)) : 1)
rs emf inx 50
cin inx in 1n
xdut in outp outn iref vdd 0 balun_lna
cop outp op 1n
rop op 0 50
con outn on 1n
ron on 0 50
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set filetype=ascii
set ext = .dat
let settle = 50e-9
let window = 50e-9
let step = 10e-12
let stop = settle + window
let index = 0

* Run each level for the settling time and one period of the 20 MHz resolution, in fixed steps
foreach level -60 -55 -50 -45 -40 -35 -30
  * Give each tone the EMF of its available power into 50 ohm, in dBm
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alter @v1[sin] = [ 0 $&amplitude 1e9 ]
  alter @v2[sin] = [ 0 $&amplitude 1.02e9 ]
  tran $&step $&stop 0 $&step

  * Keep the raw run, so the file holds the largest level at the end
  write twotone_top.raw v(xdut.cce) v(xdut.ece) v(xdut.ccb) v(xdut.ecb)
  linearize v(outp) v(outn) v(emf) v(xdut.cce) v(xdut.ece) v(xdut.ccb) v(xdut.ecb)

  * Write twotone_0.dat to twotone_6.dat; $ext ends the vector's name
  wrdata twotone_$&index$ext v(outp) v(outn) v(emf) v(xdut.cce) v(xdut.ece) v(xdut.ccb) v(xdut.ecb)
  let index = index + 1
end
.endc
.end
