Duty-error OTA offset: averager inputs at half the supply, differential swept

vdd vdd 0 {vdd}
ven en 0 {vdd}
vfix vfix 0 {0.5*vdd}

* differential input about vdd/2, through the averagers
vid vid 0 0
bop outp 0 v = 0.5*v(vdd) + 0.5*v(vid)
bon outn 0 v = 0.5*v(vdd) - 0.5*v(vid)

xref vdd 0 nb dcc_ref
xerr vdd 0 outp outn en nb vctl vfix dcc_err
cwnb nb 0 40f

.control
set wr_singlescale
set wr_vecnames

* Input offset: the input at which vctl equals the mirror's diode side, so both
* mirror devices see the same drain voltage and only mismatch is left.
dc vid -0.3 0.3 0.5m
let balance = v(vctl) - v(xerr.od)
let degeneration = v(xerr.ta) - v(xerr.tb)
wrdata err_offset.dat balance degeneration
.endc
.end
