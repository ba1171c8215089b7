Step bench: input duty 45 to 55 % at 400.6 ns and back at 700.6 ns
.param fin=500e6
.param period={1/fin} edge={0.3e-9/0.8}
.param low_width={0.45*period-edge} high_width={0.55*period-edge}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* the input switches between two clocks where both sit low, so no edge is cut
vp45 p45 0 pulse(1.0 1.4 1n {edge} {edge} {low_width} {period})
vn45 n45 0 pulse(1.4 1.0 1n {edge} {edge} {low_width} {period})
vp55 p55 0 pulse(1.0 1.4 1n {edge} {edge} {high_width} {period})
vn55 n55 0 pulse(1.4 1.0 1n {edge} {edge} {high_width} {period})
bsp sp 0 v = time < 400.6n ? v(p45) : (time < 700.6n ? v(p55) : v(p45))
bsn sn 0 v = time < 400.6n ? v(n45) : (time < 700.6n ? v(n55) : v(n45))
rsp sp inp 50
rsn sn inn 50

ven en 0 pwl(0 0 100n 0 100.2n {vdd})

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
tran 5p 1000n 340n 20p
let vsup = v(vdd)
let vctl = v(xdut.vctl)
wrdata step.dat inp inn outp outn vsup vctl
.endc
.end
