* cw_rampbuf follower sweep (review R1): DC error and input-pair tail current over 0.10-0.55 V
* Run at ss_cold (1.62 V, -40 C) for R1; any corner runs. Buffer loaded by 16 cw_comp inputs and
* the ramp line. The tail current is read from the tail device (@m...[id], schematic run).
* Prints follower_err_max_mv (worst |out - in|), follower_err_span_mv (max - min of out - in),
* tail_min_pct (least tail current over the range, % of its largest), tail_ua_lo/mid/hi at 0.10,
* 0.325 and 0.55 V.

Vdd vdd 0 {vdd}
* busy: the logic's BUSY level (high = converting) from a 1 kohm driver
Vbusy busy_s 0 {vdd}
Rbusy busy_s busy 1k
Xb vbp vbn vbpc vdd 0 cw_bias
Vin in 0 0.3
Xbuf in out vbp busy vdd 0 cw_rampbuf
Cl1 out 0 20f
Rl out line 50
Cl2 line 0 20f
Vh hold 0 0.325
Xc0 hold line vbp busy c0 vdd 0 cw_comp
Xc1 hold line vbp busy c1 vdd 0 cw_comp
Xc2 hold line vbp busy c2 vdd 0 cw_comp
Xc3 hold line vbp busy c3 vdd 0 cw_comp
Xc4 hold line vbp busy c4 vdd 0 cw_comp
Xc5 hold line vbp busy c5 vdd 0 cw_comp
Xc6 hold line vbp busy c6 vdd 0 cw_comp
Xc7 hold line vbp busy c7 vdd 0 cw_comp
Xc8 hold line vbp busy c8 vdd 0 cw_comp
Xc9 hold line vbp busy c9 vdd 0 cw_comp
Xc10 hold line vbp busy c10 vdd 0 cw_comp
Xc11 hold line vbp busy c11 vdd 0 cw_comp
Xc12 hold line vbp busy c12 vdd 0 cw_comp
Xc13 hold line vbp busy c13 vdd 0 cw_comp
Xc14 hold line vbp busy c14 vdd 0 cw_comp
Xc15 hold line vbp busy c15 vdd 0 cw_comp

.control
set num_threads=1
save v(in) v(out) @m.xbuf.xpt.msky130_fd_pr__pfet_01v8[id]
dc Vin 0.1 0.55 0.005
let err = v(out) - v(in)
let it = abs(@m.xbuf.xpt.msky130_fd_pr__pfet_01v8[id])
let n = length(err)
if n < 91
  echo "ERROR: the sweep stopped early; no figures"
else
  let follower_err_max_mv = 1e3*vecmax(abs(err))
  let follower_err_span_mv = 1e3*(vecmax(err) - vecmin(err))
  let tail_min_pct = 100*vecmin(it)/vecmax(it)
  let tail_ua_lo = 1e6*it[0]
  let tail_ua_mid = 1e6*it[45]
  let tail_ua_hi = 1e6*it[90]
  echo "follower_err_max_mv = $&follower_err_max_mv"
  echo "follower_err_span_mv = $&follower_err_span_mv"
  echo "tail_min_pct = $&tail_min_pct"
  echo "tail_ua_lo = $&tail_ua_lo"
  echo "tail_ua_mid = $&tail_ua_mid"
  echo "tail_ua_hi = $&tail_ua_hi"
end
.endc
.end
