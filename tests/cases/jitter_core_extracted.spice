* dcc_core, extracted by Magic
.subckt dcc_core vdd vss inp inn vctl vfix nb op on
X0 net_1 vss vss sky130_fd_pr__res_high_po_0p35 l=8.25
X1 xbuf_cm net_1 vss sky130_fd_pr__res_high_po_0p35 l=8.25
X2 xconv_tail nb vss vss sky130_fd_pr__nfet_01v8 ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.5
X3 xbuf_t2 xbuf_s1n bp vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X4 xbuf_top2 vdd vss sky130_fd_pr__res_high_po_1p41 l=2.6
X5 xbuf_s1n inp xbuf_t1a vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X6 vss vfix vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=5
X7 op xconv_p vdd vdd sky130_fd_pr__pfet_01v8 ad=0.493 pd=3.98 as=0.493 ps=3.98 w=1.7 l=0.15
.ends dcc_core
