# dcc: duty-corrected CML-to-CMOS clock converter, SKY130

The dcc takes a 500 MHz differential CML clock and turns it into two complementary CMOS
clocks, `outp` and `outn`, whose duty is held at 50 % by a feedback loop. It is built from
the 1.8 V devices of SKY130 and runs from one supply of 1.62 to 1.98 V over -40 to 105 C.
Input duty anywhere from 45 to 55 % is pulled in to 50 +- 1.5 %.

The loop works on the first CML stage of the duty-adjust buffer. Each side of that stage has
a resistor load with a PMOS load in parallel. Two RC averagers watch `outp` and `outn`, and
an OTA turns the difference of their averages into `vctl`, which drives the PMOS load of
phase A. Lowering `vctl` turns that load on harder, so phase A's DC level rises against
phase B's, and the comparator that follows switches earlier or later in each half cycle.
Phase B's PMOS load sits on `vfix`, which a centring loop in the buffer holds at the middle
of phase A's span, so the loop can pull the same distance each way. For example, an input
duty of 55 % at tt settles with both outputs at 50.14 to 50.37 %.

## Block diagram

```
            +---------------- dcc_core (drawn) ----------------+   dcc_outbuf (drawn)
 inp ---+   |  dcc_buf                         dcc_conv        |   two inverter chains
 inn ---+-->|  stage 1: pair, R || PMOS loads  regenerative    |-->with a latch between --+--> outp
            |  (A on vctl, B on vfix),         comparator,     |                         +--> outn
            |  swing and centring loops,       output          |                         |
            |  stage 2                         inverters       |                         |
            +-------^ vctl ------^ vfix -----------------------+                         |
                    |            |                                                       |
                    |            |   dcc_err: RC averagers of outp and outn, OTA  <------+
                    +------------+-- en low: OTA inputs shorted, vctl tied to vfix  <--- en

 dcc_ref: beta-multiplier reference with start-up, nb to every tail
```

## Pins

| Pin | Direction | Description | Levels |
|---|---|---|---|
| `vdd` | supply | supply of every block | 1.62 to 1.98 V |
| `vss` | ground | ground and substrate | 0 V |
| `inp`, `inn` | input | differential CML clock, `outp` is high while v(inp) > v(inn) | 1.0 to 1.4 V a side, 1.2 V common mode |
| `en` | input | closes the duty loop when high, opens it when low | CMOS, 0 or `vdd` |
| `outp`, `outn` | output | complementary CMOS clocks at 50 % duty | 0 to `vdd` |

`en` drives transistor gates only and has no pull resistor, so it must be driven.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Input clock | 500 MHz CML, 1.2 V common mode, 400 mV peak-to-peak a side (800 mV differential), 300 ps edges (10 to 90 %), from 50 ohm a side |
| Input duty | 45 to 55 %, the share of the period with v(inp) > v(inn) |
| Output load | four sky130_fd_sc_hd__inv_4 on each output |

Faster input edges narrow the input duty range that the loop pulls in, and with 100 ps
edges an input duty of 55 % at ss_cold fails the `duty` row, with the outputs settling at
48.30 and 52.27 % (extracted, `signoff sim signoff/dcc.toml clock --corner ss_cold
--samples 0 --at din=55 --at fin=5e8 --at en=1 --at edge=1.25e-10` at fb56ded, where
`edge` is the source's full linear ramp).

The results below were simulated at three corners: tt (1.8 V, 27 C, nominal passives),
ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 105 C, resistors
and capacitors low). Runs at the crossings of these ranges are made outside CI and are not
in this datasheet.

## Results

The whole-circuit figures come from the sign-off run of commit 11f0e07 (`signoff run
signoff/dcc.toml`, 2026-12-23 from 22:33 UTC, rows only). The rows of the drawn blocks
alone come from the clean-clone CI run of f52e670, whose circuits equal 11f0e07's and whose
whole-circuit rows gave the same figures to the last digit. The basis column says what was simulated:

- **extracted**: the drawn core (`dcc_buf` and `dcc_conv`) and the drawn output buffer
  from their extracted netlists with capacitance only, and `dcc_ref` and `dcc_err` from
  their transistor netlists with estimated wire loads.
- **schematic**: transistor netlists only. Both reference rows run `dcc_ref` alone.
- **model**: the timed SystemVerilog model of the loop, built from block simulations at
  the same corner (extracted blocks).

The sign-off table words every row "on the schematic", because two of the four listed
cells have no layout of their own.

Each result gives the range over the corners and input duties that the row runs at, and
the worst case. Duty figures cover both outputs.

| Row | Parameter | Limit | Result | Basis | Status |
|---|---|---|---|---|---|
| `function_tt` | Settled duty at tt, input duty 45 and 55 % | 48.5 to 51.5 % | 50.04 to 50.52 % | extracted | met |
| `duty` | Settled duty, input duty 45 to 55 %, every corner | 48.5 to 51.5 % | 50.01 to 50.97 % (ff_hot, input duty 45 %) | extracted | met |
| `mismatch` | Settled duty in 10 fixed-seed mismatch samples, tt and ss_cold, input duty 45 and 55 %, untrimmed | 47.5 to 52.5 % | 49.67 to 50.79 %, all 80 values inside (ss_cold, input duty 45 %) | extracted | met |
| `common_duty` | Duty error common to both outputs, (duty outp + duty outn)/2 - 50 | -0.7 to 0.7 point | 0.24 to 0.68 point (ff_hot, input duty 45 %) | extracted | met |
| `common_duty_800` | The same at 800 MHz, input duty 45 and 55 % | -0.7 to 0.7 point | 0.39 to 1.06 point (ff_hot, input duty 45 %) | extracted | missed, pending |
| `reach` | Settled duty at input duty 40 and 60 %, every corner | 48.5 to 51.5 % | 47.72 to 52.78 % (ss_cold, input duty 60 %); met at 40 % everywhere and at 60 % at tt and ff_hot | extracted | missed, pending |
| `vctl_window` | Settled `vctl` to the nearer edge of its window, 10 samples, tt and ss_cold, input duty 45 and 55 % | at least 50 mV | 31.2 to 229.4 mV (ss_cold, input duty 55 %, sample 10) | extracted | missed, pending |
| `function` | Output swing as a share of the supply | at least 90 % | 100.9 to 102.5 % (ff_hot, input duty 50 %) | extracted | met |
| `delay` | Input zero crossing to output at `vdd`/2, both edges, input duty 45 to 55 % | at most 600 ps | 286.6 to 575.1 ps (ss_cold, input duty 55 %) | extracted | met |
| `edges` | 20 to 80 % rise and fall into four inv_4 | at most 150 ps | 54.1 to 96.7 ps (ss_cold) | extracted | met |
| `current` | Supply current at tt and 500 MHz, load cells excluded | at most 3.6 mA | 2.27 mA | extracted | met |
| `startup` | End of a 50 ns supply ramp to duty inside 48.5 to 51.5 %, reference start included | at most 600 ns | 209.6 to 307.7 ns (ss_cold, input duty 55 %) | extracted | met |
| `overshoot` | Duty overshoot after an input step from 45 to 55 % and back, share of the step | at most 15 % | 0.08 to 1.23 % (ss_cold) | extracted | met |
| `shift_range` | DC shift of phase A that the loop can command, each way | at least 190 mV | 211.1 to 285.3 mV (ss_cold) | extracted | met |
| `buf_pm` | Phase margin of each bias loop of the buffer (swing replica, centring) | at least 45 deg | 78.5 to 94.7 deg (tt) | extracted | met |
| `ref_startup` | Reference current within 5 % of final after a 50 ns and a 10 us supply ramp | at most 200 ns | 0 to 52.5 ns (ss_cold, 50 ns ramp) | schematic | met |
| `ref_pm` | Phase margin of the reference's OTA loop | at least 45 deg | 62.4 to 63.1 deg (tt) | schematic | met |
| `enable_tie` | Magnitude of `vctl` - `vfix` 100 ns after `en` falls, input duty 55 % | at most 10 mV | 1.15 to 3.21 mV (ss_cold) | extracted | met |
| `enable_duty` | Settled duty after `en` rises again, input duty 55 % | 48.5 to 51.5 % | 50.16 to 50.67 % (ff_hot) | extracted | met |
| `enable_closing` | Largest cycle duty error after `en` rises, less the largest loop-open one | at most 0 | -0.102 to -0.086 point (ff_hot) | extracted | met |
| `stretch_800` | Settled duty at 800 MHz, input duty 45 and 55 % (stretch) | 48 to 52 % | 50.16 to 51.32 % (ff_hot, input duty 45 %) | extracted | met, gates nothing |
| `open_duty` | Loop-open duty (`en` low), input duty 50 % | none | 49.89 to 50.74 % | extracted | printed |
| `model_pm` | Duty-loop phase margin, on the model, worst of input duty 45, 50 and 55 % | at least 50 deg | 81.3 to 83.5 deg (ff_hot) | model | met |
| `model_agree` | Model against transistors, settled duty before and after each step of the step bench | at most 1 point | 0.205 to 0.248 point (tt) | model against extracted | met |
| `model_step_overshoot` | Model's step overshoot less the transistors', each step and output | -3 to 3 points | 0.08 to 0.48 point (ff_hot) | model against extracted | met |
| `model_step_settle` | Model's settle time after each step against the transistors', share of theirs | -25 to 25 % | 1.5 to 17.3 % (ff_hot) | model against extracted | met |
| `jitter` | Random jitter at the outputs, an estimate from `.noise` (printed only) | none | 719.7 fs rms at tt (run of 4fbde4d, before the load change); no value at ss_cold in the run of 11f0e07 | estimate, extracted core | printed |
| `core_delay` | Drawn core alone, CML input zero crossing to converter output, both edges, input duty 50 % | at most 300 ps | 186.6 to 288.6 ps (ss_cold), CI run of f52e670 | extracted core alone | met |
| `outbuf_edges` | Drawn output buffer alone, 20 to 80 % rise and fall into four inv_4 and 20 fF | at most 130 ps | 54.2 to 103.6 ps (ss_cold, rising), CI run of f52e670 | extracted buffer alone | met |

The control window is where phase A's DC shift moves at least half as fast per volt of
`vctl` as at its steepest, from a sweep of `vctl` with the input balanced that `clock`
runs after its transient. It spans 0.382 to 0.902 V at ss_cold, 0.624 to 1.286 V at tt
and 0.898 to 1.625 V at ff_hot. The loop pulls input duty 40 % in at every corner and
60 % at tt and ff_hot; at ss_cold 60 % needs more shift than load A's cut-off gives.

The limits of `common_duty`, `common_duty_800`, `reach`, `vctl_window`, `enable_*` and the two model
step rows are the project's own.
The 300 ps of `core_delay` is the core's share of the delay budget, and the 130 ps of
`outbuf_edges` the output buffer's edge budget. Every other limit is the specification's.

Note that the worst edge grows with the correction. At input duty 45 and 55 % the rising
and falling delays differ by about 100 ps, because the shift of phase A moves the stage-1
crossing of one edge later and of the other earlier. Pulling 5 points of duty at 500 MHz
means 100 ps between the two edges. At input duty 50 % the delay is 391.4 to 399.4 ps at
tt and 508.1 to 515.6 ps at ss_cold.

Output swing reads above 100 % because the outputs briefly go past the rails at each edge,
as the waveform below shows.

## Delay by stage

The core's stages come from `core_delay` (drawn core, extracted, loaded by the schematic
output buffer, input duty 50 %, loop held at balance) in the clean-clone CI run of f52e670;
the output buffer's from `outbuf_edges` in the same run, and the whole circuit's from the
sign-off run of 11f0e07. Each stage runs from the zero
crossing of the node before it to its own, and each cell gives the range over both edges.
The drawn output buffer's delay comes from `outbuf_edges`, where kit inverters drive it.
The last line is the whole circuit's delay at input duty 50 % from `clock`.

| Stage | tt (ps) | ss_cold (ps) | ff_hot (ps) | Basis |
|---|---|---|---|---|
| input to stage 1 (`s1p` - `s1n`) | 11.3 to 11.4 | 6.2 | 15.8 | extracted |
| stage 1 to stage 2 (`bp` - `bn`) | 37.0 to 37.1 | 41.2 to 41.4 | 32.1 to 32.4 | extracted |
| stage 2 to converter (`y` - `x`) | 40.0 to 40.6 | 38.3 to 39.3 | 37.8 to 38.2 | extracted |
| `x`/`y` to `p`/`p_bar` | 80.6 to 85.8 | 99.3 to 106.4 | 56.7 to 83.9 | extracted |
| `p` to converter output | 48.9 to 58.5 | 73.1 to 95.4 | 39.5 to 45.6 | extracted |
| core, input to converter output | 222.7 to 229.4 | 258.6 to 288.6 | 186.6 to 209.8 | extracted |
| output buffer (drawn, driven by kit inverters) | 156.4 to 168.9 | 213.4 to 247.0 | 130.8 to 142.5 | extracted |
| whole circuit, input duty 50 % (`clock`) | 391.4 to 399.4 | 508.1 to 515.6 | 334.0 to 350.9 | extracted |

The converter's rising output is the slow edge at ss_cold: its rise-fall skew is 20.8 to
30.0 ps there, 2.2 to 6.7 ps at tt and -23.2 to -19.8 ps at ff_hot. This skew is common to
both outputs, so the loop cannot see it, and it is what `common_duty` reads. The drawn
output buffer takes 45 to 57 ps more than its schematic at ss_cold, almost all in the
wiring of its first-stage outputs (Design failures).

## Loop

The loop's parameters come from the model bench, which measures them at each corner from
block simulations (extracted core and output buffer, transistor netlists of the other
blocks) and runs the SystemVerilog model on them, in the same sign-off run of 11f0e07. The
crossover, loop gain and settle time are given at input duty 45, 50 and 55 %, in that
order. Settle time counts from `en` rising with `vctl` at `vfix` and the averagers charged.

| Corner | tau_a | OTA gain at vfix | OTA pole | OTA slew | L0 | Crossover | Phase margin | Model settle time |
|---|---|---|---|---|---|---|---|---|
| tt | 10.6 ns | 42.1 | 31.9 kHz | 6.0 V/us | 61, 49, 37 | 1.94, 1.56, 1.21 MHz | 82.8 deg | 126.5, 1.6, 133.6 ns |
| ss_cold | 12.5 ns | 37.5 | 35.0 kHz | 4.8 V/us | 46, 45, 30 | 1.62, 1.57, 1.03 MHz | 83.5 deg | 122.6, 1.7, 151.7 ns |
| ff_hot | 9.0 ns | 43.1 | 33.5 kHz | 7.7 V/us | 83, 53, 36 | 2.63, 1.78, 1.43 MHz | 81.3 deg | 132.5, 1.5, 141.6 ns |

The duty OTA's degeneration was halved with the composite phase loads, whose K_d is about
half the single lvt load's; its gain at `vfix` went from 11 to 25 to 38 to 43.

The phase margin is the worst of the three operating points. A loop whose measured sign is
positive, or whose gain is one or less where it settles, prints a negative margin, and a
duty shift past the ends of the model's table is held there rather than stopping the run.

The model is checked against the transistors on one step bench run at each corner: input
duty 45 % until 400.6 ns, 55 % until 700.6 ns, then 45 % again, with the loop closed at
100 ns. Both records are measured by the same code, which takes the step times from the
bench deck. Settle time counts from the first input rise after each step until every later
cycle is inside 48.5 to 51.5 %.

| Corner | Overshoot, up / down step, transistors | Model less transistors | Settle time, up / down, transistors | Model against transistors |
|---|---|---|---|---|
| tt | 1.05 / 0.76 % | +0.16 to +0.37 point | 155.5 to 180.4 / 162.4 to 187.3 ns | +3.7 to +8.5 % |
| ss_cold | 1.23 / 1.00 % | +0.08 to +0.47 point | 167.6 to 200.6 / 170.5 to 193.4 ns | +4.8 to +10.3 % |
| ff_hot | 0.75 / 0.11 % | +0.21 to +0.48 point | 121.4 to 174.4 / 132.3 to 173.3 ns | +1.5 to +17.3 % |

Overshoot is the larger of the two outputs, as a share of the 10-point step; the model's
difference is in points of duty, over both steps and outputs. The model settles 1.5 to
17 % later than the transistors at every corner, and at ff_hot its slow output comes
closest to the 25 % row. The settled duties before and after each step agree within
0.25 point.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter is an estimate from `.noise`, made by the `jitter` bench at commit 4fbde4d
(`signoff sim signoff/dcc.toml jitter`, extracted core, loop held open) and again in the
clean-clone CI run of 862bb57, before the composite phase loads. With them, in the
sign-off run of 11f0e07, the bench gave no value at ss_cold, because its operating point
fell back to a transient one, and the figures below were not remade. Each stage is biased
at its crossing: stage 1 and stage 2 with both inputs at 1.2 V, and the converter
and output buffer with an input offset that a DC servo sets so that the node sits within
1 mV of half the supply. The noise of each stage's own devices, integrated from 1 MHz to
100 GHz, is referred to the stage's input by its DC gain and divided by the slope of that
input at its crossing in a transient of the real clock. The reference's and the
duty-error block's devices count at the first stage that they move. The stage terms are
summed in quadrature, and the worst of the four output edges is given.

| Corner | Stage 1 | Stage 2 | Converter | Output buffer | Total, worst edge | 50 ohm sources (not in the total) |
|---|---|---|---|---|---|---|
| tt | 656.5 fs | 283.0 fs | 72.4 fs | 39.7 fs | 719.7 fs rms (`outp` falling) | 61.0 fs |
| ss_cold | 588.1 fs | 235.8 fs | 45.9 fs | 30.0 fs | 636.0 fs rms (`outp` falling) | 54.1 fs |

Stage 1 sets the figure, mostly through its degeneration resistor and tail devices, and
its term scales with the input edge (about 2.1 V/ns differential here). The converter and
output buffer terms lean low, because their DC gain limits the noise to their small-signal
bandwidth at the trip point, which is narrower than that of a real edge. Supply noise and
noise below 1 MHz, where the duty loop acts, are not included.

## Plots

![Settled output duty against input duty](duty.png)

Settled duty of `outp` and `outn` at input duty 45, 50 and 55 %, three corners, clock
bench (extracted), sign-off run of 11f0e07.

![Settled duty, model against transistors](model_duty.png)

Settled duty of `outp` and `outn` over the 50 ns before each step of the step bench, at
input duty 45 and 55 %, transistors (extracted, solid) against the model (dashed), model
bench of the sign-off run of 11f0e07.

![Step, model against transistors](model_step.png)

Duty of each cycle of `outp` through the step from 45 to 55 % and back, transistors
(extracted, solid) against the model (dashed), model bench of the sign-off run of 11f0e07.

![Loop-open duty against vctl](duty_vctl.png)

Loop-open duty of `outp` and `outn` against a forced `vctl` at input duty 50 %, three
corners, with `vfix` marked. This is the table that the model interpolates, from the core
sweep of the model bench (extracted), sign-off run of 11f0e07. Below the window the shift
is so large that the comparator stops switching. Above the load's cut-off the duty no
longer moves.

![Duty of each cycle after the supply ramp](startup.png)

Duty of each cycle of `outp` and `outn` after the 50 ns supply ramp at ss_cold and tt,
input duty 55 %, startup bench (extracted), sign-off run of 11f0e07.

![Output waveform at ss_cold](waveform.png)

`outp` and `outn` over the last 8 ns of the clock run at ss_cold, input duty 50 %,
extracted, sign-off run of 11f0e07.

![Drawn core](dcc_core.png)

The drawn core, with its GDS bounding box 51.55 x 60.25 um, from `make layout` at 11f0e07. The
standard-threshold phase loads stand in a row above the lvt ones.

![Drawn output buffer](dcc_outbuf.png)

The drawn output buffer, 12.6 x 17.3 um (223.7 um2 by LVS), from `make layout` at
e6b8fe6 and unchanged since. The chain of `outp` is on the left, the chain of `outn` its mirror image on the
right, and the latch sits either side of the axis. PMOS devices are in the upper ring.

## Use

Tie `en` high for normal operation. The loop then starts by itself after power-up: with a
50 ns supply ramp the duty of both outputs is inside 48.5 to 51.5 % within 307.7 ns of the
ramp end at the worst corner (ss_cold, input duty 55 %, row `startup`, sign-off run of
11f0e07). During the first few hundred nanoseconds the outputs can stay static, as the
start-up plot shows, so logic that counts on the clock should wait for the settling time.
A step of input duty from 45 to 55 % and back overshoots by at most 1.23 % of the step
(ss_cold, row `overshoot`, sign-off run of 11f0e07).

With `en` low the duty-error OTA stays biased with its inputs shorted, and `vctl` is tied
to `vfix`, which opens the loop. The outputs then carry the duty of the open path, 49.85
to 50.71 % at input duty 50 %, and follow any error of the input duty uncorrected. When
`en` rises again the loop closes from `vfix`, and no cycle strays further from 50 % than
the loop-open cycles did.

The loop compares the averages of `outp` and `outn`, so it sees only the difference of the
two duties. An error common to both outputs, such as both sitting high a little longer
than half the period, goes uncorrected. At ff_hot and input duty 45 % the two outputs
settle 0.64 point above 50 % on average, an error that the loop cannot see. Errors added
after the outputs, in the clock wiring and loads of the receiving block, are outside the
loop as well. Input duty 40 and 60 % is run by the `reach` row, whose miss at 60 % at
ss_cold is listed in `signoff/pending`.
