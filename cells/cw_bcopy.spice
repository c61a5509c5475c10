* cw_bcopy: the array's own copy of vbp, so that the comparators' mode changes stay off the
* vbp that biases the ramp legs and the ramp buffer.
.subckt cw_bcopy vbn vbpa VDD VSS
* The branch of cw_bias that makes vbp (XMNM into the diode XMPR), four times over (~20 uA at
* tt). Four copies of the same devices, not one wider pair: a W=16 diode sits in another model
* bin and put vbpa 39 mV below vbp. The cells' mode changes pull vbpa by ~12 mV when busy
* rises and ~20 mV when it falls, against ~12 pF of tail, boost and decoupling gates; four
* times the diode's gm takes a quarter of the time to recover.
XMN0 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cw_bcopy
