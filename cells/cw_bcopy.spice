* cw_bcopy: the array's own copy of vbp, so that the comparators' mode changes stay off the
* vbp that biases the ramp legs and the ramp buffer.
.subckt cw_bcopy vbn vbpa VDD VSS
* The branch of cw_bias that makes vbp (XMNM into the diode XMPR), repeated: the same current
* (~5 uA at tt) into the same diode gives the same level. When busy rises the 18 cells' boost
* switches pull ~12 mV out of their vbp line; on the reference's own vbp that took ~1 us to
* recover and bent the ramp (4 % slope change over a conversion, model bench, tt). The diode's
* 1/gm against the cells' 3.6 pF of decoupling recovers in ~80 ns, inside the wake-up.
XMN vbpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP vbpa vbpa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cw_bcopy
