cuewave datasheet
=================

cuewave is a one-channel switched-capacitor waveform digitizer for a particle-detector timing
readout, built on SKY130 as hand-written SPICE and synthesisable SystemVerilog. A 50 ohm
terminated input is written into 16 sampling cells of 100 fF by a 16-stage
voltage-controlled delay line at up to 2 GS/s. On a stop, each cell is converted in parallel
by its own 10-bit Wilkinson ADC: a comparator in the cell senses the hold capacitor directly
against one shared ramp, and the cell's code register takes the count of a Gray counter
running at 250 MHz when its comparator fires.

Each cell is cleared to a quiet reference (VCLR) during the stage before its write window
opens. A stored sample therefore never carries the previous frame, and a reconnecting cell
kicks the input line by an amount that does not depend on what it held. While the line
records, the comparator of each cell is a boosted source follower of its hold node, so the
node that senses the sample follows the input and is still when the window closes.

Block diagram
-------------

::

   IN o--+-------------- input line (16 taps) -------------------+
         |                      |                                 |
     cw_term 50 ohm      cw_sample x16: write switch with dummies,
         |                      |        clear switch to VCLR, 100 fF MIM
   VCM o-+                      | hold<k>
                         cw_comp x16: PMOS-input OTA, inverters -> comp<k>
                                |        (BUSY low: boosted follower)
   VCLR o--- clear switches; poly divider x 4/13 -> ramp start (0.1 V)
   WCLK o--[two-flop synchroniser of RUN on WCLK's fall]--[gate]--> cw_vcdl, 16 stages
   RUN  o--^                      VCTRL o--(V-to-I, floor current)--^  -> windows, clears
   cw_bias: beta multiplier with start-up -> vbp, vbn, vbpc
   cw_ramp: cascoded PMOS legs Iu x (16 + TRIM/4), x4 in 8-bit mode, into an 8 pF MIM
            -> cw_rampbuf (two-stage Miller follower) -> ramp line to the 16 comparators
   CCLK o--> cw_ctrl: Gray counter, 16 code registers, sequencing, trim, read

The drawn block is cw_array: the 16 cells (write switch, hold capacitor and comparator) with
an end dummy on each side, all in one orientation on one pitch.

Operation
---------

A record, its stop, the conversion and the read follow each other as below. Times are for
the product's clock: 500 ps a stage, WCLK at 16 stage delays (8 ns), high for about 8.5.

::

   WCLK   _|~~~~~~~~|________|~~~~~~~~|________|~~~~~~~~|____________________________
   RUN    ~~~~~~~~~~~~~~~~~~~~~~\_______________________________________________________
   line   ..frame n-1..|..frame n...........|..frame n+1 (last)..|  stopped
   CONV   ___________________________________________________________/~\_____________
   BUSY   ____________________________________________________________/~~~~~~~~~~~~\__
   ramp   parked at VDD .............................................\_0.1 V_/ramp/~~

Write. WCLK runs down the line; cell k tracks the input while tap k is high and samples at
tap k's falling edge. Its clear pulse ends before its window opens.

Stop. RUN passes a two-flop synchroniser on WCLK's falling edge and then gates WCLK, so the
line carries only whole pulses. The frame that is held is the one written by the WCLK pulse
whose falling edge is the second WCLK falling edge after RUN falls. Cell k closes about
1.13 ns plus k stage delays after that edge (1.30 ns at ss_cold), so the 16 samples span
1.1 to 8.6 ns after it. Depending on RUN's phase against WCLK, the last sample is taken
between T + 8.6 ns and 2T + 8.6 ns after RUN falls (17.4 to 24.4 ns at tt over eight
phases, stopphase run, extracted array). The one-period uncertainty goes only when RUN is
timed against WCLK.

Convert. CONV must follow RUN's fall by at least two WCLK periods and 16 stage delays, so
that the last window has closed (the logic does not see RUN or the line). At that delay no
held sample moved by more than 0.04 mV; 8 ns earlier one cell was still tracking and moved by
0.3 mV at tt and 0.95 mV at ss_cold (convdelay run, extracted array). On CONV the logic
takes MODE8 and TRIM, raises BUSY, presets every code to full scale, waits 128 counts
(512 ns) while the array leaves its recording mode and the ramp line settles at 0.1 V, and
releases the ramp. The ramp runs for 1024 counts (4.096 us), or 256 in 8-bit mode with a
four times larger current. A cell already high at the release reads 0, a cell that never
fires reads full scale, and a cell's first edge sets its code. The synchroniser adds a
fixed two counts, which the pedestal removes. BUSY falls at the last count, and a new CONV
may follow at once: the ramp's reset level has settled by the next release, 532 ns later at
the earliest.

TRIM sets the ramp's slope. The ramp current is a copy of the bias reference's unit current,
which moves with temperature and supply while the 8 pF MIM does not, so a held code gives
another slope at another temperature or supply. TRIM must therefore be found at the temperature
and supply that the chip runs at, in the mode that it converts in, and found again when either
moves. On a chip it is found from conversions of DC levels at IN. Two levels near the ends of
the span (0.125 and 0.525 V, say), converted at a code at which no cell reads full scale, give
the slope in volts a count and, with the synchroniser's two counts taken off, the ramp's start.
The slope goes as 16 + TRIM/4, so they give the code that takes the ramp to 0.54 to 0.55 V at
the last count, which is where the project's trim search puts it. At that code every cell must
read below full scale at 0.525 V. A code found at 27 C and 1.8 V and then held leaves the top
of the input span unconverted at -40 C: the ramp ends below it, and a sample there reads full
scale in every cell.

Read. With CCLK running, ADDR<3:0> selects a cell and D<9:0> shows its binary code five
CCLK cycles (20 ns) later. 8-bit codes are zero-extended.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - IN
     - analog in
     - input, 0.125 to 0.525 V, 50 ohm to VCM
   * - VCM
     - analog in
     - return of the termination, 0.325 V (decoupled on the board)
   * - VCLR
     - analog in
     - clear reference of the cells, 0.325 V; the ramp start is 4/13 of it, from a divider
       that draws ~26 uA
   * - VCTRL
     - analog in
     - delay-line control, 0.6 to 1.4 V; 500 ps a stage or less at its high end (1.4 V),
       1000 ps or more at its low end (0.6 V)
   * - WCLK
     - digital in
     - write clock, period 16 stage delays, high about 8.5 of them
   * - RUN
     - digital in
     - high records; its fall stops the line after two WCLK falling edges
   * - CCLK
     - digital in
     - count clock, 250 MHz
   * - RST_N
     - digital in
     - asynchronous reset of the logic, low active
   * - CONV
     - digital in
     - rising edge starts a conversion
   * - MODE8
     - digital in
     - 8-bit conversion (256 counts, four times the ramp current), taken at CONV
   * - TRIM<7:0>
     - digital in
     - ramp current Iu (16 + TRIM/4), taken at CONV; reset value 128. Found at the
       temperature and supply of use and found again when either moves (Operation, Convert)
   * - ADDR<3:0>
     - digital in
     - cell to read
   * - BUSY
     - digital out
     - high from CONV until the last count
   * - D<9:0>
     - digital out
     - code of the addressed cell, binary
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Results
-------

The table is written by ``scripts/results_table.py`` from the values of a clean-clone
``.ci/run`` of bef4c46 on 2026-12-21 (``build/signoff/cuewave/spec/values.csv``), at the four
corners tt, ss_cold (ss, 1.62 V, -40 C, passives high), ss_hot (ss, 1.62 V, 85 C, passives
high) and ff_hot (ff, 1.98 V, 85 C, passives low), and the offset bench's ten fixed-seed
mismatch samples at tt. "extracted" marks a row whose bench holds the drawn array (with the
other blocks schematic), "model" a figure of the Python model fed by that corner's block runs,
and "logic" the logic's bench and flow. Every row is met. The two stretch rows, which gate
nothing, are missed: bandwidth 927 MHz against 1 GHz (ss_hot), and ramp INL 1.05 to 1.85
against 1 LSB.

The main figures, worst corner first where it matters:

- sampling: 500 ps a stage (2 GS/s) at every corner, with VCTRL set for it; the control
  window gives 199-356 ps a stage at its fast end and 1271-2625 ps at its slow end (vcdl bench);
- bandwidth from the 50 ohm source to the held sample: 927 MHz at ss_hot, 1.53 GHz at tt;
- noise of a held sample: 411 uV rms at ff_hot, 287 uV rms at tt (an estimate that takes the
  ramp legs' white noise only, see Limits of the design);
- cell-to-cell offset before pedestal subtraction: 2.88 to 4.62 mV sigma over the ten samples;
- ramp INL: 1.05 to 1.85 LSB at 10 bits (model), most of it a knee below 0.12 V, under the
  input span; the model's gain within 0.39 % of the transistors';
- a 0.3 V step captured at 8 bits: 1.07 % low at tt, 1.25 % at worst;
- ghost (what a cell holds after a full-scale and after a zero frame): 0.71 LSB at worst
  (ss_cold), 10-bit;
- a conversion at the shortest restart after another: its ramp within 0.35 LSB of the first's
  (ss_hot); fifteen cells firing together move the ramp line by 0.41 LSB at worst (ss_cold);
- power while converting: 1.06 mW at tt, without the termination and the logic.


.. include:: results.rst

Curves
------

The plots are drawn by the project's scripts from the runs named under each (``make plots``
after ``make check``, ``make curves``, ``make vctrl_sweep`` and ``make model_plots``).

.. figure:: plots/capture_tt.png

   A 0.3 V step with a 100 ps edge through 50 ohm, captured by the 16 cells at 2 GS/s and
   converted at 8 bits, codes less the pedestal run's (capture bench, tt, extracted array,
   the clean-clone run of bef4c46).

.. figure:: plots/pulse_tt.png

   A detector-like pulse (0.3 V, 0.4 ns rise, 2 ns decay) on a 0.175 V baseline, captured
   and converted at 8 bits (pulse bench, tt, extracted array, ``make curves``).

.. figure:: plots/bandwidth.png

   Track-mode response from the 50 ohm source to the hold nodes of cells 0 and 15 at the
   three input levels (bandwidth bench, tt and ss_hot, extracted array, the clean-clone run
   of bef4c46).

.. figure:: plots/vctrl.png

   Delay a stage against VCTRL (vctrl_sweep bench, tt, ss_cold and ff_hot, schematic with
   estimated wire loads, ``make vctrl_sweep``).

.. figure:: plots/model_ramp_inl_tt.png

   The ramp's deviation from its best-fit line at 10 bits (model bench, tt, model fed by the
   whole-channel ramp run, CI's clean-clone run of 105db03, before the ramp buffer's change
   of 1d572a8, which put a knee below 0.12 V: 1.12 LSB at tt now against 0.86 then).

.. figure:: plots/model_linearity_tt.png

   DNL and INL of every cell from a slow input sweep through the model (``make linearity``,
   tt, model).

.. figure:: plots/noise.png

   Input-referred noise of a held sample by term (noise bench, tt, ss_hot and ff_hot, an
   estimate from .noise plus kT/C, extracted array with schematic buffer and comparator,
   the clean-clone run of bef4c46).

.. figure:: plots/cw_array_layout.png

   The drawn array: 16 cells and an end dummy on each side on a 16 um pitch, 288.2 um by
   62.3 um (``make layout_plot``).

The logic
---------

cw_ctrl goes through the kit's stock OpenROAD flow (sky130hd, CCLK at 4 ns) by
``flow/run_flow.sh``. The routed block has 1711 instances (348 flip-flops and 664 other logic
cells, the rest taps, clock and timing buffers) on 16323 um2 of cells in a 40327 um2 die, and
the flow's power report gives 9.1 mW at 250 MHz with its default switching activity. Worst
setup slack is +0.213 ns and hold slack +0.116 ns over the slow and fast corners with a 5 %
derate, with no routing, design-rule or antenna violation (the clean-clone run of
bef4c46).

The model
---------

The Python model (``model/cuewave.py``, described in ``doc/model.rst``) holds per-cell gain and
pedestal, each sample instant's time-step error, the kT/C noise of the real hold node, the
ramp's nonlinearity, the comparator's trip shift and the conversion noise, each taken from a
block run at the corner. Against whole-channel conversions at 0.175 and 0.475 V, which never
feed it, its input-to-code gain agrees within 0.39 % at every corner (model bench, the
clean-clone run of bef4c46). Through the model at tt, on the model fed by CI's run of 105db03,
before the ramp buffer's change (``make linearity``, ``make sine``,
``make calibration``): DNL 0.037 LSB and INL 0.094 LSB at worst over the 16 cells within
the input span, 7.3 ENOB for a 0.19 V sine at 1 and 31 MHz (8.2 to 8.4 after a per-cell
offset and gain calibration, which leaves 0.28 mV of static error and 323 uV rms of random
error). The noise of the held sample and of the conversion (309 uV rms at tt, an estimate)
sets the calibrated figure. That estimate takes the ramp legs' white noise only, so the
calibrated figure leaves out the ramp current's flicker noise.


Departures from the 130 nm reference sampler
--------------------------------------------

The reference is the four-channel, 256-cell sampler of "10-20 GS/s Sampling chip, Minimum
specifications" (section 1 for its figures, section 2 for its I/Os, section 3 for its
modes), built in a commercial 130 nm RF CMOS process. cuewave is one channel of the same
kind on SKY130, and departs from it as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 40

   * - Item
     - Reference sampler
     - cuewave
     - Why
   * - Sampling rate
     - 10 GS/s
     - 2 GS/s (500 ps a stage)
     - The line's stages reach 199 ps (ff_hot) to 356 ps (ss_cold) a stage at the fast end
       of VCTRL (vcdl bench), far from the 100 ps that 10 GS/s needs; 500 ps is inside the
       control range at every corner.
   * - Cells, channels
     - 256 cells, 4 channels
     - 16 cells, 1 channel
     - The first silicon proves the cell, the line and the converter; a longer array and
       more channels repeat the drawn cell.
   * - Record length
     - 25.6 ns
     - 8 ns
     - 16 cells at 500 ps.
   * - Analog bandwidth
     - 2 GHz
     - at least 600 MHz (worst corner, extracted)
     - Matched to 2 GS/s; the write switch is sized for the 0.525 V top of the span at
       1.62 V.
   * - Input range
     - 0 to 0.7 V
     - 0.125 to 0.525 V (0.4 V)
     - The comparator's PMOS pair senses the hold node directly and must stay in its range
       at 1.62 V and -40 C; the ramp runs 0.1 to 0.55 V.
   * - Sampling window
     - adjustable 500 ps to 2 ns, with a control for each edge
     - about 8.5 stage delays (4.25 ns), set by WCLK's high time
     - Each window opens softly and closes hard; its length follows the clock.
   * - Write timing
     - delay line locked to a 40 MHz write clock
     - delay line set by VCTRL from outside, WCLK at 16 stage delays
     - An on-chip delay-locked loop is later work.
   * - Conversion
     - Wilkinson, 1-2 GHz internal ring oscillator, 2 us, 12-bit bus
     - Wilkinson, 10 bits (or 8), 250 MHz count clock from the bench, 4.096 us (1.024 us)
     - A count clock from outside keeps the first design free of an oscillator's
       start-up and its coupling into the hold nodes; 10 bits at 250 MHz fit a 4 us
       conversion.
   * - Ramp
     - external capacitor or internal ramp, its current and buffer bias from pins
     - internal: trimmed current (TRIM, 8 bits) into an 8 pF MIM and an on-chip buffer
     - The trim replaces the external current; the bias reference is on chip.
   * - Readout
     - 40 MHz read clock, token passing, 12-bit bus
     - ADDR selects a cell, D<9:0> valid 20 ns later at CCLK
     - One channel needs no token.
   * - Supply
     - 1.2 V
     - 1.8 V (1.62 to 1.98 V)
     - SKY130's core devices.
   * - Power
     - 40 mW a channel
     - 1.06 mW while converting at tt (no termination, no logic)
     - 16 cells and a slow count clock.


Limits of the design
--------------------

Every figure above says where it comes from. The drawn array is simulated from Magic's
extraction (capacitance only), with each device's identical fingers merged into one instance;
the termination, the delay line, the bias, the ramp and its buffer are schematics with
estimated wire loads. The hold bench (drift after the close) is one schematic cell. The
model's figures come from the Python model, fed by block runs at the same corner.

The noise row is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise of this clocked circuit is the sum of .noise runs at the
operating points that matter plus the kT/C of the real hold node. For the same reason the
sampling jitter is not simulated. The sampling instants move with the input level by at most
4 ps between the capture bench's 0.175 and 0.475 V records at any corner.

The noise estimate takes the ramp legs' current noise as white, from its density at 1 MHz. It
leaves out the ramp current's flicker noise, which is common to the 16 cells and grows with
the code. A conversion of a DC level sees it on top of the estimate.

These are open, each in ``signoff/pending`` with its figure:

- The comparator's tail current at a 0.55 V input at ss_cold, 83.1 % of its value at 0.10 V
  (70.2 % at sf, 1.62 V, -40 C) against the 90 % that the review asks (trip sweep, the tail
  source's own current); the trip error stays under 2 mV.
- A conversion started right after BUSY falls: its ramp now starts where the first one did
  (restart row), but the second record's held samples sit 0.4 to 0.8 mV higher, so a
  0.325 V sample reads 0.3 to 1.4 counts above the first conversion's code on average at
  ff_hot, tt and ss_cold (``make backtoback`` on 3c72db2, whose circuits bef4c46 keeps).
- A held sample moves by about 1 % of an input step that comes after its window closes
  (1.5 fF of wiring from the input line to each hold node; ``make feedthrough``).
- No bench drives the channel with a sine yet, so the dynamic error of the stored sample at a
  few hundred MHz has no figure of the project's own.

The sequencing runs outside CI were made on 2026-12-21: ``make backtoback`` on 3c72db2, and
``make feedthrough`` and ``make rampkick`` on the circuits of aedccae, before the changes to
vrst's divider, the vbp copy and the ramp buffer (the feedthrough is the wiring's coupling,
which none of them touches, and the crowd bench in CI now holds the kick of many cells).
``make stopphase`` ran before the comparator's tail change, on the same delay line and
logic. The corner crossings (``doc/crossings.rst``) name the commits they ran on.
