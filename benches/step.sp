Step bench: input duty stepped up and back with the loop closed
.param fin=500e6 low=1.0 high=1.4 first=1n enable=100n
.param from_duty=45 to_duty=55 step_at=400.6n back_at=700.6n
.param start=340n stop=1000n
.param period={1/fin} edge={0.3e-9/0.8}
.param low_width={from_duty/100*period-edge} high_width={to_duty/100*period-edge}
.csparam start={start} stop={stop}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* the input switches between two clocks where both sit low, so no edge is cut
vp45 p45 0 pulse({low} {high} {first} {edge} {edge} {low_width} {period})
vn45 n45 0 pulse({high} {low} {first} {edge} {edge} {low_width} {period})
vp55 p55 0 pulse({low} {high} {first} {edge} {edge} {high_width} {period})
vn55 n55 0 pulse({high} {low} {first} {edge} {edge} {high_width} {period})
bsp sp 0 v = time < step_at ? v(p45) : (time < back_at ? v(p55) : v(p45))
bsn sn 0 v = time < step_at ? v(n45) : (time < back_at ? v(n55) : v(n45))
rsp sp inp 50
rsn sn inn 50

ven en 0 pwl(0 0 {enable} 0 {enable+0.2n} {vdd})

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
tran 5p $&stop $&start 20p
let vsup = v(vdd)
let vctl = v(xdut.vctl)
wrdata step.dat inp inn outp outn vsup vctl
.endc
.end
