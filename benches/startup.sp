Startup bench: 50 ns supply ramp with the clock running and the loop enabled
.param din=50 fin=500e6
.param period={1/fin} edge={0.3e-9/0.8} width={din/100*period-edge}

* supplies ramp together from 10 ns to 60 ns
vdd vdd 0 pwl(0 0 10n 0 60n {vdd})
vload vload 0 pwl(0 0 10n 0 60n {vdd})

vsp sp 0 pulse(1.0 1.4 1n {edge} {edge} {width} {period})
vsn sn 0 pulse(1.4 1.0 1n {edge} {edge} {width} {period})
rsp sp inp 50
rsn sn inn 50

.include cells/dcc.spice
xdut vdd 0 inp inn vdd outp outn dcc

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

* the settling limit is 600 ns after the ramp: run 300 ns past it
.control
set wr_singlescale
set wr_vecnames
tran 5p 960n 60n 20p
let vsup = v(vdd)
let vctl = v(xdut.vctl)
let vfix = v(xdut.vfix)
wrdata startup.dat outp outn vsup vctl vfix
.endc
.end
