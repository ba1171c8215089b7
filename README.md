# vernier-duty: duty-corrected CML-to-CMOS clock converter (SKY130)

A clock receiver for the 1.8 V devices of SKY130 (supply 1.62 to 1.98 V, -40 to 105 C). It
takes a 500 MHz differential CML clock and gives two complementary CMOS clocks, `outp`
and `outn`, whose duty is held at 50 % by a loop: two RC averagers watch the outputs,
an OTA turns the difference into `vctl`, and `vctl` drives the PMOS load beside one
resistor load of the first CML stage, which shifts that phase up or down and moves the
comparator's switching instant. The other phase's PMOS load sits on `vfix`. With `en`
low the OTA is off and `vctl` is tied to `vfix` (open loop).

```
 inp ─┐  ┌────────────── dcc_buf ────────────────┐  ┌── dcc_conv ───┐  ┌─ dcc_outbuf ──┐
 inn ─┴─►│ stage 1: degenerated NMOS pair,        │  │ two branches, │  │ two inverter  │─► outp
         │ R ∥ PMOS loads (A on vctl, B on vfix), │─►│ latch,        │─►│ chains with a │
         │ replica loop holds the drop at 0.3 vdd │  │ inverters     │  │ latch between │─► outn
         │ stage 2: level and swing restore       │  └───────────────┘  └───────┬───────┘
         └───────▲ vctl ──▲ vfix ─────────────────┘                            │
                 │        │      ┌──────────────── dcc_err ───────────────┐   │
                 └────────┴──────│ OTA ◄── RC average(outp), (outn)       │◄──┘
         en ────────────────────►│ en low: OTA tails off, vctl tied to vfix│
                                 └────────────────────────────────────────┘
 dcc_ref: beta multiplier with OTA and start-up ─► nb, the bias of every tail
```

## Results

Every figure is **schematic** (transistor netlists of `cells/`, estimated wire loads, no
layout extracted), from the run named beside the table. Worst value over the corners and
input duties that the row runs at; tt is 1.8 V, 27 C; ss_cold is 1.62 V, -40 C, high
passives; ff_hot is 1.98 V, 105 C, low passives.

Run: `signoff run signoff/dcc.toml` at commit ca51882, 2026-12-22 15:35 UTC. Its verdict was
SIGNOFF FAIL, because `shift_range` was not yet on the pending list; it is now, and every
other failure of that run was pending already. Faults:
the sign-slip patch fails `function_tt` and the start-up patch fails `ref_startup` (fault
check passed, 2 of 2).

| Row | What | Limit | Schematic figure | Status |
|---|---|---|---|---|
| `function_tt` | Settled duty at tt, input duty 45 and 55 % | 48.5 to 51.5 % | 50.05 to 50.29 % | met |
| `function` | Output swing, share of the supply | at least 90 % | 102.2 % (ff_hot, din 55) | met |
| `duty` | Settled duty, input duty 45 to 55 %, every corner | 48.5 to 51.5 % | 49.90 to 50.73 % (worst ff_hot, din 55) | met |
| `mismatch` | Settled duty, 10 fixed-seed mismatch samples, tt and ss_cold | 47.5 to 52.5 % | 49.56 to 50.77 % | met |
| `delay` | Input-to-output delay, both edges | at most 600 ps | 504 ps (ss_cold, din 45); 309 to 417 ps at tt | met |
| `edges` | 20-80 % rise and fall, four inv_4 loads | at most 150 ps | 86.9 ps (ss_cold) | met |
| `startup` | Ramp end to duty inside 50 +- 1.5 % | at most 600 ns | 215 ns (ss_cold, din 45) | met |
| `overshoot` | Duty overshoot after a 45 to 55 % step | at most 15 % | 10.9 % (ss_cold) | met |
| `current` | Supply current at tt, 500 MHz, loads excluded | at most 3.6 mA | 1.34 mA | met |
| `shift_range` | DC shift of phase A each way | at least 190 mV | 184.3 mV (ff_hot); 196.7 mV at tt | **missed**, pending |
| `ref_startup` | Reference start, 50 ns and 10 us ramps | at most 200 ns | 38.5 ns (ss_cold, 50 ns ramp) | met |
| `ref_pm` | Reference OTA loop phase margin | at least 45 deg | 62.4 deg (tt) | met |
| `model_pm` | Duty-loop phase margin on the model | at least 50 deg | no figure: model not built | pending |
| `model_agree` | Model against transistors, settled duty | at most 1 point | no figure: model not built | pending |
| `stretch_800` | Settled duty at 800 MHz (stretch) | 48 to 52 % | 49.92 to 50.90 % | met |
| `open_duty` | Loop-open duty, input duty 50 % (printed only) | none | 49.91 to 50.51 % | printed |
| `common_duty` | Duty error common to both outputs (project row) | within +-0.7 point | 0.44 point (ff_hot, din 45) | met |

Informative figures of the same run: settled `vctl` 1.11 to 1.27 V at tt (window edge
vdd - |Vth| = 1.45 V), up to 0.97 V at ss_cold (edge 1.03 V) and 1.55 V at ff_hot; `vfix`
1.19 V at tt; duty-error OTA tail 0.072 V at ss_cold, 0.138 V at tt; stage-1 tail 0.24 V at
ss_cold; reach 164 mV (ss_cold) to 615 mV each way, input-referred. The window edges are
the pfet_01v8_lvt threshold of the phase load at each corner, from an ngspice operating
point of the load alone.

`make crossings` at the same commit (2026-12-22 15:35 UTC, outside CI): duty 49.92 to
50.75 % and common error at most 0.52 point at ss_hot, ff_hot_low, ss_cold_rlow,
ff_hot_rhigh, sf and fs (0.09 point at sf, 0.29 at fs); reference start at most 48.5 ns;
`shift_range` missed at ss_hot (146.7 mV), ff_hot_low (135.0 mV) and sf (189.4 mV).

Rows not met, and parts not built, are in `signoff/pending`, which CI prints. The drawn
core, the SystemVerilog model and the datasheet are not built yet; `model_pm` and
`model_agree` have no figure.

## Commands

    make          # the whole circuit at tt, input duty 50 %, figures printed
    make test     # tcltest cases of the measurements, then signoff run signoff/dcc.toml,
                  # then signoff/pending; this is the test command that CI runs

`make crossings` runs the shortest benches at the crossings of the ranges (slow at hot,
fast at low supply, passives against transistors, sf and fs) outside CI and writes
`build/crossings.txt`.

## Tools

- `signoff`, the sign-off command of this machine: `signoff run signoff/dcc.toml` judges
  every row of the specification from the project's benches. Only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
- ngspice (45 here), `tclsh` 8.6 with tcltest, GNU make, `patch`.
- The sky130A kit under `PDK_ROOT`.

`.ci/run` installs `tcl`, `make` and `patch` from Debian where they are missing and fails
with a message when ngspice, `signoff` or the kit is missing.

Wall time on this machine (8 cores):

| What | Wall time | Run |
|---|---|---|
| one `clock` run (one ngspice thread, 0.6 us of the whole circuit) | 120 to 135 s | the signoff run above, runs side by side |
| `make` (tt, input duty 50 %: the run, 10 mismatch samples, 800 MHz, loop open) | 229 s | 2026-12-22 16:03 UTC |
| `signoff run signoff/dcc.toml` (rows 1293 s, faults 111 s) | 1404 s | the signoff run above, beside `make crossings` |
| whole CI run (`.ci/run`, empty HOME, clean clone; ends SIGNOFF OPEN) | 1344 s | 2026-12-22 16:08 UTC, commit 89be5c3 |
| whole CI run, earlier commit | 1197 s | the project's CI, 2026-12-22, commit c2a40e3 |

## Layout of the repository

- `cells/`: one subcircuit a file (`dcc_ref`, `dcc_buf`, `dcc_conv`, `dcc_outbuf`,
  `dcc_err`) and the top `dcc`; the reasons for the sizes stand beside the devices.
- `benches/`: ngspice decks `clock`, `startup`, `step`, `shift`, `ref_start`, `ref_loop`.
- `measure/`: Tcl procedures (`wave.tcl`) and the post script of each bench.
- `tests/`: tcltest cases of the measurements (`tests/cases/` holds their inputs) and the
  planted faults (`tests/faults/`), each a patch that the sign-off applies to a copy.
- `signoff/`: `dcc.toml` (the benches, faults and the project's own row `common_duty`),
  the locked limits `dcc.limits.toml`, and `pending`.
- `doc/`: `design_review.rst` (findings of the plan's review and what covers them),
  `failures.rst` (each design failure met, its cause and fix).
