Core delay bench: drawn core from CML input to converter output, loop held open
.param din=50 fin=500e6
.param period={1/fin} edge={0.3e-9/0.8} width={din/100*period-edge}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CML input, 1.2 V common mode, 400 mV p-p a side, through 50 ohm
vsp sp 0 pulse(1.0 1.4 1n {edge} {edge} {width} {period})
vsn sn 0 pulse(1.4 1.0 1n {edge} {edge} {width} {period})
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

.option interp

.control
set wr_singlescale
set wr_vecnames

tran 5p 80n 40n
let vsup = v(vdd)
wrdata core_delay.dat inp inn cp cn outp outn vsup
.endc
.end
