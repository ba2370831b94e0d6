* balun_lna differential gain by .ac: 50 ohm source and loads, ideal DC blocks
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
ac lin 51 0.5e9 3e9

* Take twice the differential output over the source EMF of 1 V
let gain = db(2*abs(v(outp) - v(outn)))
let gain_min_db = vecmin(gain)
* Find the first frequency of the least gain
let worst = -1
let index = 0
while index < length(gain)
  if gain[index] = gain_min_db & worst < 0
    let worst = index
  end
  let index = index + 1
end
let gain_worst_ghz = real(frequency[worst])/1e9
print gain_min_db gain_worst_ghz
.endc
.end
