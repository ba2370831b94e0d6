* Ideal balun for the study's hand checks: 100 ohm input, outputs at +3 and -3 times v(in)
.subckt balun_lna in outp outn iref vdd vss
rin in vss 100
riref iref vss 1k
ep outp vss in vss 3
en outn vss in vss -3
.ends balun_lna
