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
duty of 55 % at tt settles with `vctl` a little above `vfix` and both outputs at
50.2 to 50.4 %.

## Block diagram

```
            +---------------- dcc_core (drawn) ----------------+
 inp ---+   |  dcc_buf                         dcc_conv        |   dcc_outbuf
 inn ---+-->|  stage 1: pair, R || PMOS loads  regenerative    |-->two inverter chains --+--> outp
            |  (A on vctl, B on vfix),         comparator,     |   with a latch between  +--> outn
            |  swing and centring loops,       output          |                         |
            |  stage 2                         inverters       |                         |
            +-------^ vctl ------^ vfix -----------------------+                         |
                    |            |                                                       |
                    |            |   dcc_err: RC averagers of outp and outn, OTA  <------+
                    +------------+-- en low: OTA tail off, vctl tied to vfix  <------ en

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

Every figure comes from the clean-clone CI run of commit d3882a8
(2026-12-23, 04:37 to 05:00 UTC), read from its sign-off table and values. The basis
column says what was simulated:

- **extracted**: the drawn core (`dcc_buf` and `dcc_conv`) from its extracted netlist with
  capacitance only, and `dcc_ref`, `dcc_outbuf` and `dcc_err` from their transistor
  netlists with estimated wire loads.
- **schematic**: transistor netlists only. Both reference rows run `dcc_ref` alone.
- **model**: the timed SystemVerilog model of the loop, built from block simulations at
  the same corner.

The sign-off table of that run words every row "on the schematic", because three of the
four listed cells have no layout of their own. Its `dcc_core` netlist was Magic's
extraction of the drawn core.

Each result gives the range over the corners and input duties that the row runs at, and
the worst case. Duty figures cover both outputs.

| Row | Parameter | Limit | Result | Basis, run | Status |
|---|---|---|---|---|---|
| `function_tt` | Settled duty at tt, input duty 45 and 55 % | 48.5 to 51.5 % | 50.23 to 50.43 % | extracted, CI d3882a8 | met |
| `duty` | Settled duty, input duty 45 to 55 %, every corner | 48.5 to 51.5 % | 50.12 to 50.88 % (ff_hot, input duty 55 %) | extracted, CI d3882a8 | met |
| `mismatch` | Settled duty in 10 fixed-seed mismatch samples, tt and ss_cold, input duty 45 and 55 %, untrimmed | 47.5 to 52.5 % | 49.56 to 50.82 %, all 80 values inside (tt, input duty 45 %, sample 2) | extracted, CI d3882a8 | met |
| `common_duty` | Duty error common to both outputs, (duty outp + duty outn)/2 - 50 | -0.7 to 0.7 point | 0.18 to 0.58 point (ff_hot, input duty 45 %) | extracted, CI d3882a8 | met |
| `function` | Output swing as a share of the supply | at least 90 % | 101.4 to 103.4 % (ff_hot, input duty 45 %) | extracted, CI d3882a8 | met |
| `delay` | Input zero crossing to output at `vdd`/2, both edges, input duty 45 to 55 % | at most 600 ps | 385.0 to 704.3 ps (ss_cold, input duty 55 %) | extracted, CI d3882a8 | **not met** |
| `edges` | 20 to 80 % rise and fall into four inv_4 | at most 150 ps | 46.8 to 86.5 ps (ss_cold, rising) | extracted, CI d3882a8 | met |
| `current` | Supply current at tt and 500 MHz, load cells excluded | at most 3.6 mA | 1.83 mA | extracted, CI d3882a8 | met |
| `startup` | End of a 50 ns supply ramp to duty inside 48.5 to 51.5 %, reference start included | at most 600 ns | 308.7 to 482.9 ns (ss_cold, input duty 55 %) | extracted, CI d3882a8 | met |
| `overshoot` | Duty overshoot after an input step from 45 to 55 % and back, share of the step | at most 15 % | 0.03 to 2.77 % (ss_cold) | extracted, CI d3882a8 | met |
| `shift_range` | DC shift of phase A that the loop can command, each way | at least 190 mV | 223.5 to 292.2 mV (ss_cold) | extracted, CI d3882a8 | met |
| `buf_pm` | Phase margin of each bias loop of the buffer (swing replica, centring) | at least 45 deg | 77.7 to 107.3 deg (tt) | extracted, CI d3882a8 | met |
| `ref_startup` | Reference current within 5 % of final after a 50 ns and a 10 us supply ramp | at most 200 ns | 0 to 52.5 ns (ss_cold, 50 ns ramp) | schematic, CI d3882a8 | met |
| `ref_pm` | Phase margin of the reference's OTA loop | at least 45 deg | 62.4 to 63.1 deg (tt) | schematic, CI d3882a8 | met |
| `enable_tie` | Magnitude of `vctl` - `vfix` 100 ns after `en` falls, input duty 55 % | at most 10 mV | 1.19 to 4.95 mV (ss_cold) | extracted, CI d3882a8 | met |
| `enable_duty` | Settled duty after `en` rises again, input duty 55 % | 48.5 to 51.5 % | 50.11 to 50.88 % (ff_hot) | extracted, CI d3882a8 | met |
| `stretch_800` | Settled duty at 800 MHz, input duty 45 and 55 % (stretch) | 48 to 52 % | 50.25 to 51.11 % (ff_hot, input duty 55 %) | extracted, CI d3882a8 | met, gates nothing |
| `open_duty` | Loop-open duty (`en` low), input duty 50 % | none | 49.78 to 50.73 % | extracted, CI d3882a8 | printed |
| `model_pm` | Duty-loop phase margin, on the model, worst of input duty 45, 50 and 55 % | at least 50 deg | 77.3 to 80.9 deg (ss_cold) | model, CI d3882a8 | met |
| `model_agree` | Model against transistors, settled duty, input duty 45 and 55 % | at most 1 point | 0.014 to 0.026 point (ss_cold) | model against extracted, CI d3882a8 | met |
| `core_delay` | Drawn core alone, CML input zero crossing to converter output, both edges, input duty 50 % | at most 300 ps | 317.8 to 472.0 ps (ss_cold) | extracted core alone, CI d3882a8 | **not met** |

The limits of `common_duty`, `enable_tie` and `enable_duty` are the project's own, and the
300 ps of `core_delay` is the core's share of the delay budget (480 ps less the output
buffer's 177 ps). Every other limit is the specification's.

The delay row is not met at ss_cold, where the delay is 592.7 to 704.3 ps and 10 of its
12 values are over the limit. At tt it is 463.8 to 581.4 ps and at ff_hot 385.0 to
504.3 ps. The core alone takes 451.7 to 472.0 ps at ss_cold and 377.2 to 397.5 ps at tt,
over its 300 ps at every corner. Three layout attempts are recorded in Design failures, and
the converter and stage 1 need a faster circuit rather than shorter wires.

Note that the worst edge grows with the correction. At input duty 45 and 55 % the rising
and falling delays differ by about 100 ps, because the shift of phase A moves the stage-1
crossing of one edge later and of the other earlier. Pulling 5 points of duty at 500 MHz
means 100 ps between the two edges.

Output swing reads above 100 % because the outputs briefly go past the rails at each edge,
as the waveform below shows.

## Loop

The loop's parameters come from the model bench, which measures them at each corner from
block simulations (extracted core, transistor netlists of the other blocks) and runs the
SystemVerilog model on them (model bench of the clean-clone CI run of d3882a8). The crossover, loop gain and settle time are given at input duty
45, 50 and 55 %, in that order. Settle time counts from `en` rising with `vctl` at `vfix`
and the averagers charged.

| Corner | tau_a | OTA gain at vfix | OTA pole | OTA slew | L0 | Crossover | Phase margin | Model settle time |
|---|---|---|---|---|---|---|---|---|
| tt | 9.6 ns | 24.6 | 29.0 kHz | 5.6 V/us | 113, 81, 59 | 3.12, 2.33, 1.86 MHz | 78.7 deg | 68.7, 1.7, 97.8 ns |
| ss_cold | 11.3 ns | 24.8 | 27.6 kHz | 4.5 V/us | 113, 87, 69 | 3.04, 2.36, 1.90 MHz | 77.3 deg | 56.8, 1.8, 83.9 ns |
| ff_hot | 8.1 ns | 10.1 | 75.5 kHz | 6.9 V/us | 57, 32, 16 | 3.11, 2.61, 2.30 MHz | 80.9 deg | 74.6, 1.6, 107.7 ns |

The phase margin is the worst of the three operating points. The model's settled duty
agrees with the transistor clock bench within 0.03 point at input duty 45 and 55 %.

## Plots

![Settled output duty against input duty](duty.png)

Settled duty of `outp` and `outn` at input duty 45, 50 and 55 %, three corners, clock
bench on the extracted core, clean-clone CI run of d3882a8.

![Loop-open duty against vctl](duty_vctl.png)

Loop-open duty of `outp` and `outn` against a forced `vctl` at input duty 50 %, three
corners, with `vfix` marked. This is the table that the model interpolates, from the core
sweep of the model bench (extracted core), clean-clone CI run of d3882a8.
Below the window the shift is so large that the comparator stops switching; above the
load's cut-off the duty no longer moves.

![Duty of each cycle after the supply ramp](startup.png)

Duty of each cycle of `outp` and `outn` after the 50 ns supply ramp at ss_cold and tt,
input duty 55 %, startup bench on the extracted core, clean-clone CI run of d3882a8.

![Output waveform at ss_cold](waveform.png)

`outp` and `outn` over the last 8 ns of the clock run at ss_cold, input duty 50 %, extracted
core, clean-clone CI run of d3882a8.

![Drawn core](dcc_core.png)

The drawn core, 98.47 x 75.79 um (7472.6 um2 by LVS), buffer on the left and converter on
the right, built by `make layout` from the same script as the GDS of the clean-clone CI
run of d3882a8, whose shapes it equals.

## Use

Tie `en` high for normal operation. The loop then starts by itself after power-up: with a
50 ns supply ramp the duty of both outputs is inside 48.5 to 51.5 % within 482.9 ns of the
ramp end at the worst corner (ss_cold, input duty 55 %). During the first few hundred
nanoseconds `vctl` climbs from well below `vfix` and the outputs can stay static,
as the start-up plot shows, so logic that counts on the clock should wait for the settling
time. A step of input duty from 45 to 55 % overshoots by at most 2.77 % of the step.

With `en` low the OTA's tail bias is off and `vctl` is tied to `vfix`, which opens the
loop. The outputs then carry the duty of the open path, 49.78 to 50.73 % at input duty
50 %, and follow any error of the input duty uncorrected. When `en` rises again the loop
settles again from `vfix`. The enable bench reads 50.11 to 50.88 % over the window from
445 to 495 ns after the rise, at input duty 55 %.

The loop compares the averages of `outp` and `outn`, so it sees only the difference of the
two duties. An error common to both outputs, such as both sitting high a little longer
than half the period, goes uncorrected. At ff_hot and input duty 45 % the two outputs
settle at 50.58 % each, an error of 0.58 point that the loop cannot see. Errors added after
the outputs, in the clock wiring and loads of the receiving block, are outside the loop as
well. Input duty beyond 45 to 55 % was not simulated.
