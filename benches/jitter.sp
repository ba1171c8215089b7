Jitter bench: each stage's own noise and gain at its crossing from .noise, its input's slope from a transient of the clock
.param fin=500e6
.param period={1/fin} edge={0.3e-9/0.8} width={period/2-edge}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CML input, 1.2 V common mode, 400 mV p-p a side, through 50 ohm
* Both sides sit at 1.2 V at time zero, so the operating point is the balance point, and
* the clock starts at 3 ns. The bias servo below moves inp alone.
vsp sp spb dc 1.0 ac 1 pulse(1.0 1.4 3n {edge} {edge} {width} {period})
vsn sn snb pulse(1.4 1.0 3n {edge} {edge} {width} {period})
vspb spb offset pwl(0 0.2 2n 0.2 2.1n 0)
vsnb snb 0 pwl(0 -0.2 2n -0.2 2.1n 0)
eoffset offset 0 servo 0 1
rsp sp inp 50
rsn sn inn 50

.include cells/dcc_ref.spice
.include cells/dcc_outbuf.spice
.include cells/dcc_err.spice

* en low: the duty-error block ties vctl to vfix, the balance the loop holds
xref vdd 0 nb dcc_ref
xdut vdd 0 inp inn held vfix nb cp cn dcc_core
xout vdd 0 cp cn outp outn dcc_outbuf
xerr vdd 0 outp outn 0 nb vctl vfix dcc_err

* The core's vctl is held at vfix below 1 Hz and follows the duty-error block above it.
* With en low the averagers still reach the OTA through the input short, so the loop stays
* closed at DC, and near an output's crossing at ss_cold it wanders by several mV and has no
* operating point. Above 1 MHz the coupling passes vctl's noise to stage 1 unchanged.
rhold vfix held 1g
chold held vctl 1u

* four inv_4 on each output
xlp1 outp 0 0 vload vload yp1 sky130_fd_sc_hd__inv_4
xlp2 outp 0 0 vload vload yp2 sky130_fd_sc_hd__inv_4
xlp3 outp 0 0 vload vload yp3 sky130_fd_sc_hd__inv_4
xlp4 outp 0 0 vload vload yp4 sky130_fd_sc_hd__inv_4
xln1 outn 0 0 vload vload yn1 sky130_fd_sc_hd__inv_4
xln2 outn 0 0 vload vload yn2 sky130_fd_sc_hd__inv_4
xln3 outn 0 0 vload vload yn3 sky130_fd_sc_hd__inv_4
xln4 outn 0 0 vload vload yn4 sky130_fd_sc_hd__inv_4

* Each stage's node less its crossing level: zero for the differential ones, half the
* supply for the rest. The copies are noiseless, so .noise reads them as the nodes.
binput input 0 v=v(inp)-v(inn)
bstage1 stage1 0 v=v(xdut.xbuf.s1p)-v(xdut.xbuf.s1n)
bstage2 stage2 0 v=v(xdut.bp)-v(xdut.bn)
bcore_p core_p 0 v=v(cp)-v(vdd)/2
bcore_n core_n 0 v=v(cn)-v(vdd)/2
bout_p out_p 0 v=v(outp)-v(vdd)/2
bout_n out_n 0 v=v(outn)-v(vdd)/2

* Bias servo for each node's .noise. The output buffer's latch folds the outputs' DC
* transfer at ss_cold, so a search over a fixed input offset finds no point of finite gain
* there. Instead the offset is 100 times the selected node against its sense, within
* +-60 mV, and the operating point solves for both, which puts the node within 1 mV of its
* crossing, on the fold's middle branch if need be. With the sense wrong it settles at
* either limit. rservo and cservo hold the offset through .noise, so the servo adds no
* gain or noise from 1 MHz up.
vselect_stage1 select_stage1 0 0
vselect_stage2 select_stage2 0 0
vselect_core_p select_core_p 0 0
vselect_core_n select_core_n 0 0
vselect_out_p select_out_p 0 0
vselect_out_n select_out_n 0 0
bdrive drive 0 v=-60m*tanh(100/60m*(v(select_stage1)*v(stage1)+v(select_stage2)*v(stage2)
+ +v(select_core_p)*v(core_p)+v(select_core_n)*v(core_n)+v(select_out_p)*v(out_p)+v(select_out_n)*v(out_n)))
rservo drive servo 1g noisy=0
cservo servo 0 1

.option interp

.control
set wr_singlescale
set wr_vecnames

* balance point, which the post compares with the transient held there
op
wrdata balance.dat input stage1 stage2 core_p core_n out_p out_n vctl vfix nb

* Each node's .noise at its crossing, from the servo, then the spectra of its output and
* input at the same bias, from 1 MHz, below which noise is wander, to 100 GHz, past every
* node's roll-off. A node the servo leaves off its crossing writes no noise file, and the
* post fails.
set nodes = ( stage1 stage2 core_p core_n out_p out_n )
set inputs = ( input stage1 stage2 stage2 core_p core_n )
* each node's sense against inp
set senses = ( 1 1 1 -1 1 -1 )
setplot const
let index = 0
while index < 6
  setplot const
  let index = index + 1
  set position = "$&index"
  set node = $nodes[$position]
  alter vselect_{$node} dc = $senses[$position]
  op
  let bias = v($node)
  let trial = v(offset)
  if abs(bias) < 2m
    echo "jitter: $node at its crossing with $&trial V of input offset, $&bias V off"
    destroy all
    noise v($node) vsp dec 10 1e6 1e11 1
    wrdata noise_{$node}.dat all
    setplot previous
    wrdata spectrum_{$node}.dat onoise_spectrum inoise_spectrum
    destroy all
    noise v($inputs[$position]) vsp dec 10 1e6 1e11 1
    setplot previous
    wrdata input_{$node}.dat onoise_spectrum inoise_spectrum
  else
    echo "jitter: no bias found for $node, $&bias V off its crossing at $&trial V of input offset"
  end
  destroy all
  alter vselect_{$node} dc = 0
end

* slopes: the clock from the balance point, steps capped at 5 ps
save input stage1 stage2 core_p core_n out_p out_n
tran 5p 14n 0 5p
wrdata slopes.dat input stage1 stage2 core_p core_n out_p out_n
.endc
.end
