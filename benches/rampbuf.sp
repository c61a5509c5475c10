* cw_rampbuf loop gain with its real load, at ramp levels 0.10 and 0.55 V
* the comparator alone, from its file (inside cw_array it is drawn and extracted)
.include $ROOT/cells/cw_comp.spice
* The follower's feedback (out to the pair's minus gate) is inside the cell, so the loop gain is
* taken from the closed loop: with unity feedback, out = T/(1+T) (in), hence
* T = H/(1-H), H = v(out)/v(in), exact for a unity-gain follower driven by an ideal source.
* Load: 16 cw_comp inm inputs (holds at 0.325 V) on the ramp line (~200 um: 50 ohm, 40 fF as a pi).
* Bias from cw_bias. Prints phase_margin_deg and gain_margin_db (worst of the two levels) and
* the per-level figures pm_lo_deg, gm_lo_db, pm_hi_deg, gm_hi_db, ugf_lo_mhz, ugf_hi_mhz, a0_lo_db, a0_hi_db.

.param vin=0.1
Vdd vdd 0 {vdd}
* busy: the logic's BUSY level (high = converting) from a 1 kohm driver
Vbusy busy_s 0 {vdd}
Rbusy busy_s busy 1k
Xb vbp vbn vbpc vdd 0 cw_bias
Vin in 0 dc {vin} ac 1
Xbuf in out vbp busy vdd 0 cw_rampbuf
* ramp line: pi model of ~200 um of metal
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
let ok = 1
let res = vector(8)
let lv = 0
foreach lev 0.1 0.55
  alterparam vin = $lev
  reset
  save v(out) v(in)
  ac dec 40 1 10g
  let h = v(out)/v(in)
  let t = h/(1-h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let a0 = tdb[0]
  let fc = -1
  let fp = -1
  meas ac fc when tdb=0 fall=1 > /dev/null
  meas ac fp when tph=-180 fall=1 > /dev/null
  if fc < 0
    echo "ERROR: no unity-gain crossing at level $lev"
    let ok = 0
  end
  let pmv = -1
  meas ac pmv find tph at=$&fc > /dev/null
  let pm = 180 + pmv
  if fp > 0
    let gdb = 0
    meas ac gdb find tdb at=$&fp > /dev/null
    let gm = -gdb
  else
    echo "NOTE: phase of T never reaches -180 deg below 10 GHz at level $lev"
    let gm = -tdb[length(tdb)-1]
  end
  let res[lv] = pm
  let res[lv+1] = gm
  let res[lv+2] = fc/1e6
  let res[lv+3] = a0
  let lv = lv + 4
  destroy
end
if ok > 0
  let pm_lo_deg = res[0]
  let gm_lo_db = res[1]
  let ugf_lo_mhz = res[2]
  let a0_lo_db = res[3]
  let pm_hi_deg = res[4]
  let gm_hi_db = res[5]
  let ugf_hi_mhz = res[6]
  let a0_hi_db = res[7]
  let phase_margin_deg = pm_lo_deg
  if pm_hi_deg < phase_margin_deg
    let phase_margin_deg = pm_hi_deg
  end
  let gain_margin_db = gm_lo_db
  if gm_hi_db < gain_margin_db
    let gain_margin_db = gm_hi_db
  end
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "gain_margin_db = $&gain_margin_db"
  echo "pm_lo_deg = $&pm_lo_deg"
  echo "gm_lo_db = $&gm_lo_db"
  echo "ugf_lo_mhz = $&ugf_lo_mhz"
  echo "a0_lo_db = $&a0_lo_db"
  echo "pm_hi_deg = $&pm_hi_deg"
  echo "gm_hi_db = $&gm_hi_db"
  echo "ugf_hi_mhz = $&ugf_hi_mhz"
  echo "a0_hi_db = $&a0_hi_db"
else
  echo "ERROR: rampbuf bench failed; no figures"
end
.endc
.end
