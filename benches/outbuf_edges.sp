Output buffer edges bench: the drawn buffer alone into its rated loads
.param fin=500e6
.param period={1/fin} edge=100e-12

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* Complementary phases from two kit inverters on the block supply, each with the top
* level's 4 fF of wire between the blocks. We drive through clkinv_2 because its rise and
* fall are alike, 50 to 53 ps at tt and 63 to 86 ps at ss_cold (printed as input_trf_ps),
* a little slower than the converter's output, 37 to 59 ps over both corners in core_delay.
vdp dp 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vdn dn 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
xdp dp 0 0 vdd vdd ip sky130_fd_sc_hd__clkinv_2
xdn dn 0 0 vdd vdd in sky130_fd_sc_hd__clkinv_2
cwip ip 0 4f
cwin in 0 4f

xdut vdd 0 ip in outp outn dcc_outbuf

* four inv_4 and 20 fF of wire on each output
xlp1 outp 0 0 vload vload yp1 sky130_fd_sc_hd__inv_4
xlp2 outp 0 0 vload vload yp2 sky130_fd_sc_hd__inv_4
xlp3 outp 0 0 vload vload yp3 sky130_fd_sc_hd__inv_4
xlp4 outp 0 0 vload vload yp4 sky130_fd_sc_hd__inv_4
xln1 outn 0 0 vload vload yn1 sky130_fd_sc_hd__inv_4
xln2 outn 0 0 vload vload yn2 sky130_fd_sc_hd__inv_4
xln3 outn 0 0 vload vload yn3 sky130_fd_sc_hd__inv_4
xln4 outn 0 0 vload vload yn4 sky130_fd_sc_hd__inv_4
cwop outp 0 20f
cwon outn 0 20f

.control
set wr_singlescale
set wr_vecnames
save ip in outp outn vdd
tran 1p 20n 10n 2p
let vsup = v(vdd)
wrdata outbuf_edges.dat ip in outp outn vsup
.endc
.end
