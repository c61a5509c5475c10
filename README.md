# cuewave

cuewave is an analog IP block on SKY130: a one-channel switched-capacitor waveform
digitizer for a particle-detector timing readout. A 50 ohm terminated input is written
into 16 sampling cells (100 fF each) by a 16-stage voltage-controlled delay line at up to
2 GS/s; each cell is cleared to a quiet reference just before its write window opens, so
a stored sample never carries the previous frame. On a stop, every cell is converted in
parallel by its own Wilkinson ADC: a per-cell comparator senses the hold capacitor
directly against one shared ramp while a 10-bit Gray counter (or 8-bit, with a 4 x
faster ramp) runs at a 250 MHz count clock, and each cell's code latch takes the count at
its comparator's first edge. The main concern is low noise on the stored sample.

The array has two modes, set by the logic's BUSY. While the line records (BUSY low) the ramp
line is parked at VDD and each comparator is a boosted source follower of its hold node, so
the node that senses the sample follows it within ~0.2 ns and a sample stops moving once its
window closes. On CONV the logic raises BUSY, waits 128 counts (512 ns) while the ramp line
returns to its 0.1 V start and the comparators settle, and then releases the ramp.

Everything analog is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1
and res_generic_po; the conversion logic is synthesisable SystemVerilog.

## Block diagram

```
 IN o--+------------- input line (16 taps) -------------------+
       |                     |                                 |
   cw_term 50 ohm     cw_sample x16: TG write switch + dummies,
       |                     |        clear switch to VCLR, 100 fF MIM
 VCM o-+                     | hold<k>
                      cw_comp x16: 5T OTA (PMOS pair in its own well), balanced
                             |        first stage, inverters -> comp<k>;
                             |        busy low: tail boost on, mirror diode clamped
 busy o--(logic's BUSY)------+------> cw_rampbuf: busy low parks the ramp line at VDD
 VCLR o--- clear switches; poly divider x 4/13 -> ramp start (0.1 V)
 WCLK o--[2-flop sync of RUN on WCLK fall]--[gate]--> cw_vcdl: 16 starved stages
 RUN  o--^                         VCTRL o--(V-to-I, floor current)--^  -> win/winb/clr<k>
 cw_bias: beta multiplier + start-up -> vbp, vbn, vbpc
 cw_ramp: cascoded PMOS legs Iu x (16 + trim<7:0>/4) (x4 in 8-bit mode) into 8 pF MIM,
          current dumped during reset -> cw_rampbuf (two-stage Miller follower) -> ramp line
 CCLK (250 MHz) -> cw_ctrl (rtl/): Gray counter, 16 code latches, sequencing (with the
                  wake-up before each release), trim, read
```

Blocks, one a file: `cells/cw_term.spice`, `cw_sample`, `cw_comp`, `cw_array` (16 cells and
an end dummy each side), `cw_vcdl` (with `cw_vsync`, `cw_dstage`, `cw_tap`), `cw_bias`,
`cw_ramp`, `cw_rampbuf`, and `cw_channel` (the whole analog channel); `rtl/cw_ctrl.sv`.

## Results

The table is CI's own, from `.ci/run` in a clean clone with an empty HOME of commit fd302b8,
whose circuits, benches and scripts are the ones here; later commits changed documents, the
reasons in the pending list and a plot's title (every run leaves the same tables in
`build/signoff/cuewave/spec/table.md` and `build/signoff/cw_array/spec/table.md`). Benches
that hold cw_array simulate the drawn array, extracted (capacitance only): bandwidth, offset,
capture with its ghost figure, span, and the array's own row. The other blocks are schematic
with estimated wire loads, and so are the one-cell hold bench and the noise bench's comparator
and buffer. Nothing here is from the model, which is not built yet. Worst corner over tt,
ss_cold, ss_hot and ff_hot unless the row names fewer.

| row | limit | worst figure (corner) | status in CI |
|---|---|---|---|
| delay per stage at the fast end of the control range (schematic with estimated wire loads) | at most 500 ps | 356.46 ps (ss_cold) | met on the schematic |
| delay per stage at the slow end of the control range (schematic with estimated wire loads) | at least 1000 ps | 1270.8 ps (ff_hot) | met on the schematic |
| -3 dB bandwidth from a 50 ohm source to the held sample, worst input level (extracted array) | at least 600 MHz | 922.15 MHz (ss_hot) | met on the schematic |
| stretch: bandwidth of at least 1 GHz | at least 1000 MHz | 922.15 MHz (ss_hot) | missed on the schematic (stretch) |
| input-referred noise of a held sample through ramp buffer and comparator: .noise estimate plus kT/C | at most 600 uV rms | 426.97 uV rms (ff_hot) | met on the schematic |
| cell-to-cell offset sigma over the 16 cells before pedestal subtraction, each mismatch sample (extracted array) | at most 8 mV | 4.6699 mV (tt sample 2) | met on the schematic |
| ramp INL over the 0.45 V range at 10 bits, on the model fed by this corner's block simulations | at most 3 LSB | none | not measured |
| stretch: ramp INL of at most 1 LSB | at most 1 LSB | none | not measured (stretch) |
| supply power while converting, transistors, without termination and logic | at most 2 mW | 0.8368 mW (tt) | met on the schematic |
| a fast edge captured by the 16 cells and converted with the ramp at 256 counts: step amplitude error | at most 5 % | 2.9302 % (tt) | met on the schematic |
| the same capture at every corner | at most 10 % | 7.6363 % (ss_cold) | met on the schematic |
| ramp buffer loop, loaded by the 16 comparators and the ramp line | at least 60 deg | 73.882 deg (ff_hot) | met on the schematic |
| ramp buffer loop, loaded by the 16 comparators and the ramp line | at least 10 dB | 21.875 dB (ff_hot) | met on the schematic |
| beta-multiplier reference: worst time to 95% of its final current over its start cases | at most 10 us | 0.63529 us (ss_hot) | met on the schematic |
| input-to-code gain of the model against the transistors at the same corner | at most 1 % | none | not measured |
| self-checking bench around the model, and the reset test in Icarus that fails on any unknown output | at most 0 | 0 (tt) | met |
| worst setup slack at the flow's slow and fast corners with a 5% derate | at least 0 ns | 0.21343 ns (tt) | met |
| worst hold slack at the flow's slow and fast corners with a 5% derate | at least 0 ns | 0.11639 ns (tt) | met |
| routing, design-rule and antenna violations after the kit's stock flow | at most 0 | 0 (tt) | met |
| a sample written while the input slews at 0.6 mV/ps moves by at most one 10-bit LSB from 0.2 to 5 ns after its window closes, both slopes (one cell, schematic) | at most 1 LSB | 1.3273 LSB (ss_cold) | missed on the schematic |
| clear-before-write: what a cell holds after a full-scale frame and after a zero frame differs by at most one 10-bit LSB | at most 1 LSB | 3.1912 LSB (ss_cold) | missed on the schematic |
| 0.125 and 0.525 V samples trip at least 5 mV inside the ramp's ends, every cell, WCLK high for 8, 8.5 and 9 stage delays (R2, R9, R11) | at least 5 mV | 12.678 mV (ff_hot) | met on the schematic |
| 0.125 and 0.525 V samples trip inside the ramp's ends, every cell of every mismatch sample: no code 0 or full scale | at least 0 mV | 1.468 mV (tt sample 1) | met on the schematic |
| cw_array (signoff/cw_array.toml): held sample less the input it was written from, when the ramp reaches it, at 0.125 and 0.525 V, worst cell (extracted array) | at most 9 mV | 3.4168 mV (ff_hot) | met |

signoff marks a row "on the schematic" while any block of its bench is schematic; the rows
of cw_array (bandwidth, offset, capture, ghost, span) ran on the extracted array, with the
termination, line, bias, ramp and buffer still schematic.

What is not met, not measured or not built stands in `signoff/pending` with its reason and
best figure. Two rows of the project are missed at ss_cold alone: the ghost (3.19 LSB) and the
drift after the close (1.33 LSB). At 1.62 V and -40 C the comparator's follower needs about
1.08 V of |Vgs|, so for the upper samples its tail and boost run in triode. The model's rows
(ramp INL, gain) wait for the model.

### The array

![cw_array layout](doc/plots/cw_array_layout.png)

`layout/cw_array.tcl` draws the array in Magic from the kit's device generators (`make
layout`; the picture is `make layout_plot`): 18 identical cells, 16 um by 62.3 um, in one
orientation, the two end cells as dummies. Each comparator's pair and mirror are
common-centroid (A A B B B B A A) with a dummy finger at each end, the hold node runs from
the switches through the MIM's top plate to the pair with no window or clear line across
it, and every cell has its well and substrate taps. `signoff/cw_array.toml` checks DRC, LVS
and extraction and holds one row on the array alone, the held sample's error when the ramp
reaches it.

### Bench minutes in CI

Each run is one ngspice thread; the figures are each run's span from its folder's files in
the clean-clone run above, which had the machine to itself, so they are close to its CPU time
(277 CPU-minutes of user time in all, flow and tests included). They are over the aim of 150
CPU-minutes and 30 minutes on 8 cores (listed in `signoff/pending`). The offset bench's ten
mismatch samples, each three whole-channel conversions at the product's clock, and the span
and capture benches at four corners make up nine tenths. Most of a conversion's time is its
record, at the solver tolerance that the held samples need (`doc/failures.rst`, 43); the first
run at the product's clock took 400 run-minutes.

| bench | runs | minutes |
|---|---|---|
| bandwidth | 4 | 0.9 |
| bias | 4 | 0.1 |
| capture | 4 | 54.2 |
| flow | 1 | 9.1 |
| hold | 4 | 2.4 |
| logic | 1 | 0.3 |
| noise | 3 | 11.9 |
| offset | 10 | 111.3 |
| power | 1 | 4.5 |
| rampbuf | 4 | 0.2 |
| span | 4 | 75.2 |
| vcdl | 4 | 3.9 |
| all of cuewave.toml | | 274.0 |

![capture at tt](doc/plots/capture_tt.png)

The captured edge at typical (`doc/plots/capture_tt.png`, drawn by `scripts/plot_capture.py`
from the capture bench's `capture.json` of the CI run above; extracted array, the line at
496 ps a stage): a 0.3 V step with a 100 ps edge through 50 ohm, placed between cells 7 and 8
of the last frame, read as 8-bit codes less the pedestal run's codes. Cells within 1.5 ns of
the edge are left out of the step figure (design review R10). The step reads 291.2 mV for
300.0 mV applied, 2.93 % low.

## Set-up on a fresh machine

The tools come with the machine: ngspice 45 (with d_cosim), Icarus Verilog, Magic, Netgen,
KLayout's Python module in `$PYTHON_EXE`, the SKY130 kit in `$PDK_ROOT`,
OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, the project's sign-off command, which the
project needs and does not contain. Both commands below install the Python packages they use
(numpy, scipy, pytest, matplotlib) with `make setup`, and draw the array first.

- The main job, the fast-edge capture at typical, printing the 16 codes and writing a plot of
  the captured edge to `doc/plots/capture_tt.png`:

      make capture

- The tests, as CI runs them (the measurement code's tests, then `signoff run`, whole, on every
  configuration in `signoff/`, then the pending list):

      bash .ci/run

On this machine (8 cores) `.ci/run` took 47.6 minutes in a clean clone with an empty HOME,
277 CPU-minutes of user time, against an aim of 30 minutes and 150 CPU-minutes (listed in
`signoff/pending`). cw_array ended SIGNOFF PASS and cuewave SIGNOFF OPEN.

`signoff run` ends with its verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, with its reason.

## Where things are

| folder | what |
|---|---|
| cells/ | the analog blocks, one subcircuit a file, sizes explained beside the devices |
| benches/ | plain ngspice benches, one a row of the specification or of the project; the outside-CI configurations (crossings, sweeps, shift) |
| scripts/ | the command benches (capture, span, offset, power and model), the noise sum, their measurement code, the model's long records, the plots |
| model/ | the Python model of the channel (`doc/model.rst`), fed by the model bench |
| layout/ | the array's Magic script (kit device generators) and its LVS netlist writer |
| rtl/, tb/ | the logic, its d_cosim wrapper, its self-checking bench and reset test |
| flow/ | the OpenROAD-flow-scripts configuration and the script that runs it |
| signoff/ | the configuration, the locked limits, the pending list |
| tests/ | tests of the measurement code; tests/faults/ the planted faults |
| doc/ | design review, design failures, crossings, the model, plots |
