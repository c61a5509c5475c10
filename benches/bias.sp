* cw_bias start-up bench: 1 us and 100 us supply ramps, and supply on with the core held at zero
* Three copies of cw_bias, each on its own supply, loaded by the gates of the blocks it biases.
* start_us = worst time to 95% of the final current in a vbp-biased W=4 L=2 output device,
* counted from the end of the supply ramp (cases a, b) or from the release of the hold (case c);
* a current that is already at 95% then counts as 0.
* Also printed: the final output current (case c), the bias block's own supply current (case c,
* less the two vbp output devices) and the drain of a vbp device under a vbpc cascode (VDD - V).

.param tr_a=1u tr_b=100u t0_c=1u tend=130u

* ---- case a: VDD ramp of 1 us
Vdda vdda 0 pwl(0 0 {tr_a} {vdd})
Xba vbpa vbna vbpca vdda 0 cw_bias
* ---- case b: VDD ramp of 100 us
Vddb vddb 0 pwl(0 0 {tr_b} {vdd})
Xbb vbpb vbnb vbpcb vddb 0 cw_bias
* ---- case c: supply on; vbp held at VDD and vbn at VSS by switches that open at t0_c
Vddc vddc 0 {vdd}
Xbc vbpc_ vbnc vbpcc vddc 0 cw_bias
Vhold hold 0 pwl(0 1 {t0_c} 1 {t0_c+100p} 0)
Shp vddc vbpc_ hold 0 swh
Shn vbnc 0 hold 0 swh
.model swh sw vt=0.5 vh=0.01 ron=10 roff=1e12

* ---- loads and the output devices (same for each case), as a subcircuit of the bench
.subckt bload vbp vbn vbpc vdd imeas
* vbp gate load: 16 comparator tails W=8 L=2 (128 um) + ramp legs and buffer (~72 um)
XLP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.6 ps=400.6
* vbn gate load: delay-line floor bias, ~20 um at L=2
XLN 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* vbpc gate load: the ramp's cascodes, ~40 um at L=1
XLC vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* the measured vbp-biased output device, drain at VSS through an ammeter
XMO imeas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bload
XLa vbpa vbna vbpca vdda ia bload
Vma ia 0 0
XLb vbpb vbnb vbpcb vddb ib bload
Vmb ib 0 0
XLc vbpc_ vbnc vbpcc vddc ic bload
Vmc ic 0 0
* case c also holds a vbp device with a vbpc cascode below it (drain at VSS): its drain voltage
XMOC mc vbpc_ vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCC 0 vbpcc mc vddc sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(Vma) i(Vmb) i(Vmc) i(Vdda) i(Vddb) i(Vddc) v(mc) v(vddc)
tran 10n 130u 0 50n
let sent = -1
let fa = sent
let fb = sent
let fc = sent
meas tran fa find i(Vma) at=129u > /dev/null
meas tran fb find i(Vmb) at=129u > /dev/null
meas tran fc find i(Vmc) at=129u > /dev/null
meas tran iddc find i(Vddc) at=129u > /dev/null
let vmc = sent
meas tran vmc find v(mc) at=129u > /dev/null
let vdc = sent
meas tran vdc find v(vddc) at=129u > /dev/null
let ok = 1
if (fa < 1e-7) | (fb < 1e-7) | (fc < 1e-7)
  echo "ERROR: a bias copy did not start (final currents $&fa $&fb $&fc)"
  let ok = 0
end
let ta = sent
let tb = sent
let tc = sent
let tha = 0.95*fa
let thb = 0.95*fb
let thc = 0.95*fc
meas tran ta when i(Vma)=$&tha cross=last > /dev/null
meas tran tb when i(Vmb)=$&thb cross=last > /dev/null
meas tran tc when i(Vmc)=$&thc cross=last > /dev/null
if (ta < 0) | (tb < 0) | (tc < 0) | (vmc < 0) | (vdc < 0)
  echo "ERROR: a 95% crossing was not found"
  let ok = 0
end
* relative to the end of the ramp / the release of the hold
let sa = ta - 1e-6
let sb = tb - 100e-6
let sc = tc - 1e-6
let sa_c = 0
let sb_c = 0
let sc_c = 0
if sa > 0
  let sa_c = sa
end
if sb > 0
  let sb_c = sb
end
if sc > 0
  let sc_c = sc
end
let worst = sa_c
if sb_c > worst
  let worst = sb_c
end
if sc_c > worst
  let worst = sc_c
end
if ok > 0
  let start_us = worst*1e6
  let start_ramp1_us = sa_c*1e6
  let start_ramp100_us = sb_c*1e6
  let start_hold_us = sc_c*1e6
  let iout_ua = fc*1e6
  let isupply_ua = -iddc*1e6 - 2*iout_ua
  let casc_vsd_mv = (vdc - vmc)*1e3
  echo "start_us = $&start_us"
  echo "start_ramp1_us = $&start_ramp1_us"
  echo "start_ramp100_us = $&start_ramp100_us"
  echo "start_hold_us = $&start_hold_us"
  echo "iout_ua = $&iout_ua"
  echo "bias_supply_ua = $&isupply_ua"
  echo "casc_vsd_mv = $&casc_vsd_mv"
else
  echo "ERROR: bias bench failed; no figures"
end
.endc
.end
