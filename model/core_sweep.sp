Model sweep: core and output buffer with the loop open, vctl and input duty stepped

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CML input through 50 ohm (vsp, vsn, vmode and vstep come with the schedule)
rsp sp inp 50
rsn sn inn 50

* vctl follows vfix while mode is high, else the stepped level
bctl vctl 0 v = v(mode) * v(vfix) + (1 - v(mode)) * v(step)

xref vdd 0 nb dcc_ref
xcore vdd 0 inp inn vctl vfix nb cp cn dcc_core
xout vdd 0 cp cn outp outn dcc_outbuf

* wire loads of the top level
cwnb nb 0 40f
cwcp cp 0 4f
cwcn cn 0 4f
cwop outp 0 20f
cwon outn 0 20f
cwfix vfix 0 10f

* four inv_4 on each output
xlp1 outp 0 0 vload vload yp1 sky130_fd_sc_hd__inv_4
xlp2 outp 0 0 vload vload yp2 sky130_fd_sc_hd__inv_4
xlp3 outp 0 0 vload vload yp3 sky130_fd_sc_hd__inv_4
xlp4 outp 0 0 vload vload yp4 sky130_fd_sc_hd__inv_4
xln1 outn 0 0 vload vload yn1 sky130_fd_sc_hd__inv_4
xln2 outn 0 0 vload vload yn2 sky130_fd_sc_hd__inv_4
xln3 outn 0 0 vload vload yn3 sky130_fd_sc_hd__inv_4
xln4 outn 0 0 vload vload yn4 sky130_fd_sc_hd__inv_4

.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 5p $&stop $&start 20p
let vsup = v(vdd)
wrdata core_sweep.dat inp inn cp cn outp outn vctl vfix vsup
.endc
.end
