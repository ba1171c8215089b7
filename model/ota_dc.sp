Model: duty-error OTA, DC transfer from rail to rail

vdd vdd 0 {vdd}
ven en 0 {vdd}
vfix vfix 0 {vfix}

* averager inputs about half the supply, vid apart
bop outp 0 v = 0.5*v(vdd) + 0.5*v(vid)
bon outn 0 v = 0.5*v(vdd) - 0.5*v(vid)
vid vid 0 0

* The core is left out: its load gate draws no DC current from vctl, and its
* extracted netlist needs gmin stepping at every DC point (0.2 s a point).
xref vdd 0 nb dcc_ref
xerr vdd 0 outp outn en nb vctl vfix dcc_err
cwnb nb 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* whole range, then fine steps across the steep part
dc vid $&wide_from $&wide_to $&wide_step
let difference = v(xerr.vp) - v(xerr.vn)
let control = v(vctl)
wrdata ota_wide.dat difference control
dc vid $&fine_from $&fine_to $&fine_step
let difference = v(xerr.vp) - v(xerr.vn)
let control = v(vctl)
wrdata ota_fine.dat difference control
.endc
.end
