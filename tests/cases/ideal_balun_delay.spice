* Ideal balun with a delayed outn: 100 ohm input, outp at +3 times v(in), outn at -3 times v(in)
* through a lossless 50 ohm line of 10 ps, which the bench terminates in 50 ohm
.subckt balun_lna in outp outn iref vdd vss
rin in vss 100
riref iref vss 1k
ep outp vss in vss 3
en line vss in vss -3
tline line vss outn vss z0=50 td=10p
.ends balun_lna
