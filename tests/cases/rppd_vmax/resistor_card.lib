* Test card: an rppd subcircuit on an r3_cmc model, with vmax set on the model
.subckt rppd 1 2 bn
.param w=1e-6 l=4e-6 b=0
+leff=(b+1)*l
+weff=w+0.01e-6
NR1 1 bn 2 dt res_test L=leff W=weff
+c1=1 c2=1
.model res_test r3_cmc
+rsh=250
+tc1=1e-4 ; linear temperature coefficient
+vmax=1.5
+jmax = 2e-3
.ends rppd

* Another resistor that the reader must leave alone
.subckt rother 1 2 bn
NR1 1 bn 2 dt res_other
.model res_other r3_cmc
+vmax=99
.ends rother
