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
 cw_ramp: cascoded PMOS legs Iu x (16 + trim<5:0>) (x4 in 8-bit mode) into 8 pF MIM,
          current dumped during reset -> cw_rampbuf (two-stage Miller follower) -> ramp line
 CCLK (250 MHz) -> cw_ctrl (rtl/): Gray counter, 16 code latches, sequencing (with the
                  wake-up before each release), trim, read
```

Blocks, one a file: `cells/cw_term.spice`, `cw_sample`, `cw_comp`, `cw_array` (16 cells and
an end dummy each side), `cw_vcdl` (with `cw_vsync`, `cw_dstage`, `cw_tap`), `cw_bias`,
`cw_ramp`, `cw_rampbuf`, and `cw_channel` (the whole analog channel); `rtl/cw_ctrl.sv`.

## Results

Every figure below is from the schematic (every block on transistors, estimated wire
loads), from `signoff run signoff/cuewave.toml` at the commit that added this table
(worst corner over tt, ss_cold, ss_hot and ff_hot unless a row names fewer); nothing here
is from the model or from an extracted layout yet. CI's own run leaves the same table in
`build/signoff/cuewave/spec/table.md`.

| row | figure | limit | corners | result |
|---|---|---|---|---|
| delay line, fast end (vcdl_fast_end) | 356 ps (ss_cold) | <= 500 ps | all | met |
| delay line, slow end (vcdl_slow_end) | 1271 ps (ff_hot) | >= 1000 ps | all | met |
| bandwidth, 50 ohm source to hold | 1000 MHz (ss_hot) | >= 600 MHz (stretch 1000) | all | met on the schematic; extracted: pending (array not drawn) |
| input-referred noise (estimate: .noise + sampled track noise) | 459 uV rms (ff_hot) | <= 600 uV | tt, ss_hot, ff_hot | met |
| offset sigma over 16 cells, 10 mismatch samples | 6.99 mV (worst sample) | <= 8 mV | tt | met on the schematic; extracted: pending |
| ramp INL (model) | none | <= 3 LSB (stretch 1) | all | pending: the model is not built |
| power while converting | 0.80 mW | <= 2 mW | tt | met |
| capture, typical (8-bit, logic in d_cosim) | 1.13 % | <= 5 % | tt | met |
| capture, every corner | 4.40 % (ss_cold) | <= 10 % | all | met |
| ramp buffer phase margin | 81.1 deg (ff_hot) | >= 60 deg | all | met |
| ramp buffer gain margin | 26.3 dB (ff_hot) | >= 10 dB | all | met |
| bias start-up | 0.64 us (ss_hot) | <= 10 us | all | met |
| model gain against transistors | none | <= 1 % | all | pending: the model is not built |
| logic bench and reset test | 0 failures | 0 | once | met |
| flow setup slack (slow, fast, 5 % derate) | 0.196 ns | >= 0 | once | met |
| flow hold slack | 0.101 ns | >= 0 | once | met |
| flow routing, DRC and antenna violations | 0 | 0 | once | met |
| ghost (project's row) | 2.91 LSB (ss_hot) | <= 1 LSB (10-bit) | all | unmet, pending |
| span margin (project's row) | 12.1 mV at tt; -0.05 mV at ss_cold; top cells at full scale at ss_hot | >= 5 mV | all | unmet, pending |

What is not met or not built stands in `signoff/pending` with its reason.

![capture at tt](doc/plots/capture_tt.png)

The captured edge at typical (`doc/plots/capture_tt.png`, drawn by `scripts/plot_capture.py`
from the capture bench's `capture.json` of the same signoff run; schematic): a 0.3 V step
with a 100 ps edge through 50 ohm, placed between cells 7 and 8 of the last frame, read as
8-bit codes less the pedestal run's codes. Cells within 1.5 ns of the edge are left out of
the step figure (design review R10).

## Set-up on a fresh machine

The tools come with the machine: ngspice 45 (with d_cosim), Icarus Verilog, the SKY130 kit
in `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, the project's
sign-off command, which the project needs and does not contain. Python packages:
`python3 -m pip install numpy scipy pytest matplotlib`.

- The main job, the fast-edge capture at typical, printing the 16 codes and writing a
  plot of the captured edge to `doc/plots/capture_tt.png`:

      make capture

- The tests, as CI runs them (the measurement code's tests, then `signoff run`, whole, on
  every configuration in `signoff/`, then the pending list):

      make check

On this machine (8 cores) `.ci/run` took 42 minutes in a clean clone with an empty HOME,
against an aim of 30: the whole-channel conversions of the capture and span benches at four
corners and the ten 10-bit mismatch runs of the offset bench dominate. It ends SIGNOFF OPEN:
everything that fails stands in `signoff/pending`.

`signoff run` ends with its verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, with its reason.

## Where things are

| folder | what |
|---|---|
| cells/ | the analog blocks, one subcircuit a file, sizes explained beside the devices |
| benches/ | plain ngspice benches, one a row of the specification |
| scripts/ | the command benches (capture, span), the noise sum, their measurement code |
| rtl/, tb/ | the logic, its d_cosim wrapper, its self-checking bench and reset test |
| flow/ | the OpenROAD-flow-scripts configuration and the script that runs it |
| signoff/ | the configuration, the locked limits, the pending list |
| tests/ | tests of the measurement code; tests/faults/ the planted faults |
| doc/ | design review, design failures, plots |
