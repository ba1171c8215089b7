Design review
=============

The plan was reviewed before design work by reading the requirements and the plan and
working concrete cases through it. The table keeps each finding that held, what was done
about it, and the test or run that covers it. "CI" means a row of ``signoff run
signoff/dcc.toml``. Rows D1 and D2 come from a review of the first whole circuit, rows
C1 to C4 from a review of the centring change, rows D3 to D8 from a review of the drawn
core and the model, rows E1 to E5 from a review of the delay change, rows F1 to F8 from a
review of the redrawn core, and rows G1 to G6 from a review of the reserve, disturbance
and quadrature plan. A status of *open* means the case is not closed yet and stands in
``signoff/pending`` or below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - Overshoot had no direction: after a 45 to 55 % step every loop reads about 100 %.
     - blocks ``overshoot``
     - Overshoot is the largest excursion beyond the final duty on the side opposite to
       the first cycle after the step, over the input step, 0 if none.
     - tcltest ``overshoot-*`` (no dip 0, dip to 48.5 gives 15, mirrored, both orders);
       ``step`` in CI
     - covered
   * - R2
     - Reach is input-referred: a high-gain stage 1 reaches only about 51 mV.
     - blocks ``duty``
     - Stage 1 is a degenerated pair of gain near 1, so its DC shift is close to its
       input-referred reach.
     - ``shift`` prints ``reach_mv`` each way; ``clock`` at 45 and 55 %
     - covered: reach at least 181.6 mV at ss_cold, 205.6 mV at tt (clean-clone CI run of d3882a8)
   * - R3
     - A constant-g_m bias shrinks the stage-1 swing at ss_cold and overdrives it at ff_hot.
     - blocks ``shift_range``
     - A replica loop in ``dcc_buf`` holds the stage-1 drop at 0.3 vdd at every corner.
     - ``shift`` at every corner in CI; ``clock`` prints the stage-1 tail
     - covered: ``shift_range`` at least 223.5 mV at the three corners on the extracted
       core, and the swing replica loop 77.7 deg or more in ``buf_loop`` (clean-clone CI run of d3882a8)
   * - R4
     - OTA input pairs at vdd/2 do not fit at ss_cold.
     - blocks ``duty``, ``ref_pm``
     - Duty OTA: nfet_01v8_lvt pair, degenerated. Reference OTA: pfet_01v8_lvt pair.
     - ``clock`` prints ``tail_err_ota_min_v``; ``ref_loop``
     - covered: duty OTA tail 0.229 V at ss_cold (clean-clone CI run of d3882a8); at least 0.205 V at the
       crossings, ss_cold_rlow the lowest (``make crossings`` at 9c746f6, outside CI)
   * - R5
     - The PMOS-load window is narrow; a fixed ``vfix`` can sit outside it.
     - blocks ``duty`` at ss_cold
     - pfet_01v8_lvt loads of W = 34 um, L = 0.5 um; ``vfix`` from the centring loop
       (D1).
     - ``clock`` prints ``vctl_v`` and ``vfix_v``
     - open: settled ``vctl`` 0.927 V at ss_cold, din 55, 24 mV inside the 0.951 V edge
       against the 50 mV target, past it in the worst mismatch sample (0.967 V) with the duty
       met (signoff sim at 97aee90); pending ``vctl_window``
   * - R6
     - K_d varies about 3 times across the window.
     - removes margin
     - The model interpolates the loop-open duty of both outputs from a ``vctl`` sweep
       of the extracted core at each corner, and takes K_d and the OTA gain at each
       operating point (input duty 45, 50 and 55 %); ``model_pm`` takes the worst.
     - ``model`` bench in CI, rows ``model_pm`` and ``model_agree``; fault
       ``ctl_cap_short`` (control capacitor a tenth of its size) fails ``model_pm``
     - covered: phase margin 77.3 to 80.9 deg, L0 15.9 to 113 and crossover 1.86 to
       3.12 MHz over the operating points, model within 0.03 point of the transistors
       (clean-clone CI run of d3882a8; the fault gave 40.6 to 47.9 deg); L0 moves up to 3.6 times
       between the operating points (ff_hot), with K_d and the OTA gain together
   * - R7
     - The shift bench could pass unexercised, with both shifts of one sign.
     - row passes untested
     - Averager inputs forced to 0.4 and 0.6 vdd, then swapped; opposite signs or a failure.
     - tcltest ``shift-same-sign``; sign-slip fault fails ``function_tt``
     - covered
   * - R8
     - Start-up misses 600 ns at ss_cold with a slow OTA.
     - blocks ``startup``
     - Degenerated OTA tail of 20 uA on about 3 pF; ``startup`` writes ``vctl``.
     - ``startup`` at every corner in CI
     - covered: 393.6 ns at ss_cold on the redrawn core (clean-clone CI run of 23c6ea0), inside
       the 450 ns of the Architecture's start-up budget
   * - R9
     - Rising edges slow about 1.95 times at ss_cold.
     - blocks ``edges``
     - Output stage of 8.6 um PMOS, 3.5 um NMOS, with the latch ahead of it.
     - ``clock`` ``trf_ps`` at every corner
     - covered: 86.5 ps at ss_cold on the extracted core (clean-clone CI run of d3882a8)
   * - R10
     - Delay at 45 and 55 % input duty was not run.
     - blocks ``delay``
     - ``delay``, ``edges`` and ``function`` run at 45, 50 and 55 %.
     - ``clock`` in CI
     - covered: 523.6 ps at ss_cold, input duty 55 %, on the redrawn core (clean-clone CI run of
       23c6ea0); 528.2 ps at ss_hot (``make crossings`` at edf680e)
   * - R11
     - CI time.
     - margin
     - ``clock`` starts with ``en`` low for 100 ns and stops at 600 ns; steps of up to
       20 ps with a tight truncation limit, checked against 5 ps (Design failures).
     - README run times
     - covered: the clean-clone CI run took 1346 s on the extracted core, model bench included (clean-clone CI run of d3882a8); 1202 s without it (clean-clone CI run of 9c746f6)
   * - S1
     - Stage 1 cannot give 190 mV each way at ss_cold and keep headroom at ff_hot when
       its pair fully switches.
     - blocks ``shift_range``
     - Replica loop made part of the first cut; the degenerated pair never switches
       fully, so its drains stay near the balanced drop of 0.3 vdd.
     - ``shift`` at ss_cold and ff_hot in CI; ``tail_stage1_min_v``
     - covered: ``shift_range`` at least 223.5 mV in CI (clean-clone CI run of d3882a8) and at least
       205.6 mV on the crossings of the extracted core (``make crossings`` at 9c746f6)
   * - S2
     - The loop cannot see a duty error common to both outputs; sf and fs were never run.
     - blocks ``duty`` over process
     - ``clock`` prints ``common_pct``; project row ``common_duty`` (within 0.7 point)
       at every corner; ``make crossings`` runs ``clock`` at sf and fs.
     - CI row ``common_duty``; ``make crossings``
     - covered: common error at most 0.58 point in CI (clean-clone CI run of d3882a8) and 0.62 point
       on the crossings (ff_hot_low), 0.32 at sf, 0.39 at fs (``make crossings`` at 9c746f6)
   * - S3
     - A reference that never starts on the slow ramp passes ``ref_startup``.
     - blocks ``ref_startup``
     - ``ref_start`` takes its final value from a separate operating point solved in the
       started state and fails when the ramp run ends more than 5 % from it.
     - fault ``ref_no_startup`` in CI
     - covered: the fault fails ``ref_startup`` (clean-clone CI run of d3882a8)
   * - D1
     - The loop's reach is lopsided over corners: ``vfix`` from a saturated lvt diode does
       not centre phase B's load in phase A's span (shift +184/-320 mV at ff_hot, 147 mV
       at ss_hot, 135 mV at ff_hot_low).
     - blocks ``shift_range``
     - ``vfix`` is made in ``dcc_buf`` by a centring loop: a phase-B replica at I/4 is
       held at the drop of a second replica whose loads are fully on, which sits exactly
       at the middle of phase A's span. Every replica carries a copy of the input device.
     - ``shift`` at every corner in CI (prints ``centre_mv``); ``make crossings``
     - covered: shift 223.5 to 292.2 mV each way, centring error at most 12.1 mV (clean-clone CI run of d3882a8);
       crossings at least 205.6 mV, centring error at most 14.3 mV (``make crossings``
       at 9c746f6)
   * - D2
     - The swing replica loop's stability was not shown.
     - check not made
     - Each bias loop of ``dcc_buf`` (swing replica, centring) has a kit-resistor link at
       its OTA output; ``buf_loop`` puts a Tian probe across each link in turn.
     - ``buf_loop`` at every corner in CI, row ``buf_pm``
     - covered: swing replica 77.7 to 82.4 deg, centring 89.5 to 107.3 deg at the three
       corners, extracted core (clean-clone CI run of d3882a8)
   * - C1
     - The duty-OTA tail (0.072 V at ss_cold) is the pair's common source: the W/L = 1
       pair needs about 0.74 V of V_GS.
     - blocks R4
     - lvt pair in weak inversion at W/L = 32 (W/L = 16 left 0.23 V in DC and the
       averager ripple rides on each source), averager resistor cut to 36 kOhm to keep
       tau_a; ``en`` low now shorts the OTA's inputs and leaves it biased (D8).
     - ``clock`` prints ``tail_err_ota_min_v`` at every corner
     - covered: tail 0.225 V at ss_cold (signoff sim clock at 97aee90), 0.205 V at ss_cold_rlow (``make
       crossings`` at 9c746f6); the offset that the pair's single tails added was cut by
       stacked tails (Design failures), and ``mismatch`` is met, 49.56 to 50.82 % (clean-clone CI run of d3882a8)
   * - C2
     - At 1.62 V the span leaves no room for centring error (411 mV at ss_cold).
     - blocks ``shift_range``
     - Phase loads widened to W = 34 um and lengthened to L = 0.5 um; the longer device
       cut the leakage that shortened the span at ff_hot_low with ``vctl`` near vdd.
     - ``shift`` at ss_cold in CI; ``make crossings`` at ss_hot, ff_hot_low, ss_cold_rlow
     - covered: 223.5 mV at ss_cold in CI (clean-clone CI run of d3882a8); 224.9 mV at ss_hot, 221.1 mV
       at ss_cold_rlow, 205.6 mV at ff_hot_low (``make crossings`` at 9c746f6)
   * - C3
     - A centring OTA on an lvt pair has no headroom at ss_cold.
     - removes margin of C2
     - Centring OTA on an nfet_01v8 pair, W = 5 um, L = 1 um.
     - ``buf_loop`` and ``shift`` at ss_cold in CI
     - covered: centring loop 107.3 deg at ss_cold, centring error 3.8 mV there (clean-clone CI run of d3882a8)
   * - C4
     - With ``en`` low, ``vctl`` floats at ss_cold: the standard-threshold transmission
       gate has a dead band near 0.9 V.
     - mode change fails
     - Tie of lvt devices (nfet_01v8_lvt W = 2 um, pfet_01v8_lvt W = 8 um), 4.5 kOhm at
       its worst point near 0.8 V at ss_cold.
     - ``enable`` at every corner in CI, project rows ``enable_tie`` (at most 10 mV) and
       ``enable_duty``
     - covered: 1.19 to 4.95 mV, duty after the loop closes again 50.11 to 50.88 % (clean-clone CI run of d3882a8)
   * - D3
     - The converter never switches hard at 1.62 V: its pair sits at V_DS of about 67 mV
       at balance at ss_cold, so ``x`` and ``y`` swing less than the PMOS threshold and
       the idle mirror stays on.
     - blocks ``delay``, ``core_delay``
     - Stage 2 feeds the converter through a common level-shift resistor (about 0.2 V,
       tracking vdd through the swing replica); the converter's lvt pair is 8 um over a
       44-unit tail with 7.2 um diodes, so ``x`` and ``y`` sit near 0.43 V at ss_cold;
       the latch across ``p`` and ``p_bar`` is gone (Design failures).
     - ``core_delay`` prints ``conv_margin_mv`` and ``stage2_margin_mv`` at every corner
       in CI; ff_hot_low by ``signoff sim --at vdd=1.62`` on the schematic
     - covered: converter pair at least 95.2 mV, stage-2 pair at least
       235.3 mV over the three corners (clean-clone CI run of 23c6ea0); 148 and 275 mV at ff_hot_low
       (schematic, e1c8880)
   * - D4
     - The core's wiring came from a track packer: long converter nets, complementary
       nets unlike (``x`` 21.0 fF against ``y`` 15.7 fF).
     - blocks ``delay``
     - ``layout/dcc_core.tcl`` places each device at written coordinates and draws each
       wire; the converter is one mirror-symmetric cell beside stage 2; 51.3 x 60.0 um.
     - ``signoff run signoff/dcc_core.toml`` (DRC, LVS, ``core_delay``); ``make wires``
     - partly covered: every complementary pair within 1 fF, but every critical net over
       its wiring budget (``make wires`` at 97aee90, pending ``budget_wiring``);
       ``core_delay`` met, 268.5 to 294.3 ps at ss_cold, 231.4 to 238.3 ps at tt, 196.1 to 217.1 ps at ff_hot (clean-clone CI run of 23c6ea0)
   * - D5
     - The schematic predicted a core delay that no drawing could give, since its inner
       nets carried no wire estimate.
     - hid D3 and D4
     - ``core_delay`` prints each step of the delay table; ``make design_run`` loads the
       schematic core with the table's wiring budgets.
     - ``make design_run``; ``core_delay`` in CI
     - covered: design run 202.5 to 220.7 ps at ss_cold with the budgets (``make
       design_run`` at 97aee90), against 268.5 to 294.3 ps on the extracted core (clean-clone CI run of 23c6ea0)
   * - D6
     - Matching and rings weaker than drawn: converter NMOS X X Y Y, OTA pairs A B,
       rings of bare tap without contacts or strap, ports at inner tracks.
     - mismatch margin, latch-up
     - The three input pairs ABBA with dummies; tail mirror and converter mirrors
       common-centroid; OTA pairs and mirrors common-centroid; rings of tap, contacts and
       a metal-1 strap along their length; pins at the core's edge.
     - ``mismatch`` on the redrawn core in CI; LVS
     - partly covered: ``mismatch`` 49.15 to 50.78 % over 40 samples (clean-clone CI run of 23c6ea0); the converter's n+ ring is tied
       to vdd on two of its sides, and the two stage-1 load resistors stand side by side
       (pending ``layout_ring_ties``, ``layout_load_interleave``)
   * - D7
     - The model passes a positive-feedback loop and is checked against the transistors
       on settled duty only: with the OTA table mirrored it printed 180 deg, and a duty
       shift past its table stopped the run.
     - check can pass a broken loop
     - A measured positive loop sign, or a loop gain of one or less at the settled point,
       prints a negative margin; a duty shift past the table is clamped at zero delay.
     - tcltests ``model-mirrored-ota`` (vctl at the rail, duty clamped at 15 %, margin
       negative) and ``model-sign-slip``; ``model_pm`` in CI
     - covered: ``model_pm`` 79.6 to 83.2 deg at the three corners (sign-off run of e6b8fe6)
   * - D8
     - Closing the loop threw the duty the wrong way: 58.1 % against 55.0 % loop-open at
       ss_cold. The cause was ``en`` switching the duty OTA's tail gates onto ``nb``,
       whose charge pulled ``nb`` 0.26 V down and stopped the outputs for 7 ns.
     - mode change makes the clock worse
     - The OTA stays biased with ``en`` low, its inputs shorted, and half-size dummies take
       back the tie's charge (Design failures).
     - ``enable`` at every corner in CI, project row ``enable_closing`` (largest cycle
       error after the rise no larger than the loop-open one)
     - covered: largest cycle error after the rise 0.03 to 0.11 point under the loop-open one at the three corners (clean-clone CI run of 23c6ea0)
   * - E1
     - A fixed level drop into the converter leaves a narrow window and may push the
       stage-2 pair into triode at ff_hot.
     - blocks ``delay`` at ff_hot or the crossings
     - Level-shift resistor above stage 2's loads, sized from the margins at every corner.
     - ``core_delay`` margins at three corners; ff_hot_low by ``signoff sim``
     - covered: as D3
   * - E2
     - The wiring budgets alone do not reach the delay budget.
     - blocks ``core_delay``
     - Design run of the schematic core with the budgeted wiring before drawing; stage 1's
       degeneration bypassed by a MIM of about 17 fF.
     - ``make design_run``; ``core_delay`` on the redrawn core
     - covered: 202.5 to 220.7 ps at ss_cold against the 280 ps aim (``make design_run``
       at 97aee90); the drawn core reads 268.5 to 294.3 ps, over the aim, since its wiring
       is over budget (pending ``budget_core_delay``)
   * - E3
     - A released ``x``/``y`` node running on past cut-off carries a duty memory into the
       next half period.
     - removes ``mismatch`` and window margin
     - A res_high_po clamp between ``x`` and ``y`` holds the released node within the half
       period (a bleed from ``nb`` did too, but kept the mirrors on).
     - ``core_delay`` steps at input duty 50 %; ``clock`` settled ``vctl`` at ss_cold
     - covered: the released node settles within the half period in a copy of the deck
       (schematic, f2aeb85); ``vctl`` at ss_cold 0.806 and 0.927 V about vfix at 0.851 V (clean-clone CI run of 23c6ea0)
   * - E4
     - The rise-fall skew at the converter output, common to both outputs, was cancelled
       only by inverter ratios tuned to the old converter.
     - blocks ``common_duty``
     - Output inverters re-ratioed (3.4/2) to keep ``common_duty`` inside its row.
     - ``core_delay`` ``skew_ps`` at three corners; ``clock`` ``common_pct``
     - open: skew 22 to 26 ps at ss_cold, -17 to -21 ps at ff_hot and 2 to 7 ps at tt against 3 ps; ``common_duty`` met, -0.05 to 0.56 point (clean-clone CI run of 23c6ea0), outside the
       +-0.4 aim at ff_hot (pending ``budget_conv_skew``)
   * - E5
     - The model's dynamics are not checked against the transistors: an averager 10x too
       slow passed ``model_agree``, the model tests passed with the slew limit removed and
       accepted a settling time twice too long, and the characteriser retyped the clock
       deck's stimulus.
     - check can pass a wrong model
     - The model bench runs one transistor step (45 to 55 to 45 %) and the model's own step
       with the stimulus read from the step deck, both measured by ``measure/step.tcl``;
       project rows compare overshoot (within 3 points) and settle time (within 25 %).
     - rows ``model_step_overshoot`` and ``model_step_settle`` at three corners in CI;
       tcltests ``model-first-order-settles`` and ``model-step-settles`` (settle times
       against the loop's equations integrated apart, within 5 %), ``model-slew-limit``,
       ``gap-both-orders``, ``stimulus-from-deck``
     - covered: overshoot within 0.12 to 0.36 point and settle time 3.3 to 21.7 % of the
       transistors' (sign-off run of e6b8fe6); with ``ctl_cap_short`` applied the step rows
       read -24.8 points and -71 % at tt (Design failures)
   * - F1
     - The correction window has no reserve at 1.62 V: settled ``vctl`` at ss_cold, input
       duty 55 %, is 24 mV inside the phase load's cut-off edge, and a little past 55 %
       the loop pins there.
     - mismatch and range margin
     - Each phase load is a narrow lvt device beside a standard-threshold one, so the
       window (where phase A's shift per volt is at least half its peak) spans 0.38 to
       0.90 V at ss_cold; the duty OTA's Gm doubled to keep the crossover; ``vfix`` within
       30 mV of the window's middle (Design failures, composite phase loads).
     - ``clock`` prints the window's edges and the settled reserve after a balanced
       ``vctl`` sweep; project rows ``vctl_window`` (10 samples, tt and ss_cold, input
       duty 45 and 55 %) and ``reach`` (input duty 40 and 60 %, three corners);
       ``crossing_window`` in ``make crossings``; tcltests ``window-*``
     - partly covered: see the README's results and ``signoff/pending`` (``reach`` at
       60 %, the window at sf and fs cold)
   * - F2
     - The converter pair has 9 mV of V_DS - V_dsat at sf, 1.62 V, -40 C, where
       ``core_delay`` reads 307.5 ps.
     - ``core_delay`` and ``delay`` at a skewed corner
     - At least 50 mV at sf and fs, cold and hot, run by ``make crossings``. The level
       shift above stage 2 went from 2.6 to 2.85 um, which gives 22 mV; the rest needs a
       drop that follows the pair's V_GS (Design failures).
     - ``make crossings`` at sf_cold, fs_cold, sf_hot and fs_hot with ``core_delay``
       (rows ``crossing_core_delay``, ``crossing_headroom``,
       ``crossing_stage2_headroom``) and ``clock``
     - open: 22.5 mV and 312.2 ps at sf_cold (``make crossings`` at 11f0e07); pending
       ``conv_headroom``
   * - F3
     - The converter's rise-fall skew (+24 / +4 / -19 ps at ss_cold / tt / ff_hot) is
       cancelled by the inverters' ratio at three corners only; ``common_duty`` reads
       0.79 to 0.87 point at 800 MHz, ff_hot.
     - common duty error at 800 MHz
     - Both edges through paths of the same kind; at most 10 ps at the three corners and
       20 ps at the skewed ones. Sizes alone move the skew between corners; an output
       stage switching where ``p`` crosses ``p_bar`` is the next change (Design failures).
     - ``core_delay`` skew (row ``crossing_skew`` in ``make crossings``); project row
       ``common_duty_800`` from the stretch row's runs
     - open: pending ``budget_conv_skew``, ``dcc:spec:common_duty_800``
   * - F4
     - Device comments and ``make``'s printed labels give figures that the circuit or the
       run does not have.
     - a reader is misled
     - Comments give the figure with its corner and its run; ``make`` prints the figures
       of its own run only; the README example sets one ngspice thread and takes the
       clone's path from a variable.
     - reading of every cell file's comments; ``make`` output; the README example run by
       ``bash`` with ``DCC`` set (duty 50.20 % at tt, schematic cells, at 11f0e07)
     - covered
   * - F5
     - A stopped input makes the outputs toggle at about 12 MHz as the loop oscillates
       through the converter's threshold.
     - false clock edges on loss of signal
     - Loss-of-clock detector ``dcc_los`` on the CML input; the loop and the outputs held
       while ``clk_ok`` is low (Architecture, Disturbances and clock loss).
     - ``clock_loss`` at three corners (not built)
     - open: pending ``dcc_los``, ``clock_loss``
   * - F6
     - A stopped input winds ``vctl`` to the supply in about 150 ns; recovery takes 567 to
       588 ns.
     - slow recovery, idle current
     - ``vctl`` held from a low-passed copy while ``clk_ok`` is low.
     - ``clock_loss`` (not built)
     - open: pending ``clock_loss``
   * - F7
     - A supply step of -180 mV throws the duty to 46.4 % for about 300 ns, since the
       ``vctl`` capacitor is to ``vss``.
     - supply noise becomes duty error
     - Loop capacitors of ``vctl`` and ``vfix`` to ``vdd``.
     - ``supply_step`` at three corners (not built)
     - open: pending ``supply_step``
   * - F8
     - The core's supply is fed from one corner, and the converter's n-well ring through a
       2.8 um bridge.
     - IR drop between stages, invisible to every bench
     - Supply pins on two opposite edges, straps over each row, rings tied on every side.
     - layout plot; a hand estimate of the drop
     - open: pending ``layout_ring_ties``
   * - G1
     - Shorting the OTA's inputs at detection cannot hold ``vctl``: it has moved 20 to
       75 mV before an 8 to 20 ns timeout fires.
     - ``clock_loss`` rows
     - A low-passed copy of ``vctl`` opened when ``clk_ok`` falls feeds the OTA instead of
       the averagers.
     - ``clock_loss`` (not built)
     - open: pending ``clock_loss``
   * - G2
     - A detector behind the correction can lock itself out for ever.
     - outputs dead after a loss or at power-up
     - ``dcc_los`` watches the CML input with about 20 mV of hysteresis.
     - ``clock_loss``; ``clock`` at 100 mV a side (not built)
     - open: pending ``dcc_los``
   * - G3
     - Moving one load moves the pulse's centre: 12 to 19 ps between input duty 45 and
       55 %.
     - quadrature coupling and range
     - Load A working as a current over as much of the window as 1.62 V allows; the delay
       stage's range sized from the measured shift.
     - ``clock`` prints ``centre_ps``, the mean of the edge delays
     - open: the centre shift is 22.7 ps at ss_cold, 16.0 at tt and 7.7 at ff_hot (sign-off
       run of 11f0e07); pending ``centre_shift``, ``dcc_quad``
   * - G4
     - A MOS loop capacitor to ``vdd`` stops being a capacitor in the window.
     - loop stability after the supply fix
     - The ``vctl`` capacitor from cap_mim_m3_1 or an accumulation device, C within
       +-20 % over the window.
     - ``model_pm``, ``overshoot``, the model's step rows after that change (not built)
     - open: pending ``supply_step``
   * - G5
     - The quadrature settling and CI budgets do not fit as written.
     - ``quad_settle``, CI time
     - Phase crossover at least 0.8 MHz, controls tied to the centre until ``clk_ok``; one
       combined quadrature case a corner in CI, the rest in ``make quad``.
     - ``quad`` (not built)
     - open: pending ``dcc_quad``
   * - G6
     - XOR pin delays do not cancel when both gates take I on the same pins.
     - ``quad_phase`` margin
     - The second gate takes the Q phases on the first gate's I pins.
     - ``quad_phase`` (not built)
     - open: pending ``dcc_quad``
   * - H1
     - Faster input edges narrow the pulled-in duty range, and the pin table took them in.
     - ``duty`` missed in use
     - Documents state 300 ps edges and the narrowing.
     - ``clock``, ss_cold, input duty 55 %, 100 ps edges (fb56ded)
     - covered
