Core delay bench: drawn core from CML input to converter output, loop held open
.param din=50 fin=500e6 wiring=0
.param period={1/fin} edge={0.3e-9/0.8} width={din/100*period-edge}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CML input, 1.2 V common mode, 400 mV p-p a side, through 50 ohm
* Both sides sit at 1.2 V until the clock starts at 30 ns, so the core settles at balance
* first. The balanced DC operating point alone did not converge at every corner.
vsp sp spb pulse(1.0 1.4 31n {edge} {edge} {width} {period})
vsn sn snb pulse(1.4 1.0 31n {edge} {edge} {width} {period})
vspb spb 0 pwl(0 0.2 30n 0.2 30.1n 0)
vsnb snb 0 pwl(0 -0.2 30n -0.2 30.1n 0)
rsp sp inp 50
rsn sn inn 50

.include cells/dcc_ref.spice
.include cells/dcc_outbuf.spice
.include cells/dcc_err.spice

* en low: the duty-error block ties vctl to vfix, the balance the loop holds
xref vdd 0 nb dcc_ref
xdut vdd 0 inp inn vctl vfix nb cp cn dcc_core
xout vdd 0 cp cn outp outn dcc_outbuf
xerr vdd 0 outp outn 0 nb vctl vfix dcc_err

* four inv_4 on each output
xlp1 outp 0 0 vload vload yp1 sky130_fd_sc_hd__inv_4
xlp2 outp 0 0 vload vload yp2 sky130_fd_sc_hd__inv_4
xlp3 outp 0 0 vload vload yp3 sky130_fd_sc_hd__inv_4
xlp4 outp 0 0 vload vload yp4 sky130_fd_sc_hd__inv_4
xln1 outn 0 0 vload vload yn1 sky130_fd_sc_hd__inv_4
xln2 outn 0 0 vload vload yn2 sky130_fd_sc_hd__inv_4
xln3 outn 0 0 vload vload yn3 sky130_fd_sc_hd__inv_4
xln4 outn 0 0 vload vload yn4 sky130_fd_sc_hd__inv_4

* inner nets of the core, by their schematic names
bs1p s1p 0 v=v(xdut.xbuf.s1p)
bs1n s1n 0 v=v(xdut.xbuf.s1n)
bt2 t2 0 v=v(xdut.xbuf.t2)
btail tail 0 v=v(xdut.xconv.tail)
bx x 0 v=v(xdut.xconv.x)
by y 0 v=v(xdut.xconv.y)
bp p 0 v=v(xdut.xconv.p)
bpb p_bar 0 v=v(xdut.xconv.p_bar)

* Wiring budgets of the delay table (Architecture), added with wiring=1 for the design
* run on the schematic
cw_s1p xdut.xbuf.s1p 0 {wiring*8f}
cw_s1n xdut.xbuf.s1n 0 {wiring*8f}
cw_bp xdut.bp 0 {wiring*5f}
cw_bn xdut.bn 0 {wiring*5f}
cw_x xdut.xconv.x 0 {wiring*8f}
cw_y xdut.xconv.y 0 {wiring*8f}
cw_p xdut.xconv.p 0 {wiring*7f}
cw_pb xdut.xconv.p_bar 0 {wiring*7f}
cw_mx xdut.xconv.mirror_x 0 {wiring*5f}
cw_my xdut.xconv.mirror_y 0 {wiring*5f}
cw_op cp 0 {wiring*4f}
cw_on cn 0 {wiring*4f}

* Shadows of the stage-2 and converter pairs at the balanced operating point: kit devices of
* the same size whose terminals copy the pair's nodes, so that their V_dsat can be read on the
* extracted core too, where the core's own devices are renumbered. Sizes as in the cells.
bsh2p_d sh2p_d 0 v=v(xdut.bn)
bsh2p_g sh2p_g 0 v=v(s1p)
bsh2n_d sh2n_d 0 v=v(xdut.bp)
bsh2n_g sh2n_g 0 v=v(s1n)
bsh2_s sh2_s 0 v=v(t2)
xsh2p sh2p_d sh2p_g sh2_s 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsh2n sh2n_d sh2n_g sh2_s 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
bshcp_d shcp_d 0 v=v(x)
bshcp_g shcp_g 0 v=v(xdut.bp)
bshcn_d shcn_d 0 v=v(y)
bshcn_g shcn_g 0 v=v(xdut.bn)
bshc_s shc_s 0 v=v(tail)
xshcp shcp_d shcp_g shc_s 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xshcn shcn_d shcn_g shc_s 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.option interp

.control
set wr_singlescale
set wr_vecnames

save inp inn cp cn outp outn s1p s1n xdut.bp xdut.bn x y p p_bar vdd
save sh2p_d sh2n_d sh2_s shcp_d shcn_d shc_s
save @m.xsh2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsh2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xshcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xshcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 5p 110n 27n

* Balance, 28 ns into the run: with the output interpolated to 5 ps steps from 27 ns,
* that is sample 200. The figures go to a plot of their own, so that balance.dat holds a
* single row.
let stage2_p_vds = v(sh2p_d)[200] - v(sh2_s)[200]
let stage2_n_vds = v(sh2n_d)[200] - v(sh2_s)[200]
let conv_p_vds = v(shcp_d)[200] - v(shc_s)[200]
let conv_n_vds = v(shcn_d)[200] - v(shc_s)[200]
let stage2_p_vdsat = @m.xsh2p.msky130_fd_pr__nfet_01v8_lvt[vdsat][200]
let stage2_n_vdsat = @m.xsh2n.msky130_fd_pr__nfet_01v8_lvt[vdsat][200]
let conv_p_vdsat = @m.xshcp.msky130_fd_pr__nfet_01v8_lvt[vdsat][200]
let conv_n_vdsat = @m.xshcn.msky130_fd_pr__nfet_01v8_lvt[vdsat][200]
let balance_time = time[200]
setplot new
let balance_time = tran1.balance_time
foreach name stage2_p_vds stage2_p_vdsat stage2_n_vds stage2_n_vdsat conv_p_vds conv_p_vdsat conv_n_vds conv_n_vdsat
  let $name = tran1.$name
end
wrdata balance.dat stage2_p_vds stage2_p_vdsat stage2_n_vds stage2_n_vdsat conv_p_vds conv_p_vdsat conv_n_vds conv_n_vdsat
setplot tran1

let vsup = v(vdd)
wrdata core_delay.dat inp inn cp cn outp outn s1p s1n xdut.bp xdut.bn x y p p_bar vsup
.endc
.end
