.subckt dcc_conv vdd vss ip in nb op on

* input pair and tail
* 25x unit: 250 uA tail
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* lvt pair: the CML high level leaves the pair near triode with the standard device
XMinp x ip tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMinn y in tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* diode loads
* 44 uA/um at full tail current: x stays above 0.34 V at ss, 1.62 V, -40 C
XMdiode_x x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.7 nf=2 ad=0.8265 as=1.653 pd=6.28 ps=12.56
XMdiode_y y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.7 nf=2 ad=0.8265 as=1.653 pd=6.28 ps=12.56

* cross-coupled loads
* 0.18 of the diode: at 0.35 they held x and y about 20 ps longer before the crossing
XMcross_x x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_y y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* branch for op: p pulled up from y, pulled down from x
* Both branches run at twice the diode current, because in the drawn core p and
* p_bar carry about as much wiring as device load, and at 1x they were the slowest nodes.
* 2x diode: about 500 uA into the nfet diode
XMfeed_x mirror_x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.7 nf=3 ad=2.262 as=2.262 pd=16.76 ps=16.76
XMndiode_x mirror_x mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 2.16x diode pull-up against 1.4x nfet pull-down sets equal p edges
XMup_p p y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.3 nf=3 ad=2.378 as=2.378 pd=17.56 ps=17.56
XMdown_p p mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36

* branch for on: p_bar pulled up from x, pulled down from y
XMfeed_y mirror_y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.7 nf=3 ad=2.262 as=2.262 pd=16.76 ps=16.76
XMndiode_y mirror_y mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMup_pbar p_bar x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.3 nf=3 ad=2.378 as=2.378 pd=17.56 ps=17.56
XMdown_pbar p_bar mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36

* p to p_bar coupling
* Weak latch: p and p_bar cross together, so the slow nfet-mirror edge of one
* branch is paced by the fast pfet-mirror edge of the other and op and on stay
* complementary across nfet/pfet skew. The mirror currents overdrive it.
XMlatch_pp p p_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMlatch_pn p p_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatch_bp p_bar p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMlatch_bn p_bar p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* 3.3/1.8: the ratio of 1.65/0.9, which centres the common duty error at tt
XMop_p op p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMop_n op p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMon_p on p_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMon_n on p_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

.ends dcc_conv
