* Duty-error amplifier: output averagers, OTA onto the phase-A load gate
.subckt dcc_err vdd vss outp outn en nb vctl vfix

* averagers: 100 kOhm, 100 fF, tau 10 ns
XRA1 outp vp vss sky130_fd_pr__res_high_po_0p35 l=92
XRA2 outn vn vss sky130_fd_pr__res_high_po_0p35 l=92
XCA1 vp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCA2 vn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* OTA: vctl follows vp, so a long outp high time raises vctl and weakens load A
* lvt pair: its sources sit near 0.35 V at ss_cold with the inputs at vdd/2
XM1 od vp ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 vctl vn tb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* degeneration sets Gm near 40 uS, so the 20 uA tail slews the control cap at 5 V/us
XRS ta tb vss sky130_fd_pr__res_high_po_0p35 l=30
* long, wide mirror: output resistance sets the DC gain, and a low Vsg keeps the
* output device saturated up to vctl = vdd - 0.5 V at ff_hot
XM3 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM4 vctl od vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* tails 1 unit each, cut by en
XM5 ta en sa vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 tb en sb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 sa nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 sb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control cap, lvt MOS: vctl stays above its threshold in the window
XM9 vss vctl vss vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* enable low: vctl tied to vfix
XM12 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 vctl enb vfix vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 vctl en vfix vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dcc_err
