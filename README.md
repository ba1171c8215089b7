# vernier-duty: duty-corrected CML-to-CMOS clock converter (SKY130)

A clock receiver for the 1.8 V devices of SKY130 (supply 1.62 to 1.98 V, -40 to 105 C). It
takes a 500 MHz differential CML clock and gives two complementary CMOS clocks, `outp`
and `outn`, whose duty is held at 50 % by a loop: two RC averagers watch the outputs,
an OTA turns the difference into `vctl`, and `vctl` drives the PMOS load beside one
resistor load of the first CML stage, which shifts that phase up or down and moves the
comparator's switching instant. The other phase's PMOS load sits on `vfix`, which a
centring loop inside the buffer holds at the middle of the first phase's span, so the
loop can pull equally far each way. With `en` low the OTA's tail bias is off and `vctl`
is tied to `vfix` (open loop).

The duty-adjust buffer and the converter are drawn as one layout, `dcc_core`, and every
whole-circuit bench runs on its extracted netlist.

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
            en ────────────────────►│ en low: tail bias off, vctl tied to vfix│
                                    └────────────────────────────────────────┘
 dcc_ref: beta multiplier with OTA and start-up ─► nb, the bias of every tail
```

## Results

The figures below come from the clean-clone CI run of commit ccb48eb (`bash .ci/run`,
empty HOME, 2026-12-22 22:05 to 22:57 UTC). In `signoff/dcc.toml` the core (`dcc_buf`
and `dcc_conv`) is the **extracted** layout (C only); `dcc_ref`, `dcc_outbuf` and `dcc_err`
are transistor netlists with estimated wire loads. Each figure is the worst over the
corners and input duties that the row runs at; tt is 1.8 V, 27 C; ss_cold is 1.62 V,
-40 C, high passives; ff_hot is 1.98 V, 105 C, low passives.

That run ended SIGNOFF FAIL for `dcc`, because `mismatch` was not yet on the pending list
(it is now; nothing else changed in what the checks read), and SIGNOFF OPEN for
`dcc_core`. Faults: the sign-slip patch fails `function_tt`, the start-up patch fails
`ref_startup`, and the layout patch (one stage-1 finger crossed) fails LVS.

| Row | What | Limit | Figure (extracted core) | Status |
|---|---|---|---|---|
| `function_tt` | Settled duty at tt, input duty 45 and 55 % | 48.5 to 51.5 % | 50.11 to 50.37 % | met |
| `function` | Output swing, share of the supply | at least 90 % | 101.4 % (ff_hot) | met |
| `duty` | Settled duty, input duty 45 to 55 %, every corner | 48.5 to 51.5 % | 49.83 to 51.13 % (ff_hot, din 55) | met |
| `mismatch` | Settled duty, 10 fixed-seed samples, tt and ss_cold | 47.5 to 52.5 % | 47.40 to 52.67 %, 5 of 80 outside | **missed**, pending |
| `delay` | Input-to-output delay, both edges | at most 600 ps | 845 ps (ss_cold, din 55); 574 to 693 ps at tt | **missed**, pending |
| `edges` | 20-80 % rise and fall, four inv_4 loads | at most 150 ps | 85.9 ps (ss_cold) | met |
| `startup` | Ramp end to duty inside 50 +- 1.5 % | at most 600 ns | 394 ns (ss_cold, din 55) | met |
| `overshoot` | Duty overshoot after a 45 to 55 % step and back | at most 15 % | 16.0 % (ss_cold, step back) | **missed**, pending |
| `current` | Supply current at tt, 500 MHz, loads excluded | at most 3.6 mA | 1.44 mA | met |
| `shift_range` | DC shift of phase A each way | at least 190 mV | 223.5 mV (ss_cold); 248.5 mV at tt | met |
| `ref_startup` | Reference start, 50 ns and 10 us ramps | at most 200 ns | 38.5 ns (ss_cold) | met |
| `ref_pm` | Reference OTA loop phase margin | at least 45 deg | 62.4 deg (tt) | met |
| `buf_pm` | Phase margin of each bias loop of the buffer | at least 45 deg | swing replica 78.3 deg (tt), centring 89.5 deg (ff_hot) | met |
| `model_pm` | Duty-loop phase margin on the model | at least 50 deg | no figure: model not built | pending |
| `model_agree` | Model against transistors, settled duty | at most 1 point | no figure: model not built | pending |
| `stretch_800` | Settled duty at 800 MHz (stretch) | 48 to 52 % | 49.92 to 51.30 % | met |
| `open_duty` | Loop-open duty, input duty 50 % (printed only) | none | 49.98 to 50.50 % | printed |
| `common_duty` | Duty error common to both outputs (project row) | within +-0.7 point | 0.49 point (ff_hot, din 45) | met |
| `enable_tie` | With `en` low, the magnitude of vctl - vfix 100 ns after the fall (project row) | at most 10 mV | 4.24 mV (ss_cold) | met |
| `enable_duty` | Duty after `en` rises again, input duty 55 % (project row) | 48.5 to 51.5 % | 49.83 to 51.13 % (ff_hot) | met |
| `core_delay` | Core alone, CML input to converter output (`dcc_core.toml`) | at most 300 ps | 576 ps (ss_cold); 386 ps at ff_hot | **missed**, pending |

`dcc_core.toml` in the same run: zero DRC errors in KLayout and in Magic, LVS match,
extraction with 604 fF of wiring, core 54.1 x 79.6 um. The delay rows are missed because
of that wiring: on the schematic the whole circuit gave 540 ps at ss_cold and the core
alone 279 to 293 ps (`signoff sim` runs at 1ca3d35 and 23faa72); leaving out the wiring
capacitance of `p`/`p_bar` alone takes about 110 ps off the core at tt.

Informative figures of the same run: settled `vctl` at ss_cold 0.820 V (din 45) and 0.908 V
(din 55) about `vfix` = 0.858 V, against a window edge of 0.951 V; at tt 1.179 to 1.282 V
about 1.225 V; at ff_hot 1.540 to 1.644 V about 1.592 V. Centring error of phase B
(`centre_mv`) 3.9 mV at ss_cold, 13.9 mV at ff_hot. Duty-error OTA tail 0.223 V at
ss_cold; stage-1 tail 0.280 V at ss_cold. Input-referred reach at least 181.6 mV.

`make crossings` at 1ca3d35 (schematic, 2026-12-22 21:12 to 21:25 UTC, outside CI): every
crossing row met at ss_hot, ff_hot_low, ss_cold_rlow, ff_hot_rhigh, sf and fs; shift at
least 200.9 mV (ff_hot_low); duty 49.45 to 51.40 % (ff_hot_low, din 55); common error at
most 0.45 point; reference start at most 48.5 ns. `make crossings` now runs on the extracted
core, like CI; of that, only `shift` at ff_hot_low has been run (202.9 mV, `signoff sim
scripts/crossings.toml` at 4926e7b). The duty-error OTA's tail reads 0.199 V at ss_cold_rlow.

Rows not met, and parts not built, are in `signoff/pending`, which CI prints. The
SystemVerilog model and the datasheet are not built yet.

## Commands

    make          # the whole circuit at tt, input duty 50 %, figures printed
    make layout   # the drawn core, build/layout/dcc_core.gds, from layout/dcc_core.tcl
    make test     # tcltest cases of the measurements, the layout, then signoff run on
                  # signoff/dcc.toml and signoff/dcc_core.toml, then signoff/pending;
                  # this is the test command that CI runs
    make plot     # doc/dcc_core.png from the built layout

`make crossings` runs the shortest benches at the crossings of the ranges (slow at hot,
fast at low supply, passives against transistors, sf and fs) outside CI, each corner in
its own folder side by side, from `scripts/crossings.toml`, and writes
`build/crossings.txt`.

## Tools

- `signoff`, the sign-off command of this machine: `signoff run signoff/dcc.toml` judges
  every row of the specification from the project's benches, and `signoff run
  signoff/dcc_core.toml` judges the drawn core (DRC in KLayout and Magic, LVS in Magic and
  netgen, C-only extraction, the core's own delay row and the layout fault). Only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in
  `signoff/pending`.
- ngspice (45 here), Magic, netgen and KLayout, `tclsh` 8.6 with tcltest, GNU make, `patch`.
- The sky130A kit under `PDK_ROOT`.

`.ci/run` installs `tcl`, `make` and `patch` from Debian where they are missing and fails
with a message when ngspice, Magic, netgen, KLayout, `signoff` or the kit is missing.
`make plot` draws `doc/dcc_core.png` with KLayout's Python module (`$PYTHON_EXE`), because
Magic's own plot has no layer styles without a display; it is the one script here that
is not Tcl, and CI does not run it.

Wall time on this machine (8 cores):

| What | Wall time | Run |
|---|---|---|
| one `clock` run on the extracted core (one ngspice thread, 0.6 us of the whole circuit) | about 270 s | `signoff sim` at tt, 2026-12-22 21:35 UTC, runs side by side |
| one `clock` run on the schematic | 120 to 135 s | signoff run at ca51882 |
| `signoff run signoff/dcc.toml` (rows 2782 s, faults 225 s) | about 3010 s | the CI run above |
| `signoff run signoff/dcc_core.toml` | about 50 s | the CI run above |
| whole CI run (`.ci/run`, empty HOME, clean clone) | 3069 s | the CI run above, commit ccb48eb |
| whole CI run, earlier design on the schematic | 1344 s | 2026-12-22 16:08 UTC, commit 89be5c3 |

The whole CI run is over its 30-minute aim since the whole-circuit benches moved to the
extracted core, which doubles the time of each transient; the 40 mismatch runs take the
largest share. It stays in `signoff/pending` as `ci_time`.

## Layout of the repository

- `cells/`: one subcircuit a file (`dcc_ref`, `dcc_buf`, `dcc_conv`, `dcc_outbuf`,
  `dcc_err`), the drawn core `dcc_core` (buffer and converter) and the top `dcc`; the
  reasons for the sizes stand beside the devices.
- `layout/`: `dcc_core.tcl`, the Magic script that places the kit's device generators and
  draws the core, and `plot.py` for its picture.
- `benches/`: ngspice decks `clock`, `startup`, `step`, `shift`, `enable`, `buf_loop`,
  `ref_start`, `ref_loop` and `core_delay`.
- `measure/`: Tcl procedures (`wave.tcl`) and the post script of each bench.
- `tests/`: tcltest cases of the measurements (`tests/cases/` holds their inputs) and the
  planted faults (`tests/faults/`), each a patch that the sign-off applies to a copy.
- `signoff/`: `dcc.toml` (the benches, faults and the project's own rows), the locked
  limits `dcc.limits.toml`, `dcc_core.toml` (the drawn core) and `pending`.
- `scripts/`: `crossings.tcl` and its configuration `crossings.toml`.
- `doc/`: `design_review.rst` (findings of the reviews and what covers them),
  `failures.rst` (each design failure met, its cause and fix), `dcc_core.png`.
