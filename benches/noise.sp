* noise: input-referred noise of a held sample through ramp buffer and comparator (an estimate)
* the cells alone, from their files (inside cw_array they are drawn and extracted)
.include $ROOT/cells/cw_sample.spice
.include $ROOT/cells/cw_comp.spice
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise of this clocked circuit is estimated from four small-signal .noise runs, each on
* the real circuit at the operating point that matters:
*   hold_uv   the sampler in track mode (50 ohm source, termination, write switch, hold node
*             with its comparator): noise at hold_k integrated 10 Hz - 100 GHz. Frozen when the
*             switch opens, this is kT/C_eff of the real node plus the source's share.
*   comp_uv   ramp buffer and comparator together, balanced at 0.325 V (the OTA's output fed
*             back to the buffer's input at DC only): noise at the comparator OTA's output
*             integrated 10 Hz - 10 GHz, divided by the squared gain A(10 Hz) from the buffer's
*             input; the buffer's noise reaches it filtered by the comparator, as in use
*             (R6). comp_in_uv is ngspice's inoise_total over the same band, printed only to
*             show why it is not used (it integrates the flat input noise to 10 GHz).
*   buf_uv    the ramp buffer's own output noise at the ramp line, integrated 10 Hz - 10 GHz
*             unfiltered, printed for information (it is inside comp_uv already).
*   ramp_si   white current noise of the ramp legs (A^2/Hz at 1 MHz) into the held ramp node,
*             and ramp_cf, the capacitance that the ramp current charges (from .ac); the post
*             script turns them into the ramp's noise over a 10-bit conversion, S_i t / (2 C^2).
* The post script (scripts/noise_post.py) prints total_uv = sqrt of the sum of the squares.
Vdd vdd 0 {vdd}
* busy: the logic's BUSY level (high = converting) from a 1 kohm driver
Vbusy cbusy_s 0 {vdd}
Rbusy cbusy_s cbusy 1k
Vcm vcm0 0 0.325
Rcm vcm0 vcm 0.5
Vclr vclr0 0 0.325
Rclr vclr0 vclr 10
XB vbp vbn vbpc vdd 0 cw_bias

* ---- 1: sampler in track mode: the whole array, all windows open, input at 0.325 V
Vg gen 0 dc 0.325 ac 1
Rg gen in 50
XT in vcm cw_term
Vwin von 0 {vdd}
Rwin von wonx 100
Vwb voff 0 0
Rwb voff woffx 100
* recording mode while the cells track: busy low, ramp line parked at VDD
Vrb rbusy 0 0
Vr1 rs1 0 {vdd}
Rr1 rs1 ramp1 1k
XA in vclr ramp1 vbp rbusy
+ wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx
+ woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx
+ woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ vdd 0 cw_array

* ---- 2: ramp buffer and comparator together: the buffer drives the ramp line and the 18
* comparator inputs (17 with their holds parked above the span), one comparator's hold node is
* a real cw_sample in hold at 0.325 V. The buffer's input is AC-coupled to the test source (1 F)
* and DC-fed from the measured comparator's OTA output through 1 GH, so the OTA sits balanced
* (its output at the ramp level) while the loop is open at 10 Hz and above.
Vh2 hs2 0 0.325
Rh2 hs2 hold2 1e12
XS2 in2 hold2 woffx2 wonx2 woffx2 vclr vdd 0 cw_sample
Vin2 in2 0 0.325
Vwo2 woffx2 0 0
Vwn2 wonx2 0 {vdd}
Vrp rp2s 0 dc 0 ac 1
Rrp rp2s rp2r 20
Crp rp2r bufin 1
Lfb xc2.d2 bufin 1e9
XF bufin ramp3 vbp cbusy vdd 0 cw_rampbuf
Rw_ramp3 ramp3 ramp3a 20
Cw_ramp3 ramp3a 0 60f
XC2 hold2 ramp3a vbp cbusy out2 vdd 0 cw_comp
Vpk pk0 0 0.6
Rpk pk0 pk 1k
XL0 pk ramp3a vbp cbusy l0 vdd 0 cw_comp
XL1 pk ramp3a vbp cbusy l1 vdd 0 cw_comp
XL2 pk ramp3a vbp cbusy l2 vdd 0 cw_comp
XL3 pk ramp3a vbp cbusy l3 vdd 0 cw_comp
XL4 pk ramp3a vbp cbusy l4 vdd 0 cw_comp
XL5 pk ramp3a vbp cbusy l5 vdd 0 cw_comp
XL6 pk ramp3a vbp cbusy l6 vdd 0 cw_comp
XL7 pk ramp3a vbp cbusy l7 vdd 0 cw_comp
XL8 pk ramp3a vbp cbusy l8 vdd 0 cw_comp
XL9 pk ramp3a vbp cbusy l9 vdd 0 cw_comp
XL10 pk ramp3a vbp cbusy l10 vdd 0 cw_comp
XL11 pk ramp3a vbp cbusy l11 vdd 0 cw_comp
XL12 pk ramp3a vbp cbusy l12 vdd 0 cw_comp
XL13 pk ramp3a vbp cbusy l13 vdd 0 cw_comp
XL14 pk ramp3a vbp cbusy l14 vdd 0 cw_comp
XL15 pk ramp3a vbp cbusy l15 vdd 0 cw_comp
XL16 pk ramp3a vbp cbusy l16 vdd 0 cw_comp

* ---- 4: ramp legs running (10-bit mode, trim 128), the ramp node held at mid-ramp by a
* sensing source; Hs turns its current into a voltage (a noiseless bench probe).
Vrr4 rr4s 0 0
Rrr4 rr4s rst4 1k
Vm84 m84s 0 0
Rm84 m84s m84 1k
Vtlo tlo 0 0
Vthi thi 0 {vdd}
XR4 vbp vbpc vclr rst4 m84 tlo tlo tlo tlo tlo tlo tlo thi rampc4 vdd 0 cw_ramp
Vsense rampc4 rh4 0
Vhold4 rh4 0 dc 0.325 ac 1
Hs hout 0 Vsense 1

.control
set num_threads=1
* results live in the const plot, declared before any analysis
let hold_v2 = -1
let comp_on_v2 = -1
let comp_in_v2 = -1
let comp_a0 = -1
let buf_v2 = -1
let si = -1
let ramp_cf = -1
* 1: hold node of cell 5 (an inner cell)
noise v(xa.hold5) vg dec 10 10 100e9
let hold_v2 = onoise_total^2
* 2: comparator OTA output (buffer and comparator noise), its gain from the buffer's input,
* and the buffer's own output noise
noise v(xc2.d2) vrp dec 10 10 10e9
let comp_on_v2 = onoise_total^2
let comp_in_v2 = inoise_total^2
ac lin 1 10 10
let comp_a0 = mean(mag(v(xc2.d2)/v(bufin)))
noise v(ramp3a) vrp dec 10 10 10e9
let buf_v2 = onoise_total^2
* 4: ramp legs: white current noise density at 1 MHz (integrated over a 1 kHz band), and
* the capacitance that the ramp current charges (current into the held node at 1 MHz)
noise v(hout) vhold4 lin 2 1e6 1.001e6
let si = onoise_total^2/1e3
ac lin 1 1e6 1e6
let ramp_cf = mean(mag(i(vhold4)))/(2*3.14159265*1e6)
echo "terms: $&hold_v2 $&comp_on_v2 $&comp_a0 $&buf_v2 $&si $&ramp_cf"
if hold_v2 > 0 and comp_on_v2 > 0 and comp_a0 > 1 and buf_v2 > 0 and si > 0 and ramp_cf > 0
  let hold_uv = sqrt(hold_v2)*1e6
  let comp_uv = sqrt(comp_on_v2)/comp_a0*1e6
  let comp_in_uv = sqrt(comp_in_v2)*1e6
  let buf_uv = sqrt(buf_v2)*1e6
  echo "hold_uv = $&hold_uv"
  echo "comp_a0 = $&comp_a0"
  echo "comp_uv = $&comp_uv"
  echo "comp_in_uv = $&comp_in_uv"
  echo "buf_uv = $&buf_uv"
  echo "ramp_si = $&si"
  echo "ramp_cf = $&ramp_cf"
else
  echo "noise: a term was not measured"
end
.endc
.end
