* Duty-error amplifier: output averagers, OTA onto the phase-A load gate
.subckt dcc_err vdd vss outp outn en nb vctl vfix

* averagers: 36 kOhm into 100 fF and the pair's gates, tau 9.0 to 12.5 ns over corners
* (model bench, sign-off run of 11f0e07)
XRA1 outp vp vss sky130_fd_pr__res_high_po_0p35 l=33
XRA2 outn vn vss sky130_fd_pr__res_high_po_0p35 l=33
XCA1 vp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCA2 vn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* OTA: vctl follows vp, so a long outp high time raises vctl and weakens load A
* lvt pair in weak inversion, W/L = 32: its sources stay 0.226 V up or more at ss_cold
* (clock, sign-off run of 11f0e07). Each source follows the averager ripple of its own
* gate through the degeneration.
XM1 od vp ta vss sky130_fd_pr__nfet_01v8_lvt W=64 L=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XM2 vctl vn tb vss sky130_fd_pr__nfet_01v8_lvt W=64 L=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* Degeneration sets Gm. The composite phase loads halved K_d, so l went from 140 to 70 um,
* and the crossover is 1.03 to 2.63 MHz over corners and input duty 45 to 55 % with a
* phase margin of 81 deg or more (model bench, sign-off run of 11f0e07). At l = 90 with
* the earlier, steeper loads it was near 5 MHz, with 16 % duty overshoot at ss_cold.
XRS ta tb vss sky130_fd_pr__res_high_po_0p35 l=70
* long, wide mirror: output resistance sets the DC gain, 37.5 to 43.1 at vfix over
* corners (model bench, sign-off run of 11f0e07). W/L = 16 lowers its Vsg for gain at the
* top of vctl at ff_hot, and the larger area lowers the mirror's share of the offset.
XM3 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XM4 vctl od vdd vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* tails: six units in series by six in parallel, so each acts as one W/L = 4 unit of 36
* times the area. Their current mismatch flows through XRS and gave most of the offset:
* 20 mV sigma with single units, 6.7 mV with these (err_offset, 10 samples, tt, with
* the degeneration at l = 140 um).
* They stay on while en is low. Switching their gates from vss to nb dumped charge onto
* nb when en rose, and the converter tail lost its bias for a few cycles.
XM70 ta nb ta1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM71 ta1 nb ta2 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM72 ta2 nb ta3 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM73 ta3 nb ta4 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM74 ta4 nb ta5 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM75 ta5 nb vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM80 tb nb tb1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM81 tb1 nb tb2 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM82 tb2 nb tb3 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM83 tb3 nb tb4 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM84 tb4 nb tb5 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM85 tb5 nb vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* Control cap, lvt MOS to vss. It is inverted only above its threshold, and the window
* now reaches below that at ss_cold; its capacitance there was not measured.
XM9 vss vctl vss vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* enable low: inputs shorted, vctl tied to vfix
XM12 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The OTA stays biased with its inputs shorted, so it sources almost nothing into the
* tie, and when en rises it starts from its own operating point and both averagers from
* their common mean. Opened at its tails instead, it pulled vctl back to vfix about
* 40 ns after en rose while od came down from 0.97 V (ss_cold).
XM19 vp enb vn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 vp en vn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt tie: it must conduct from 0.6 V to the supply at every corner. Near 0.8 V at ss_cold
* both devices sit just above threshold, and these widths give 4.5 kOhm there, 11 ns on vctl.
XM14 vctl enb vfix vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 vctl en vfix vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Half-size dummies on enb take back the charge that XM15's channel leaves on each side
* when en rises. Without them vfix jumped 14 mV at ff_hot and the duty stepped away from 50.
XM21 vfix enb vfix vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22 vctl enb vctl vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dcc_err
