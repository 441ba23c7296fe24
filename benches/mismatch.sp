rdc mismatch sample, R*f at 100k against its own 1M trim

.include "$ROOT/benches/channel_fixture.inc"

.param rsen=1meg cpar=2p
.csparam half={vdd / 2}

.control
set num_threads=1
save v(osc)
let rf = vector(2)
let index = 0
foreach r 1e6 1e5
  alterparam rsen = $r
  reset
  let tper = 4 * $r * 8e-12
  let tstop = 2.5 * tper
  let tmax = tper / 1000
  let tstep = tmax / 10
  tran $&tstep $&tstop 0 $&tmax
  * the period starts at the first rise after a fall, and edges in the first
  * twentieth of a period are the operating point settling, not reversals
  let tskip = tper / 20
  meas tran t0 when v(osc)=$&half fall=1 td=$&tskip
  meas tran t1 when v(osc)=$&half rise=1 td=$&t0
  meas tran t2 when v(osc)=$&half rise=2 td=$&t0
  let rf[index] = $r / (t2 - t1)
  let index = index + 1
end
let rf_1meg = rf[0]
let dev = abs(100 * (rf[1] / rf[0] - 1))
echo "rf_1meg = $&rf_1meg"
echo "dev_100k_pct = $&dev"
.endc
.end
