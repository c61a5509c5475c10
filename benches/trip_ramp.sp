cuewave trip_ramp: comparator trip against a rising ramp, one floating held sample
* One cw_sample (window shut, hold set by .ic to the level) and its cw_comp; the ramp line comes
* from a bench source through the buffer's ~20 ohm, 0.1 to 0.55 V at the 10-bit slope (4.096 us)
* and at the 8-bit slope (1.024 us). trip_<level>_<bits>_mv: ramp at the first stage's rising
* edge (o1 through VDD/2) less the hold at that moment.
.param vh=0.325 tramp=4.096u
VDD VDD 0 {vdd}
* busy: the logic's BUSY level (high = converting) from a 1 kohm driver
Vbusy busy_s 0 {vdd}
Rbusy busy_s busy 1k
VSS VSS 0 0
XB vbp vbn vbpc VDD VSS cw_bias
VL wl 0 0
VLB wlb 0 {vdd}
VCL csrc 0 0.325
RCL csrc vclr 10
VIN isrc 0 0.325
RIN isrc in 25
VRP rps 0 PWL(0 0.1 1u 0.1 {1u+tramp} 0.55)
RRP rps ramp 20
XS in hold wl wlb wl vclr VDD VSS cw_sample
XC hold ramp vbp busy out VDD VSS cw_comp
Cout out 0 10f
.ic v(hold)={vh}
.control
set num_threads=1
save hold ramp xc.o1 VDD
alterparam vh=0.125
alterparam tramp=4.096u
reset
tran 2n 5.2u
let vh = 0.5*v(VDD)[0]
meas tran t125_10 when v(xc.o1)=$&vh rise=1 td=1.01u
meas tran r125_10 find v(ramp) at=t125_10
meas tran h125_10 find v(hold) at=t125_10
let d125_10 = (r125_10-h125_10)*1e3
echo "trip_125_10_mv = $&d125_10"
alterparam vh=0.525
alterparam tramp=4.096u
reset
tran 2n 5.2u
let vh = 0.5*v(VDD)[0]
meas tran t525_10 when v(xc.o1)=$&vh rise=1 td=1.01u
meas tran r525_10 find v(ramp) at=t525_10
meas tran h525_10 find v(hold) at=t525_10
let d525_10 = (r525_10-h525_10)*1e3
echo "trip_525_10_mv = $&d525_10"
alterparam vh=0.125
alterparam tramp=1.024u
reset
tran 2n 2.1u
let vh = 0.5*v(VDD)[0]
meas tran t125_8 when v(xc.o1)=$&vh rise=1 td=1.01u
meas tran r125_8 find v(ramp) at=t125_8
meas tran h125_8 find v(hold) at=t125_8
let d125_8 = (r125_8-h125_8)*1e3
echo "trip_125_8_mv = $&d125_8"
alterparam vh=0.525
alterparam tramp=1.024u
reset
tran 2n 2.1u
let vh = 0.5*v(VDD)[0]
meas tran t525_8 when v(xc.o1)=$&vh rise=1 td=1.01u
meas tran r525_8 find v(ramp) at=t525_8
meas tran h525_8 find v(hold) at=t525_8
let d525_8 = (r525_8-h525_8)*1e3
echo "trip_525_8_mv = $&d525_8"
.endc
.end
