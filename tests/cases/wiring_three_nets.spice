* Extracted-netlist form for the wiring tests: a and b joined by 2 fF, a to vss by 1.5 fF in two
* pieces, b to vss by 3e-15, a to c by 0.25f, and one capacitor between two pins of net b
.subckt cell a b c vss
Cw0 a b 2e-15
Cw1 a vss 1e-15
Cw2 vss a 0.5f
Cw3 b vss 3e-15
Cw4 c a 0.25f
Cw5 b b 1e-15
R0 a a_1 10
Xm1 b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cell
