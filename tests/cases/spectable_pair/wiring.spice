* Wiring of the signal nets of balun_lna for the spectable tests, with one capacitor between two
* pins of in that no sum counts
.subckt balun_lna in outp outn iref vdd vss
Cw0 in vss 12f
Cw1 in o1 3f
Cw2 o1 vss 40f
Cw3 cce ccb 4f
Cw4 cce vss 20f
Cw5 vss ccb 21e-15
Cw6 cce gce 3.5f
Cw7 ccb gcb 3.5f
Cw8 gce vss 10f
Cw9 gcb vss 11f
Cw10 outp vss 15f
Cw11 outn vss 16f
Cw12 gce outn 1f
Cw13 in in 5f
.ends balun_lna
