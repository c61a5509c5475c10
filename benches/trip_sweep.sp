* trip_sweep: comparator trip error and tail current over the ramp range (review finding R1)
* One cw_comp with its hold input held at each level from 0.10 to 0.55 V; the ramp input is
* swept by .dc across the level; the trip is where out crosses VDD/2. The tail current is the
* tail source's own drain current (XMT) with the ramp 50 mV above the level. Run it at ss_cold
* (1.62 V, -40 C): make sweeps. Prints trip_err_max_mv and tail_min_pct (the least tail current
* as a share of its value at 0.10 V).
Vdd vdd 0 {vdd}
* busy: the logic's BUSY level (high = converting) from a 1 kohm driver
Vbusy busy_s 0 {vdd}
Rbusy busy_s busy 1k
XB vbp vbn vbpc vdd 0 cw_bias
Vh hs 0 0.1
Rh hs hold 1k
Vr rs 0 0.1
Rr rs ramp 20
Vdc vdd vddc 0
Vhalf vhalf 0 {vdd/2}
XC hold ramp vbp busy out vddc 0 cw_comp
Cl out 0 10f

* tail source replica
* signoff supplies cw_comp from its own file, so no source can sit in series with XMT. This copy
* of XMT shares its gate (vbp), source and bulk, and a unity buffer holds its drain at the
* cell's ts, so it carries XMT's current without loading the cell. Resize XRT whenever XMT is
* resized in cells/cw_comp.spice, because nothing here checks that they match.
Ets tsbuf 0 xc.ts 0 1
Vtail tsbuf tsrep 0
XRT tsrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
let lev = 0.10
let emax = 0
let lo = 0
let hi = 0
let vt = 0
let err = 0
let it = 0
let isupply = 0
let rel = 0
let i0 = 0
let imin = 1
while lev < 0.5501
  alter vh dc = lev
  let lo = lev - 0.05
  let hi = lev + 0.05
  dc vr $&lo $&hi 0.0002
  let vt = -1
  meas dc vt when v(out)=v(vhalf) rise=1
  if vt < 0
    echo "trip_sweep: no trip at $&lev"
    quit 1
  end
  let err = abs(vt - lev)*1e3
  if err > emax
    let emax = err
  end
  alter vr dc = hi
  op
  let it = abs(i(vtail))
  let isupply = abs(i(vdc))
  if i0 = 0
    let i0 = it
  end
  let rel = it/i0
  if rel < imin
    let imin = rel
  end
  echo "level $&lev: trip $&vt V, tail $&it A, comparator supply $&isupply A"
  let lev = lev + 0.05
end
let tail_min_pct = imin*100
echo "trip_err_max_mv = $&emax"
echo "tail_min_pct = $&tail_min_pct"
.endc
.end
