# vernier-duty: duty-corrected CML-to-CMOS clock converter (SKY130)

A clock receiver for the 1.8 V devices of SKY130 (supply 1.62 to 1.98 V, -40 to 105 C). It
takes a 500 MHz differential CML clock and gives two complementary CMOS clocks, `outp`
and `outn`, whose duty is held at 50 % by a loop: two RC averagers watch the outputs,
an OTA turns the difference into `vctl`, and `vctl` drives the PMOS load beside one
resistor load of the first CML stage, which shifts that phase up or down and moves the
comparator's switching instant. The other phase's PMOS load sits on `vfix`, which a
centring loop inside the buffer holds at the middle of the first phase's span, so the
loop can pull equally far each way. With `en` low the OTA's inputs are shorted and `vctl`
is tied to `vfix` (open loop).

The duty-adjust buffer and the converter are drawn as one layout, `dcc_core`, and the
output buffer as another, `dcc_outbuf`. Every whole-circuit bench runs on their extracted
netlists.

```
          ┌────────────────────────── dcc_core (drawn) ───────────────────────────┐
 inp ─┐   │ ┌────────────── dcc_buf ─────────────────┐  ┌── dcc_conv ───┐         │  ┌─ dcc_outbuf ──┐
 inn ─┴──►│ │ stage 1: degenerated NMOS pair,        │  │ two branches, │         │  │ two inverter  │─► outp
          │ │ R ∥ PMOS loads (A on vctl, B on vfix), │─►│ latch,        │────────►│─►│ chains with a │
          │ │ swing replica loop: drop at 0.3 vdd,   │  │ inverters     │         │  │ latch between │─► outn
          │ │ centring loop: vfix mid-span; stage 2  │  └───────────────┘         │  └───────┬───────┘
          │ └───────▲ vctl ──┬ vfix ─────────────────┘                            │          │
          └─────────┼────────┼────────────────────────────────────────────────────┘          │
                    │        │      ┌─────────────── dcc_err ────────────────┐               │
                    └────────┴─────►│ OTA ◄── RC average(outp), (outn)       │◄──────────────┘
            en ────────────────────►│ en low: inputs shorted, vctl tied to vfix│
                                    └─────────────────────────────────────────┘
 dcc_ref: beta multiplier with OTA and start-up ─► nb, the bias of every tail
```

## Using the IP

The top cell is `dcc` in `cells/dcc.spice`. It has one supply and one ground, and it
needs nothing from outside but its input clock and `en`.

| Pin | Direction | Level | What it needs |
|---|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V | 2.27 mA at tt and 500 MHz, the output loads excluded (row `current`, sign-off run of 11f0e07) |
| `vss` | ground | 0 V | the only ground (it taps the substrate) |
| `inp`, `inn` | input | CML, 1.0 to 1.4 V a side, 1.2 V common mode | a 500 MHz clock (800 MHz as a stretch) from 50 ohm a side, 300 ps edges (10 to 90 %), duty 45 to 55 %; `outp` is high while `inp` is above `inn` |
| `en` | input | CMOS, 0 or `vdd` | high closes the duty loop; low holds the loop open |
| `outp`, `outn` | output | CMOS, rail to rail | complementary clocks at 50 % duty, each rated for four `sky130_fd_sc_hd__inv_4` and about 20 fF of wire |

The loop needs no power-up sequence. With `en` tied high, the reference starts during
the supply ramp and the loop pulls the duty inside 50 +- 1.5 % within 600 ns of the end
of a 50 ns ramp (row `startup`). With `en` low, the duty-error OTA stays biased with its
inputs shorted and `vctl` is tied to `vfix`, so the outputs run at the loop-open duty
(printed as `open_duty`). When `en` rises the loop closes from that state, and no cycle
strays further from 50 % than the loop-open cycles did (project row `enable_closing`).

To simulate the IP in a deck of your own, include the kit's models and the cells, and put
the kit's start-up file beside the deck as `.spiceinit`, because the models need
`ngbehavior=hsa`. ngspice reads the paths in a deck as written, so the shell below writes
them from two variables, the kit's `PDK_ROOT` and `DCC`, the path of this clone:

```sh
DCC=$HOME/vernier-duty    # the path of this clone: set it to yours
cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit
cat > dcc_tt.sp <<EOF
* dcc at tt, plain ngspice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $DCC/cells/dcc_ref.spice
.include $DCC/cells/dcc_core.spice
.include $DCC/cells/dcc_outbuf.spice
.include $DCC/cells/dcc_err.spice
.include $DCC/cells/dcc.spice
.temp 27

vdd vdd 0 1.8
vload vload 0 1.8
ven en 0 pwl(0 0 100n 0 100.2n 1.8)

* 500 MHz CML, 400 mV p-p a side, 300 ps edges, through 50 ohm
vsp sp 0 pulse(1.0 1.4 1n 375p 375p 625p 2n)
vsn sn 0 pulse(1.4 1.0 1n 375p 375p 625p 2n)
rsp sp inp 50
rsn sn inn 50

xdcc vdd 0 inp inn en outp outn dcc
xlp outp 0 0 vload vload yp sky130_fd_sc_hd__inv_4
xln outn 0 0 vload vload yn sky130_fd_sc_hd__inv_4

.control
set num_threads=1
tran 10p 700n 600n 20p
meas tran rise1 when v(outp)=0.9 rise=1 td=650n
meas tran rise2 when v(outp)=0.9 rise=2 td=650n
meas tran fall1 when v(outp)=0.9 fall=1 td=650n
meas tran fall2 when v(outp)=0.9 fall=2 td=650n
if fall1 < rise1
  let fall1 = fall2
end
let duty = 100 * (fall1 - rise1) / (rise2 - rise1)
print duty
.endc
.end
EOF
ngspice -b dcc_tt.sp
```

`cells/dcc_core.spice` is the schematic of the core. For the drawn blocks, run `make
layout`, `signoff extract signoff/dcc_core.toml dcc_core` and `signoff extract
signoff/dcc_outbuf.toml dcc_outbuf`, and include `build/extracted/dcc_core.spice` and
`build/extracted/dcc_outbuf.spice` in place of the schematics. The example loads one inv_4 a side; the
benches load four, on their own supply.

One bench at one corner runs through `signoff sim`, which writes the kit's corner
header for you, for example `signoff sim signoff/dcc.toml step --corner ss_cold
--samples 0 --out build/step_ss`. `--corner` takes tt, ss_cold or ff_hot, `--samples 0`
leaves out the mismatch samples, and `--out` keeps runs that go side by side apart. A
row with conditions of its own (`fin` of the stretch row, `en` of the loop-open row)
adds its runs to the bench, so pin the conditions you want with `--at`, as `make` does:
`--at din=55 --at fin=5e8 --at en=1`. Each run's deck, log and figures stay in its
folder under `--out`.

## Results

The figures below come from the sign-off run of commit 11f0e07 (`signoff run
signoff/dcc.toml`, 2026-12-23 from 22:33 UTC, rows only; its faults were left to CI), and
the clean-clone CI runs of f52e670 (`bash .ci/run`, empty HOME, from 23:10 UTC), whose
circuits equal 11f0e07's and whose rows gave the same figures to the last digit, for the
two drawn blocks alone (`signoff/dcc_core.toml`, `signoff/dcc_outbuf.toml`), and of
25f2603 (from 23:44 UTC) for the faults, since f52e670's fault patches on the duty OTA no
longer applied. In `signoff/dcc.toml` the core
(`dcc_buf` and `dcc_conv`) and the output buffer are the **extracted** layouts (C only)
of the blocks drawn by hand; `dcc_ref` and `dcc_err` are transistor netlists with
estimated wire loads, so signoff words every row "on the schematic". Each figure is the
worst over the corners and input duties that the row runs at; tt is 1.8 V, 27 C; ss_cold
is 1.62 V, -40 C, high passives; ff_hot is 1.98 V, 105 C, low passives. `dcc` ends
**SIGNOFF OPEN**: every row of the specification is met, and three project rows of the
reserve work are missed and listed in `signoff/pending` (`reach` at input duty 60 % at
ss_cold, `vctl_window` in two mismatch samples at ss_cold, `common_duty_800` at ff_hot).
The Architecture budgets that are not met stand there too.

| Row | What | Limit | Figure | Status |
|---|---|---|---|---|
| `function_tt` | Settled duty at tt, input duty 45 and 55 % | 48.5 to 51.5 % | 50.04 to 50.52 % | met |
| `function` | Output swing, share of the supply | at least 90 % | 100.9 % (ff_hot) | met |
| `duty` | Settled duty, input duty 45 to 55 %, every corner | 48.5 to 51.5 % | 50.01 to 50.97 % | met |
| `mismatch` | Settled duty, 10 fixed-seed samples, tt and ss_cold | 47.5 to 52.5 % | 49.67 to 50.79 % | met |
| `delay` | Input-to-output delay, both edges | at most 600 ps | 575.1 ps (ss_cold, din 55) | met |
| `edges` | 20-80 % rise and fall, four inv_4 loads | at most 150 ps | 96.7 ps (ss_cold) | met |
| `startup` | Ramp end to duty inside 50 +- 1.5 % | at most 600 ns | 307.7 ns (ss_cold, din 55) | met |
| `overshoot` | Duty overshoot after a 45 to 55 % step and back | at most 15 % | 1.23 % (ss_cold) | met |
| `current` | Supply current at tt, 500 MHz, loads excluded | at most 3.6 mA | 2.27 mA | met |
| `shift_range` | DC shift of phase A each way | at least 190 mV | 211.1 mV (ss_cold) | met |
| `ref_startup` | Reference start, 50 ns and 10 us ramps | at most 200 ns | 52.5 ns (ss_cold) | met |
| `ref_pm` | Reference OTA loop phase margin | at least 45 deg | 62.4 deg (tt) | met |
| `buf_pm` | Phase margin of each bias loop of the buffer | at least 45 deg | 78.5 deg (tt) | met |
| `model_pm` | Duty-loop phase margin on the model | at least 50 deg | 81.3 deg (ff_hot) | met |
| `model_agree` | Model against transistors, settled duty before and after each step | at most 1 point | 0.248 point (tt) | met |
| `stretch_800` | Settled duty at 800 MHz (stretch) | 48 to 52 % | 50.16 to 51.32 % | met |
| `open_duty` | Loop-open duty, input duty 50 % (printed only) | none | 49.89 to 50.74 % | printed |
| `common_duty` | Duty error common to both outputs (project row) | within +-0.7 point | 0.68 point (ff_hot, din 45) | met |
| `common_duty_800` | The same at 800 MHz, input duty 45 and 55 % (project row) | within +-0.7 point | 1.06 point (ff_hot, din 45) | **missed**, pending |
| `reach` | Settled duty at input duty 40 and 60 %, every corner (project row) | 48.5 to 51.5 % | 47.72 to 52.78 % (ss_cold, din 60); 40 % met everywhere, 60 % at tt and ff_hot | **missed**, pending |
| `vctl_window` | Settled `vctl` to the nearer window edge, 10 samples, tt and ss_cold, din 45 and 55 (project row) | at least 50 mV | 31.2 mV (ss_cold, din 55, sample 10); 58.9 mV nominal there | **missed**, pending |
| `enable_tie` | With `en` low, magnitude of vctl - vfix 100 ns after the fall (project row) | at most 10 mV | 3.21 mV (ss_cold) | met |
| `enable_duty` | Duty after `en` rises again, input duty 55 % (project row) | 48.5 to 51.5 % | 50.16 to 50.67 % | met |
| `enable_closing` | Largest cycle duty error after `en` rises, less the largest loop-open one (project row) | at most 0 | -0.086 point (ff_hot) | met |
| `model_step_overshoot` | Model's step overshoot less the transistors', each step and output (project row) | within +-3 points | 0.48 point (ff_hot) | met |
| `model_step_settle` | Model's settle time after each step against the transistors' (project row) | within +-25 % | 17.3 % (ff_hot) | met |
| `core_delay` | Core alone, CML input to converter output (`dcc_core.toml`) | at most 300 ps | 288.6 ps (ss_cold); 229.4 at tt, 209.8 at ff_hot | met |
| `outbuf_edges` | Output buffer alone, 20-80 % edges into four inv_4 (`dcc_outbuf.toml`) | at most 130 ps | 103.6 ps (ss_cold); 73.2 at tt, 62.8 at ff_hot | met |

The control window is where phase A's DC shift per volt of `vctl` is at least half its
peak, from a sweep of `vctl` with the input balanced that `clock` runs after its
transient. Each phase load is now a narrow lvt PMOS beside a standard-threshold one, which
widened the window from 0.785-0.933 V to 0.382-0.902 V at ss_cold (Design failures). The
settled `vctl` keeps 58.9 mV to the window's upper edge at ss_cold, input duty 55 %, and
97.9 mV or more at tt and at input duty 45 %. `clock` also prints `centre_ps`, the mean
of the edge delays: it moves 22.7 ps at ss_cold, 16.0 ps at tt and 7.7 ps at ff_hot
between input duty 45 and 55 %.

The `jitter` row prints a random-jitter estimate from `.noise`; in the sign-off run of
11f0e07 it gave no value at ss_cold (its operating point fell back to a transient one,
listed in `signoff/pending`); the last values, 719.7 fs rms at tt and 636.0 fs at ss_cold,
are from `signoff sim signoff/dcc.toml jitter` at 4fbde4d, before the load change. It
gates nothing.

`make crossings` at 11f0e07 (outside CI, both drawn blocks) now also runs sf and fs at
1.62 V, -40 C and at 1.98 V, 105 C, with `core_delay` at every crossing. Duty, delay and
shift are met at every crossing (delay at most 571.6 ps, ss_hot; shift at least 198.7 mV,
ff_hot_low). Missed there, and listed in `signoff/pending`: the converter pair's headroom
(22.5 mV) and `core_delay` (312.2 ps) at sf cold; the converter's rise-fall skew at sf
cold (+71.3 ps), fs hot (-36.8 ps), sf (+23.4 ps) and ss_cold_rlow (+20.4 ps); the common
duty error at fs hot (0.765 point); and the window reserve at sf cold (33.1 mV) and fs cold
(19.0 mV).

The GDS bounding boxes at 11f0e07 are 51.55 x 60.25 um for the core and 12.85 x 17.41 um
for the output buffer (read with KLayout's Python module). Each block is DRC clean in
KLayout and Magic with an LVS match in the CI run below. The drawn output buffer costs
delay through the wiring of its first-stage outputs, about 7 fF each (Design failures).
The design run (`make design_run` at 97aee90) gives the schematic core 202.5 to 220.7 ps
at ss_cold with the delay table's wiring budgets; the drawn core's wiring is over those
budgets, which with the other unmet budgets stands in `signoff/pending`, printed by CI.

## Commands

    make          # one clock run of the whole circuit at tt, input duty 50 %, no
                  # mismatch samples, figures printed; J=4 sets the cores (default 8)
    make layout   # the drawn core and output buffer, build/layout/dcc_core.gds and
                  # dcc_outbuf.gds, from layout/dcc_core.tcl and dcc_outbuf.tcl;
                  # Magic's output goes to build/layout.log and layout_outbuf.log
    make wires    # extracts the core and prints the wiring of its critical nets beside
                  # the delay table's budgets and their partners' (a design aid)
    make design_run
                  # core_delay on the schematic core at the three corners, with and
                  # without the wiring budgets of the Architecture's delay table
    make test     # tcltest cases of the measurements and the model, the layout, then
                  # signoff run on signoff/dcc.toml, dcc_core.toml and dcc_outbuf.toml,
                  # then signoff/pending; this is the test command that CI runs
    make plot RUN=build/signoff/dcc LABEL="..."
                  # the datasheet's plots in doc/ from a sign-off run folder and the
                  # built layout; MODEL= names the run that holds the model bench

`make crossings` runs the shortest benches at the crossings of the ranges (slow at hot,
fast at low supply, passives against transistors, sf and fs) outside CI, each corner in
its own folder side by side, from `scripts/crossings.toml`, and writes
`build/crossings.txt`.

## Tools

- `signoff`, the sign-off command of this machine: `signoff run signoff/dcc.toml` judges
  every row of the specification from the project's benches, and `signoff run
  signoff/dcc_core.toml` judges the drawn core (DRC in KLayout and Magic, LVS in Magic and
  netgen, C-only extraction, the core's own delay row and the layout fault), and
  `signoff run signoff/dcc_outbuf.toml` the drawn output buffer in the same way, with
  its edge row. Only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in
  `signoff/pending`.
- ngspice (45 here), Magic, netgen and KLayout, `tclsh` 8.6 with tcltest, GNU make, `patch`.
- Icarus Verilog 13 (`iverilog -g2012`, `vvp`) for the SystemVerilog model, first on PATH
  here (`/usr/local/bin`). The Icarus 12 in `/usr/bin` stops in the model's file reading.
- gnuplot (Debian's `gnuplot-nox`, 6.0 here) for `make plot`, outside CI.
- The sky130A kit under `PDK_ROOT`.

`.ci/run` installs `tcl`, `make` and `patch` from Debian where they are missing and fails
with a message when ngspice, Magic, netgen, KLayout, Icarus (`iverilog`, `vvp`),
`signoff` or the kit is missing. `make plot` has Magic write each drawn cell's layer boxes
(`layout/boxes.tcl`) and `scripts/plot_data.tcl` turn a run's records into small tables,
which `doc/plots.gp` draws; CI does not run it, so it does not install gnuplot.

Wall time on this machine (8 cores):

| What | Wall time | Run |
|---|---|---|
| one `clock` run on the extracted core (one ngspice thread, 0.6 us of the whole circuit, steps up to 20 ps) | about 107 s, eight side by side | the CI run of 9c746f6 |
| one corner of the `model` bench (core sweep, OTA runs, one transistor step run beside them, four model runs) | 167 to 186 s | the sign-off run of e6b8fe6 |
| `signoff run signoff/dcc.toml`, rows | 1058 s | the sign-off run of e6b8fe6, beside two other jobs |
| `signoff run signoff/dcc.toml`, faults | 280 s | the sign-off run of e6b8fe6 |
| `signoff run signoff/dcc.toml`, simulator time of its 93 deck runs and 6 model benches, summed | about 9,300 s (2.6 CPU-hours) | the sign-off run of e6b8fe6, from each run folder's file times |
| one corner of the `jitter` bench (a 14 ns transient and seven `.noise` runs) | 22 to 25 s | `signoff sim` at 4fbde4d's bench |
| `signoff run signoff/dcc_core.toml` | about 75 s | 8e61aeb |
| `signoff run signoff/dcc_outbuf.toml` | about 15 s | 8e61aeb |
| `make` (one `clock` run at tt, one condition) | 92 s | cc98585 with the present Makefile |
| one `clock` run with the control window's sweep (the transient, then a DC sweep of `vctl` in 5 mV steps) | 172 to 186 s, about 90 s of it the sweep | the CI run of f52e670, from the run folders' file times |
| `signoff run signoff/dcc.toml`, simulator time of its 96 deck runs and 3 model benches, summed | 13,796 s (3.8 CPU-hours), 5,349 s of it the window sweeps | the CI run of f52e670, from each run folder's file times |
| whole CI run (`.ci/run`, empty HOME, clean clone), with `reach`, `vctl_window` and the window sweep | 1905 s wall, over the 30-minute aim (`signoff/pending`) | the CI run of f52e670, 2026-12-23 23:10 to 23:42 UTC; its fault patches did not apply, mended in 25f2603 |
| whole CI run (`.ci/run`, empty HOME, clean clone), both drawn blocks, model step, jitter | 1260 s wall, 131.5 CPU-minutes (2.2 CPU-hours) of user time | the CI run of 862bb57, 2026-12-23 17:30 to 17:51 UTC |
| the same, after the refactoring | 1317 s wall, 138.1 CPU-minutes (2.3 CPU-hours) of user time | the CI run of 8d06cb7, 2026-12-23 18:28 to 18:50 UTC |
| whole CI run (`.ci/run`, empty HOME, clean clone), redrawn core | 1338 s | the CI run of 23c6ea0, 2026-12-23 11:48 to 12:11 UTC |
| whole CI run (`.ci/run`, empty HOME, clean clone) | 1346 s | the CI run of d3882a8, 2026-12-23 04:37 to 05:00 UTC |
| whole CI run before the model bench | 1202 s | the CI run of 9c746f6, 2026-12-23 03:05 to 03:25 UTC |
| whole CI run, 5 ps steps | 3069 s | commit ccb48eb, 2026-12-22 |
| `make crossings` (18 runs, six corners side by side) | 313 s | 18c8cbb, 2026-12-23 16:57 UTC |

The whole-circuit transients take steps of up to 20 ps between edges with
`.option trtol=1`; against a 5 ps cap this moved duty by under 0.05 point, delay by
1.5 ps and edges by 0.6 ps at ss_cold (clock, din 55), and start-up by 0.01 ns, for a
third of the time (runs at b5ee85e, see Design failures).

## Layout of the repository

- `cells/`: one subcircuit a file (`dcc_ref`, `dcc_buf`, `dcc_conv`, `dcc_outbuf`,
  `dcc_err`), the drawn core `dcc_core` (buffer and converter) and the top `dcc`; the
  reasons for the sizes stand beside the devices.
- `layout/`: `dcc_core.tcl` and `dcc_outbuf.tcl`, the Magic scripts that place each of
  the kit's generated devices at written coordinates and draw each wire of the core and
  of the output buffer, reading the sizes from the cell files; `draw.tcl`, the drawing
  primitives (sizes from the cell files, boxes, vias, wires to terminals, rings, the
  drawn-in-full check) that both scripts source; and
  `boxes.tcl`, which writes a drawn cell's layer boxes for the plots.
- `benches/`: ngspice decks `clock`, `startup`, `step`, `shift`, `enable`, `buf_loop`,
  `err_offset`, `jitter`, `ref_start`, `ref_loop`, `core_delay` and `outbuf_edges`.
- `measure/`: Tcl procedures (`wave.tcl`, and `deck.tcl`, which reads a deck's
  parameters so that the model and the step measurement take the stimulus from the deck)
  and the post script of each bench.
- `model/`: `dcc_model.sv`, the timed real-number SystemVerilog model of the loop, and
  `characterise.tcl`, the command bench `model` that measures its parameters at each
  corner from the block decks beside it (`core_sweep.sp`, `ota_dc.sp`, `ota_dynamic.sp`),
  runs it and compares it with the transistor step bench: settled duty, overshoot and
  settle time, each measured alike on both records.
- `tests/`: tcltest cases of the measurements (`tests/cases/` holds their inputs) and the
  planted faults (`tests/faults/`), each a patch that the sign-off applies to a copy.
- `signoff/`: `dcc.toml` (the benches, faults and the project's own rows), the locked
  limits `dcc.limits.toml`, `dcc_core.toml` (the drawn core), `dcc_outbuf.toml` (the
  drawn output buffer) and `pending`.
- `scripts/`: `crossings.tcl` and its configuration `crossings.toml`; `plot_data.tcl`;
  `wires.tcl`, the wiring table of the extracted core.
- `doc/`: `datasheet.md`, `design_review.rst` (findings of the reviews and what covers
  them), `failures.rst` (each design failure met, its cause and fix), `plots.gp` and the
  datasheet's PNG plots.
