Shift bench: duty-error block forcing the stage-1 phase-A load, inputs balanced

vdd vdd 0 {vdd}

* averager inputs at 0.4 and 0.6 of the supply, swapped when sel is 1
vsel sel 0 0
bop op_in 0 v = v(sel) > 0.5 ? 0.6*v(vdd) : 0.4*v(vdd)
bon on_in 0 v = v(sel) > 0.5 ? 0.4*v(vdd) : 0.6*v(vdd)
rop op_in outp 50
ron on_in outn 50

* balanced input, swept for the input-referred reach
vid vid 0 0
binp ip 0 v = 1.2 + v(vid)/2
binn in 0 v = 1.2 - v(vid)/2
rsp ip inp 50
rsn in inn 50

xref vdd 0 nb dcc_ref
xcore vdd 0 inp inn vctl vfix nb cp cn dcc_core
xerr vdd 0 outp outn vdd nb vctl vfix dcc_err

.control
set wr_singlescale
set wr_vecnames

op
let a = v(xcore.xbuf_s1p)
let b = v(xcore.xbuf_s1n)
let vctl = v(vctl)
let vfix = v(vfix)
wrdata shift_a.dat a b vctl vfix
dc vid -1.2 1.2 5m
let out = v(xcore.bp) - v(xcore.bn)
wrdata reach_a.dat vid out

alter vsel dc = 1
op
let a = v(xcore.xbuf_s1p)
let b = v(xcore.xbuf_s1n)
let vctl = v(vctl)
let vfix = v(vfix)
wrdata shift_b.dat a b vctl vfix
dc vid -1.2 1.2 5m
let out = v(xcore.bp) - v(xcore.bn)
wrdata reach_b.dat vid out
.endc
.end
