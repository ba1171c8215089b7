Jitter bench: each stage's own noise and gain at its crossing from .noise, its input's slope from a transient of the clock
.param fin=500e6
.param period={1/fin} edge={0.3e-9/0.8} width={period/2-edge}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CML input, 1.2 V common mode, 400 mV p-p a side, through 50 ohm
* Both sides sit at 1.2 V at time zero, so the operating point is the balance point, and
* the clock starts at 3 ns. voffset moves inp alone for the bias search below.
vsp sp spb dc 1.0 ac 1 pulse(1.0 1.4 3n {edge} {edge} {width} {period})
vsn sn snb pulse(1.4 1.0 3n {edge} {edge} {width} {period})
vspb spb offset pwl(0 0.2 2n 0.2 2.1n 0)
vsnb snb 0 pwl(0 -0.2 2n -0.2 2.1n 0)
voffset offset 0 0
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

.option interp

.control
set wr_singlescale
set wr_vecnames

* balance point, which the post compares with the transient held there
op
wrdata balance.dat input stage1 stage2 core_p core_n out_p out_n vctl vfix nb

* Bias of each node's .noise. At balance p and p_bar both sit low and the outputs both
* high, far from their crossings, so each node is biased at the input offset that puts it
* at its own crossing (regula falsi, Illinois, within +-60 mV). One side moves at a time,
* so the output buffer's latch never sits at its metastable point. A node with no
* crossing there writes no noise file, and the post fails.
* The search keeps its numbers in the const plot, the only one that every plot can read.
setplot const
let span = 60m
let tolerance = 2m
let step = 50m

* bracket ends
alter voffset dc = -60m
op
set last = $curplot
foreach node stage1 stage2 core_p core_n out_p out_n
  setplot const
  let low_$node = {$last}.v($node)
end
destroy all

alter voffset dc = 0
op
set last = $curplot
foreach node stage1 stage2 core_p core_n out_p out_n
  setplot const
  let mid_$node = {$last}.v($node)
end
destroy all

alter voffset dc = 60m
op
set last = $curplot
foreach node stage1 stage2 core_p core_n out_p out_n
  setplot const
  let high_$node = {$last}.v($node)
end
destroy all

* search, then the noise of the stage's output and the spectra of its output and input
* at the same bias, from 1 MHz, below which noise is wander, to 100 GHz, past every
* node's roll-off
set nodes = ( stage1 stage2 core_p core_n out_p out_n )
set inputs = ( input stage1 stage2 stage2 core_p core_n )
let index = 0
while index < 6
  setplot const
  let index = index + 1
  set position = "$&index"
  set node = $nodes[$position]
  let found = 1
  let lower = 0
  let f_lower = mid_$node
  let upper = 0
  let f_upper = mid_$node
  if abs(f_lower) >= tolerance
    if low_$node * mid_$node < 0
      let lower = -span
      let f_lower = low_$node
    else
      if high_$node * mid_$node < 0
        let upper = span
        let f_upper = high_$node
      else
        let found = 0
        echo "jitter: $node does not cross between -60 and 60 mV of input offset"
      end
    end
  end

  let trial = lower
  let f_trial = f_lower
  let side = 0
  let steps = 0
  * The search stops once the bracket is under 1 uV of offset. A node still more than 50 mV
  * off there steps through its crossing (the output buffer's latch regenerating) and has
  * no bias with a finite gain, so it writes no noise file.
  while found > 0 & abs(f_trial) >= tolerance & upper - lower > 1u
    let steps = steps + 1
    if steps > 40
      let found = 0
      echo "jitter: no bias found for $node"
      break
    end
    let trial = (lower * f_upper - upper * f_lower) / (f_upper - f_lower)
    alter voffset dc = $&trial
    op
    set last = $curplot
    setplot const
    let f_trial = {$last}.v($node)
    destroy all
    if f_trial * f_upper > 0
      let upper = trial
      let f_upper = f_trial
      if side < 0
        let f_lower = f_lower / 2
      end
      let side = -1
    else
      let lower = trial
      let f_lower = f_trial
      if side > 0
        let f_upper = f_upper / 2
      end
      let side = 1
    end
  end

  if found > 0 & abs(f_trial) >= step
    let found = 0
    echo "jitter: $node steps through its crossing at $&trial V of input offset, $&f_trial V off"
  end

  if found > 0
    echo "jitter: $node at its crossing with $&trial V of input offset, $&steps steps"
    alter voffset dc = $&trial
    noise v($node) vsp dec 10 1e6 1e11 1
    wrdata noise_{$node}.dat all
    setplot previous
    wrdata spectrum_{$node}.dat onoise_spectrum inoise_spectrum
    destroy all
    noise v($inputs[$position]) vsp dec 10 1e6 1e11 1
    setplot previous
    wrdata input_{$node}.dat onoise_spectrum inoise_spectrum
    destroy all
  end
end

* slopes: the clock from the balance point, steps capped at 5 ps
alter voffset dc = 0
save input stage1 stage2 core_p core_n out_p out_n
tran 5p 14n 0 5p
wrdata slopes.dat input stage1 stage2 core_p core_n out_p out_n
.endc
.end
