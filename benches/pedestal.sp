cuewave pedestal: held sample against a steady input at the span ends and mid-span, at the conversion
* The hold bench's cell and line with a steady input. The cell is written in recording mode
* (busy low, ramp line parked at VDD); 30 ns later busy rises and the ramp line falls to its
* reset level (0.1 V, ~0.1 us, as the buffer slews it), and the sample is read 65 ns after the line has settled,
* where a conversion would start. pedestal_<level>_mv: hold - IN there, at 0.125, 0.325 and
* 0.525 V; park_shift_<level>_mv: the part that leaving recording mode adds.
.param tclose=20n slope=0 vmid=0.325
VDD VDD 0 {vdd}
VSS VSS 0 0
XB vbp vbn vbpc VDD VSS cw_bias

* line: one WCLK pulse of ~8.5 stage delays, RUN high, synchroniser preset to run
VCT vct 0 1.0
RCT vct VCTRL 1k
VWC wsrc 0 PWL(0 0 1n 0 1.1n {vdd} 4.6n {vdd} 4.7n 0)
RWC wsrc WCLK 50
VRN rsrc 0 {vdd}
RRN rsrc RUN 50
XL WCLK RUN VCTRL win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15 vbn VDD VSS cw_vcdl
.ic v(xl.xsync.a1)=0 v(xl.xsync.a2)=1.6 v(xl.xsync.a3)=0 v(xl.xsync.b1)=1.6 v(xl.xsync.q1)=0
+ v(xl.xsync.b3)=1.6 v(xl.xsync.c1)=0 v(xl.xsync.c2)=1.6 v(xl.xsync.c3)=0 v(xl.xsync.d1)=1.6
+ v(xl.xsync.q2)=0 v(xl.xsync.d3)=1.6

* references and input
VCL csrc 0 0.325
RCL csrc vclr 10
VCM vcm0 0 0.325
RCM vcm0 vcm 0.5
VG gen 0 PWL(0 {2*(vmid-slope*0.3)-0.325} {tclose-0.3n} {2*(vmid-slope*0.3)-0.325}
+ {tclose+0.1n} {2*(vmid+slope*0.1)-0.325} 100n {2*(vmid+slope*0.1)-0.325})
RG gen in 50
XT in vcm cw_term
VRP rps 0 PWL(0 {vdd} 30n {vdd} 130n 0.1)
RRP rps ramp 1k
VBZ bzs 0 PWL(0 0 30n 0 30.1n {vdd})
RBZ bzs busy 1k

* cells
XS0 in h0 win0 winb0 clr0 vclr VDD VSS cw_sample
XS1 in h1 win1 winb1 clr1 vclr VDD VSS cw_sample
XS2 in h2 win2 winb2 clr2 vclr VDD VSS cw_sample
XS3 in h3 win3 winb3 clr3 vclr VDD VSS cw_sample
XS4 in h4 win4 winb4 clr4 vclr VDD VSS cw_sample
XS5 in h5 win5 winb5 clr5 vclr VDD VSS cw_sample
XS6 in h6 win6 winb6 clr6 vclr VDD VSS cw_sample
XS7 in h7 win7 winb7 clr7 vclr VDD VSS cw_sample
XS8 in hold win8 winb8 clr8 vclr VDD VSS cw_sample
XC8 hold ramp vbp busy out VDD VSS cw_comp
XS9 in h9 win9 winb9 clr9 vclr VDD VSS cw_sample
XS10 in h10 win10 winb10 clr10 vclr VDD VSS cw_sample
XS11 in h11 win11 winb11 clr11 vclr VDD VSS cw_sample
XS12 in h12 win12 winb12 clr12 vclr VDD VSS cw_sample
XS13 in h13 win13 winb13 clr13 vclr VDD VSS cw_sample
XS14 in h14 win14 winb14 clr14 vclr VDD VSS cw_sample
XS15 in h15 win15 winb15 clr15 vclr VDD VSS cw_sample
Cout out 0 10f

.control
set num_threads=1
save hold in VDD win8
alterparam vmid=0.125
reset
tran 50p 200n
let vh = 0.5*v(VDD)[0]
meas tran tc0 when v(win8)=$&vh fall=1
let tr0 = tc0 + 5e-9
set tread = $&tr0
meas tran hr0 find v(hold) at=$tread
meas tran hc0 find v(hold) at=195n
meas tran vi0 find v(in) at=195n
let ped0 = (hc0-vi0)*1e3
let sh0 = (hc0-hr0)*1e3
echo "pedestal_125_mv = $&ped0"
echo "park_shift_125_mv = $&sh0"
alterparam vmid=0.325
reset
tran 50p 200n
let vh = 0.5*v(VDD)[0]
meas tran tc1 when v(win8)=$&vh fall=1
let tr1 = tc1 + 5e-9
set tread = $&tr1
meas tran hr1 find v(hold) at=$tread
meas tran hc1 find v(hold) at=195n
meas tran vi1 find v(in) at=195n
let ped1 = (hc1-vi1)*1e3
let sh1 = (hc1-hr1)*1e3
echo "pedestal_325_mv = $&ped1"
echo "park_shift_325_mv = $&sh1"
alterparam vmid=0.525
reset
tran 50p 200n
let vh = 0.5*v(VDD)[0]
meas tran tc2 when v(win8)=$&vh fall=1
let tr2 = tc2 + 5e-9
set tread = $&tr2
meas tran hr2 find v(hold) at=$tread
meas tran hc2 find v(hold) at=195n
meas tran vi2 find v(in) at=195n
let ped2 = (hc2-vi2)*1e3
let sh2 = (hc2-hr2)*1e3
echo "pedestal_525_mv = $&ped2"
echo "park_shift_525_mv = $&sh2"
.endc
.end
