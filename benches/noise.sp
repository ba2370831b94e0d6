* balun_lna noise figure: 50 ohm source resistor, 50 ohm loads, ideal DC blocks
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
noise v(outp,outn) vs lin 51 0.5e9 3e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
