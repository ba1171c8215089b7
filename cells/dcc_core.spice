* Drawn core: duty-adjust buffer into the converter
.include dcc_buf.spice
.include dcc_conv.spice
.subckt dcc_core vdd vss inp inn vctl vfix nb op on
xbuf vdd vss inp inn vctl vfix nb bp bn dcc_buf
xconv vdd vss bp bn nb op on dcc_conv
.ends dcc_core
