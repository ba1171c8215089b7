Enable bench: loop settled at input duty 55 %, en falls at 400 ns and rises at 505 ns
.param din=55 fin=500e6
.param period={1/fin} edge={0.3e-9/0.8} width={din/100*period-edge}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

vsp sp 0 pulse(1.0 1.4 1n {edge} {edge} {width} {period})
vsn sn 0 pulse(1.4 1.0 1n {edge} {edge} {width} {period})
rsp sp inp 50
rsn sn inn 50

* low while the averagers charge, high to settle, low for 105 ns, then high again
ven en 0 pwl(0 0 100n 0 100.2n {vdd} 400n {vdd} 400.2n 0 505n 0 505.2n {vdd})

.include cells/dcc.spice
xdut vdd 0 inp inn en outp outn dcc

xlp1 outp 0 0 vload vload yp1 sky130_fd_sc_hd__inv_4
xlp2 outp 0 0 vload vload yp2 sky130_fd_sc_hd__inv_4
xlp3 outp 0 0 vload vload yp3 sky130_fd_sc_hd__inv_4
xlp4 outp 0 0 vload vload yp4 sky130_fd_sc_hd__inv_4
xln1 outn 0 0 vload vload yn1 sky130_fd_sc_hd__inv_4
xln2 outn 0 0 vload vload yn2 sky130_fd_sc_hd__inv_4
xln3 outn 0 0 vload vload yn3 sky130_fd_sc_hd__inv_4
xln4 outn 0 0 vload vload yn4 sky130_fd_sc_hd__inv_4

* Steps up to 20 ps between edges, with a tight truncation-error limit on them: this
* runs about 2.5 times faster than a 5 ps cap and moves duty by under 0.05 point.
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
tran 5p 1000n 390n 20p
let vsup = v(vdd)
let vctl = v(xdut.vctl)
let vfix = v(xdut.vfix)
wrdata enable.dat en outp outn vsup vctl vfix
.endc
.end
