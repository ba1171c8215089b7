* Duty-adjust buffer: two CML stages, stage-1 swing and phase-B centring held by replica loops
.subckt dcc_buf vdd vss inp inn vctl vfix nb op on

* stage 1: degenerated pair, split tails, gain near 1 for a wide input-referred reach
* W = 8 um keeps the pair's V_GS low enough for 50 mV above saturation at ff_hot_low.
XM1 s1n inp t1a vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 s1p inn t1b vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRS t1a t1b vss sky130_fd_pr__res_high_po_0p69 l=10
* About 17 fF across the degeneration lifts the gain at the edge, so stage 1 keeps pace with
* the input, and the core meets its delay at ss_cold. Each fF also steepens the edge that
* vctl shifts, so K_d falls.
XCS t1b t1a sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
* 10 units each: 100 uA a side
XM3 t1a ns1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 t1b ns1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* stage-1 loads: res_high_po, each with two parallel PMOS loads below
XRL1 vdd s1p vss sky130_fd_pr__res_high_po_0p69 l=9.5
XRL2 vdd s1n vss sky130_fd_pr__res_high_po_0p69 l=9.5
* Phase loads, A on vctl and B on vfix, the same on both phases: a narrow lvt device for
* the upper part of vctl's window and a standard-threshold one that turns on about 0.45 V
* lower and takes the drop down for the span. The shift per volt of vctl stays above half
* its peak from 0.38 to 0.90 V at ss_cold and from 0.62 to 1.29 V at tt (clock's window
* sweep, extracted core, sign-off run of 11f0e07). A wider lvt device narrows the window; a narrower
* standard one shortens the span at 1.62 V.
XM5 s1p vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XM30 s1p vctl vdd vdd sky130_fd_pr__pfet_01v8 W=22 L=0.5 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XM6 s1n vfix vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XM31 s1n vfix vdd vdd sky130_fd_pr__pfet_01v8 W=22 L=0.5 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74

* Input common mode for the replicas. Each replica keeps a copy of the input device, so
* its tail sits at the stage-1 tail voltage and carries the same current per unit.
XRC1 inp cm vss sky130_fd_pr__res_high_po_0p35 l=50
XRC2 inn cm vss sky130_fd_pr__res_high_po_0p35 l=50

* swing replica: half circuit at balance, scaled 1:2
XRR1 vdd rm vss sky130_fd_pr__res_high_po_0p69 l=9.5
XRR2 rm rep vss sky130_fd_pr__res_high_po_0p69 l=9.5
XM27 rep cm rt vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 rt ns1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* target drop 0.3 vdd
XRD1 vdd set vss sky130_fd_pr__res_high_po_0p35 l=28
XRD2 set dm vss sky130_fd_pr__res_high_po_0p35 l=32
XRD3 dm vss vss sky130_fd_pr__res_high_po_0p35 l=33

* replica OTA: output follows rep, so ns1 rises when the replica drop is short
XM8 ob rep ot vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 ns1_ota set ot vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 ob ob vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 ns1_ota ob vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 unit: 10 uA
XM12 ot nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Link from the OTA output to the tail gates: buf_loop breaks the loop across it.
XRN ns1_ota ns1 vss sky130_fd_pr__res_high_po_1p41 l=1.41
* loop compensation on ns1
XM13 vss ns1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* phase-B replica: 4R with one finger of each phase load on vfix, at I/4
XRB1 vdd rb1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
XRB4 rb3 bfix vss sky130_fd_pr__res_high_po_0p69 l=9.5
XM17 bfix vfix vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM32 bfix vfix vdd vdd sky130_fd_pr__pfet_01v8 W=5.5 L=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XM28 bfix cm bt vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 bt ns1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Middle of phase A's span at I/4: 2R with two fingers of each load fully on, then 2R. The
* drop is (I*R + I*(R || R_on))/2 without a divider loading either replica.
XRM1 vdd rm1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
XRM2 rm1 mtop vss sky130_fd_pr__res_high_po_0p69 l=9.5
XM19 mtop vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM33 mtop vss vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XRM3 mtop rm3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
XRM4 rm3 mid vss sky130_fd_pr__res_high_po_0p69 l=9.5
XM29 mid cm mt vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 mt ns1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Centring OTA: vfix follows bfix, so a short phase-B drop raises vfix. nfet_01v8
* pair because its inputs sit near vdd - 0.3 V and an lvt pair would starve the tail.
XM21 oc bfix tc vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM22 vfix_ota mid tc vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM23 oc oc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM24 vfix_ota oc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 1 unit: 10 uA
XM25 tc nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* link to vfix for buf_loop
XRF vfix_ota vfix vss sky130_fd_pr__res_high_po_1p41 l=1.41
* loop compensation on vfix; lvt stays inverted with vfix above 0.7 V
XM26 vss vfix vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* stage 2: restoring CML stage into the converter
* W = 3 um: half the gate load of a 6 um pair on s1p/s1n, and the stage still steers fully
* at the stage-1 swing
XM14 on s1p t2 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM15 op s1n t2 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 30 units on ns1, three times a stage-1 side, into loads of about a third of stage 1's: the
* same swing on the converter's gates
XM16 t2 ns1 vss vss sky130_fd_pr__nfet_01v8 W=60 L=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* Common level shift: the tail current through it puts top2 0.28, 0.31 and 0.36 V under
* vdd at ss_cold, tt and ff_hot (core_delay deck at balance, schematic), so the converter
* pair keeps its V_DS at 1.62 V. The drop follows the swing replica's current, not the
* converter's V_GS and V_SG: at 2.85 um the converter's tail sits at 0.21 V at ss_cold (same
* deck), and the pair keeps only 22 mV over V_dsat at sf, 1.62 V, -40 C (core_delay,
* extracted).
XRT vdd top2 vss sky130_fd_pr__res_high_po_1p41 l=2.85
XRL3 top2 op vss sky130_fd_pr__res_high_po_0p69 l=2.8
XRL4 top2 on vss sky130_fd_pr__res_high_po_0p69 l=2.8

.ends dcc_buf
