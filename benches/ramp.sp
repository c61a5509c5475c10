* cw_ramp with cw_rampbuf and its load: ramp start, end and slope for one trim code and mode
* .param trim (0..255) and mode8 (0: 10-bit, 1024 counts; 1: 8-bit, 256 counts, current x4).
* rst, mode8, trim<7:0> are 0/{vdd} levels through 1 kohm; rst falls at t=100 ns (100 ps edge).
* Count k is taken at release + (k+1) x 4 ns: count 0 at release + 4 ns, the last count at
* release + 4.096 us (10-bit) or 1.024 us (8-bit). Figures are read on the ramp line at the
* comparators (after the buffer): ramp_start_mv, ramp_end_mv, ramp_slope_mv_per_us; also
* rampc_start_mv, rampc_end_mv (the capacitor node) and power_uw (bias + ramp + buffer, average
* over the ramp; the 16 comparators run from their own supply).

.param trim=72 mode8=0
.param tr0=100n ncount={mode8 > 0.5 ? 256 : 1024}
.param tstart={tr0+4n} tend={tr0+ncount*4n}
.param tstop={tend+20n}
.csparam tstart={tstart}
.csparam tend={tend}
.csparam tstop={tstop}
.param b0={floor(trim/1)-2*floor(trim/2)} b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)} b3={floor(trim/8)-2*floor(trim/16)}
.param b4={floor(trim/16)-2*floor(trim/32)} b5={floor(trim/32)-2*floor(trim/64)}
.param b6={floor(trim/64)-2*floor(trim/128)} b7={floor(trim/128)-2*floor(trim/256)}

Vdd vdd 0 {vdd}
* busy: the logic's BUSY level (high = converting) from a 1 kohm driver
Vbusy busy_s 0 {vdd}
Rbusy busy_s busy 1k
Vddc vddc 0 {vdd}
Xb vbp vbn vbpc vdd 0 cw_bias
Vclr vclrs 0 0.325
Rclr vclrs vclr 50
Vrst rsts 0 pwl(0 {vdd} {tr0} {vdd} {tr0+100p} 0)
Rrst rsts rst 1k
Vm8 m8s 0 {mode8*vdd}
Rm8 m8s m8 1k
Vt0 t0s 0 {b0*vdd}
Rt0 t0s t0 1k
Vt1 t1s 0 {b1*vdd}
Rt1 t1s t1 1k
Vt2 t2s 0 {b2*vdd}
Rt2 t2s t2 1k
Vt3 t3s 0 {b3*vdd}
Rt3 t3s t3 1k
Vt4 t4s 0 {b4*vdd}
Rt4 t4s t4 1k
Vt5 t5s 0 {b5*vdd}
Rt5 t5s t5 1k
Vt6 t6s 0 {b6*vdd}
Rt6 t6s t6 1k
Vt7 t7s 0 {b7*vdd}
Rt7 t7s t7 1k
Xr vbp vbpc vclr rst m8 t0 t1 t2 t3 t4 t5 t6 t7 rampc vdd 0 cw_ramp
Xbuf rampc out vbp busy vdd 0 cw_rampbuf
* ramp line: pi model of ~200 um of metal (50 ohm, 40 fF), 16 comparators at the far end
Cl1 out 0 20f
Rl out line 50
Cl2 line 0 20f
Vh hold 0 0.325
Xc0 hold line vbp busy c0 vddc 0 cw_comp
Xc1 hold line vbp busy c1 vddc 0 cw_comp
Xc2 hold line vbp busy c2 vddc 0 cw_comp
Xc3 hold line vbp busy c3 vddc 0 cw_comp
Xc4 hold line vbp busy c4 vddc 0 cw_comp
Xc5 hold line vbp busy c5 vddc 0 cw_comp
Xc6 hold line vbp busy c6 vddc 0 cw_comp
Xc7 hold line vbp busy c7 vddc 0 cw_comp
Xc8 hold line vbp busy c8 vddc 0 cw_comp
Xc9 hold line vbp busy c9 vddc 0 cw_comp
Xc10 hold line vbp busy c10 vddc 0 cw_comp
Xc11 hold line vbp busy c11 vddc 0 cw_comp
Xc12 hold line vbp busy c12 vddc 0 cw_comp
Xc13 hold line vbp busy c13 vddc 0 cw_comp
Xc14 hold line vbp busy c14 vddc 0 cw_comp
Xc15 hold line vbp busy c15 vddc 0 cw_comp

.control
set num_threads=1
save v(line) v(rampc) i(Vdd) v(vdd)
tran 1n $&tstop 0 2n
let sent = -99
let v0 = sent
let v1 = sent
let c0 = sent
let c1 = sent
let idd = sent
meas tran v0 find v(line) at=$&tstart > /dev/null
meas tran v1 find v(line) at=$&tend > /dev/null
meas tran c0 find v(rampc) at=$&tstart > /dev/null
meas tran c1 find v(rampc) at=$&tend > /dev/null
meas tran idd avg i(Vdd) from=$&tstart to=$&tend > /dev/null
let vd = sent
meas tran vd find v(vdd) at=$&tend > /dev/null
if (v0 = sent) | (v1 = sent) | (c0 = sent) | (c1 = sent) | (idd = sent) | (vd = sent)
  echo "ERROR: a measure failed; no figures"
else
  let ramp_start_mv = v0*1e3
  let ramp_end_mv = v1*1e3
  let ramp_slope_mv_per_us = (v1 - v0)*1e3/((tend - tstart)*1e6)
  let rampc_start_mv = c0*1e3
  let rampc_end_mv = c1*1e3
  let power_uw = -idd*vd*1e6
  echo "ramp_start_mv = $&ramp_start_mv"
  echo "ramp_end_mv = $&ramp_end_mv"
  echo "ramp_slope_mv_per_us = $&ramp_slope_mv_per_us"
  echo "rampc_start_mv = $&rampc_start_mv"
  echo "rampc_end_mv = $&rampc_end_mv"
  echo "power_uw = $&power_uw"
end
.endc
.end
