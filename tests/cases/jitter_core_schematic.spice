.subckt dcc_buf vdd vss inp inn vctl vfix nb op on
XM1 s1n inp t1a vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM14 on s1p t2 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL3 top2 op vss sky130_fd_pr__res_high_po_0p69 l=2.8
.ends dcc_buf
.subckt dcc_conv vdd vss ip in nb op on
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=88 nf=16 ad=12.76 as=14.355 pd=92.64 ps=104.22
.ends dcc_conv
.subckt dcc_core vdd vss inp inn vctl vfix nb op on
xbuf vdd vss inp inn vctl vfix nb bp bn dcc_buf
xconv vdd vss bp bn nb op on dcc_conv
.ends dcc_core
