Reference start-up from a linear supply ramp

.param tramp=50e-9
.param tdelay=10e-9
.param tstop={tdelay+tramp+600e-9}
.csparam tramp={tramp}
.csparam tdelay={tdelay}
.csparam tstop={tstop}

* supply ramp; the DC value serves the known-good operating point
Vdd vdd 0 dc {vdd} pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
xdut vdd 0 nb dcc_ref

* tail mirrors on nb, 50 units and the duty OTA's two stacked tails of 36, resistively
* loaded from their own supply
Vload load 0 dc {vdd} pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
Rmeas load meas 120k
Vmeas meas drain 0
XMU drain nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
R1 load d1 17.1k
XM1 d1 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
R2 load d2 17.1k
XM2 d2 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
R3 load d3 17.1k
XM3 d3 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
R4 load d4 17.1k
XM4 d4 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
R5 load d5 17.1k
XM5 d5 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
R6 load d6 17.1k
XM6 d6 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
R7 load d7 17.1k
XM7 d7 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
R8 load s10 120k
XS10 s10 nb s11 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS11 s11 nb s12 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS12 s12 nb s13 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS13 s13 nb s14 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS14 s14 nb s15 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS15 s15 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
R9 load s20 120k
XS20 s20 nb s21 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS21 s21 nb s22 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS22 s22 nb s23 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS23 s23 nb s24 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS24 s24 nb s25 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS25 s25 nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* Seeds the started state for the known-good operating point. The ramp run starts at zero
* supply, where all nodes sit at 0 V, so the seeds do not carry over into it.
.nodeset v(xdut.gate)={vdd-1.1} v(xdut.ota)={vdd-1.1} v(xdut.left)=0.75 v(xdut.right)=0.75 v(nb)=0.75

.control
* known-good operating point at full supply
op
let unit_final = i(vmeas)
let nb_final = v(nb)
if unit_final < 2e-6
  echo "error: the known-good operating point is not in the started state"
  quit 1
end
set unit_known = $&unit_final
set nb_known = $&nb_final

tran 0.2n $&tstop 0 1n
let ramp_end = tdelay + tramp
let unit_final = $unit_known
let nb_final = $nb_known
let unit = i(vmeas)
let error = abs(unit - unit_final)/unit_final

* A run that ends outside 5 % never started: its start time is longer than the run, so
* start_ns prints the time from the ramp's end to the run's end, a lower bound that fails
* the row, and started = 0 says so.
let n = length(time) - 1
let unit_end = unit[n]
let started = 1
if error[n] > 0.05
  echo "note: unit current $&unit_end A at the end, known-good value $&unit_final A: not started"
  let started = 0
  let start_ns = (time[n] - ramp_end)/1e-9
else
* last sample outside 5 %
  let k = length(error) - 1
  while error[k] <= 0.05
    let k = k - 1
    if k < 0
      break
    end
  end
  let settle = time[k+1] - ramp_end
  if settle < 0
    let settle = 0
  end
  let start_ns = settle/1e-9
end

* block supply current, mean over the last 100 ns
let first = n
while time[first] > tstop - 100e-9
  let first = first - 1
end
let idd_ua = -1e6*mean(i(vdd)[first,n])
let unit_final_ua = 1e6*unit_final
let unit_end_ua = 1e6*unit_end
let nb_end = v(nb)[n]
echo "start_ns = $&start_ns"
echo "started = $&started"
echo "unit_final_ua = $&unit_final_ua"
echo "unit_end_ua = $&unit_end_ua"
echo "nb_final_v = $&nb_final"
echo "nb_end_v = $&nb_end"
echo "idd_ua = $&idd_ua"
.endc
.end
