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

The results below were simulated at three corners: tt (1.8 V, 27 C, nominal passives),
ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 105 C, resistors
and capacitors low). Runs at the crossings of these ranges are made outside CI and are not
in this datasheet.

## Results

The whole-circuit figures come from the sign-off run of commit e6b8fe6 (`signoff run
signoff/dcc.toml`, 2026-12-23 from 16:30 UTC, SIGNOFF PASS, faults 3 of 3). The rows of
the drawn blocks alone come from the sign-off runs of `signoff/dcc_core.toml` and
`signoff/dcc_outbuf.toml` at 8e61aeb, whose circuits and layouts equal e6b8fe6's (both
SIGNOFF PASS). The clean-clone CI run of 862bb57 gave every one of these figures again,
and the jitter estimate below as well. The basis column says what was simulated:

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
| `function_tt` | Settled duty at tt, input duty 45 and 55 % | 48.5 to 51.5 % | 50.14 to 50.37 % | extracted | met |
| `duty` | Settled duty, input duty 45 to 55 %, every corner | 48.5 to 51.5 % | 50.10 to 50.87 % (ff_hot, input duty 55 %) | extracted | met |
| `mismatch` | Settled duty in 10 fixed-seed mismatch samples, tt and ss_cold, input duty 45 and 55 %, untrimmed | 47.5 to 52.5 % | 49.40 to 51.02 %, all 80 values inside (ss_cold, input duty 55 %, sample 7) | extracted | met |
| `common_duty` | Duty error common to both outputs, (duty outp + duty outn)/2 - 50 | -0.7 to 0.7 point | 0.24 to 0.64 point (ff_hot, input duty 45 %) | extracted | met |
| `function` | Output swing as a share of the supply | at least 90 % | 100.9 to 102.5 % (ff_hot, input duty 55 %) | extracted | met |
| `delay` | Input zero crossing to output at `vdd`/2, both edges, input duty 45 to 55 % | at most 600 ps | 288.3 to 578.3 ps (ss_cold, input duty 55 %) | extracted | met |
| `edges` | 20 to 80 % rise and fall into four inv_4 | at most 150 ps | 54.5 to 96.7 ps (ss_cold, rising) | extracted | met |
| `current` | Supply current at tt and 500 MHz, load cells excluded | at most 3.6 mA | 2.27 mA | extracted | met |
| `startup` | End of a 50 ns supply ramp to duty inside 48.5 to 51.5 %, reference start included | at most 600 ns | 259.6 to 400.6 ns (ss_cold, input duty 45 %) | extracted | met |
| `overshoot` | Duty overshoot after an input step from 45 to 55 % and back, share of the step | at most 15 % | 0.10 to 0.82 % (ss_cold) | extracted | met |
| `shift_range` | DC shift of phase A that the loop can command, each way | at least 190 mV | 222.9 to 289.5 mV (ss_cold) | extracted | met |
| `buf_pm` | Phase margin of each bias loop of the buffer (swing replica, centring) | at least 45 deg | 78.6 to 106.9 deg (tt) | extracted | met |
| `ref_startup` | Reference current within 5 % of final after a 50 ns and a 10 us supply ramp | at most 200 ns | 0 to 52.5 ns (ss_cold, 50 ns ramp) | schematic | met |
| `ref_pm` | Phase margin of the reference's OTA loop | at least 45 deg | 62.4 to 63.1 deg (tt) | schematic | met |
| `enable_tie` | Magnitude of `vctl` - `vfix` 100 ns after `en` falls, input duty 55 % | at most 10 mV | 0.08 to 1.56 mV (ss_cold) | extracted | met |
| `enable_duty` | Settled duty after `en` rises again, input duty 55 % | 48.5 to 51.5 % | 50.10 to 50.87 % (ff_hot) | extracted | met |
| `enable_closing` | Largest cycle duty error after `en` rises, less the largest loop-open one | at most 0 | -0.077 to -0.019 point (ff_hot) | extracted | met |
| `stretch_800` | Settled duty at 800 MHz, input duty 45 and 55 % (stretch) | 48 to 52 % | 50.33 to 51.13 % (ff_hot, input duty 55 %) | extracted | met, gates nothing |
| `open_duty` | Loop-open duty (`en` low), input duty 50 % | none | 49.85 to 50.71 % | extracted | printed |
| `model_pm` | Duty-loop phase margin, on the model, worst of input duty 45, 50 and 55 % | at least 50 deg | 79.6 to 83.2 deg (ss_cold) | model | met |
| `model_agree` | Model against transistors, settled duty before and after each step of the step bench | at most 1 point | 0.176 to 0.180 point (tt) | model against extracted | met |
| `model_step_overshoot` | Model's step overshoot less the transistors', each step and output | -3 to 3 points | 0.12 to 0.36 point (ff_hot) | model against extracted | met |
| `model_step_settle` | Model's settle time after each step against the transistors', share of theirs | -25 to 25 % | 3.3 to 21.7 % (ff_hot) | model against extracted | met |
| `jitter` | Random jitter at the outputs, an estimate from `.noise` (printed only) | none | 636.0 to 719.7 fs rms (tt) | estimate, extracted core, run of 4fbde4d | printed |
| `core_delay` | Drawn core alone, CML input zero crossing to converter output, both edges, input duty 50 % | at most 300 ps | 196.1 to 294.3 ps (ss_cold) | extracted core alone | met |
| `outbuf_edges` | Drawn output buffer alone, 20 to 80 % rise and fall into four inv_4 and 20 fF | at most 130 ps | 54.2 to 103.6 ps (ss_cold, rising) | extracted buffer alone | met |

The limits of `common_duty`, `enable_*` and the two model step rows are the project's own.
The 300 ps of `core_delay` is the core's share of the delay budget, and the 130 ps of
`outbuf_edges` the output buffer's edge budget. Every other limit is the specification's.

Note that the worst edge grows with the correction. At input duty 45 and 55 % the rising
and falling delays differ by about 100 ps, because the shift of phase A moves the stage-1
crossing of one edge later and of the other earlier. Pulling 5 points of duty at 500 MHz
means 100 ps between the two edges. At input duty 50 % the delay is 401.8 to 407.9 ps at
tt and 515.1 to 521.1 ps at ss_cold.

Output swing reads above 100 % because the outputs briefly go past the rails at each edge,
as the waveform below shows.

## Delay by stage

The core's stages come from `core_delay` (drawn core, extracted, loaded by the schematic
output buffer, input duty 50 %, loop held at balance). Each stage runs from the zero
crossing of the node before it to its own, and each cell gives the range over both edges.
The drawn output buffer's delay comes from `outbuf_edges`, where kit inverters drive it.
The last line is the whole circuit's delay at input duty 50 % from `clock`.

| Stage | tt (ps) | ss_cold (ps) | ff_hot (ps) | Basis |
|---|---|---|---|---|
| input to stage 1 (`s1p` - `s1n`) | 21.5 to 21.7 | 13.0 to 16.0 | 26.8 to 27.2 | extracted |
| stage 1 to stage 2 (`bp` - `bn`) | 36.8 | 41.2 | 31.8 to 32.0 | extracted |
| stage 2 to converter (`y` - `x`) | 39.3 to 39.9 | 37.2 to 38.3 | 37.4 to 37.9 | extracted |
| `x`/`y` to `p`/`p_bar` | 80.1 to 85.2 | 100.5 to 105.8 | 56.8 to 81.1 | extracted |
| `p` to converter output | 49.0 to 58.5 | 73.5 to 96.0 | 38.9 to 44.8 | extracted |
| core, input to converter output | 231.4 to 238.3 | 268.5 to 294.3 | 196.1 to 217.1 | extracted |
| output buffer (drawn, driven by kit inverters) | 156.4 to 168.9 | 213.4 to 247.0 | 130.8 to 142.5 | extracted |
| whole circuit, input duty 50 % (`clock`) | 401.8 to 407.9 | 515.1 to 521.1 | 344.0 to 357.3 | extracted |

The converter's rising output is the slow edge at ss_cold: its rise-fall skew is 22.0 to
25.6 ps there, 1.7 to 6.9 ps at tt and -21.0 to -17.0 ps at ff_hot. This skew is common to
both outputs, so the loop cannot see it, and it is what `common_duty` reads. The drawn
output buffer takes 45 to 57 ps more than its schematic at ss_cold, almost all in the
wiring of its first-stage outputs (Design failures).

## Loop

The loop's parameters come from the model bench, which measures them at each corner from
block simulations (extracted core and output buffer, transistor netlists of the other
blocks) and runs the SystemVerilog model on them, in the same sign-off run of e6b8fe6. The
crossover, loop gain and settle time are given at input duty 45, 50 and 55 %, in that
order. Settle time counts from `en` rising with `vctl` at `vfix` and the averagers charged.

| Corner | tau_a | OTA gain at vfix | OTA pole | OTA slew | L0 | Crossover | Phase margin | Model settle time |
|---|---|---|---|---|---|---|---|---|
| tt | 9.7 ns | 24.8 | 28.5 kHz | 5.6 V/us | 89, 71, 46 | 2.41, 2.02, 1.44 MHz | 81.4 deg | 82.5, 1.6, 117.6 ns |
| ss_cold | 11.4 ns | 24.8 | 27.4 kHz | 4.5 V/us | 93, 68, 42 | 2.51, 1.84, 1.15 MHz | 79.6 deg | 78.6, 1.7, 139.7 ns |
| ff_hot | 8.2 ns | 11.0 | 68.4 kHz | 6.8 V/us | 54, 31, 13 | 2.39, 2.11, 1.71 MHz | 83.2 deg | 104.5, 1.5, 143.6 ns |

The phase margin is the worst of the three operating points. A loop whose measured sign is
positive, or whose gain is one or less where it settles, prints a negative margin, and a
duty shift past the ends of the model's table is held there rather than stopping the run.

The model is checked against the transistors on one step bench run at each corner: input
duty 45 % until 400.6 ns, 55 % until 700.6 ns, then 45 % again, with the loop closed at
100 ns. Both records are measured by the same code, which takes the step times from the
bench deck. Settle time counts from the first input rise after each step until every later
cycle is inside 48.5 to 51.5 %.

| Corner | Overshoot, up / down step, transistors | model | Settle time, up / down, transistors | model |
|---|---|---|---|---|
| tt | 0.58 / 0.13 % | 0.79 / 0.40 % | 123.5 to 146.4 / 120.4 to 133.3 ns | 133.5 to 164.4 / 124.4 to 147.3 ns |
| ss_cold | 0.82 / 0.11 % | 0.96 / 0.45 % | 133.6 to 164.6 / 128.5 to 141.4 ns | 147.6 to 186.6 / 136.5 to 153.5 ns |
| ff_hot | 0.21 / 0.23 % | 0.57 / 0.39 % | 107.4 to 156.4 / 102.3 to 133.3 ns | 115.4 to 190.4 / 106.3 to 159.3 ns |

Overshoot is the larger of the two outputs. The model settles 3 to 22 % later than the
transistors at every corner, and at ff_hot its slow output comes closest to the 25 % row.
The settled duties before and after each step agree within 0.18 point.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter is an estimate from `.noise`, made by the `jitter` bench at commit 4fbde4d
(`signoff sim signoff/dcc.toml jitter`, extracted core, loop held open) and again in the
clean-clone CI run of 862bb57. Each stage is
biased at its crossing: stage 1 and stage 2 with both inputs at 1.2 V, and the converter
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
bench (extracted), sign-off run of e6b8fe6.

![Settled duty, model against transistors](model_duty.png)

Settled duty of `outp` and `outn` over the 50 ns before each step of the step bench, at
input duty 45 and 55 %, transistors (extracted, solid) against the model (dashed), model
bench of the sign-off run of e6b8fe6.

![Step, model against transistors](model_step.png)

Duty of each cycle of `outp` through the step from 45 to 55 % and back, transistors
(extracted, solid) against the model (dashed), model bench of the sign-off run of e6b8fe6.

![Loop-open duty against vctl](duty_vctl.png)

Loop-open duty of `outp` and `outn` against a forced `vctl` at input duty 50 %, three
corners, with `vfix` marked. This is the table that the model interpolates, from the core
sweep of the model bench (extracted), sign-off run of e6b8fe6. Below the window the shift
is so large that the comparator stops switching. Above the load's cut-off the duty no
longer moves.

![Duty of each cycle after the supply ramp](startup.png)

Duty of each cycle of `outp` and `outn` after the 50 ns supply ramp at ss_cold and tt,
input duty 55 %, startup bench (extracted), sign-off run of e6b8fe6.

![Output waveform at ss_cold](waveform.png)

`outp` and `outn` over the last 8 ns of the clock run at ss_cold, input duty 50 %,
extracted, sign-off run of e6b8fe6.

![Drawn core](dcc_core.png)

The drawn core, 51.3 x 60.0 um (3105.9 um2 by LVS), from `make layout` at e6b8fe6.

![Drawn output buffer](dcc_outbuf.png)

The drawn output buffer, 12.6 x 17.3 um (223.7 um2 by LVS), from `make layout` at
e6b8fe6. The chain of `outp` is on the left, the chain of `outn` its mirror image on the
right, and the latch sits either side of the axis. PMOS devices are in the upper ring.

## Use

Tie `en` high for normal operation. The loop then starts by itself after power-up: with a
50 ns supply ramp the duty of both outputs is inside 48.5 to 51.5 % within 400.6 ns of the
ramp end at the worst corner (ss_cold, input duty 45 %). During the first few hundred
nanoseconds the outputs can stay static, as the start-up plot shows, so logic that counts
on the clock should wait for the settling time. A step of input duty from 45 to 55 %
overshoots by at most 0.82 % of the step.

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
loop as well. Input duty beyond 45 to 55 % was not simulated here.
