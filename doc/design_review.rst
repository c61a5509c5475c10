Design review of the plan
=========================

Before any design work the plan was reviewed by reviewers who had no part in it and were
given only the requirements and the plan; they worked concrete cases through it and
reported faults that they could show. A second review of the plan added cases S1 and S2.
Each row names the test, bench or make target that covers it, and whether that has been
run; results are in the datasheet and in the runs named there.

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
     - Minimum-length (0.15 um), wide (27 um) pairs in weak inversion, each in its own n-well
       tied to its common source; W*L = 4 um^2.
     - ``make sweeps`` (benches/follower_sweep.sp, benches/trip_sweep.sp at ss_cold; outside
       CI, result recorded in the datasheet). The span bench's trips at 0.525 V at every
       corner (CI).
   * - R2
     - Ramp start and slope move with the bias over corners; a mid trim can't reach 0.55 V in
       1024 counts at ss_cold; no trim source; reset sinks the 8-bit current into vrst.
     - high
     - vrst = VCLR x 4/13 from a poly divider, MIM-decoupled; ramp current dumped during
       reset; 6-bit trim I = Iu (16 + code) from the logic's register; a ramp-only trim
       search in each command bench that needs a calibrated slope.
     - span bench (CI, every corner): trim search in both modes prints its codes and the ramp
       at count 0 and at the last count.
   * - R3
     - RUN falling near a WCLK rising edge leaves a runt pulse on node 0; clr_1 fires with no
       window after it.
     - high
     - RUN through a two-flop synchroniser on WCLK's falling edge, then a glitch-free gate.
     - ``make runphase`` (benches/runphase.sp, RUN's fall swept +-300 ps around a WCLK rising
       edge at tt; outside CI, result recorded).
   * - R4
     - The record ends one whole WCLK period earlier or later depending on RUN's phase.
     - medium
     - Fixed stop latency from R3's synchroniser; the datasheet states the trigger-to-record
       relation.
     - Not run yet: the capture with RUN swept across one WCLK period is a later make target
       (listed in signoff/pending).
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
     - vcdl bench (CI, every corner) at both window ends; ``make vctrl_sweep`` (outside CI).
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
     - (case did not hold)
     - None needed: in the five-transistor OTA the ramp-side drain saturates against the tail
       while the ramp is below the sample, so the hold-side device carries half the tail
       current and the tail stays at hold + |Vgs| throughout; it does not follow the ramp.
       Seen on the schematic (sample + comparator, tt): the tail moved 0.8 mV and the hold
       node 0.15 mV between sampling and trip for a 0.525 V sample.
     - span bench (CI, every corner): per-cell gain and margin at 0.525 V; the capture's step
       error (CI).
   * - S2
     - The model's gain check compared the model with the very block runs that feed it.
     - high
     - The reference gain comes from whole-channel conversions at two unclipped input levels,
       read as codes at the same corner and trim, not used to set the model's parameters.
     - The model bench (not built yet; listed in signoff/pending with this rule in its
       description).
