.subckt dcc_conv vdd vss ip in nb op on

* input pair and tail
* 44x unit, 440 uA: the x/y step and both branches speed up with it; at 35x the core was
* 17 ps slower at ss_cold with the budgeted wiring
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=88 nf=16 ad=12.76 as=14.355 pd=92.64 ps=104.22
* W = 8 um: a lower V_GS and V_dsat than at 5 um, so the pair stays 100 mV out of triode at
* balance at ss_cold with its tail still above 0.2 V
XMinp x ip tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMinn y in tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* diode loads
* 7.2 um puts x and y near 0.45 V at balance at ss_cold, which the pair needs for its V_DS
XMdiode_x x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMdiode_y y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56

* cross-coupled loads
* Their current into the released node, across the clamp resistor below, sets how far that
* node rises above the other: about 0.3 V at ss_cold, enough to cut its diode and mirrors off.
XMcross_x x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_y y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* x/y clamp
* The released node settles on this resistor within the half period instead of running on
* towards vdd, so it carries no duty memory into the next one. A bleed from nb
* clamped it as well, but kept 0.25 mA flowing in the idle diode, mirrors and branch.
XRclamp x y vss sky130_fd_pr__res_high_po_0p35 l=4

* mirrors into the pull-downs
* feed 1:1 with the diode, the gain taken in the nfet mirror (3.2x), where it costs the
* least capacitance on x and y
XMfeed_x mirror_x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMndiode_x mirror_x mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeed_y mirror_y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMndiode_y mirror_y mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled pull-downs on the mirror nets, a fifth of the diode: the idle mirror net is
* pulled under threshold instead of decaying through its own diode, which left the idle
* pull-down on and p rising 30 to 45 ps later than p_bar fell at ff_hot. Wider ones slow
* the next turn-on instead (20 ps more rise-fall skew at ss_cold for 0.6 um).
XMkill_x mirror_x mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkill_y mirror_y mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output branches: p pulled up from y and down from x's mirror, p_bar the other way
* No latch across p and p_bar: the weak one here before held every edge about 25 ps.
* Pull-up 2.2x the diode. The pull-down width moves the rise-fall skew by about 25 ps per um
* at ss_cold; 6.4 um is set together with the inverter ratio below.
XMup_p p y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15.6 nf=3 ad=3.016 as=3.016 pd=21.96 ps=21.96
XMdown_p p mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.4 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XMup_pbar p_bar x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15.6 nf=3 ad=3.016 as=3.016 pd=21.96 ps=21.96
XMdown_pbar p_bar mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.4 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* output inverters
* 3.4/2 sets the rise-fall skew at the output to +14, -1 and -19 ps at ss_cold, tt and
* ff_hot, which keeps the common duty error at ff_hot near where it was. At 4/2 the core
* was 3 ps faster at ss_cold, but the skew 5 ps more negative at every corner.
XMop_p op p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
XMop_n op p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMon_p on p_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
XMon_n on p_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends dcc_conv
