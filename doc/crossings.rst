Corner crossings
================

CI judges every row at four corners (tt, ss_cold, ss_hot and ff_hot). Each of them moves
process, supply, temperature and the passives together, in the direction that hurts one group
of blocks most. The specification's ranges (1.62 to 1.98 V and -40 to 85 C, with the PDK's
process and passive corners) also allow the combinations in between, the crossings: fast devices
at the low supply, fast devices in the cold, one device type slow and the other fast, and
passives that run against the transistors. A block can break at a crossing where none of the
four corners shows it, so before the corners count as closed we run each block's shortest
testbench once at every crossing. This is done outside CI by ``make crossings``.

Every figure in this document is from the schematic with estimated wire loads (``signoff sim``
on ``benches/crossings.toml``). None is from the model or from an extracted layout.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Res, cap
     - What it stresses
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - CI's own slow, cold corner. It is run again here because the trip sweep, the follower
       sweep and the ramp testbench are not part of CI.
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
     - ff_hot at the low supply: the delay line's slow end, with the largest floor current and
       the smallest swing.
   * - ff_cold_hv
     - ff
     - 1.98 V
     - -40 C
     - low
     - ff_hot in the cold: the fastest edges and the ramp buffer's highest unity-gain frequency.
   * - sf_cold, sf_hot
     - sf
     - 1.62 V
     - -40 C, 85 C
     - nominal
     - Slow NMOS under fast PMOS: the NMOS mirrors need more gate voltage while the PMOS pairs'
       sources sit lower, so the pairs' drains get the least room.
   * - fs_cold, fs_hot
     - fs
     - 1.62 V
     - -40 C, 85 C
     - nominal
     - Fast NMOS under slow PMOS: the PMOS tails and ramp legs need the most room.
   * - ff_passive_high
     - ff
     - 1.62 V
     - -40 C
     - high
     - The lowest bias current into the largest ramp capacitor, so a slow ramp for its trim
       code, with fast devices everywhere else.
   * - ss_passive_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - A large bias current through slow, cold devices at the low supply, so the least headroom
       for the comparator and buffer tails.

Every bias current in the channel (ramp legs, comparator and buffer tails, the delay line's
floor) is a copy of the beta multiplier's, so we chose the supply and temperature of the two
passive corners from its output current (``iout_ua`` of the bias testbench, with ``--at
temp=85`` for 85 C). Fast devices with high passives give 3.29 uA at -40 C and 4.40 uA at 85 C,
against 5.0 uA at tt, so the cold end is where their ramp is slowest. It still runs faster than
at ss_cold (747 against 680 mV at the last count with code 255), where slow devices and high
passives give 3.08 uA. Slow devices with low passives give 4.81 uA at -40 C, 1.56 times
ss_cold's 3.08 uA through equally slow devices. At 85 C the current is higher (6.35 uA), but
the thresholds are lower and the comparator keeps 95.6 % of its tail current at the top of the
range, against 68.7 % at -40 C (trip sweep with ``--at temp=85``). Both keep the low supply,
where the PMOS stacks under VDD (comparator and buffer tails, ramp legs) have the least room.

Results
-------

The table gives each figure at each crossing, with the limit it is held to. A limit in bold
comes from a locked row of the specification. The others are the design intent, where no
locked row names the figure: the comparator's trip error is held to 9 mV, the whole systematic
shift that the span budget allows at each end, and both tail currents to the review's 90 % (R1).
Misses are marked. The ramp rows use trim code 255 (the fastest ramp) for the start and the
reachable end, and code 0 (the slowest) for the lowest end, so the trim range must straddle the
0.54 to 0.55 V target at every crossing.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (testbench)
     - Limit
     - ss_cold
     - ff_hot_lv
     - ff_cold_hv
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_passive_high
     - ss_passive_low
   * - Stage delay, fast end, ps (vcdl)
     - **<= 500**
     - 356
     - 236
     - 191
     - 298
     - 273
     - 298
     - 299
     - 257
     - 337
   * - Stage delay, slow end, ps (vcdl)
     - **>= 1000**
     - 2625
     - 1019
     - 1571
     - 1931
     - 1175
     - 2048
     - 1390
     - 2215
     - 1778
   * - Bandwidth to hold, MHz (bandwidth)
     - **>= 600**
     - 1120
     - 1573
     - 2533
     - 1610
     - 1407
     - 1446
     - 1232
     - 1438
     - 1542
   * - Comparator trip error, 0.10-0.55 V, mV (trip_sweep)
     - <= 9
     - 1.1
     - 1.5
     - 1.7
     - 1.7
     - 0.9
     - 1.3
     - 1.3
     - 1.9
     - 1.3
   * - Comparator current at 0.55 V, % of that at 0.10 V (trip_sweep)
     - >= 90
     - 82.5 missed
     - 98.3
     - 99.2
     - 70.0 missed
     - 96.7
     - 95.7
     - 98.7
     - 97.0
     - 68.7 missed
   * - Buffer phase margin, deg (rampbuf)
     - **>= 60**
     - 77.4
     - 74.0
     - 74.1
     - 76.8
     - 75.4
     - 75.7
     - 74.5
     - 77.9
     - 74.3
   * - Buffer gain margin, dB (rampbuf)
     - **>= 10**
     - 24.4
     - 22.8
     - 22.2
     - 24.2
     - 24.4
     - 23.2
     - 23.6
     - 24.8
     - 22.5
   * - Buffer tail current, least % of its largest (follower_sweep)
     - >= 90
     - 91.4
     - 94.7
     - 94.0
     - 88.7 missed
     - 94.5
     - 92.3
     - 95.0
     - 91.7
     - 90.5
   * - Buffer follower error, largest, mV (follower_sweep)
     - none
     - 0.04
     - 0.06
     - 0.06
     - 0.03
     - 0.04
     - 0.06
     - 0.07
     - 0.06
     - 0.03
   * - Ramp start, 10-bit, code 255, mV (ramp)
     - <= 110
     - 99.9
     - 99.9
     - 99.8
     - 99.9
     - 99.9
     - 99.9
     - 99.9
     - 99.9
     - 99.9
   * - Ramp end, 10-bit, code 255, mV (ramp)
     - >= 540
     - 677
     - 1235
     - 1253
     - 804
     - 1087
     - 889
     - 1146
     - 742
     - 874
   * - Ramp start, 8-bit, code 255, mV (ramp)
     - <= 110
     - 99.9
     - 99.9
     - 99.9
     - 99.9
     - 100.0
     - 99.9
     - 99.9
     - 99.9
     - 99.9
   * - Ramp end, 8-bit, code 255, mV (ramp)
     - >= 540
     - 652
     - 1164
     - 1192
     - 747
     - 1027
     - 837
     - 1096
     - 714
     - 811
   * - Ramp end, 10-bit, code 0, mV (ramp)
     - <= 550
     - 217
     - 410
     - 368
     - 264
     - 318
     - 273
     - 322
     - 231
     - 316
   * - Bias start-up, us (bias)
     - **<= 10**
     - 0.58
     - 0.99
     - 0.15
     - 0.55
     - 0.58
     - 0.44
     - 1.06
     - 0.40
     - 0.59
   * - Bias output current, uA (bias)
     - none
     - 3.08
     - 6.78
     - 5.75
     - 3.96
     - 5.29
     - 4.03
     - 5.33
     - 3.29
     - 4.81

Every locked row holds at every crossing, and so does the stretch bandwidth of 1 GHz (1120 MHz
at worst, ss_cold). Every block works at every crossing: the delay line carries its pulse at
both ends of the control window, the comparator trips at every level from 0.10 to 0.55 V, the
buffer stays stable at both ends of the ramp, the ramp reaches past 0.54 V in both modes, and
the bias starts from every start case.

These figures ran on commit 81257b2 (the recording-mode comparator and the 8-bit trim), and
``cells/`` had no uncommitted change at the time. The buffer and ramp rows ran again on commit
b1ea515, after cw_rampbuf's pair and sinks were enlarged for offset (its devices are those of
the final commit). The first run, on commit 00d5b05 and the first cut's comparator, gave the
same comparator misses.

Misses and close margins
------------------------

**Comparator current at the top of the range** (ss_cold 82.5 %, sf_cold 70.0 %, ss_passive_low
68.7 %, against 90 %). As the input nears 0.55 V the pair's common source rises towards VDD and
the tail device runs out of room, so the comparator's current falls. The comparator's n-well on
VDD costs about 30 mV of this headroom. The fall is steepest where slow, cold devices carry a
large bias current (ss_passive_low: 16.6 uA at 0.10 V, 11.4 uA at 0.55 V) and where a slow NMOS
mirror sits under a fast PMOS pair (sf_cold: 13.6 uA to 9.5 uA). Note that the current left at
0.55 V is still above ss_cold's 8.5 uA at both crossings, and the trip error stays below 2 mV,
so the comparator still trips correctly. What the lost current costs is speed at the top of the
span, where the tail must follow a rising sample (the ghost and span rows). The recording
mode left the comparator's converting state as it was, and the sweep gives the same figures
as on the first cut. The fix needs a tail bias with a lower saturation voltage on a line of its
own, which is not built (listed in ``signoff/pending``).

**Buffer tail current at sf_cold** (88.7 % against 90 %). The buffer's pair grew to W=60
L=0.3 to hold the ramp's start under mismatch, and its higher |Vgs| puts the tail nearer VDD
at a 0.55 V input. The follower error stays at 0.03 mV there. A pair at L=0.2 kept 92 %, but
let one mismatch sample of the offset bench put a cell below the ramp's start, and the span
row at typical weighs more than this intent at one crossing.

**Delay line slow end at ff_hot_lv** (1019 ps against at least 1000 ps). This is met, with a
margin of 2 %. At the slow end the stage current is the floor current alone, a copy of the bias
current, which is largest at ff, 85 C with low poly. The low supply then shortens the swing that
each stage must make, so this crossing is faster than ff_hot itself (1271 ps).

RUN-phase sweep at the slow and fast corners
--------------------------------------------

The synchroniser and gate in front of the delay line must pass only whole WCLK pulses, whatever
the phase of RUN's fall. ``make runphase`` (``benches/runphase.sp``) simulates the front of the
line as ``cw_vcdl`` wires it: the synchroniser and gate (``cw_vsync``), stage P and stages 0-2
(``cw_dstage``) with the window and clear drivers of taps 0-2 (``cw_tap``), stage 3 and tap
driver 3 as the load of tap 2, the V-to-I and soft-edge bias lines of ``cw_vcdl`` (copied into
the testbench, as ``cw_vcdl`` has them inline), and three cells on taps 0-2 with the input at
0.475 V and VCLR at 0.325 V. It runs at the product's clock: T = 8 ns, high 4.25 ns, with VCTRL
searched at the start of each run for 500 +- 5 ps a stage, so that T is 16 stage delays at
every corner (signoff gives a deck no corner name, and the locked corners take no parameters).
RUN's fall is swept from -300 to +300 ps around WCLK's first rising edge and around its first
falling edge, where the synchroniser's flops sample, in 5 ps steps (242 transients). Each
transient ends 3 ns after the last pulse that the synchroniser can pass, once tap 2's window
has closed. A runt is any pulse shorter than T/2 - 50 ps = 3950 ps. The figures below are from
the working tree of 2026-12-21, schematic; the VCTRL search gave 1.0861 V and 499.5 ps a stage
at ss_cold, 0.8747 V and 502.2 ps at ff_hot, and 0.9337 V and 496.6 ps at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold, rising edge
     - ss_cold, falling edge
     - ff_hot, rising edge
     - ff_hot, falling edge
     - tt, rising edge
     - tt, falling edge
   * - Shortest pulse on node 0 (runt_min_ps), ps
     - >= 3950
     - 4226
     - 4224
     - 4278
     - 4271
     - 4231
     - 4231
   * - Shortest pulse at the gate's output (gclk_min_ps), ps
     - none
     - 4232
     - 4232
     - 4243
     - 4245
     - 4236
     - 4237
   * - Cells left within 50 mV of VCLR (near_vclr_max)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Pulses after RUN fell (stop_edges_min, stop_edges_max)
     - none
     - 1, 2
     - 1, 2
     - 1, 2
     - 1, 2
     - 1, 2
     - 1, 2

No runt reaches the line and no cell is left cleared without a window, at any of the 242 phases
at each corner. Every run ends with all three cells within 50 mV of the input (written by the
last pulse) and with the gate shut (the second flop high). The shortest pulses are the WCLK
high time of 4250 ps within the numerical spread: with steps of at most 50 ps the widths read
up to 25 ps short of those with 10 ps steps (rerun at the worst and the boundary phases of
ss_cold and ff_hot, where the pulses on node 0 are 4247-4249 and 4279-4281 ps). The count of
pulses after RUN's fall changes at one phase of each sweep. Near the falling edge it changes
where the synchroniser's first flop samples RUN: between 105 and 100 ps before the edge at
ss_cold (110 and 105 with 10 ps steps), 55 and 50 ps at tt, 35 and 30 ps at ff_hot. This is the
stop latency of whole periods that the design intends. Near the rising edge it changes where
the gate's output rises, between 175 and 180 ps after WCLK at ss_cold, 130 and 135 ps at tt,
100 and 105 ps at ff_hot, because a pulse that started before RUN fell is not counted. The
earlier testbench, the whole line in 20 ps steps at T = 4.4 ns (VCTRL = 1.4 V, shorter than
16 stage delays at ss_cold), gave no runt either (shortest 2225 ps at ss_cold and 2175 ps at
ff_hot against 2150 ps).

Headroom sweeps at ss_cold
--------------------------

``make sweeps`` runs the comparator's trip sweep and the buffer's follower sweep at ss_cold
(1.62 V, -40 C), each over inputs from 0.10 to 0.55 V. The figures are those of the crossings
run above (commits 81257b2 and, for the buffer, b1ea515), whose ss_cold case is the same testbench. The target reruns both in under a
minute, and ``make sweeps SWEEP_CORNERS="ss_cold sf_cold"`` adds corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Intent
     - ss_cold
   * - Comparator trip error, largest over 0.10-0.55 V (trip_err_max_mv)
     - <= 9 mV
     - 1.1 mV
   * - Comparator current at 0.55 V, % of that at 0.10 V (tail_min_pct)
     - >= 90 %
     - 82.5 %, missed (10.3 uA at 0.10 V, 8.5 uA at 0.55 V)
   * - Buffer follower error, largest (follower_err_max_mv)
     - none
     - 0.044 mV
   * - Buffer follower error, spread over the range (follower_err_span_mv)
     - none
     - 0.033 mV
   * - Buffer tail current, least % of its largest (tail_min_pct)
     - >= 90 %
     - 91.4 % (2.81 uA at 0.10 V, 2.57 uA at 0.55 V)

Running them
------------

``make crossings`` runs every testbench of the table at every crossing, two at a time, each
into its own folder under ``build/outside_ci/crossings``, then prints the judged rows. It ends
with an error while any row is missed. On this machine it took 14 minutes of wall time and 28
minutes of CPU time. ``CROSSING_CORNERS`` and ``CROSSING_BENCHES`` narrow it, for example
``make crossings CROSSING_CORNERS=sf_cold CROSSING_BENCHES=trip_sweep``.

``make sweeps`` and ``make runphase`` hold their figures to the limits given above, as rows of
``benches/outside_ci.toml``, and end with an error on a miss. ``make runphase`` runs ss_cold,
ff_hot and tt, two at a time, into ``build/outside_ci/runphase``, and ``RUNPHASE_CORNERS``
picks among them. ``make runphase RUNPHASE_CORNERS="ss_cold ff_hot"`` took 7.2 minutes of wall
time for the two (14.3 minutes of CPU time, 1.3 to 2 s a transient); tt alone took 8.2 minutes,
on a machine busy with other runs.