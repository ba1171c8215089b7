* Duty-corrected CML-to-CMOS clock converter, top level
.subckt dcc vdd vss inp inn en outp outn

xref vdd vss nb dcc_ref
xcore vdd vss inp inn vctl vfix nb cp cn dcc_core
xout vdd vss cp cn outp outn dcc_outbuf
xerr vdd vss outp outn en nb vctl vfix dcc_err

* estimated wire loads, 0.2 fF/um of metal 2 or 3
cwnb nb vss 40f
cwcp cp vss 4f
cwcn cn vss 4f
cwop outp vss 20f
cwon outn vss 20f
cwctl vctl vss 10f
cwfix vfix vss 10f

.ends dcc
