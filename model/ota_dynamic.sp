Model: duty-error OTA on its phase-A load, small signal at vctl = vfix and slew

vdd vdd 0 {vdd}
ven en 0 {vdd}

* averager inputs about half the supply, vid apart
bop outp 0 v = 0.5*v(vdd) + 0.5*v(vid)
bon outn 0 v = 0.5*v(vdd) - 0.5*v(vid)
vid vid servo_out dc 0 ac 1 pwl(0 {-vdd} 20n {-vdd} 21n {vdd} 1.02u {vdd} 1.021u {-vdd})

* DC servo: sets vid so that vctl sits at vfix, and is open above a few microhertz
eservo servo 0 vfix vctl 1e4
lservo servo servo_out 1e9
cservo servo_out 0 1

* core input held high: the core loads vctl and makes vfix
vsp sp 0 1.4
vsn sn 0 1.0
rsp sp inp 50
rsn sn inn 50

xref vdd 0 nb dcc_ref
xcore vdd 0 inp inn vctl vfix nb cp cn dcc_core
xerr vdd 0 outp outn en nb vctl vfix dcc_err

* wire loads of the top level
cwnb nb 0 40f
cwcp cp 0 4f
cwcn cn 0 4f
cwctl vctl 0 10f
cwfix vfix 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let difference = v(xerr.vp) - v(xerr.vn)
let control = v(vctl)
let fixed = v(vfix)
wrdata ota_point.dat difference control fixed

ac dec 20 1 1g
let gain = mag(v(vctl) / (v(xerr.vp) - v(xerr.vn)))
let averager = mag(v(xerr.vp) / v(outp))
wrdata ota_ac.dat gain averager

* servo off: vid alone steps between the rails
alter eservo gain = 0
tran 1n 2.02u 0 2n
let control = v(vctl)
wrdata ota_slew.dat control
.endc
.end
