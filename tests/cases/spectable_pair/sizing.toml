# The wiring allowance of a specification's [sizing] for the spectable tests, in fF
[sizing]
input_wiring_ff = 20
collector_wiring_ff = 30
buffer_gate_wiring_ff = 25
