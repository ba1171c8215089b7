* a capacitor with no value
.subckt dcc_core vdd vss
C0 xbuf_s1p vss
C1 xbuf_s1n vss 2e-15
.ends
