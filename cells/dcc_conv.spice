.subckt dcc_conv vdd vss ip in nb op on

* input pair and tail
* 44 units: 368, 494 and 670 uA at ss_cold, tt and ff_hot (core_delay deck at balance,
* schematic). The x/y step and both branches speed up with it.
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=88 nf=16 ad=12.76 as=14.355 pd=92.64 ps=104.22
* W = 8 um for a low V_GS and V_dsat. At balance the pair is 110 mV out of triode at ss_cold
* but only 22 mV at sf, 1.62 V, -40 C (core_delay, extracted).
XMinp x ip tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMinn y in tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* diode loads
* 7.2 um puts x and y at 0.43 V at balance at ss_cold (core_delay deck, schematic), which
* sets the pair's V_DS
XMdiode_x x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMdiode_y y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56

* cross-coupled loads
* Their current into the released node, across the clamp resistor below, sets how far that
* node rises above the other: 0.32 V at ss_cold (core_delay, extracted), enough to cut its
* diode and mirrors off.
XMcross_x x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_y y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* x/y clamp
* The released node settles on this resistor within the half period instead of running on
* towards vdd, so it carries no duty memory into the next one. A bleed from nb
* clamped it as well, but kept 0.25 mA flowing in the idle diode, mirrors and branch.
XRclamp x y vss sky130_fd_pr__res_high_po_0p35 l=4

* mirrors into the pull-downs
* Feed 1:1 with the diode, the gain taken in the nfet mirror (3.2x), where it costs the
* least capacitance on x and y. The feed's V_DS differs from the diode's, so it carries
* 0.72, 0.85 and 0.98 of the diode current at ss_cold, tt and ff_hot (core_delay deck at
* balance, schematic).
XMfeed_x mirror_x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMndiode_x mirror_x mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeed_y mirror_y y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMndiode_y mirror_y mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled pull-downs on the mirror nets: each pulls the idle mirror net under
* threshold, where decaying through its own diode would leave the idle pull-down on. At
* 0.42 um each sinks 9, 14 and 18 % of the feed current at balance at ss_cold, tt and
* ff_hot (core_delay deck, schematic); wider ones hold the next turn-on back.
XMkill_x mirror_x mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkill_y mirror_y mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output branches: p pulled up from y and down from x's mirror, p_bar the other way
* No latch across p and p_bar: a weak one held every edge. Pull-up 2.2x the diode; the
* pull-down width sets the rise-fall skew together with the inverter ratio below.
XMup_p p y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15.6 nf=3 ad=3.016 as=3.016 pd=21.96 ps=21.96
XMdown_p p mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.4 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XMup_pbar p_bar x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15.6 nf=3 ad=3.016 as=3.016 pd=21.96 ps=21.96
XMdown_pbar p_bar mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.4 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* output inverters
* At 3.4/2 the rise-fall skew at the output is +24 to +27, +3 to +8 and -21 to -17 ps at
* ss_cold, tt and ff_hot (core_delay, extracted). p rises through one PMOS and falls through
* two mirrors, so no inverter ratio holds the skew small at every corner.
XMop_p op p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
XMop_n op p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMon_p on p_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
XMon_n on p_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends dcc_conv
