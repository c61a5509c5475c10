Design failures
===============

Each design failure met while building cuewave, with its cause and fix. Figures are from
schematic simulations (``signoff sim``, or plain ngspice decks on the same models) at the
corner named.

Comparator (cw_comp)
--------------------

1. **No trip at the bottom of the span at ff_hot; 50 mV late at tt.** The NMOS mirror was
   long and narrow (W=2, L=4, Vgs ~0.83 V at tt), above the tail node at a 0.125 V sample
   (0.125 V + |Vgs_p|, ~0.86 V at tt and ~0.53 V at ff_hot), so the hold-side device had no
   Vds. Fix: mirror W=20 L=1 in weak inversion (Vgs ~0.45 V at tt), and a first stage that
   follows the OTA's output, whose high level is the tail: a current-source-loaded inverter
   with the mirror's current density, which trips where the OTA balances. Trip error at
   ss_cold over 0.10-0.55 V: 1.3 mV at most (benches/trip_sweep.sp).
2. **OTA gain of 7.** The 0.15 um pair's output resistance set it. Fix: pair L = 0.18 um
   (gain 16 at tt, 11 at ff_hot), which also raises W*L to 4.9 um^2.
3. **Dummy comparators with a floating tail.** The end dummies of the array had vbp tied to
   VDD, leaving their tail nodes floating and slowing every operating point. Fix: the
   dummies are biased like the other cells; their outputs are unloaded.

Sampling cell (cw_sample)
-------------------------

4. **Clear too weak for a one-stage clear pulse.** With a W=1 um clear switch a 0.4 ns clear
   left 100 mV of a cell's history at ss_hot (W=2: 16 mV). Fix: W=4 um (0.3 mV).

Delay line (cw_vcdl, cw_dstage, cw_tap, cw_vsync)
-------------------------------------------------

5. **V-to-I out of headroom at ss_cold, 1.62 V.** A source follower and resistor into a pfet
   diode flattened at ~14 uA; the fast end was 698 ps. Fix: VCTRL across the resistor into
   an nfet diode, a mirrored copy and a wider pfet diode.
6. **Slow end too fast at ff_hot (1158 ps).** The V-to-I still conducted at 0.6 V. Fix:
   10 uA subtracted at the V-to-I node, which raises its threshold.
7. **Soft window opening took 3-8 ns and never reached VDD at ss_cold.** The current limiter
   on the output side kicked its bias line through 16 gates. Fix: limiter at the supply
   side, switch at the output, 0.8 pF on the limiter bias lines.
8. **Soft edges then too fast (0.66-0.94 ns).** Fix: limiters resized; 1.2-2.7 ns.
9. **Slow end 1091 ps at ff_hot with the real bias.** The beta multiplier runs high there.
   Fix: floor current reduced to 0.8 of the unit.
10. **Pulse high time grew by 6 % of a stage a stage at ss_cold.** The clear gate's input
    loaded a stage's inner node more than its tap. Fix: a smaller clear-gate input (2 %).
11. **Slow-end measure failed at ss_cold.** The bench's WCLK period was shorter than 16 stage
    delays and pulses merged. Fix: T = 40 ns there, synchroniser preset by .ic.

Bias, ramp and ramp buffer (cw_bias, cw_ramp, cw_rampbuf)
--------------------------------------------------------

12. **Bias stuck at ~0.1 uA at ss_cold.** The start-up nfet fed vbp into vbn, and at ss_cold
    vbp sits below vbn. Fix: the start-up pulls vbp to VSS.
13. **Start-up load out of the model's range.** An L = 30 um pfet has no model bin (the
    longest is 20 um). Fix: four L = 20 um devices in series.
14. **Ramp slope 1.33 x the design value with C_r = 6 pF.** Fix: C_r = 8 pF (code 18 at tt).
15. **Buffer input stage without headroom at ff_hot.** A plain NMOS-mirror load sits above
    the pair's source at a 0.1 V input. Fix: a folded-cascode first stage.

Logic (cw_ctrl) and its flow
----------------------------

16. **Setup failures at the slow corner (ss, 1.60 V, -40 C):** a Gray-to-binary chain and
    increment built as a ripple (-5.55 ns), a combinational ADDR-to-D mux (-2.5 ns), a
    parity tree in the Gray next state (-1.2 ns), the start fanning out to 176 flops through
    a slow cell (-0.24 ns), and smaller paths. Fix: a binary count split in two halves with
    a registered carry and a registered Gray copy one XOR behind it, a 5-stage read
    pipeline, registered enables, one flop per phase.
17. **Asynchronous inputs budgeted against the clock tree.** Their input delay, tied to the
    tree, added its latency against a 2 ns max delay. Fix: plain -clock for those inputs.
18. **Simulator traps:** Icarus 13's fork/join_none in an automatic task shared the last
    call's arguments (per-slot driver processes instead); $isunknown on a concatenation
    returned 1 (a packed wire is checked); an asynchronous reset driven low at time 0 gave
    no edge (the bench drives X then 0).

Benches and whole-channel runs
------------------------------

19. **meas lines read as figures.** ngspice's meas prints 'name = value', which signoff reads
    as a figure. Fix: meas output redirected or figures computed by vector arithmetic
    where a stray name would matter.
20. **Noise bench: 9 minutes and no trip point.** A DC sweep over the whole bench to find the
    comparator's trip point solved every block at each step. Fix: the OTA is balanced by a
    DC-only feedback (1 GH) from its output to the buffer's input; 30 s a corner.
21. **Buffer noise overstated.** The buffer's output noise integrated unfiltered to 10 GHz
    (357 uV at tt) was added to the comparator's. Fix: buffer and comparator simulated
    together; the buffer's noise reaches the figure filtered by the comparator.
22. **Whole-channel runs at 4 s a simulated nanosecond.** The transient's step was capped at
    50 ps and the count clock's 500 analog edges a microsecond forced more. Fix: the step
    cap at 1 ns, and CCLK, which only the logic sees, as a digital clock in XSPICE.
23. **Input level 14 mV off.** A 10 ohm VCM reference resistor in series with the 50 ohm
    termination moved IN from 0.175 to 0.161 V. Fix: 0.5 ohm (a decoupled board reference).
24. **Every code 0 in the first capture.** In the operating point the logic's outputs show
    low, so the ramp was released and its capacitor settled near 1.3 V; the reset could not
    pull it down before the conversion. Fix: the ramp node starts at its reset level (.ic);
    the read steps ADDR every 32 ns for the logic's 5-stage read pipeline.
25. **Capture 8.9 % high at tt.** After a fast input change the comparator's tail lagged
    the hold node by 1-3 ns, and the pair's gate-to-well and gate-to-source capacitance
    (the well was on the tail) carried the rest of its movement onto the sample after the
    window closed: 33 mV 1.5 ns after a 0.3 V step. Fix: the pair's well on VDD and a
    20 uA tail (12 mV at 1.5 ns, 3.6 mV at 3 ns); see the design review, S1. What is left
    shows in the ghost figure.
26. **Top of the span at full scale** (superseded: the trim now aims at 0.55 V and never past it, see 38). With the ramp trimmed to end at 0.55 V, 0.525 V
    samples tripped at 0.535-0.547 V (pedestal, buffer lag and comparator delay), past the
    last count in some cells. Fix: the trim aims the last count at 0.56 V, and the capture
    reads codes in LSB of the trimmed ramp's measured slope.
27. **Whole-channel conversions at 7 minutes a simulated microsecond.** The bench's write
    clock kept toggling the stopped line's input stage, 170 edges a microsecond. Fix: the
    benches stop the write clock once the line has stopped.
28. **Offset and power measured nothing.** The deck computed VDD/2 from a node it had not
    saved. Fix: the node is saved.
29. **Offset row not judged.** The row belongs to cw_array, which was hidden inside the
    listed cw_channel. Fix: the blocks are listed and cw_channel is included above them.
30. **d_cosim time reversals** (superseded: each reversal is now judged against the CCLK edges it spans). The Icarus shim reports an error when ngspice rejects a step
    after the logic advanced. Fix: reversals shorter than 0.1 ns (no clock edge fits) are
    logged; any longer one fails the run (tests/test_cwmeas.py).

Sensing node while the line writes (ghost and drift after the close)
--------------------------------------------------------------------

The hold bench (benches/hold.sp) slews the input at 0.6 mV/ps through window 8's close and
reports how far the held sample moves 0.2-5 ns after it. With the first cut's comparator it
moves 9.7 mV for a rising input and 5.2 mV for a falling one (22 and 12 LSB, tt, schematic).
The hold drives the pair's diode side (M1), so the tail sits at hold + |Vgs1| whether the ramp
is below the sample (ramp-side device in triode, equal currents) or above it (M1 takes the
whole tail). The tail can't follow a 0.18 V move in 300 ps; it settles over ~3 ns after the
close, and M1's gate-source capacitance (~7 % of the hold node) carries it onto the sample.
Three attempts within the five-transistor comparator, each on the hold bench at tt with the
changed comparator in place of cw_comp:

31. **Attempt 1: inputs swapped** (ramp on the diode side, hold on the output side). The ramp
    then sets the tail while the line writes, and the drift fell to 0.39 mV rising and
    0.11 mV falling. During the conversion, though, the tail follows the rising ramp, and the
    floating hold rode up with it by 9-17 % of the ramp's travel (19.8 mV for a 0.325 V
    sample at its trip, tt, in a study deck that is not kept: one comparator against a 10-bit
    ramp from a bench source). That is a gain error of 1.1-1.2 on every code: the capture's
    step error and the top of the span (0.525 V would trip near 0.56-0.57 V) both fail.
    Rejected.
32. **Attempt 2: a faster tail.** First-stage input a quarter of its size (W=1.25 L=1, with a
    quarter of the load current) and the tail at 40 uA: 8.1 mV rising, 4.5 mV falling.
33. **Attempt 3: a faster mirror.** Mirror W=5 L=1 or W=10 L=0.5 (with the first stage
    scaled): 8.2 mV rising, 5.4-5.9 mV falling, and the offset budget would lose 1-2 mV.
    No size in this topology removes the tail's large-signal recovery.
34. **Fix: a recording mode.** While the logic's BUSY is low the ramp buffer parks the ramp
    line at VDD, so the ramp-side device is off and M1 is a source follower with no mirror in
    the tail's path. That alone left 4.3 LSB at tt. A boost source on the tail and a clamp on
    the mirror's diode node (whose slow pole otherwise reaches the hold through M1's drain
    overlap) brought it to 0.5 LSB. On the way: an L=2 boost put so much drain junction on the
    tail that 1.7 LSB stayed at tt; a W=24 boost moved the sample by -3 to -27 mV over the
    corners when the array left recording mode, W=12 by -1 to -15 mV; switching the boost at
    its gate (a transmission gate to vbp, a pull-up to VDD) dumped ~3 pC into vbp each time
    busy fell (design review P1), so the gate stays on vbp and a W=16 pfet switches the
    boost's source; a 200 fF gate capacitor on vbp in every cell keeps the tail's swing,
    which reaches vbp through the boost's overlap, from moving vbp. Result on the hold bench
    (schematic): 0.38 (tt), 1.41 (ss_cold), 0.58 (ss_hot) and 0.07 (ff_hot) LSB. At ss_cold
    the boosted tail of a high sample sits within ~0.1 V of VDD (1.62 V), where the tail and
    boost leave saturation; that corner stays listed with its figure.
35. **Sample shifted when the array leaves recording mode.** The tail falls from
    hold + |Vgs1| at the boosted current to its value at 10 uA, and the clamped diode node
    rises to its working level; the net moved every sample by -10 to -18 mV at tt (pedestal
    bench with the recording-mode run and the mode change). The shift is nearly the same at
    every level, so the NMOS dummy switch takes it back: W = 3.4 um for 2.5 um (about +11 mV
    a micrometre) leaves -9.4 to +2.2 mV at the conversion over the four corners and the
    three levels (pedestal bench, schematic). The drawn array adds 0.55 fF from each hold
    node to the ramp line inside the pair, so the ramp line's fall from VDD at the mode change
    moves the extracted samples by a further 3-5 mV.
36. **Span ends: samples spread away from VCLR.** In the first cut's span bench at ss_hot
    (WCLK 12 ns, 8-bit ramp) 0.125 V samples were stored below the ramp's 0.100 V start
    (cells already high at release) and 0.525 V samples tripped at 0.550-0.554 V, about 27 mV
    above the input. The terms measured apart were much smaller: the write switch and the
    comparator left -7.9 mV at 0.125 V and +2.3 mV at 0.525 V on a sample written in one
    window (the first cut's cells, read 5 ns after the close, tt), and the comparator trips
    1.1-1.3 mV late at the 10-bit slope and 5.1-5.6 mV late at the 8-bit slope (trip_ramp
    bench, tt). The spread is symmetric about VCLR (0.325 V), where the clear leaves every
    hold one stage before its window opens, so we took it for the tail's lag of the drift case
    again, grown by the record's back-to-back clears; no run separated it. The recording mode
    (34) removes that lag, and the span bench at the product's clock judges what is left.
37. **Capture stopped: sample instants moved between its runs.** With the recording mode and
    the drawn array the capture's three records put cell 15's close up to 51 ps apart (a
    0.175 V against a 0.475 V record, tt, extracted), growing ~3 ps a stage from cell 8 on,
    and the bench's 50 ps check stopped it. The followers' tails swing with the input in every
    frame and reach vbp through the boosts' overlap, and the delay line's bias comes from the
    same reference; that is our reading, not yet shown by a run that separates it. The step
    figure needs only every cell to stay on its side of the 1.5 ns guard, so the bench now
    allows a tenth of the guard and prints the largest move (capture.instant_move_ps). The
    level-dependent instant itself is listed in signoff/pending.
38. **No trim code lands the ramp's end in 0.54-0.55 V at ff_hot.** With the trim aimed at
    0.55 V and never past it, the 8-bit ramp at ff_hot ends at 0.5306 V with code 5 and at
    0.5507 V with code 6 (capture bench's trim search, CI's run): the current is I = Iu
    (16 + code), so near code 5 one step is 1/21 of the ramp, ~20 mV, twice the window. At tt
    a step is ~13 mV, and a landing there is luck too. Not mended: the trim needs a finer
    step where the ramp runs fast (more fixed legs with a smaller unit, or a seventh bit in
    the logic's trim register), which changes cw_ramp and cw_ctrl. The capture and span
    benches stop at ff_hot with these figures. Fix: the trim counts quarter units, TRIM<7:0>
    and I = Iu (16 + code/4), with the old legs moved up two bits. The two new legs (1/4 and
    1/2 Iu, and their 8-bit twins of 3/4 and 3/2 Iu) come from one 4 Iu stack that feeds 16
    identical cascodes; 44 devices in all. A first try ratioed the cascodes by width, but in
    weak inversion their threshold moves with W, and they gave 0.68-1.14 Iu for 1/4-3/2 Iu, so
    the ramp's end fell from one code to the next. A step is now 4.8-5.1 mV at ff_hot and
    3.1 mV at tt (ramp bench, 10- and 8-bit). Where a single-E leg takes over from a stack
    (codes 31 to 32, 63 to 64, 127 to 128) the step is about 2.5 normal ones, 12.6 mV at ff_hot
    from 31 to 32, because a series stack carries 3.5-7 % less than its share. The searches
    found 21 (ff_hot), 72 (tt) and 179 (ss_cold), away from those codes.
39. **Capture at tt reads the step 7.9 % low** (277.7 mV for 301.4 mV applied, capture bench,
    CI's run, extracted array, 496 ps a stage): the first cut read 1.13 % at a 12 ns write
    clock on the schematic, and the recording-mode cells read 2.68 % on that old bench.
    Cause: the capture reads its codes in LSB of the trim search's ramp, and that
    search ran the ramp with BUSY high from the start, whereas the channel's ramp starts after
    the wake-up. The two ramps ended 17 mV apart (0.545 and 0.562 V, code 19, 8-bit, tt). Fix:
    the trim search runs the whole channel with BUSY raised WAKE + 2 counts before the release,
    as the logic does. The held step at the release is now 299.3 mV for 301.4 mV applied and
    the capture reads 3.48 % at tt (extracted array; 2.93 % in CI's run, with the buffer of
    46). Most of what is left comes in the conversion: the low cells trip 13.8 mV above their
    held sample and the high cells 2.7 mV, read against a straight line through the ramp's
    start and end (capture bench, tt).
40. **Benches stopped at their record check.** The check wants the line's first pulse to be
    write-clock pulse 0; in 7 of the offset bench's 10 mismatch samples, in span at tt and in
    capture at ss_hot cell 0 first closed two periods late, so the synchroniser started in its
    stopped state. Its start depends on the operating point of the whole channel. The rows
    that need those runs are listed as not measured; the next step is a defined start for the
    synchroniser in the benches (as the vcdl bench presets it), not a looser check. Fix: every
    whole-channel deck presets the synchroniser to its run state (q1 = q2 = 0), as the vcdl
    bench does. The check stays as it was.
41. **Setup slack of the logic -0.228 ns** at the flow's slow corner after the wake-up counter
    was added to cw_ctrl (+0.196 ns before): its compare and decrement sit on one path. Fix:
    the wake-up counts up in two 4-bit halves, with the carry and the last count flagged a
    cycle ahead. Setup slack +0.274 ns, hold +0.089 ns, no routing violation (flow), and the
    logic bench has no failure.
42. **Bench inputs off by the termination's tolerance.** In the span bench at ss_hot every
    0.125 V cell was below the ramp's start and every 0.525 V cell past its end, at every
    duty case. The benches set the generator's EMF to 2 V - VCM, which is right only for a
    50 ohm termination. With high poly the termination is about 62 ohm, so IN sat at 0.105 and
    0.544 V (a divider of 0.553 at ss_hot and 0.526 at ss_cold, against 0.5). The hold bench
    slewed 5-10 % too fast for the same reason. Fix: each whole-channel bench and the hold
    bench measure the divider at their corner (an operating point of cw_term) and set the EMF
    from it, so IN takes the level. The channel digitizes the voltage at IN; the gain from a
    50 ohm source's EMF to IN moves with the poly corner.
43. **Bench CPU time.** 77 % of the time points of a 10-bit conversion fall in the record
    (2-40 ns), where trtol=1 is needed: trtol=2 and 3 moved the held samples by up to 0.9 and
    3.6 mV (0.325 V record, tt, extracted). The conversions now record one frame before the
    converted one (0, 1 and 3 frames before it gave trips within 0.2 mV) and cap the solver's
    step at 16 ns where no logic runs (4 ns before, trips 0.04 mV apart). One 0.325 V
    conversion took 316 CPU-seconds before and 137 after, on a shared machine.
44. **Ghost and drift at ss_cold** (ghost 3.19 LSB in CI's run, 2.74 before the buffer's
    change in 46, capture bench, extracted; drift 1.33 LSB, hold bench, schematic). At 1.62 V
    and -40 C the follower's |Vgs| is about 1.08 V, so a 0.36 V sample puts the tail at 1.44 V,
    and the tail source and the boost keep 0.18 and 0.17 V, both in triode. After the close the tail settles by a further 4 mV over 5 ns and
    vbp by 3 mV, and the sample follows through M1's gate-source capacitance by 0.6 mV
    (hold bench, falling input, ss_cold). The ghost's cell-to-cell scatter at ss_cold (0.1 to
    1.2 mV between the zero and full runs) has not been separated from the solver's. Not
    mended: the cure is a smaller |Vgs| in the follower's path (a tail bias of its own with a
    lower saturation voltage, as R1 also needs), not a size in this topology. Both rows stay
    listed at ss_cold. (Later the drift was mended another way, 48-50; the ghost stays
    listed.)
45. **R1: the comparator's current at the top of the range at ss_cold** (82.5 % at 0.55 V of
    its value at 0.10 V, against 90 %; trip_sweep bench, schematic). Every mirror of vbp has the
    reference's saturation voltage, so sizes alone move little. Three attempts on the trip
    sweep at ss_cold, each alone: the tail source at W=32 L=4 (the same W/L, longer), 86.0 %;
    the pair's well on the tail, 88.4 %; the pair at W=54, 89.6 %. The tail at W=32 L=4 with the
    pair at W=54 gives 92.3 %, but it doubles the pair's gate load on the hold node and its
    coupling to the tail, which the drift and ghost rows pay for, and the well on the tail
    was given up once already for the ghost (25). Not taken. The trip error stays at 0.9-1.3 mV
    in every case, so the comparator still trips where it should.
46. **Span ends under mismatch: the ramp's start moved with the buffer's offset.** In CI's
    offset bench (tt, ten mismatch samples, extracted array) the ramp started at 0.094 to
    0.110 V, 5.5 mV sigma about 0.1 V. In two samples one 0.125 V cell tripped 1 mV below the
    start (code 0), and one sample stopped because its start was past R2's 0.11 V. The top held
    21 mV or more in every sample. The start is vrst plus cw_rampbuf's input offset, and the
    fold sinks (W=20 L=1, whose mismatch reaches the input at about twice their weight, their
    gm over the pair's) and the W=30 L=0.15 pair made most of it. Fix: every nb device at L=2
    (W doubled, the same W/L) and the pair at W=60 L=0.3. The start now spans 0.096 to
    0.107 V (3.8 mV sigma), every cell of every sample trips inside the ramp (1.47 mV at
    least), and the offset sigma is 2.70-4.67 mV (offset bench, tt, ten samples). Phase margin
    74-78 deg, gain margin 22-25 dB at the four corners (rampbuf bench). The cost: the pair's
    higher |Vgs| leaves the buffer's tail 88.7 % of its current at 0.55 V at sf 1.62 V -40 C
    (follower sweep, a crossing), under the 90 % that R1 asks. A pair at W=60 L=0.2 kept 92 %
    there, but in one mismatch sample a 0.125 V cell tripped below the ramp's start.
47. **CI over its CPU budget** (277 CPU-minutes in the clean-clone run of fd302b8, against
    150). Three causes, each measured on one run at tt. Magic writes every finger of a drawn
    device as its own transistor (1098 in the array, 2.5 times the schematic), and device
    evaluation is three quarters of a run's time. A frame written before the converted one
    doubled each record, and the record is half of a conversion. The noise bench searched
    its operating point five times with 2000 iterations allowed before gmin stepping, 40 s
    each. Fixes: the benches simulate the extracted array with each device's identical
    fingers as one instance with m and mult (492 instances; an operating point of the
    channel agrees within 2 uV, trips within 1.3 mV, which is the solver's own spread at
    trtol=1); records of a DC level write one frame with every hold starting at the level
    (a synchroniser preset lets one pulse through); runs of a level below the top end once
    the ramp has passed it by 50 mV; the VCTRL and trim searches start near the corner's
    answer; the noise bench keeps the default iteration limit (identical figures, 82 s
    against 244 s) and 10 points a decade. The capture bench keeps a frame written through
    the line before its last one: with the holds alone set to the first level, the ghost
    read 0.69 LSB against 0.47 (tt). A one-pulse conversion at tt took 87 CPU-seconds
    against about 160, and an offset sample 7 CPU-minutes against 11. The solver's device
    bypass was tried and dropped: it moved the ramp's end by 2.2 mV. CI's clean-clone run of
    6ba3312 then took 41.4 minutes and 198 CPU-minutes, with the model bench (19 run-minutes)
    and its fault (25) added: offset 61, span 32 and capture 31 run-minutes, against 111, 75
    and 54. Still over the aim; not mended further.
48. **The drift at ss_cold, attempt 1: a smaller tail source.** On the hold bench at ss_cold
    the drift is the tail still settling 0.2 to 0.5 ns after the close. With vbp held by an
    ideal source it grew to 1.44 LSB, so vbp is not the cause. About 20 fF of the tail's
    83 fF is the tail source's channel, in triode within about 0.2 V of VDD. Less follower
    current made the drift worse (boost W=6, 1.80 LSB; W=18, 1.15; W=24, 1.08), so the
    follower needs its gm more than its sources need saturation, and the pair's well on the
    tail gave 3.88 LSB. The tail source at W=8 L=1 (the same W/L, a quarter of the area) gave
    0.67 LSB at ss_cold, 0.25 at tt and 0.06 at ff_hot (hold bench, schematic), but ran
    12.6 uA instead of 10.3 and kept only 75.5 % of its current at 0.55 V (trip_sweep,
    ss_cold; 82.5 % before). Rejected for R1.
49. **Attempt 2: the tail source disconnected from the tail while recording.** A pfet switch
    (W=16 L=0.15, gate pk) between the tail source and the tail, open while busy is low, and
    the boost at W=15 to keep the follower's current: 0.71 LSB at ss_cold, 0.22 at tt, 0.08
    at ff_hot (hold bench, schematic), 81.7 % on the trip sweep at ss_cold. While parked the
    tail source's drain sat at VDD in full triode, and its move into saturation when busy
    rose pulled vbp down by 48 mV (pedestal bench, 0.525 V, tt, one cell; 14 mV before).
    Rejected for that kick.
50. **Fix: the tail source steered to VSS while recording.** Attempt 2 with an nfet (W=1
    L=0.15, gate pk) that sinks the tail source's current to VSS while parked, so the source
    stays saturated and its gate charge hardly changes at the exit (vbp dips 11 mV on the
    same bench). The tail source is W=20 L=2.5 (the same W/L) and keeps 83.1 % of its current
    at 0.55 V (trip_sweep, ss_cold). Drift 0.69 LSB at ss_cold, 0.59 at ss_hot, 0.21 at tt,
    0.07 at ff_hot (hold bench, schematic). The rising input's drift at ss_hot grew from
    0.54 LSB, because vbp no longer moves with the tail, and vbp's recovery had partly
    cancelled the tail's settling. The 0.525 V pedestal at ss_cold rose from +2.2 to +4.3 mV,
    the mode-exit shift changed by less than 1.3 mV at every corner and level (pedestal
    bench), trip error is 1.1 to 1.7 mV and noise at tt 313 uV (314 before). It costs about
    17 uA a cell at tt while the line records. At ff_hot the pedestal bench's held value
    jumps by 9 mV between runs, before and after the change, while the exit shift stays
    put: that bench is sensitive there, which is not yet explained.
51. **The new tail's first layout failed DRC** four ways: the tail source's gate contact row
    within 0.21 um of the switch's poly ends (the source moved down 0.25 um); a 0.9 um notch
    between the tail's and the pair's wells, under the 1.27 um spacing (one well covers
    both, on VDD); a met1 notch at the small nfet's source tie (the tie is as tall as its
    via); and no p-tap within 15 um of that nfet (LU.2; a tap under its source). The cell
    grew from 58.0 to 62.3 um in height on the same 16 um pitch; the array passes DRC and
    LVS and its held_sample row (1.98-3.41 mV at tt, ss_hot and ff_hot, limit 9 mV).
52. **Ramp INL 5.4 LSB at tt on the model** (model bench: 5.42 at tt, 3.53 at ss_cold, 4.60 at
    ff_hot). The slope fell by about 4 % over a 10-bit conversion at tt. As BUSY rises the 18
    comparators switch their boost sources off, and the boosts' gate capacitance pulled vbp
    from 0.520 to 0.508 V (tt). vbp is the beta multiplier's core node and settles with about
    1 us, so at the release it was still 10 mV low and the ramp legs on it carried more
    current early in the conversion. The same disturbance depended on the record and the held
    levels, so at ss_cold the conversions' ramps ran 6.2 and 9.0 mV above the model's ramp
    run (1.14 % gain error). Fix: the array's comparators on a vbp of their own (cw_bcopy, a
    copy of the reference's vbp branch fed from vbn), which recovers in about 80 ns against
    the cells' 3.6 pF. The bow is gone (slope change under 0.2 % at tt) and the gain error is
    0.41 % at tt and 0.10-0.22 % at the other corners (model bench, before 53).
53. **Ramp INL 5.5 LSB at ss_cold after 52**: a knee, not a bow. After the release the ramp
    line waited about 20 ns at 0.1 V before it followed the ramp, the lag of a follower whose
    unity-gain frequency was 3.5 MHz at ss_cold (5.6 MHz at tt, rampbuf bench); from count 20
    on the ramp lay within 0.13 LSB of its line. Halving Cc alone took the phase margin to
    51 deg (ff_hot). Fix: the buffer's first stage at twice the current (tail 10 uA), its second
    stage at twice the current to keep its pole ahead, Cc 0.8 pF and Rz 3.4 kohm, the park
    switch at W=4: unity gain at 7.3 MHz (ss_cold) to 15.4 MHz (ff_hot), phase margin 63.6 to
    68.9 deg, gain margin 15.5 dB or more (rampbuf bench), ramp INL 0.80 LSB at ss_cold and
    1.23 LSB at ss_hot (model bench).
54. **A conversion started right after BUSY falls does not read as the one before it** (design
    review P1; make backtoback, extracted array, logic in d_cosim, 0.325 V, 10-bit, run before
    50 and 52). At the end of a conversion the reset switch joins the 8 pF ramp capacitor (at
    about 0.55 V) to vrst, whose 3.9 pF decoupling and ~14 kohm divider take about 180 ns (tt)
    to 240 ns (ss_cold) a time constant to return to 0.1 V. BUSY's fall also moved vbp by
    18 mV (tt). With the next release 692 ns after BUSY fell, the ramp started 6.9 mV (tt) and
    16.1 mV (ss_cold) high and ran 1.8 % and 3.5 % slow; a 0.325 V sample read 1.4 to 5.9
    counts above the first conversion, and 7.1 counts above after a 3 us pause. Not mended:
    the candidates are a stiffer vrst (a lower divider or a buffer) and a logic rule for the
    least time from BUSY's fall to the next release. The vbp part of it may be what 52 took
    off the ramp's bias; the run has not been repeated since.
55. **The ghost at ss_cold was the solver's scatter** (2.21 LSB in CI's run of 6ba3312, capture
    bench, extracted). The cells' differences between the run after a full-scale frame and
    the one after a zero frame scattered by about +-0.4 mV, and one cell read -0.97 mV. The
    same two decks at a relative tolerance of 1e-4 instead of the default 1e-3 gave +0.30 to
    -0.21 mV, 0.68 LSB, and moved the zero run's holds by up to 0.83 mV. Fix: the capture
    bench's zero and full runs take reltol=1e-4, at about twice their time. In CI's run of
    105db03 the ghost is 0.24 to 0.68 LSB at the four corners, and the capture bench took 56
    run-minutes against 31.
56. **The trip sweep's tail figure was the comparator's whole supply current.**
    benches/trip_sweep.sp read the current in the comparator's VDD pin, which feeds the
    output branch and the inverters as well as the tail source. The bench now reads the tail
    source's own drain current from a copy of XMT in the deck, its drain held at the cell's ts
    by a unity-gain source (signoff supplies cw_comp from its own file, so nothing can sit in
    series with XMT). On the bench's deck with device probes the copy agrees with XMT's
    current and with the sum of the pair's currents to six digits (ss_cold and sf 1.62 V
    -40 C). With the ramp 50 mV above the level the output stage is static, so the old figure
    was already the tail's within 0.6 nA. The tail keeps 83.1 % of its 0.10 V current at
    0.55 V at ss_cold, 70.2 % at sf 1.62 V -40 C and 99.1 % at tt, with trip errors of 1.1,
    1.7 and 1.2 mV (trip_sweep, schematic, working tree of 2026-12-21). R1's tail stays open
    at both cold corners at 1.62 V.
57. **CI over its time aim** (design review D5: 54 minutes and 244 CPU-minutes on the machine
    of that run). The same commit took 26.7 minutes and 123 CPU-minutes (user and system
    time) in a clean clone on this project's machine of 2026-12-21, so most of the gap is
    the machine. Of the rest, the faults ran after every bench, and signoff gave each of the
    three faults a third of the cores, so the model fault's four corners ran two at a time
    (7.4 minutes). Fixes: signoff starts the longest benches first, the channel's
    configuration runs on 1.5 times the machine's cores so that the model fault's corners
    run at once, and the drawn array's configuration runs beside it on two; the trim and
    VCTRL searches start at each corner's answer (two runs where three were needed, one
    for VCTRL at tt), the model bench's ramp search from the same codes, and the capture
    bench's full run ends at the ramp's release.
58. **A conversion restarted right after the one before it started high** (design review D3;
    make backtoback on the circuits of aedccae, extracted array: the second ramp started
    6.8 mV high at tt, 14.5 mV at ss_cold and 2.6 mV at ff_hot, and the codes read 11.1,
    28.1 and 2.8 counts low on average). At every reset the 8 pF ramp capacitor, near 0.55 V,
    is joined to vrst, whose 3.9 pF decoupling it lifts by ~0.3 V, and the divider's
    13 kohm Thevenin resistance took ~170 ns a time constant to bring it back. The new
    restart bench (two releases at the shortest restart that the logic allows, 532 ns from
    the last count to the next release) read 36 LSB at tt and 64 LSB at ss_cold. Fix: the
    divider's 13 poly units at l=20 instead of l=100 (2.7 kohm Thevenin, ~26 uA from VCLR):
    0.017 LSB at tt and 0.13 LSB at ss_cold (restart bench, extracted array). The backtoback
    run then starts the second ramp within 0.02 mV of the first.
59. **The second record's held samples sit ~1.2-1.5 mV above the first's** (make
    backtoback, 0.325 V, tt). It is common to every cell: about 0.4 mV is there at the close
    and about 0.5 mV more comes with the exit step when busy rises. BUSY's fall pulls the
    array's vbp copy (vbpa) by ~20 mV, and at 5 uA cw_bcopy's diode brought it back over
    ~250 ns a time constant, so vbpa was still 20 mV off when the second record closed.
    Attempt 1: cw_bcopy at four times its current, as four copies of the reference branch
    (a single W=16 diode fell in another model bin and put vbpa 39 mV below vbp, which
    raised every comparator's current). The shift falls from 1.53 to 1.22 mV and the codes
    read 2.6 counts above the first conversion's on average (backtoback, tt, with the first
    try of 60's buffer; 2.4 counts on 1d572a8). A look at the waveforms (cell 5, tt) then
    showed that the two records close on the same sample: the second one drifts up by
    0.55 mV after its close, while vbpa, still 12 mV high 50 ns after BUSY fell, settles,
    and its exit step is 0.3 mV smaller, with vbpa 2.6 mV high when busy rises. Attempt 2:
    16 times the current (80 uA): 0.65 mV and 1.06 counts (2 at most; 1.44 counts at
    ss_cold and 0.31 at ff_hot on 3c72db2). A 10 pF MIM on vbpa
    gave 0.99 mV at 4 times the current and 0.73 mV at 16 times (backtoback, tt, working
    tree of 2026-12-21), so the cap was left out. What still reaches vbpa is the cells' own
    settling after the mode change.
60. **Fifteen comparators firing together moved the ramp line by 0.67 LSB at ss_cold** (crowd
    bench, extracted array, with the changes of 58 and 59: 0.46 LSB at tt, 0.56 at ss_hot,
    0.22 at ff_hot). The line dips for ~10 ns from ~6 ns after the comparators' outputs cross
    VDD/2, against the buffer's output impedance at that speed. Attempt 1: XPO and XNO at
    twice the width and current and a 0.8 pF MIM on the buffer's output gave 0.27-0.39 LSB,
    but XPO's doubled gate on stage 1's output slowed the line after the release: ramp INL 6.2
    LSB and restart 1.5 LSB at ss_cold (a clean-clone .ci/run of dd6a25e on 2026-12-21).
    Attempt 2: the MIM alone on the old second stage left 59.3 deg of phase margin at ff_hot
    (55.3 deg with 1.6 pF), under the 60 deg row. Attempt 3, kept: stage 2 at 80 uA through a
    W=640 sink with XPO as it was, and the park switch at W=8: 0.29 LSB at tt, 0.44 at
    ss_cold, 0.35 at ss_hot and 0.14 at ff_hot, phase margin 70.8 to 75.1 deg, ramp INL 1.05
    to 1.85 LSB (1.25 at worst before), restart 0.35 LSB at worst (signoff sim, working tree
    of 2026-12-21). A W=320 L=1 sink of the same current, with half the capacitance on the
    line, left the INL at 0.72 LSB but the crowd at 0.62 LSB at ss_cold: the sink's
    capacitance on the line does most of the work, and the knee after the release is its cost.
