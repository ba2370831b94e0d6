* noise of a series resistor between a 50 ohm source and a 50 ohm load
vs src 0 dc 0 ac 1
rs src a 50
rser a b 50
rload b 0 50
.control
noise v(b) vs lin 51 0.5e9 3e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
