Clock bench: whole converter, loop closed after 100 ns
.param din=50 fin=500e6 en=1
.param period={1/fin} edge={0.3e-9/0.8} width={din/100*period-edge}

* supplies: the load cells have their own
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CML input, 1.2 V common mode, 400 mV p-p a side, through 50 ohm
* The dc value, 1.2 V, is for the control window's sweep. ngspice also takes it for the
* transient's starting point; the settled figures came out the same as without it (clock
* at ss_cold, input duty 55 %: delay 578.3 ps and vctl 0.927 V, as before it).
vsp sp 0 dc 1.2 pulse(1.0 1.4 1n {edge} {edge} {width} {period})
vsn sn 0 dc 1.2 pulse(1.4 1.0 1n {edge} {edge} {width} {period})
rsp sp inp 50
rsn sn inn 50

* enable: low while the averagers charge; high in the control window's sweep, so that
* the tie to vfix stays open there (and in the transient's starting point)
ven en 0 dc {vdd} pwl(0 0 100n 0 100.2n {en*vdd})

.include cells/dcc.spice
xdut vdd 0 inp inn en outp outn dcc

* Tails inside the core: xdut.xcore.xbuf_t2 on the extracted core, xdut.xcore.xbuf.t2 on
* the schematic. Both names are tied to ground through 1 TOhm, so the missing one reads 0 V,
* and each probe is the sum of the two.
rot_a xdut.xcore.xbuf.ot 0 1e12
rot_b xdut.xcore.xbuf_ot 0 1e12
rt1a_a xdut.xcore.xbuf.t1a 0 1e12
rt1a_b xdut.xcore.xbuf_t1a 0 1e12
rt2_a xdut.xcore.xbuf.t2 0 1e12
rt2_b xdut.xcore.xbuf_t2 0 1e12
bot ot 0 v=v(xdut.xcore.xbuf.ot)+v(xdut.xcore.xbuf_ot)
bt1a t1a 0 v=v(xdut.xcore.xbuf.t1a)+v(xdut.xcore.xbuf_t1a)
bt2 t2 0 v=v(xdut.xcore.xbuf.t2)+v(xdut.xcore.xbuf_t2)
rs1p_a xdut.xcore.xbuf.s1p 0 1e12
rs1p_b xdut.xcore.xbuf_s1p 0 1e12
rs1n_a xdut.xcore.xbuf.s1n 0 1e12
rs1n_b xdut.xcore.xbuf_s1n 0 1e12
bphase phase 0 v=v(xdut.xcore.xbuf.s1p)+v(xdut.xcore.xbuf_s1p)-v(xdut.xcore.xbuf.s1n)-v(xdut.xcore.xbuf_s1n)

* control window: after the transient, vctl is forced through 1 mOhm, past the duty OTA,
* and swept with the input balanced
vforce force 0 0
rforce force xdut.vctl 1e12

* four inv_4 on each output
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

tran 5p 600n 500n 20p
let vsup = v(vdd)
let isup = -i(vdd)
let info_vctl = v(xdut.vctl)
let info_vfix = v(xdut.vfix)
* the duty OTA's two sources each follow their own averager's ripple: keep the lower
let tail_err_ota = 0.5*(v(xdut.xerr.ta) + v(xdut.xerr.tb)) - 0.5*abs(v(xdut.xerr.ta) - v(xdut.xerr.tb))
let tail_rep_ota = v(ot)
let tail_stage1 = v(t1a)
let tail_stage2 = v(t2)
wrdata clock.dat inp inn outp outn vsup isup info_vctl info_vfix tail_err_ota tail_rep_ota tail_stage1 tail_stage2

let top = vsup[0]
alter rforce = 1e-3
dc vforce 0 $&top 5m
let control = v(xdut.vctl)
let shift = v(phase)
wrdata window.dat control shift
.endc
.end
