.subckt dcc_conv vdd vss ip in nb op on

* input pair and tail
* 35x unit: 350 uA tail. At 25x the x/y nodes and both branches were the slowest steps of the core.
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
* W = 8 um keeps V_DS - V_dsat above 50 mV at balance at ss_cold with the tail still above 0.2 V
XMinp x ip tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMinn y in tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* diode loads
* 7.2 um puts x and y near 0.40 V at balance at ss_cold, which the pair needs for its V_DS
XMdiode_x x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMdiode_y y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56

* cross-coupled loads
* Kept weaker than the bleed below: the released node then settles on its diode within
* the half period instead of running on towards vdd.
XMcross_x x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcross_y y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* x/y clamp
* 6x unit, 60 uA: holds the released node at a fixed level, so no duty memory is carried into
* the next half period. The small idle current it leaves in the mirrors also starts their next edge.
XMbleed_x x nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMbleed_y y nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* mirrors into the pull-downs
* Feed at 0.8x the diode and the gain taken in the nfet mirror (2.8x), where it costs the
* least capacitance on x and y.
XMfeed_x mirror_x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.7 nf=2 ad=0.8265 as=1.653 pd=6.28 ps=12.56
XMndiode_x mirror_x mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeed_y mirror_y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.7 nf=2 ad=0.8265 as=1.653 pd=6.28 ps=12.56
XMndiode_y mirror_y mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled pull-downs on the mirror nets, a quarter of the diode: the idle mirror net is
* pulled under threshold instead of decaying through its own diode, which turned the idle
* pull-down off too slowly and left p rising up to 30 ps later than p_bar fell at ff_hot.
XMkill_x mirror_x mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkill_y mirror_y mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output branches: p pulled up from y and down from x's mirror, p_bar the other way
* No latch across p and p_bar: the weak one here before held every edge about 25 ps.
XMup_p p y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.3 nf=3 ad=2.378 as=2.378 pd=17.56 ps=17.56
XMdown_p p mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
XMup_pbar p_bar x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.3 nf=3 ad=2.378 as=2.378 pd=17.56 ps=17.56
XMdown_pbar p_bar mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36

* output inverters
* 3:1 puts the switching point up where the slow p edge crosses it early at ss_cold
XMop_p op p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMop_n op p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMon_p on p_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMon_n on p_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends dcc_conv
