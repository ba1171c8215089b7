* three nets with known wiring
.subckt dcc_core vdd vss inp inn vctl vfix nb op on
X0 op xconv_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 xbuf_s1p vss 2e-15
C1 xbuf_s1p xbuf_s1n 1.5f
C2 xbuf_s1n vdd 3.5e-15
C3 bp vss 4e-15
C4 bn vss 6.5e-15
C5 xconv_x vdd 5e-15
C6 xconv_y vdd 5.2e-15
C7 xconv_p vss 7.5e-15
C8 xconv_p_bar vss 3e-15
C9 xconv_mirror_x vss 1000a
C10 xconv_mirror_y vss 1.2e-15
C11 op vss 2e-15
C12 on vss 2.1e-15
.ends
