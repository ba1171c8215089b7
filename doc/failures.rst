Design failures
===============

Each entry gives what was seen, its cause and the fix.

Replica OTA of the duty-adjust buffer stuck at its rail
-------------------------------------------------------
The stage-1 tail gate settled at 0.60 V with the replica drop far short of its target
(DC operating point of ``dcc_buf`` at tt). The OTA's NMOS pair sees inputs near
vdd - 0.5 V, and its pfet_01v8 diode load needs about 1.15 V, so the pair had no drain
voltage left. The mirror load is now pfet_01v8_lvt (about 0.6 V), which leaves the pair
0.3 V at ss_cold.

Stage-1 tails drifted from the replica
--------------------------------------
With L = 0.5 um tails, the stage-1 drop at ss_cold came out 10 % under the replica's
(0.41 V against 0.45 V), because the replica tail sat at 1.1 V of V_DS and the stage-1
tails at 0.37 V. All tails on the replica gate are now L = 1 um.

Shift range short at ss_cold
----------------------------
With 8 um phase loads and a replica drop of 0.28 vdd, the full span of phase A was
0.37 V at ss_cold, under the 0.38 V that two 190 mV shifts need. The loads went to
12 um and the replica drop to 0.3 vdd, which gives a 0.42 V span at ss_cold.

No model for short pfet_01v8_lvt
--------------------------------
ngspice stopped with "could not find a valid modelname" for a pfet_01v8_lvt of
L = 0.15 um. The kit bins this device from L = 0.35 um, so every lvt PMOS here is
0.35 um or longer.

Low loop gain of the duty-error OTA
-----------------------------------
With an L = 1 um mirror the loop left 0.15 and 0.4 points of duty error at input duty 45
and 55 % (ideal comparator in place of the converter, tt). The degenerated OTA had a DC
gain near 12. The mirror is now L = 4 um and the pair L = 2 um.

Transient stopped at 16 ns with a 2 ps step
-------------------------------------------
The ``clock`` deck stopped with "Timestep too small" at 16 ns on the stage-2 tail node
at 500 MHz (tt), both with trapezoidal and gear integration. With a 5 ps maximum step
the same circuit runs through, so every whole-circuit deck uses 5 ps.

Duty-error OTA mirror in triode at ff_hot
-----------------------------------------
At ff_hot the settled duty at input duty 55 % came out 52.25 % and ``startup`` did not
settle (``signoff run signoff/dcc.toml`` before the change). ``vctl`` sat near
vdd - 0.9 V, where the W = 4 um, L = 4 um pfet_01v8_lvt mirror needed 1.06 V of Vsg and
left its output device in triode; the OTA's gain fell to about 3.5. The mirror is now
W = 16 um (two fingers), L = 4 um, so its Vsg is lower and the output device stays
saturated up to ``vctl`` = vdd - 0.5 V. The next full run met ``duty`` and ``startup``
at every corner.

Sign-slip fault not caught: stuck outputs gave no figure
--------------------------------------------------------
With the duty OTA's inputs swapped, the loop ran to a rail and both outputs stopped
switching. The ``clock`` post then stopped with an error, so ``function_tt`` had no value
rather than a failing one, and the fault check could not count it. A stuck output is now
read as a duty of 0 or 100 % (its level over the last 50 ns) with no delay or edge
figure, which fails the row. The fault is caught since.

Reach sweep too narrow
----------------------
``shift`` printed no ``reach_mv`` at tt: the input sweep of +-0.5 V did not reach the
zero of the stage-2 output with phase A's load fully on or off, because the degenerated
stage 1 refers a 200 to 260 mV shift to more than 0.5 V at its input. The sweep is now
+-1.2 V.

A reference that never starts gave no figure
--------------------------------------------
With the start-up device removed, ``ref_start`` at tt and a 50 ns ramp ended at 0.12 uA
against a known-good 10 uA and stopped with an error, so the fault check read "no value"
instead of a failure of ``ref_startup``. A run that ends more than 5 % from the known-good
value now prints ``started = 0`` and, as ``start_ns``, the time from the ramp's end to the
run's end (600 ns), a lower bound that fails the 200 ns limit.

Phase B's load not centred in phase A's span
--------------------------------------------
``shift_range`` came out 184 mV at ff_hot and 186 mV at ss_cold against 190 mV, while
the span of phase A is 0.50 V at ff_hot and 0.42 V at ss_cold. Phase B's load, on
``vfix``, is too strong at ff_hot (shifts +184 and -320 mV) and slightly weak at ss_cold
(+225 and -186 mV): the lvt diode that makes ``vfix`` runs in saturation at 10 uA while
the load runs in triode near 0.25 V, and the two do not move alike over process and
temperature. One attempt, a diode current set by a res_high_po resistor to ground in
place of the mirror from ``nb`` (l = 110 and 150 um, ``shift`` at tt, ss_cold and
ff_hot), moved the centre at all three corners together and did not fix the spread:
+193/-311 mV at ff_hot and +223/-188 mV at ss_cold with 110 um, +236/-266 mV and
+267/-145 mV with 150 um. The cell was left as it was; the row is pending. A replica of
the load in triode at half the drop, servoed against a resistor, is the next candidate.

The second attempt fixed it. ``vfix`` now comes from a centring loop in ``dcc_buf``: a
replica of phase B's half circuit at a quarter of the current is held by its own OTA at
the level of a second replica whose drop is the middle of phase A's span, and the lvt
diode in ``dcc_err`` is gone. With the loads widened (see the notes below), ``shift`` gave
at least 222.5 mV each way at tt, ss_cold and ff_hot and at least 211.3 mV at the six
crossings (ff_hot_low), with phase B at most 12.3 mV from the middle (ff_hot_rhigh).

Centring replica off by the stage-1 tail current
------------------------------------------------
With the centring loop in place, phase B's drop still sat 14 mV under the middle of phase
A's span at tt and ss_cold and 16 mV under it at ff_hot (DC operating points of
``dcc_buf`` with ``vctl`` at 0.1 V and at vdd). Near the middle of the span the phase-B load
runs close to saturation and behaves as a current source, so any gap between the stage-1
and replica currents moves B's drop by the whole gap times R. The replica tails sat at
1.2 V of V_DS and the stage-1 tails at 0.4 V, so the stage-1 drop came out 2 to 5 % under
the replica's. Every replica now carries a copy of the input device, its gate on the input
common mode taken from ``inp`` and ``inn`` through two 45 kOhm resistors, so the replica
tails sit at the stage-1 tail voltage. The error fell to 6 mV at tt and 7 mV at ss_cold.

Centring OTA output squeezed at ff_hot
--------------------------------------
At ff_hot ``vfix`` settles near vdd - 0.31 V, where the W = 2 um mirror of the centring OTA
left its output device at the edge of triode. Its systematic offset reached 16.5 mV (DC
operating point, ff_hot). The mirror is now W = 8 um, L = 1 um, which lowers its Vsg and
brings the offset under 5 mV at every corner.

Phase-A load leaking at the top of the control range
----------------------------------------------------
With W = 24 um, L = 0.35 um loads, ``shift_range`` came out 191.9 mV at ff_hot_low (DC
operating points of the shift bench). The duty OTA lifts ``vctl`` only to vdd - 57 mV
there, and at 105 C the short lvt load still drew 9.8 uA, which took 44 mV off phase A's
drop with its load off. The loads are now W = 34 um, L = 0.5 um (replicas scaled with
them). This keeps the on-resistance and cuts the leakage about five times, and the shift
went to 209 mV at ff_hot_low. The window edge moves about 80 mV lower with the longer
device (0.95 V at ss_cold, 1.35 V at tt).

Settled vctl close to the window edge at ss_cold
------------------------------------------------
With the W = 34 um, L = 0.5 um phase loads, ``clock`` at ss_cold and input duty 55 %
settled with ``vctl`` at 0.913 V, 38 mV inside the load's window edge of 0.951 V, against
the 50 mV that the Architecture, Loop section asks for (tt: 73 mV, ff_hot: 130 mV; both
outputs inside 48.5 to 51.5 % at all three). Near the middle of the span the load
conducts only a few times its threshold current, so a load that is wide enough for the
span at 1.62 V must sit within a few tens of mV of its edge to weaken phase A by the 5
points that input duty 55 % needs. A narrower load moves ``vctl`` further in but shortens
the span at ff_hot_low, where the shift is 211 mV. No change was made; the figure stands
as measured (one attempt).

Duty-OTA output high at ff_hot
------------------------------
At ff_hot the centring loop sets ``vfix`` to 1.58 V, about 0.4 V under vdd, because the lvt
threshold is low there. ``clock`` at ff_hot and input duty 55 % settled with ``vctl`` at
1.64 V, above the vdd - 0.5 V up to which the duty-error OTA's output device stays
saturated, and the two outputs came out 51.17 and 49.59 % (within the 48.5 to 51.5 %
row, but 0.44 point worse than with the earlier lvt diode). The duty-error OTA's output
range sets this, not the buffer. The duty row is met; no change was made here.

Stage-1 pair short of saturation at ff_hot_low
----------------------------------------------
Once the replicas held the stage-1 drop itself at 0.3 vdd, the stage-1 current rose by
about 5 %, and with the full 400 mV input step held static and load A off, the pair kept
only 29 mV of V_DS above V_GS - V_T at ff_hot_low against the 50 mV of the Architecture,
Budgets section (DC operating points of ``dcc_buf``; 44 mV before the change). The pair is
now W = 8 um (two fingers) and its replica copies are scaled with it, which gives 55 mV at
ff_hot_low and 251 mV at ff_hot.

Duty-step overshoot at ss_cold after the load change
----------------------------------------------------
``step`` at ss_cold gave 27.2 % overshoot on the step from input duty 55 back to 45 %
against the 15 % row (5.9 % on the step up; 10.9 % worst before the change), and
``step`` at tt gave 17.3 % (4.4 % on the step up). The output duty
returns from 40 % to 50 % in about 55 ns, runs on to 52.7 % and settles back over another
60 ns. The wider phase loads raise K_d, most near the window edge where ``vctl`` sits at
input duty 55 %, so the duty loop crosses over closer to the averager pole and loses
phase margin. The buffer's span needs the wide loads, so the compensation of the duty
loop (the duty-error OTA's g_m against its control capacitance) has to bring the
crossover back. A higher stage-1 gain would also lower K_d, at the cost of reach (182 mV
at ss_cold against the 130 mV budget). Not fixed in the buffer. With the duty-error
OTA's wider degeneration in place (next entries), the same buffer gave 6.3 % at tt,
10.3 % at ss_cold and 3.8 % at ff_hot (``signoff sim signoff/dcc.toml step``, schematic,
at 1ca3d35), and the row is met on the schematic.

Duty-OTA tail short of 0.2 V
----------------------------
``clock`` printed 0.072 V on the duty OTA's tail at ss_cold and 0.138 V at tt. The node is
the pair's common source, not the enable switch: the W/L = 1 lvt pair needed about 0.74 V
of V_GS at 10 uA with its gates at vdd/2. The pair now runs in weak inversion, and the
enable acts on the tail bias instead of switches in series with the tails. At W/L = 16
(L = 2 um) the sources sat at 0.233 V at ss_cold in a DC operating point of ``dcc_err``
with its inputs at vdd/2, which leaves no room for the averager ripple that each source
follows through the degeneration. The pair is W/L = 32 (0.257 V in the same run), and the
averager resistor went from 100 to 36 kOhm to hold tau near 10 ns with the larger gate
load (8.5 ns at ff_hot, 12 ns at ss_cold, from a small step on one averager).

Control voltage floating with en low
------------------------------------
With ``en`` low at ss_cold the nfet_01v8 and pfet_01v8 transmission gate between ``vctl``
and ``vfix`` had a dead band around 0.9 V, so once the OTA was off ``vctl`` kept its last
correction for microseconds. The gate is now of lvt devices (nfet W = 2 um, L = 0.15 um;
pfet W = 8 um, L = 0.35 um). Its resistance, from a DC sweep of both nodes 10 mV apart with
``en`` low, is 4.5 kOhm at most at ss_cold (near 0.8 V) over 0.6 to 1.96 V, about 11 ns
on the control cap. ``enable`` reads 4.5 mV at ss_cold 100 ns after ``en`` falls. What is
left is the drop across the gate while the vfix diode carries the control cap's charge:
the tie pulls ``vfix`` up by about 80 mV, and the two then fall back together.

Duty loop crossing over near 5 MHz
----------------------------------
With the weak-inversion pair and 43 kOhm of degeneration (Gm 36 uS at tt), ``step`` at tt
gave 10.8 % overshoot. The loop crossed over near 5 MHz at tt, above the 2 to 3 MHz of
the Architecture, Loop, in equations: K_d is about 0.6 /V in the step record (10.7 points
of duty over 0.175 V of ``vctl``), and the control cap is 2.5 pF (AC run of ``dcc_err``).
The degeneration went to 98 kOhm, which gives Gm of 17 to 21 uS over corners and an
estimated crossover of 2.6 MHz at tt and 2.2 MHz at ss_cold. ``step`` then gave 0.18 %
overshoot at tt and 0.78 % at ss_cold. Its ``vctl`` record decays with 32 to 39 ns at tt,
faster than the 48 ns that this estimate and the averager predict, so the real crossover
may lie up to 1.5 times higher; no bench breaks the loop to measure it.

Duty-OTA gain lost near the top of vctl at ff_hot
-------------------------------------------------
After the degeneration change, ``clock`` at ff_hot and input duty 55 % settled at 50.99 %
on outp and 49.82 % on outn (50.75 and 50.06 % before). ``vctl`` sits at 1.55 V there,
0.43 V under the supply, where the W = 16 um mirror output runs in triode: the OTA's
output conductance rose to 5 uS in a DC sweep of ``dcc_err`` (0.4 uS at 1.0 V), so its
gain fell to about 4 with Gm at 20 uS. The mirror is now W = 32 um, L = 4 um, which halves
its saturation voltage and keeps the output conductance at 2 uS there. The same ``clock``
run gave 50.63 and 50.17 %.
Drawn core: earlier cells read back into the layout
---------------------------------------------------
The second ``make layout`` gave a core 74 um tall with every device twice, and
``signoff extract signoff/dcc_core.toml dcc_core`` found vdd shorted to vss. Magic's
``load dcc_core`` had read the ``dcc_core.mag`` of the run before from the build folder,
and the script placed its devices on top of the old ones. The script now empties
``build/layout`` before it starts.

Drawn core: gate heads joined by the generator
----------------------------------------------
LVS found vdd, vss and most converter nets joined. With fingers of L = 0.15 um the kit's
generator cannot fit one gate contact a finger on one side, so it puts every other one
at the bottom, whatever ``topc`` and ``botc`` say, and two-finger cells with different
gate nets (the cross-coupled, latch and output devices) had their gates tied. A bottom
contact's stub then also crossed the source and drain strips. Fingers of 0.15 um are now
one cell each; a contact that the generator puts at the bottom is wired down.

Drawn core: guard rings drawn 0.2 um long
-----------------------------------------
KLayout's deck reported 728 ``licon.2`` and a few ``difftap.3`` and ``li.3`` errors along
the ring lines (``signoff run signoff/dcc_core.toml --only drc,lvs``). The kit's
``sky130::guard_ring_draw`` moves the box by its own size read as internal units, and the
script ran with ``units microns``, so each ring came out as two close parallel lines at
one corner. The script switches to internal units around the call. Magic also reported
``LU.2`` (NMOS more than 15 um from a p+ tap) and ``poly.9`` (poly resistor 0.48 um from
diffusion): tap lines now cross the NMOS area in two channels, and a resistor keeps
1 um from its neighbours in a row.

Drawn core: delay doubled by the wiring
---------------------------------------
The core's own delay (``core_delay``, input zero crossing to the converter outputs) is
212 to 217 ps at tt and 245 to 254 ps at ss_cold on the schematic, and came out 392 to
416 ps at tt and 493 to 512 ps at ss_cold on the extracted layout, against the row's
300 ps. With the wiring capacitors left out of the extracted netlist the delay at tt fell
back to 221 to 229 ps, so the devices are drawn as meant and the wires set the delay:
about 10 to 20 fF on each of ``s1p``, ``s1n``, ``bp``, ``bn``, ``x``, ``y``, ``p`` and
``p_bar``, nets that the schematic loads with 4 fF or nothing, driven by 4.5 kOhm loads,
mirrors and the 0.9 um output inverters. Leaving the wiring of one pair of nets out at a
time gave the largest share to ``p``/``p_bar`` (about 110 ps at tt), then ``s1p``/``s1n``,
``x``/``y`` and ``op``/``on`` (45 to 55 ps each). Three attempts were made:

- first floorplan (tails, pairs, converter NMOS and loop capacitor, resistors, phase
  loads, converter PMOS in six rows): 434 to 461 ps at tt;
- tracks at 0.64 um and risers at 1.6 um pitch in place of 0.48 and 0.8 um, to cut the
  coupling between neighbours: 434 to 461 ps at tt, no change;
- four rows, with the resistors under the pairs and the converter's NMOS next to its
  PMOS across the ring channel: 392 to 416 ps at tt, 493 to 512 ps at ss_cold,
  320 to 355 ps at ff_hot.

The last layout is kept and the row is missed. Redrawn for the buffer with the
centring loop (wider pair and phase loads, three replicas, centring OTA) in five rows, the
core gives 470 to 488 ps at tt, 566 to 576 ps at ss_cold and 386 to 414 ps at
ff_hot (``signoff run signoff/dcc_core.toml``), against 246 to 249 ps and 279 to 293 ps
on the schematic, with 162 to 176 ps more in the output buffer at ss_cold. The whole
circuit on this core gave 633 to 640 ps at tt, input duty 50 % (``clock``), against the
specification's 600 ps. Reaching the budget needs a compact hand-routed converter or
stronger drive on those nets.

Drawn core: replica tails between dummies
-----------------------------------------
With the one-finger tails of the centring replicas at the ends of the tail mirror,
each between a dummy and the mirror, LVS counted two nfet_01v8 too many: a dummy shares
its outer strip with the replica tail's drain, so it is not shorted and is not dropped.
The replica tails now stand at the ends of the mirror in place of the dummies, and the
phase-B replica load lost its outer dummy the same way.

Drawn core: inner probes not found
----------------------------------
``signoff sim signoff/dcc.toml clock --corner tt`` on the extracted core stopped with
``RHS "v(xdut.xcore.xbuf.t2)" invalid``. The extracted core is one flat subcircuit, so
the stage-2 tail is ``xdut.xcore.xbuf_t2`` there, named by its label in the layout. The
``clock`` deck now probes ``xbuf_ot``, ``xbuf_t1a`` and ``xbuf_t2`` of ``xcore``, which
holds for the drawn core and under a layout fault, but not with ``--schematic``. The
``shift`` and ``buf_loop`` decks hold the drawn core too and probe it the same way.

Step overshoot read from a cycle of the old input
-------------------------------------------------
``step`` at ss_cold on the extracted core printed 102.6 % overshoot on the step back to
input duty 45 %. The post script counted output cycles from the nominal step time, 0.6 ns
before the input actually switches, and with the core's delay near 1 ns the first output
cycle after that time still came from the old clock: 50.08 % above the final 50.05 %, so
the real first cycle at 39.9 % was taken for an excursion on the far side. Output cycles
now count from the first input rise after the step, which belongs to the new clock
whenever the delay is under one period; tcltest ``step-late-output`` holds a record of
this kind. The same run then reads 16.0 % (and 3.5 % on the step up).

Step overshoot over the row on the extracted core
-------------------------------------------------
With the measurement mended, ``step`` at ss_cold on the extracted core gave 16.0 % on the
step back to input duty 45 % against the 15 % row, where the schematic gave 10.3 %
(``signoff sim signoff/dcc.toml step``, 2026-12-22 21:45 UTC). The cause was not
isolated: the loop's gain and crossover were not measured on the extracted core. The
row is pending after this one run, and the loop's compensation is to be checked again
once the core is redrawn for its delay.

Mismatch spread of the duty after the duty-OTA change
-----------------------------------------------------
The mismatch row came out 47.40 to 52.67 % with 5 of 80 samples outside 47.5 to 52.5 %
(clean-clone CI run of ccb48eb, extracted core, tt and ss_cold), where the earlier design
gave 49.56 to 50.77 %. In every sample the two outputs part by up to 4.9 points while
their common error stays under 0.46 point, so the loop settles with the output averages
up to about 90 mV apart: an input offset of the duty-error OTA, not a reach or window
limit (settled ``vctl`` stays 20 to 110 mV from ``vfix``). The likely source is the pair of
separate 10 uA tails (W = 2 um, L = 0.5 um): their mismatch current flows through the
degeneration resistor between the sources, whose length went from 30 to 90 um to bring
the crossover down, so the offset grew about three times. This was not confirmed by a
run and not fixed in this change. Candidates are tails of much larger area at the same
W/L, or a lower degeneration with a larger control capacitor for the same crossover;
either must keep the slew at ss_cold above 5 V/us and the tail above 0.2 V.


Drawn core: converter wired across the whole core
-------------------------------------------------
On the five-row core the converter's devices sat at one end of rows 3 and 4, but its
nets still ran through the shared channels: ``x`` carried 45 um of metal2 and a 29 um
metal3 riser over the ring channel (25 fF of wiring), and ``p`` 20 um and 27 um (15 fF).
The core is now two blocks side by side, each with its own rows, channels and rings. The
buffer keeps its five rows, right-aligned so that the stage-2 pair and its loads end at
the edge that faces the converter, with the phase loads over the two pairs. The
converter has three short rows of its own (tail, NMOS, PMOS). ``bp``, ``bn``, ``nb``,
``vdd`` and ``vss`` cross the gap between the rings on metal3 lanes and metal4. This cut
the wiring of ``x`` and ``y`` to 19 and 16 fF but left ``p`` and ``p_bar`` near 14 fF, and
``core_delay`` went from 470 to 488 ps to 457 to 479 ps at tt, and from 566 to 576 ps to
546 to 571 ps at ss_cold (``signoff sim signoff/dcc_core.toml core_delay``). The core grew
from 54.1 x 79.6 um to 92.3 x 75.8 um.

Converter: p held by the slow edge of x and y
---------------------------------------------
Nodes probed in a copy of the ``core_delay`` deck on the extracted core split the 457 to
479 ps at tt into 83 to 86 ps to the stage-1 crossing, 56 ps to ``bp``/``bn``, 58 to 61 ps
to ``x``/``y``, 177 to 178 ps to ``p``/``p_bar`` and 83 to 97 ps to the output inverter. At
ss_cold the ``p`` stage took 226 to 229 ps. The side of ``x`` or ``y`` that is released rises
through the cross-coupled device alone, and at 1.62 V and -40 C it only reaches 0.6 to
0.75 V from 0.39 V, so the pull-up of one branch and the pull-down of the other are still
on while the opposite pair turns on, and ``p`` waits for them. Sizes were tried in that
copy by editing the extracted netlist. Cross-coupled devices 1.5 and 2 times as wide made
it 20 to 50 ps slower at tt, pfet_01v8_lvt loads (L = 0.35 um) 80 to 125 ps slower at
ss_cold, and a larger stage-2 swing or a standard-threshold converter pair 15 to 55 ps
slower. Twice the width in both output branches (feed, NMOS diode, pull-up, pull-down,
weak latch, output inverter) with cross-coupled loads at 0.18 of the diode took about
90 ps off at tt and 110 ps at ss_cold in that copy for 0.4 mA, about as much as the whole
converter at twice its size for two thirds of the added current, and that is the change
made. The larger devices bring more wiring with them, and the core grew to 98.5 x
75.8 um. ``core_delay`` came out 405 to 429 ps at tt, 490 to 507 ps at ss_cold and 341 to
373 ps at ff_hot (commit 278a218 with the layout above), and ``clock`` 630.5 to 740.7 ps
at ss_cold and 507.8 to 611.9 ps at tt, input duty 55 %. The converter
draws 1.01 mA at tt in the ``core_delay`` deck (0.61 mA before) against its 0.60 mA in
the Architecture, Budgets section. A converter at 1.5 times this size would take about
45 ps more off at ss_cold for 0.6 mA more at tt.

Drawn core: complementary nets on neighbouring tracks
-----------------------------------------------------
In the extracted core ``x`` and ``y`` were coupled by 6.5 fF and ``p`` and ``p_bar`` by
5.7 fF, and the two nets of each pair took neighbouring tracks in every channel, because
their spans are alike. A coupling between nets that move in opposite directions counts
twice. With the two couplings left out of the netlist ``core_delay`` at ss_cold fell from
490 to 507 ps to 439 to 447 ps. The layout script now keeps one free track between the
two nets of each complementary pair (``x``/``y``, ``p``/``p_bar``, the mirror nets,
``op``/``on``, ``s1p``/``s1n``, ``bp``/``bn``) where their spans overlap, and two riser
slots between their risers, and the gap lanes put ``nb`` between ``bp`` and ``bn``. The
couplings of ``x``/``y`` and ``p``/``p_bar`` fell to 3.1 and 3.9 fF, and that of ``bp``/``bn``
to 2.4 fF. ``core_delay`` came out 377 to 397 ps at tt and 452
to 472 ps at ss_cold, and ``clock`` at ss_cold 590.6 to 695.4 ps at input duty 45 % and
600.6 to 703.1 ps at input duty 55 %, at tt 461.7 to 569.8 ps and 475.9 to 579.9 ps
(commit cfb6b47). The supply current at tt is 1.85 mA, against 1.44 mA before the
converter change.

With these three attempts the ``delay`` row is still missed at ss_cold, by about 100 ps,
and ``core_delay`` by about 170 ps. What is left is mostly the converter at low supply,
where its pfet_01v8 loads need about 1.2 V, and the channel-routed layout. No further
attempt is made on this limit, and the figures above are its best.

Duty-OTA offset from its tail mismatch
--------------------------------------
The cause of the mismatch spread above was confirmed with a bench of the duty-error OTA
alone, ``err_offset``: the averager inputs sit at vdd/2 and are swept apart, and the
offset is the input at which ``vctl`` equals the mirror's diode side. Over 10 mismatch
samples at tt it read 19.5 mV sigma (-32.9 to 36.9 mV), of which 16.8 mV stood across
the degeneration resistor, from the current mismatch of the two tails and of the mirror,
and 2.8 mV on the pair itself. The input-referred share of a tail mismatch is
dI/I times I/Gm, about 0.5 V here, and I/Gm is tied to the ratio of slew to crossover,
so it cannot be cut without slowing one of them. A single tail feeding the middle of a
split degeneration was not used: each half would carry 10 uA across some 60 kOhm, far
more than the 0.26 V that the pair's sources leave at ss_cold.

Each tail is now six W = 2 um, L = 0.5 um units in series by six in parallel, which keeps
the unit of the ``nb`` mirror and gives 36 times the area. With the old resistor this
gave 4.7 mV sigma at tt, and 5.2 mV with 16 units, so the rest comes mostly from the
mirror, which went from W = 32 to 64 um. With the longer degeneration of the next entry
the offset is 6.7 mV sigma at tt (-6.8 to 14.5 mV) and 7.4 mV at ss_cold (-7.3 to
16.4 mV), against the 3 mV of the Architecture, Loop, in equations. A transient of the
OTA alone with rail-to-rail 500 MHz outputs on its averagers gave the same offsets as the
DC sweep, sample by sample, so the averager ripple adds nothing. The stacked tails carry
8.5 uA each at tt, 1.2 uA less than the single units.

In the whole circuit (``clock``, extracted core, 10 samples each at tt and ss_cold, input
duty 45 and 55 %) every output came out between 49.08 and 50.75 %, where the design
before the change gave 47.40 to 52.67 %. Sample 9 at tt and input duty 45 %, the worst
before, reads 49.89 and 50.61 %. The largest split between the two outputs is 1.30
points (ss_cold, input duty 55 %, sample 1), about 21 mV between the averages. The
samples at ss_cold and input duty 55 % were run as the ``clock`` decks of those seeds
with ngspice directly, not through ``signoff sim``.

Duty-step overshoot from the crossover at ss_cold
-------------------------------------------------
The step records on the extracted core (``signoff sim signoff/dcc.toml step``, tt,
ss_cold and ff_hot, before the change: 13.4, 16.0 and 8.9 %) give the local K_d from the
slow tail of each response: 1.66 /V at ss_cold with ``vctl`` near 0.82 V (input duty
45 %), 0.91 /V near 0.91 V (55 %), 1.44 and 0.81 /V at tt, 1.13 and 0.80 /V at ff_hot.
The larger K_d is at the lower ``vctl``, where the step back to input duty 45 % settles.
An AC run of ``dcc_err`` with a 2 ns loop delay put the crossover there near 5 MHz at
ss_cold with about 50 deg of phase margin, and the output reached 51.64 % about 100 ns
after the step before settling at 50 %. The degeneration went from l = 90 to 140 um
(Gm from about 19 to 12 uS), which by the same estimate gives 2 to 3.5 MHz and at least
62 deg over the K_d range at the three corners. ``step`` then read 4.10 % at ss_cold,
4.10 % at tt and 3.12 % at ff_hot. The lower Gm slows ``startup`` at ss_cold from 394 to
478 ns (input duty 55 %; 424 ns at 45 %), over the 450 ns of the Architecture, Loop start-up budget but
under the 600 ns row. The longer resistor alone would have lowered the OTA's gain at the
top of ``vctl`` at ff_hot to 3.8, so the mirror went to W = 64 um (see above), which gives 6.4
there, against 5.3 before the change.

CI over 30 minutes on the extracted core
----------------------------------------
The clean-clone CI run of ccb48eb took 3069 s, since every whole-circuit transient ran
on the extracted core with a 5 ps step cap. ``clock``, ``step``, ``startup`` and
``enable`` now run ``tran 5p ... 20p`` with ``.option trtol=1``, and ``shift`` sweeps in
5 mV steps. Checked against the 5 ps cap on the same tree (runs at b5ee85e): ``clock`` at
ss_cold, input duty 55 %, moved duty by under 0.05 point, delay by 1.5 ps and edges by
0.6 ps; ten mismatch samples at tt stayed within 0.02 point; ``step`` at ss_cold and
``startup`` moved by at most 0.3 point of overshoot and 0.01 ns; ``shift`` at tt gave the same figures.
A 10 ps cap stopped with "timestep too small" at 65 ns, and 20 or 50 ps caps without the
tighter truncation limit moved duty by up to 0.1 point and edges by 11 ps. The clean-clone
CI run of 9c746f6 took 1202 s, and that of d3882a8, with the model bench, 1346 s.

Model OTA too slow from a rail
------------------------------
The first model moved ``vctl`` toward its static target at the small-signal pole (the
gain-bandwidth over the local gain). With the target on a rail and a gain near 110, that
moved ``vctl`` by about 0.4 mV in 10 ns, and the hand-made tt case still read 48.30 % at
600 ns with input duty 45 %, far slower than the transistors. The model now drives
``vctl`` at the gain-bandwidth times the input error, the input that holds ``vctl`` where
it is subtracted, up to the slew rate. For a small error this is the same pole; for a
large one it is the OTA's current into the control capacitor, as in the circuit.

Wrong-way duty when the loop closes again
-----------------------------------------
In ``enable`` at ss_cold (input duty 55 %), the cycles after ``en`` rose read up to 58.2 %
on ``outp`` against 55.2 % with the loop open. A copy of the deck that also wrote the
duty OTA's nodes and ``nb`` (``signoff sim`` on a configuration outside the tree, at
cc98585) showed the cause. ``en`` switched the OTA's tail gates from ``vss`` to ``nb``,
and their charge pulled ``nb`` from 0.790 to 0.533 V within 1.5 ns. The converter tail
lost its bias and the outputs stopped for 7 ns (``outp`` low from 505 to 512 ns), which
drove the averagers 0.55 V apart, and the OTA then pulled ``vctl`` 20 mV past ``vfix``
the wrong way.

Three changes were run, each at ss_cold, tt and ff_hot on the same core.

1. Tail gates held on ``nb`` and the two stacks opened at their foot by ``en``. The dip
   on ``nb`` fell to 31 mV, but the largest cycle error after the rise was still 7.66
   points against 4.90 open at ss_cold. The OTA's mirror node ``od`` had floated up to
   0.97 V and took about 40 ns to come down, while ``vctl`` went 24 mV the right way and
   then back to ``vfix``.
2. The OTA kept biased with ``en`` low, its inputs ``vp`` and ``vn`` shorted by an lvt
   transmission gate. The excess over the loop-open error fell to 0.03 point at ss_cold,
   0.36 at tt and 0.67 at ff_hot. What was left came from the tie. At ff_hot its pfet
   (W = 8 um) leaves about 14 fC on each side when it turns off, and ``vfix`` jumped
   14 mV at the rise.
3. Half-size pfet dummies on ``enb`` beside the tie on ``vctl`` and ``vfix`` take that
   charge back. The largest cycle error after the rise is now below the largest
   loop-open cycle error at all three corners (by 0.09 point at ss_cold, 0.03 at tt and
   0.02 at ff_hot) and the duty moves straight towards 50 % from the first cycle.

``enable`` prints this as ``excess_pts``, the project row ``enable_closing``.

Redrawn core: split resistors read high
---------------------------------------
The first drawing of the core at written coordinates (commit c79c962) gave 475 to
494 ps for ``core_delay`` at ss_cold, against 452 to 472 ps on the channel-routed drawing it replaced, although every
critical net carried less wiring. Part of it was the resistors: the kit's
``res_high_po`` model adds its contact resistance (390 Ohm for the 0.69 um device) once
an instance, so a resistor drawn in N segments extracts about (N - 1) x 390 Ohm above its
schematic line, while LVS compares only the summed length. The stage-2 loads (4.2 um,
2.45 kOhm) were drawn in two segments and came out 16 % high, the degeneration (10 um)
in four and came out 22 % high. The stage-2 loads and the level shift are now one
segment each and the degeneration two (470 to 485 ps, commit cec7dcc). The stage-1 loads
and the replica resistors stayed in two segments, 8 % above the schematic. Loads and
replica kept their ratio, but the swing replica then set every tail on ``ns1`` about 8 %
low, stage 2 included, and with the converter of commit 6ff2040 the converter pair's
V_DS - V_dsat at balance read 41.6 mV at ss_cold against 80.4 mV on the schematic
(``core_delay``, commit 8ba6a90). Each of these resistors is now one instance folded in
two by the kit's generator (``snake``), whose fold Magic extracts as 0.99 um of length;
the legs are drawn that much shorter, on the 0.01 um grid, since legs off the grid came
out up to 0.24 um long or short. The pair's margin is then 85.6 mV and ``core_delay``
328.6 to 365.1 ps at ss_cold, against 340.0 to 368.8 ps (commit 6a361f4). The two load
resistors now stand side by side instead of interleaved.

Redrawn core: stage 1 slower than on the routed drawing
-------------------------------------------------------
Probing copies of ``core_delay`` at ss_cold (input duty 50 %, differential zero crossings)
on the old and the new drawing of the same cells gave 61/81 ps from the input to
``s1p - s1n`` on the old one and 90/107 ps on the new (rising/falling input), though
``s1p`` carried 17.6 fF there and 14.6 fF here. The old drawing put 23 fF of wiring on
each of ``t1a`` and ``t1b``, the sources either side of the degeneration resistor; that
capacitance bypasses the degeneration at the clock's frequency and sped stage 1 up. The
new drawing has 8 to 10 fF there. The layout does not add it back, since a capacitor with
no line in ``dcc_buf`` would change the circuit behind the schematic's back; a source
capacitor across the degeneration in the cell would recover the gain.

Redrawn core: wiring over the delay table's budgets
---------------------------------------------------
With the converter of commit 42c441a drawn in (commit bec4a9c, ``make wires``), every
critical net is over its budget, while each complementary pair agrees within 1 fF:

============================  ==========  ==========
nets                          fF          budget fF
============================  ==========  ==========
``s1p`` / ``s1n``             13.3 / 13.7     8
``bp`` / ``bn``               7.5 / 7.9       5
``x`` / ``y``                 18.3 / 16.7     8
``p`` / ``p_bar``             12.4 / 11.9     7
``mirror_x`` / ``mirror_y``   10.3 / 9.6      5
``op`` / ``on``               5.6 / 6.0       4
============================  ==========  ==========

Of ``s1p``'s 13.3 fF, 4.3 go to vdd and 1.4 to ``vctl``, mostly from the strips of the
phase loads it drains (W = 34 um a side) and from its 16 um riser from the pair up past
the load resistors; 2.0 go to ``s1n``. ``x`` spreads over a converter 22 um wide (one
cell a finger of 0.15 um, at 1.1 um pitch), reaches the far side for the up device and
the cross device, and takes a 10 um riser to the bleed in the tail row. The mirror nets
cross the axis to the kill devices (11 um each). Two changes helped a little: moving the
``inn`` lane 1.4 um from the ``s1p`` riser (``s1p`` 14.6 to 14.3 fF), and turning the
stage-1 and stage-2 pairs so that no output strip faces the other output, with ``bn``
crossing to the converter on metal4 (``s1p`` 14.3 to 13.3 fF, ``bp`` 8.7 to 7.5 fF).
Moving the bleeds under the pair, between the two halves of the converter's tail
(commit d8edd2c), took ``x`` and ``y`` to 16.9 and 15.6 fF but left ``core_delay``
where it was (372 to 413 ps).
``core_delay`` at ss_cold is 372 to 413 ps on this drawing against 220 to 237 ps on the
schematic. The stage delays read from that run's waveforms as differential zero
crossings are 74/92, 53, 41/44, 117/124 and 89/90 ps (input to stage 1, stage 2,
``y - x``, ``p - p_bar``, converter output) against 38/55, 33, 32, 64 and 51 ps. With
the converter of commit f2aeb85 drawn in (commit bf1c3e3) the wiring is 13.3/13.7 fF on
``s1p``/``s1n``, 7.4/7.9 on ``bp``/``bn``, 15.2/14.6 on ``x``/``y``, 13.6/13.2 on
``p``/``p_bar``, 10.6/9.9 on the mirror nets and 5.3/6.1 on ``op``/``on``, and
``core_delay`` at ss_cold is 345 to 371 ps against 204 to 215 ps on the schematic.
Turning the converter's cells so that neighbours face each other with strips of one net,
and moving the ``inn`` lane to the left edge, off the phase loads' ``s1p`` strip
(commit 4ee25bb), gave 12.9/13.6, 7.4/7.9, 14.9/14.3, 12.7/12.2, 9.8/9.1 and 5.3/6.1 fF
and 339 to 365 ps.
Meeting the budgets needs a converter about half as wide, with shared-diffusion fingers
for the PMOS, and the phase loads nearer the stage-1 pair.

Converter level shift without a clamp
-------------------------------------
At ss_cold the converter pair sat in triode at balance on the schematic of cc98585
(V_DS 69 mV against a V_dsat of 135 mV). A common resistor above the stage-2 loads
(res_high_po_1p41, l = 2.8 um) lowered ``bp``/``bn`` from 1.37 to 1.18 V and put the pair
70 mV out of triode, but the core got slower: 312 to 336 ps at ss_cold instead of 262 to
279 ps, the stage-2 to ``y - x`` step 78 ps instead of 29 ps. With a saturated pair only
the cross-coupled load charged the released node, which ran up to 1.30 V and had to come
all the way back at the next edge. These figures, and those of the next four entries,
come from ngspice runs of a copy of the ``core_delay`` deck with the corner's model set
and the cell under trial, outside ``signoff sim``. The released node is now clamped.

Latch across p and p_bar
------------------------
The weak latch between the converter's branch outputs held every edge. With the budget
wiring of the delay table at ss_cold, the core took 320 to 340 ps with it and 292 to
317 ps without it, the other sizes unchanged. It is gone.

Bleed clamp kept the mirrors on
-------------------------------
A bleed from ``nb`` on ``x`` and ``y`` (6 units against a 0.5 um cross-coupled load)
held the released node at a fixed level, so the clamp worked, but the released diode then
carried the bleed less the cross-coupled current. Its mirror and branch stayed on: ``p``
stayed 55 mV above ground and 110 mV under vdd at tt, the converter drew 1.49 mA at tt against its
1.2 mA budget, and ``p`` rose 30 ps later than it fell at ff_hot, a rise-fall skew of
-26 ps at the converter output. A cross-coupled nfet pair on the mirror nets, a fifth to a
half of the mirror diode, pulls the idle mirror net under threshold. At half the diode it
turned the skew to +34 to +59 ps (the next turn-on started too low), at a quarter it left
+28, +13 and +13 ps at ss_cold, tt and ff_hot.

Design run missed with the bleed clamp
--------------------------------------
The first settled topology (commit 42c441a: 35-unit tail, 8 um pair, 7.2 um diodes, bleed
and mirror-net pull-downs) was run with the budget wiring of the delay table
(``signoff sim signoff/dcc_core.toml core_delay --corner ss_cold --schematic --at
wiring=1``): 293.8 to 315.7 ps against the 280 ps design budget, with the pair 56 mV out
of triode. Resized in the copied deck (1:1 feed, 2.2x pull-up, 6.4 um pull-down, 300 uA in
stage 2), it reached 290 ps at ss_cold, with 1.34 mA in the converter at tt. The bleed
cost about 0.35 mA at tt (its own current, the released diode's share in the feed and
the idle pull-up; 0.99 mA with the resistor clamp below and the same tail), and cutting
it to 4 units cost 9 ps at ss_cold. The bleed gave way to
a resistor between ``x`` and ``y``, which holds the released node at the cross-coupled
current times its resistance above the other node with no current in the idle mirror,
and the current it saved went into the tail (44 units).

Design run of the resistor-clamped converter
--------------------------------------------
``make design_run`` (``signoff sim signoff/dcc_core.toml core_delay --corner
ss_cold,tt,ff_hot --schematic --at wiring=0,1``) at e1c8880, stage delays from the
``core_delay`` post script, in ps, without and (in parentheses) with the budget wiring:

=========================  ===================  ===================  ===================
Step                       ss_cold              tt                   ff_hot
=========================  ===================  ===================  ===================
Input to stage 1           49-53 (74-78)        51 (75)              47 (70)
Stage 1 to ``bp - bn``     26 (34)              23 (30)              20 (26)
Stage 2 to ``y - x``       28 (32)              29 (34)              25 (30)
``x``/``y`` to ``p``       56-61 (75-77)        43-53 (58-66)        29-52 (41-63)
``p`` to output            41-53 (54-71)        29-35 (39-46)        25-28 (33-37)
Core                       204-216 (272-290)    180-184 (242-244)    149-169 (203-222)
=========================  ===================  ===================  ===================

With the wiring the core misses the 280 ps design budget at ss_cold by 10 ps on two of its
four edges. The rises of ``op`` and ``on`` are the slow ones there: the rise-fall skew at
the converter output is +14 ps at ss_cold, against -1 ps at tt and -19 ps at ff_hot (see
the next entry), and the rise of ``on`` also carries the slower edge of stage 1 (78
against 74 ps; with ``en`` low, ``vctl`` sat 7 mV under ``vfix`` in the same bench on
cc98585). With 4/2 um output inverters (b052e98) the same run gave 271 to 287 ps at
ss_cold, but the skew 5 ps more negative at every corner, and the common duty error of
``clock`` at ff_hot rose to 0.68 point. With 400 uA in stage 2 and 5/2.4 um inverters the
copied deck gave 285 ps, but took 0.1 mA more in the buffer and left the converter's tail
at 0.18 V at ss_cold.

At balance the stage-2 pair keeps V_DS - V_dsat of 515, 391 and 229 mV at ss_cold, tt and
ff_hot, the converter pair 80, 188 and 289 mV; at the fast-hot-low-supply crossing
(``--corner ff_hot --at vdd=1.62``) 275 and 148 mV. At tt the converter draws 1.18 mA and
the buffer 0.70 mA (separate supplies in the copied deck, b052e98, no wiring).

Rise-fall skew of the converter does not track the corners
----------------------------------------------------------
The rise-fall skew at the converter output, common to ``op`` and ``on``, is +13.9 ps at
ss_cold, -1.1 ps at tt and -18.8 ps at ff_hot with the budget wiring (e1c8880), against
+2.3, -6.4 and -13.2 ps for the converter of cc98585 (schematic, no wiring) and the 3 ps
of the Architecture. At ss_cold the output inverter's pfet and the feed pfet make the
rise of ``op`` the slow edge. At ff_hot the clamp's swing, the cross-coupled current of a
1 um pfet times a low-corner resistor, no longer lifts the released node clear of the
pfet threshold, so its diode and feed keep conducting and ``p`` rises 23 ps after
``p_bar`` falls. A longer clamp resistor moved the skew at ff_hot by 4 ps (l = 6 um) and
9 ps (l = 8 um, with 0.5 um mirror-net pull-downs), but slowed the fall of ``p`` at
ss_cold by 12 and 28 ps. The pull-down width, the mirror-net pull-downs and the inverter
ratio each move ss_cold at least half as far as ff_hot, in the same direction. The
inverters were set for the common duty error of the whole circuit instead (``clock`` on
the schematic, input duty 45 and 55 %): 0.17 to 0.18 point at ss_cold, 0.24 to 0.27 at tt
and 0.53 to 0.60 at ff_hot, against the row's 0.7.

Balanced operating point did not converge
-----------------------------------------
The first ``core_delay`` bench took the pair margins from a DC operating point with both
inputs at 1.2 V. At ss_cold with 3.4/2 um output inverters, gmin and source stepping
failed and ngspice fell back to a transient operating point from the pulse's first value,
which read the converter pair 115 mV into triode with the stage-2 outputs 0.55 V apart.
The bench now holds both inputs at 1.2 V for the first 30 ns of its transient and reads
the margins 28 ns in, which gave the same figures as the converged operating point
before (80 mV at ss_cold).

Clock bench stopped on the schematic
------------------------------------
``signoff sim signoff/dcc.toml clock --schematic`` stopped with "no such vector
tail_rep_ota" at every corner: the bench read the core's tails by their names in the
extracted netlist (``xdut.xcore.xbuf_ot``), which the schematic calls
``xdut.xcore.xbuf.ot``. Signoff maps schematic names onto the extracted core only for the
cell that a deck instantiates itself (``core_delay`` reads ``xdut.xbuf.s1p`` either way),
not two levels down as in ``clock``. There both names are now tied to ground through
1 TOhm and summed, so the one that is missing reads 0 V and the bench runs on either.

Core delay at ss_cold after the redraw
--------------------------------------
With the re-levelled converter and the hand-drawn core merged (commit 375d04d),
``core_delay`` at ss_cold read 337 to 362 ps against the 300 ps row, stage 1 taking 81
to 85 ps of it (its budget is 72 ps). A capacitor placed in a copy of the bench across
the degeneration (``t1a`` to ``t1b``, extracted core, ss_cold) showed how much the
bypass buys and what it costs:

=================  =============  ==============  ======================
bridging C         stage 1 (ps)   core (ps)       ``vctl`` at din 55 (V)
=================  =============  ==============  ======================
none               81-85          337-362         0.910
12 fF              38-42          295-320         0.918
25 fF              6-9            261-287         0.930
=================  =============  ==============  ======================

The ``vctl`` column comes from ``clock`` with the same capacitor, whose delay at input duty
55 % went from 590.8 to 548.8 and 516.4 ps. The edge at ``s1p - s1n`` gets steeper, so a
given shift of phase A moves it by less time, K_d falls, and ``vctl`` settles nearer the
window edge (0.951 V at ss_cold). A MIM of 2.3 x 2.3 um (``XCS``, about 12 fF drawn, more
with its plates' coupling to the tail strips) gave 283 to 309 ps. At 2.75 x 2.75 um it
gives 268.5 to 294.3 ps at ss_cold, 231.4 to 238.3 ps at tt and 196.1 to 217.1 ps at
ff_hot (``signoff sim`` of ``core_delay`` at the commit that drew it). ``clock`` at ss_cold
then reads 523.6 ps at most and ``vctl`` 0.927 V at input duty 55 %, 0.967 V in the worst
of ten mismatch samples, where the duty is 49.31 to 50.67 %; the ``mismatch`` row reads
49.15 to 50.70 % at ss_cold. The slow edge of the core is still the converter's rising
output at ss_cold, 24 ps behind the falling one: the ``p`` step (100 to 106 ps against 85)
and the output step (74 to 96 ps against 53) carry the wiring that ``p``, ``p_bar`` and
the mirror nets hold over their budgets.

Drawn output buffer slower than its schematic
---------------------------------------------
The first drawing of ``dcc_outbuf`` (12.60 x 17.28 um, DRC clean, LVS match) carries
6.69 / 7.13 fF of wiring on ``ipb`` / ``inb``, 2.80 / 2.72 fF on ``ip`` / ``in`` and 4.45 /
4.44 fF on ``outp`` / ``outn``. In a copy of ``outbuf_edges`` at ss_cold the block took
213 to 247 ps against 166 to 190 ps on its schematic, and with the wiring capacitors
removed from the extracted netlist 169 to 192 ps, so the devices as drawn cost little and
the wiring almost all of it. In the whole circuit (``signoff sim`` of ``clock`` at ss_cold,
input duty 55 %, with the drawn buffer) the delay went from 523.6 to 578.3 ps against the
600 ps row, and the edges from 86.5 to 96.7 ps. A second floor plan put the first stage at
the outer edge, to take the ``ip`` riser off the ``ipb`` tracks, and shared the drain of
the last stage's two PMOS fingers. It cut ``ip`` to 2.51 fF but raised ``ipb`` / ``inb`` to
7.41 / 7.42 fF, because the generator's second gate contact and a poly bar sat beside the
``vdd`` ring and the ``ipb`` drain tracks now crossed the last stage, and the delay moved
only to 576.96 ps. It was not kept. The first stage's sizes, not its wires, are what is
left to trade (pending ``budget_outbuf``).

Model's step against a loop with a tenth of its control capacitor
-----------------------------------------------------------------
With the ``ctl_cap_short`` patch applied to a copy (control capacitor at L = 0.4 um), the
model bench at tt gave a phase margin of 50.2 deg, just inside its row, while the
transistor step rang with 21.0 to 42.7 % overshoot against 6.9 to 18.0 % on the model, and
settled in 76 to 115 ns against the model's 23 to 48 ns. The model's OTA is one pole with
its gain-bandwidth held from the operating point, and a fast loop on a small capacitor
leaves that description (the cause was not isolated further). The step rows
``model_step_overshoot`` and ``model_step_settle`` catch the difference (-24.8 points and
-71 %). The fault itself still aims at ``model_pm``: in the sign-off run of e6b8fe6 it
fails at ss_cold (45.7 deg), and the other two corners read up to 55.0 deg.

Correction window without reserve at 1.62 V
-------------------------------------------
The ``clock`` bench now sweeps ``vctl`` after its transient with the input balanced and
gives the control window as the span where phase A's DC shift moves at least half as fast
per volt as at its steepest. On the design before the window change (one wide lvt load on
each phase, ``signoff sim`` of ``clock`` at acbadb0 on the extracted core) the window was
1.133 to 1.328 V at tt, 0.785 to 0.933 V at ss_cold and 1.478 to 1.734 V at ff_hot. The
settled ``vctl`` sat outside it at every input duty from 40 to 60 % but 50 and 55 % at tt:

=========  ===========  ===========  ===========  ===========
corner     din 40 (V)   din 45 (V)   din 55 (V)   din 60 (V)
=========  ===========  ===========  ===========  ===========
tt         1.111        1.162        --           1.414
ss_cold    0.764        --           0.927        1.084
ff_hot     1.460        --           --           1.739
=========  ===========  ===========  ===========  ===========

At ss_cold and input duty 55 % the settled ``vctl`` was 6 mV inside the upper edge. Input
duty 60 % was not pulled in at ss_cold (48.05 to 52.51 %) or ff_hot (49.49 to 51.69 %),
and 40 % was, at every corner. The window is narrow because the wide lvt load goes from
cut-off to carrying most of the tail current within about 150 mV of ``vctl``, and
``vfix``, centred on A's drop, put the settled point near its upper edge.

Converter pair near triode at sf, 1.62 V, -40 C
-----------------------------------------------
At sf, 1.62 V, -40 C the converter pair kept 9 mV of V_DS - V_dsat at balance and
``core_delay`` read 316 ps (``signoff sim`` of ``core_delay`` on the extracted core at
15bfaa6, crossing ``sf_cold``). The stage-2 drop is the same at ss and sf, but the lvt
pair's V_GS is 78 mV lower at sf (0.787 against 0.865 V), so the pair's tail sits at
0.31 V there against 0.22 V at ss_cold while ``x`` stays near 0.43 V. A fixed drop above
stage 2 cannot hold both the 0.2 V tail at ss_cold and 50 mV of headroom at sf_cold.
Lengthening the level-shift resistor from 2.6 to 2.85 um gave 22 mV at sf_cold, with the
converter's tail at 0.21 V at ss_cold and no change in delay (``core_delay``, extracted, at
eabcace). Attempts recorded on the way, each on the extracted core unless marked:

- Diode loads of 9.6 or 10.8 um raised ``x`` by 39 to 54 mV on the schematic, but fingers
  over 4.2 um do not fit the converter's PMOS row inside its n-well ring.
- Diode and feed at 8.4 um with 2.5 um cross-coupled loads and a 2.8 um level shift gave
  57 mV at sf_cold, but ``core_delay`` read 331.6 ps at ss_cold and 348.7 ps at sf_cold:
  wider cross-coupled loads pull current from the active diode through the clamp.
- A 40-unit tail with 8.4 um diodes and a 2.95 um level shift gave 56 mV, 301.7 ps at
  ss_cold (over the row), 330.3 ps at sf_cold and -45 ps of skew at ff_hot.
- A 42-unit tail, 8.4 um diodes and feeds, 16.8 um pull-ups, 4.2/2.4 inverters and a
  3.0 um level shift held at least 51 mV at all seven corners and 297.4 ps at ss_cold, but
  ``common_duty`` read 0.728 point at ff_hot, input duty 55 %, over the row.
- A 16 um pair (schematic) gains about 21 mV net, and needs the pair's cells redrawn.

The fix needs a drop that follows the pair's V_GS (a servo from a replica of the
converter's half-circuit), or ``x`` held at 0.45 V or more at sf_cold.

Converter rise-fall skew across process
---------------------------------------
The skew at the converter output is +24 to +27 ps at ss_cold, +3 to +8 ps at tt, -21 to
-17 ps at ff_hot, +58 to +71 ps at sf_cold and -33 to -29 ps at fs_hot (``core_delay``,
extracted, at eabcace). It splits into the ``p`` stage (fall less rise: +1 to +6 ps at
ss_cold, -24 at ff_hot, +14 to +20 at sf_cold, -24 at fs_hot) and the output inverter
(rise less fall: +19 to +22, +4, +45 and -9 ps). With an NMOS pair into PMOS diodes, a
rising output ends in a PMOS step and a falling one in an NMOS step, so sizes alone move
the skew from one corner to another:

- A 7.6 um pull-down brought sf_cold to +28 to +35 ps and ``core_delay`` there to 310 ps,
  but gave -70 ps at ff_hot and -76 ps at fs_hot.
- Driving ``op``/``on`` also straight from the mirrors (a PMOS on ``x`` and an NMOS on the
  other side's mirror net beside each inverter, added to an extracted netlist by hand)
  took 20 to 27 ps off the delay, but the skew still spread from +45 to +57 ps at sf_cold
  to -20 to -16 ps at fs_hot.
- The pull-up, pull-down and inverter ratios of the headroom attempts above moved the
  common duty error at ff_hot over the row.

The difference ``p - p_bar`` is symmetric, since each of its edges is one direct rise
and one two-mirror fall. An output stage that switches where ``p`` crosses ``p_bar``,
rather than at an inverter's threshold, is the next change to try; it was not drawn.

Composite phase loads for a wider window
----------------------------------------
One lvt load, resized from W = 6 to 136 um at L = 0.5, 1 and 2 um (DC sweeps of the
schematic at ss_cold), always held about +0.10 to -0.155 V of phase-A shift inside its
window, while the settled points need +0.107 V at input duty 45 % and -0.142 V at 55 %.
One side always kept under 30 mV of ``vctl`` and the other none; a longer L only moved the
window down. Each phase load is now a narrow lvt device (W = 6 um) beside a
standard-threshold one (W = 22 um), both L = 0.5 um, with the centring replicas scaled
alike. The lvt device carries the upper part of the window and the standard one, which
turns on about 0.45 V lower, takes the drop down for the span. The window grew to 0.38 to
0.90 V at ss_cold, 0.62 to 1.29 V at tt and 0.90 to 1.62 V at ff_hot (``clock``, extracted,
at 6690d54), and ``vfix`` sits within 30 mV of its middle without a change to the
centring target.

The shift per volt at the settled points fell from about 1.1 to 1.3 V/V to 0.5 to
0.75 V/V, so K_d roughly halved. The duty loop then no longer settled inside the step
bench's 300 ns stretches (51.96 % at 680 to 700 ns at tt, also on the schematic), and
``step`` failed at every corner. Halving the duty OTA's degeneration (``XRS`` from l = 140
to 70 um) doubles its Gm and brings the crossover back: overshoot 0.08 to 1.26 % and
settling within 202.6 ns (``signoff sim`` of ``step`` at 34bf583, three corners). A
narrower window (lvt W = 9 to 12 um) restored only about 30 % of K_d and left input duty
45 % 18 to 26 mV from the lower edge.

At fs, 1.62 V, -40 C the window reads 0.714 to 1.160 V (``make crossings`` at 11f0e07):
with the PMOS fast the two devices' shares of the slope part, the half-peak edge stops in
the dip between them, and ``vctl`` at input duty 45 % sits 19 mV inside it. At sf,
1.62 V, -40 C the settled ``vctl`` at 55 % is 33 mV inside the upper edge. Input duty 60 %
needs about -0.28 V of shift at ss_cold where load A's cut-off gives -0.21 V with phase B
at mid-span, so ``reach`` fails there; lowering B's drop would take the positive
``shift_range`` from 211 to about 190 mV. The centre shift between input duty 45 and 55 %
fell at tt (15.9 to 15.1 ps) and ff_hot (11.5 to 7.4 ps) but rose at ss_cold (19.4 to
21.1 ps), so load A does not yet act as a current into the node.

Control window sweep slows every clock run
------------------------------------------
The DC sweep of ``vctl`` that ``clock`` runs after its transient, 5 mV steps from 0 V to
the supply on the whole circuit, takes about 90 s a run, as long as the transient. Over the
64 clock runs of ``signoff/dcc.toml`` it added 5,349 s of simulator time, and the
clean-clone CI run of f52e670 took 1905 s, over the 30-minute aim. The same CI run found
both fault patches on the duty OTA no longer applying, because the comment lines they
carry as context had been rewritten; they were moved to the new lines (25f2603). Not
fixed yet: a 20 mV sweep, or the sweep only in the runs whose rows read it.
