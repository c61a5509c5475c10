* cw_bcopy: the array's own copy of vbp, so that the comparators' mode changes stay off the
* vbp that biases the ramp legs and the ramp buffer.
.subckt cw_bcopy vbn vbpa VDD VSS
* The branch of cw_bias that makes vbp (XMNM into the diode XMPR), sixteen times over (~80 uA at
* tt): four copies of the same devices at m=4, not a wider pair, because a wider diode sits in
* another model bin (a W=16 diode put vbpa 39 mV below vbp). The cells' mode changes pull vbpa
* by ~12 mV when busy rises and ~20 mV when it falls, and their tails keep pulling it while
* they settle. The diode's impedance sets how much of that a record started right after a
* conversion still reads when its cells close.
XMN0 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMN1 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMN2 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMN3 vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMP0 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMP1 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMP2 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMP3 vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
.ends cw_bcopy
