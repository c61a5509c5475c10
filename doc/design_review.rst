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
     - Short (0.18 um comparator, 0.15 um buffer), wide (27-30 um) pairs in weak inversion.
       The buffer's pair has its own n-well tied to its common source; the comparator's well
       is on VDD (see S1), which costs ~30 mV of headroom at the top of the range.
     - ``make sweeps`` (benches/trip_sweep.sp and benches/follower_sweep.sp at ss_cold; outside
       CI). Run: trip error 1.1 mV at most over 0.10-0.55 V; the comparator's tail current
       falls to 82 % of its value at 0.10 V at 0.55 V, a miss against the review's 90 %
       (listed in signoff/pending). The span bench's trips at 0.525 V at every corner (CI).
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
     - ``make runphase`` (benches/runphase.sp; outside CI). Run at tt only, RUN's fall swept
       +-300 ps around a WCLK rising and a falling edge in 20 ps steps (not 5 ps: each run of
       the whole line takes 15-25 s): shortest pulse on node 0 2175 ps against T/2 - 50 ps =
       2150 ps, no cell left near VCLR. Not run at ss_cold and ff_hot (listed).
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
     - The model bench (not built yet; listed in signoff/pending with this rule in its
       description).
