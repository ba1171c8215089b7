* bn is missing
.subckt dcc_core vdd vss
C0 xbuf_s1p vss 1e-15
C1 xbuf_s1n vss 1e-15
C2 bp vss 1e-15
.ends
