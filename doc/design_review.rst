Design review of the plan
=========================

Faults found in the plan before any design work, by working concrete cases through it
(headroom, range, stability and start-up at the worst corner with real loads, the logic's
sequences, the budgets); cases S1 and S2 were found the same way in a second pass. Each
row gives the failing case, its severity, the fix or the reason for none, and the test,
bench or make target that covers it, with what was run. Figures are from schematic
simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - PMOS input pairs of comparator and ramp buffer at ss_cold, 1.62 V, input 0.55 V: a
       long-channel pfet_01v8 pair would need its tail node above VDD.
     - high
     - Short (0.18 um comparator, 0.3 um buffer), wide (27-60 um) pairs in weak inversion.
       The buffer's pair has its own n-well tied to its common source; the comparator's well
       is on VDD (see S1), which costs ~30 mV of headroom at the top of the range. Three
       attempts at the comparator's tail are recorded in the design failures (45).
     - ``make sweeps`` (benches/trip_sweep.sp and benches/follower_sweep.sp at ss_cold; outside
       CI). Run: trip error 1.1 mV at most over 0.10-0.55 V; the comparator's tail current
       falls to 83.1 % of its value at 0.10 V at 0.55 V (82.5 % before the tail source moved
       off the tail, design failures 50), a miss against the review's 90 % (listed in
       signoff/pending); 70.0 % at sf 1.62 V -40 C and 68.7 % at ss 1.62 V -40 C with
       low passives (``make crossings``). The buffer's tail keeps 88.7 % at sf 1.62 V -40 C
       since its pair grew for offset. The span bench's trips at 0.525 V at every corner (CI).
   * - R2
     - Ramp start and slope move with the bias over corners; a mid trim can't reach 0.55 V in
       1024 counts at ss_cold; no trim source; reset sinks the 8-bit current into vrst.
     - high
     - vrst = VCLR x 4/13 from a poly divider, MIM-decoupled; ramp current dumped during
       reset; 8-bit trim I = Iu (16 + code/4) from the logic's register (6 bits of whole
       units in the first cut, whose ~20 mV step at ff_hot missed the 0.54-0.55 V window); a
       trim search in each command bench that needs a calibrated slope.
     - span bench (CI, every corner): trim search in both modes prints its codes and the ramp
       at count 0 and at the last count.
   * - R3
     - RUN falling near a WCLK rising edge leaves a runt pulse on node 0; clr_1 fires with no
       window after it.
     - high
     - RUN through a two-flop synchroniser on WCLK's falling edge, then a glitch-free gate.
     - ``make runphase`` (benches/runphase.sp; outside CI, results in doc/crossings.rst): the
       synchroniser and gate, stage P and stages 0-2 with their tap drivers, and three cells, at
       the product's clock (T = 8 ns, high 4.25 ns, VCTRL searched in the testbench for 500 ps a
       stage). RUN's fall swept +-300 ps around a WCLK rising and a falling edge in 5 ps steps
       (242 transients, ~7 minutes a corner). Run on the working tree of 2026-12-21
       (schematic): shortest pulse on node 0 4226 and 4224 ps (ss_cold, rising and falling
       edge), 4278 and 4271 ps (ff_hot), 4231 ps (tt) against T/2 - 50 ps = 3950 ps; no cell
       left near VCLR; one or two WCLK pulses after RUN falls.
   * - R4
     - The record ends one whole WCLK period earlier or later depending on RUN's phase.
     - medium
     - Fixed stop latency from R3's synchroniser; the datasheet states the trigger-to-record
       relation.
     - ``make stopphase`` (outside CI; the whole channel, extracted array, RUN's fall at eight
       phases of one WCLK period). Run at tt and ss_cold: the held frame is always the pulse
       whose falling edge is the second WCLK fall after RUN's fall; its last window closes 17.4
       to 24.4 ns after RUN's fall at tt (T = 7.94 ns), as the datasheet states.
   * - R5
     - Latch semantics: already high and never fires both mean no edge; a cell above the ramp
       top can fire during the read; MODE8 changing mid-conversion.
     - medium
     - Latches preset to full scale at CONV; comparators sampled at release, cells already high
       forced to 0; edges accepted only from release to the last count; ramp_rst high after
       the last count and while RST_N is low; MODE8 and trim taken at CONV.
     - Logic bench cases (tb/, Icarus) and the capture's conversion through the logic in
       d_cosim (CI).
   * - R6
     - Noise read as ngspice's inoise_total integrates a flat input noise to 10 GHz (1.8 mV);
       nA ramp legs are shot-noise limited.
     - high
     - Figure = sqrt(kT/C_eff + onoise(comparator output)/A(10 Hz)^2 + buffer + ramp legs);
       C_r >= 4 pF, legs in strong inversion.
     - noise bench (CI): prints each term and both forms of the comparator term; an estimate.
   * - R7
     - The bandwidth budget left out the line loading and the real hold node.
     - medium
     - Hold node budget 150 fF, a 16-tap line model, write switch W = 5 um.
     - bandwidth bench (CI, every corner) with the comparators on every hold node and the
       16-tap line.
   * - R8
     - VCTRL = 0.3 V starves the delay line to microseconds a stage; the slow end can't be
       measured.
     - medium-high
     - VCTRL drives a V-to-I in poly with a floor current; a fixed control window inside
       0.6-1.4 V.
     - vcdl bench (CI, every corner) at both window ends; ``make vctrl_sweep`` (outside CI),
       run at ss_cold and ff_hot from 0.3 to 1.8 V: the line runs at every point (slowest
       2647 ps a stage at ss_cold, 1342 ps at ff_hot, at 0.3 V).
   * - R9
     - Window k+8 opens as window k closes and dips the line; clear and window of one tap edge
       can overlap and short VCLR into the line.
     - medium
     - Soft-open, hard-close window drivers; WCLK high time about (m + 1/2) stage delays;
       clear ends >= 100 ps before its window opens.
     - span bench (CI): 0.125 and 0.525 V at WCLK duty 45/50/55 %, per-cell gain spread
       printed.
   * - R10
     - A 300 ps guard in the capture is ~2 tau: the first cell past the edge holds 13-22 %
       short.
     - medium
     - Step taken from cells >= 1.5 ns either side of the edge.
     - capture bench (CI) and tests/test_cwmeas.py (the guard).
   * - R11
     - Bottom of the span: charge injection leaves a 0.125 V sample inside 3 sigma of offset
       from the ramp start.
     - medium
     - Half-size dummy switches; vrst ratio-stable; trip window centred.
     - span bench (CI, every corner): margin_mv >= 5 (a row of the project's configuration).
   * - S1
     - The comparator's moving tail and well lift the floating hold node (k ~ 0.08), so a
       0.525 V sample trips above the ramp end and the gain reads 8.7 % high.
     - high
     - During the conversion the case does not occur in this topology: the ramp-side drain
       saturates against the tail while the ramp is below the sample, so the tail stays at
       hold + |Vgs| (seen: 0.8 mV of tail and 0.15 mV of hold movement for a 0.525 V sample,
       tt). The coupling is real all the same, through another path: after a fast input
       change the tail lags the hold by ~1-3 ns, and what it still moves after the window
       closes lands on the sample (33 mV 1.5 ns after a 0.3 V step, tt; the first capture
       read 8.9 % high). Fix: the pair's well on VDD instead of its tail (k falls to the
       gate-source overlap) and a 20 uA tail (the tail rises faster): 12 mV at 1.5 ns and
       3.6 mV at 3 ns. The ramp is not parked higher during writing (not built).
     - capture bench (CI, every corner): step error; ghost figure (capture.ghost_lsb, a row of
       the project's configuration); span bench: per-cell gain and top margin.
   * - S2
     - The model's gain check compared the model with the very block runs that feed it.
     - high
     - The reference gain comes from whole-channel conversions at two unclipped input levels,
       read as codes at the same corner and trim, not used to set the model's parameters.
     - The model bench (CI, every corner): its reference codes come from whole-channel
       conversions at 0.175 and 0.475 V that nothing in the model reads.

Review of the first cut
=======================

The whole channel at typical, schematic, read as netlists, benches, measurement code, the pending
list, CI's script and its clean-clone run, and waveforms of the hold nodes, windows and
comparator tails. Figures in the failing cases are from the first cut's own sign-off run,
except C8's, which came from a sine written into the whole channel at tt outside its benches.
The figures that answer each case are in the README's results table, from the sign-off run
named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - Every whole-channel bench clocked the line at T = 12 ns, 6.4 ns high, VCTRL = 1.0 V
       (~0.42 ns a stage, 28 stage delays a period), not as the product records at 2 GS/s.
     - high
     - One helper of the command benches finds VCTRL for 500 ps a stage at the bench's corner
       (a short search on the delay line alone) and runs WCLK at 16 measured stage delays,
       high for about 8.5 of them, as a continuous record.
     - capture, span, offset and power benches (CI, their corners) print the stage delay and
       the period they ran at.
   * - C2
     - The trim aimed the ramp's last count at 0.56 V, past the 0.55 V end of the ramp.
     - high
     - The trim search takes the largest code whose last count is at or below 0.55 V, and fails
       where that is below 0.54 V.
     - tests/test_cwmeas.py (the pick, both ways); span bench (CI, every corner) prints the
       codes and the ramp's ends.
   * - C3
     - The span's ends left the ramp at the slow corners: 0.125 V cells read 0 at ss_cold,
       0.525 V cells never fired at ss_hot.
     - high
     - The shift was taken apart by term with one-cell benches: the write switch's charge and
       the comparator's coupling (pedestal bench), the comparator's delay and offset
       (trip_ramp bench). The NMOS dummy switch takes back the shift of the mode change
       below. The spread about VCLR at the slow corners was the benches' own input: with high
       poly the termination is ~62 ohm, and an EMF set for 50 ohm put IN at 0.105 and 0.544 V
       at ss_hot. The benches now set the EMF from the termination's divider at the corner.
     - ``make shift`` (outside CI, four corners); span bench (CI): margin_mv >= 5 mV at every
       corner (a row of the project's configuration).
   * - C4
     - The span bench ran without mismatch, though 2-3 sigma of offset is most of the margin
       at each end.
     - high
     - The offset bench's ten fixed-seed samples also convert 0.125 and 0.525 V. Their first
       run showed that the ramp's start carries the buffer's offset (5.5 mV sigma), which took
       the bottom margin in two samples; the buffer's sinks and pair were enlarged for it.
     - offset bench (CI, tt, 10 samples): span_margin_mismatch, every cell of every sample
       inside the ramp (a row of the project's configuration).
   * - C5
     - Clear-before-write clears the hold node but not the comparator's tail, which keeps the
       previous frame's level and lags a new sample by 1-3 ns: ghost 1.7-2.9 LSB.
     - high
     - Recording mode (case P1 below): while the line records, the ramp line is parked at
       VDD, the comparator is a boosted source follower with its mirror clamped, and its tail
       settles within ~0.2 ns; the tail source moves off the tail while the line records, so
       the tail also settles at ss_cold. Three attempts inside the five-transistor comparator
       failed first (doc/failures.rst).
     - capture bench (CI, every corner): ghost_lsb <= 1 (a row of the project's
       configuration).
   * - C6
     - CI took 42 minutes against an aim of 30 before the layout's checks and extracted runs.
     - medium
     - Searches predict their answer and confirm it with one run; records of one frame with
       the holds set to the level; the extracted array with its identical fingers merged;
       each bench's minutes measured.
     - README: each bench's minutes in CI and the total, from a clean clone.
   * - C7
     - Figures in comments and in the pending list cited runs outside the project;
       benches/cosim_demo.sp was used by nothing.
     - low
     - Such figures name a bench or make target of the project, or go; cosim_demo.sp is gone.
     - Reading of the changed files.
   * - C8
     - A sample taken while the input moves fast keeps moving after its window closes (-7 to
       +11 mV for a 0.15 V, 600 MHz sine at tt), as the comparator's tail settles.
     - high
     - The cure of C5.
     - hold bench (CI, every corner): the input slewing at +-0.6 mV/ps through the close; the
       sample moves by at most 1 LSB from 0.2 to 5 ns after it (a row of the project's
       configuration).
   * - C9
     - d_cosim runs passed or failed on a logic time reversal's length alone.
     - medium
     - Each reversal is judged against the CCLK edges that the logic sees inside it: one that
       spans an edge fails the run, any other is logged.
     - tests of the log check (an edge inside and one outside the reversed interval); capture
       bench at every corner.

Review of the recording mode
============================

The fix of C5 and C8 changes the plan: a mode of the array while the line records, a new pin
(busy, from the logic's BUSY) and a wake-up phase of the logic before each ramp release. The
change went to one reviewer with only the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - The boost's gate was switched between VDD and vbp: each time busy fell, the 18 boost
       gates and their 200 fF capacitors (~4.5 pF at VDD) were joined to vbp, ~3 pC that cuts
       off every current on vbp (tails, ramp legs, buffer, the bias core itself) for hundreds
       of nanoseconds; a record or a conversion right after would be wrong.
     - high
     - The boost's gate stays on vbp and a W=16 pfet switches its source; the 200 fF
       capacitor now decouples vbp in every cell. Drift on the hold bench stays under 1 LSB
       but at ss_cold.
     - hold bench (CI, every corner). ``make backtoback`` (outside CI; the logic in d_cosim,
       RUN raised 4.7 ns after BUSY falls, a second record and conversion): the second record
       is whole, but at tt the second ramp starts 6.9 mV high and 1.8 % slow, and vbp is still
       11.6 mV off; 16.1 mV and 3.5 % at ss_cold. The codes of a 0.325 V sample read 1.4 to
       5.9 counts above the first conversion's at tt, ss_cold and ff_hot. Listed in
       signoff/pending with its figures.
   * - P2
     - The exit step (-0.5 to -13 mV) was not budgeted at the span's ends: a 0.125 V sample
       at the worst corner less 2.5 sigma of offset lands below the ramp's start.
     - high
     - The NMOS dummy is 3.4 um, which leaves -9.4 to +2.2 mV at the start of a conversion
       over the four corners and the span's ends and middle (pedestal bench, schematic).
     - span bench (CI, every corner): span_margin; offset bench (CI, tt, 10 samples):
       span_margin_mismatch.
   * - P3
     - Recording mode at ss_cold, 1.62 V, top of the span: the boosted tail of a 0.525 V
       sample sits within ~0.1 V of VDD, the boost leaves saturation and the follower slows.
     - medium
     - Confirmed: the hold bench read 1.39 LSB at ss_cold (0.36 at tt; CI). Mended by moving
       the tail source off the tail while the line records (a switch, with a sink that keeps
       the source saturated): 0.69 LSB at ss_cold (hold bench, schematic; design failures
       48-50), drawn in the array.
     - hold bench (CI, every corner).
   * - P4
     - CONV issued before the line has run out: a cell still tracking when busy rises misses
       the exit step and reads 10-18 mV high.
     - medium
     - Not gated in the logic, which sees neither RUN nor the line. CONV must follow RUN's
       fall by at least the stop latency (two WCLK periods) and 16 stage delays, as the
       datasheet states.
     - ``make stopphase`` (outside CI, convdelay bench; BUSY 8 ns after CONV, the logic's
       earliest). Run at tt and ss_cold with RUN just after a WCLK fall: CONV at the rule
       moves no held sample by more than 0.02 mV (0.04 mV at ss_cold); 8 ns early one window
       is still open (0.30 and 0.95 mV), 12 ns early nine are (2.4 and 1.7 mV), not 10-18 mV.
   * - P5
     - With the ramp line forced high, the buffer's stage 2 would sink 100-250 uA through the
       park switch if it were an NMOS common-source stage.
     - low
     - Not the case here: stage 2 is a PMOS common source into an NMOS sink on a fixed bias
       (nb), so the park switch carries the sink's ~40 uA.
     - rampbuf and noise benches (CI) with busy high; the recording-mode channel runs of the
       capture and span benches.
   * - P6
     - The larger dummy adds a level- and supply-dependent gain term of 0.5-0.75 %, most of
       the model's 1 % agreement.
     - low
     - The model's gain must come from block runs that include the write switch and the mode
       change.
     - The model bench (CI, every corner): its cells runs write the array through the switches
       and leave recording mode as a conversion does.
   * - P7
     - Every conversion bench is 512 ns longer, which the CPU budget did not count.
     - low
     - Measured in CI (README's table of bench minutes).
     - CI's own run.

Later changes not put to a reviewer
===================================

Three changes came after the review of the recording mode and were not given to a reviewer
of their own. None adds a control signal; each is covered by CI's runs at every corner.

.. list-table::
   :header-rows: 1

   * - Change
     - Why
     - Test or run that covers it
   * - The comparator's tail source is steered to a sink while the line records, by two
       switches on pk (cw_comp).
     - The tail source in triode on the tail held the sample's drift at 1.33 LSB at ss_cold
       (design failures 48-50).
     - hold bench (0.69 LSB at ss_cold), capture bench's ghost, trip sweep (outside CI).
   * - The array's comparators take their bias from a copy of vbp (cw_bcopy).
     - Their mode change pulled the vbp of the ramp legs and bent the ramp (design failures
       52).
     - model bench (ramp INL and gain), span and offset benches.
   * - The ramp buffer at twice the current, with a smaller Cc.
     - Its lag after the release was the ramp's INL at the slow corners (design failures 53).
     - rampbuf bench (phase and gain margin), model bench, noise bench.

Review of the corners, the drawn array, the model and the datasheet
===================================================================

The landed design with both configurations at SIGNOFF PASS went to a reviewer with the
netlists, the layout script, the benches, the model, the datasheet, the pending list and a
clean-clone CI run. The reviewer drove the channel with inputs that the benches never use
(sines, a pulse) and ran the project's own outside-CI targets.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - A sine of a few hundred MHz, 0.15 V about mid-span, written into the 16 cells and
       corrected cell by cell from two DC records, leaves 2-3 mV rms about a fitted sine (about
       five effective bits at 600 MHz), most of it in cells 0-7 (they close while window k+8
       opens) and in cells 14 and 15.
     - high
     - Not mended yet. The causes (the opening cell's kick on the input line, the aperture
       against level and slope) are to be found on a sine bench of the project.
     - None yet: no bench of the project drives a sine. Listed in signoff/pending.
   * - D2
     - The extracted array couples every hold node to the input line (about 1.5 fF), so about
       1 % of an input move after the close lands on every held sample.
     - high
     - Not mended yet: the layout must route the line away from the hold nodes or shield them.
     - ``make feedthrough`` (outside CI, extracted array), figures in signoff/pending.
   * - D3
     - A conversion started right after BUSY falls reads low: the ramp capacitor's charge
       dumped onto vrst at reset has not left vrst's decoupling at the next release, and the
       second record's held samples differ from the first's by up to 1.6 mV.
     - high
     - vrst's divider at a fifth of its resistance, so vrst settles well inside the shortest
       restart (design failures 58). The held samples' shift is partly mended by a faster
       copy of vbp for the array (59); 0.4-0.8 mV and 0.3-1.4 counts remain (make backtoback
       on 3c72db2), listed in signoff/pending.
     - restart bench (CI, every corner): the second ramp within 0.5 LSB of the first.
       ``make backtoback`` (outside CI, tt, ss_cold, ff_hot).
   * - D4
     - A crowd of cells firing together moves the ramp line by about 1 LSB at ss_cold, and it
       settles over about 100 ns.
     - medium
     - The ramp buffer's second stage at twice the current into a sink twice as wide (design
       failures 60), at the cost of a knee in the ramp below 0.12 V.
     - crowd bench (CI, every corner): fifteen cells firing together move the line by at most
       0.5 LSB against a run in which none fires. ``make rampkick`` (outside CI) for one cell.
   * - D5
     - CI's clean-clone run took 54 minutes and 244 CPU-minutes on the machine of that run;
       a 2-core machine would not finish it in CI's 120 minutes.
     - high
     - The searches start at each corner's answer, the capture's full run ends at the
       release, and signoff starts the longest benches first, gives the model fault four
       cores and runs the drawn array's configuration beside the channel's (design failures
       57). The same commit took 26.7 minutes and 123 CPU-minutes on this project's present
       machine, which is about twice as fast per run; with the changes and the two new rows,
       16.2 to 18.0 minutes and 103.9 to 114.4 CPU-minutes (clean-clone runs of 3c72db2
       and bef4c46).
     - A clean-clone ``.ci/run`` (README's table of bench minutes).
   * - D6
     - The pending list held items that are no row's unmet figure, among them a trip sweep
       that read the comparator's whole supply current as its tail current.
     - medium
     - The trip sweep reads the tail source's own current, which differs from the old figure
       by under 1 nA (design failures 56). The restart and crowd cases are rows now, and the
       outside-CI runs that stay in signoff/pending were rerun on 2026-12-21.
     - ``make sweeps``, ``make backtoback``, ``make feedthrough``; signoff/pending.
   * - D7
     - The netlists carry design history (cw_comp, cw_sample).
     - low
     - Not mended yet.
     - Reading.
   * - D8
     - The time base has no figure: the sample instants' spread under mismatch, their jitter
       and their drift with supply and temperature are not measured.
     - medium
     - Not mended yet: the delay line is to be drawn and its instants measured extracted.
     - None yet.
   * - D9
     - The logic's power (9.1 mW in the flow's report at 250 MHz) is ten times the analog
       channel's, and the datasheet compares the reference's power a channel with the analog
       channel alone.
     - low
     - Not mended yet.
     - The flow's power report.
