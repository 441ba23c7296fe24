rdc drift, R*f at 1M over supply and temperature against 27 C and 1.8 V

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_static.inc"

.param rsen=1meg

.control
set num_threads=1
save v(osc)
let rf = vector(5)
let supplies = vector(5)
let temperatures = vector(5)
let supplies[0] = 1.8
let temperatures[0] = 27
let supplies[1] = 1.62
let temperatures[1] = -40
let supplies[2] = 1.98
let temperatures[2] = -40
let supplies[3] = 1.62
let temperatures[3] = 85
let supplies[4] = 1.98
let temperatures[4] = 85
let tper = 4 * 1e6 * 8e-12
let tstop = 3 * tper
let tmax = tper / 1000
let tstep = tmax / 10
let index = 0
while index < 5
  let supply = supplies[index]
  let temperature = temperatures[index]
  option temp = $&temperature
  alter vdda dc = $&supply
  let half = supply / 2
  * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
  * decision needs (rdc/period.py sets the step and the windows)
  alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
  tran $&tstep $&tstop 0 $&tmax
  wrdata coarse v(osc)
  set fine_stop = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance 1e6 --stop $&tstop --out marks.raw --through-rise 2`
  load marks.raw
  alter @vmark[pwl] = marks
  tran $&tstep $fine_stop 0 $&tmax
  wrdata fine v(osc)
  set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance 1e6` )
  let rf[index] = 1e6 / $cycle[2]
  let index = index + 1
end
let dev = 100 * (rf / rf[0] - 1)
let worst = vecmax(abs(dev))
let dev_low_cold = dev[1]
let dev_high_cold = dev[2]
let dev_low_hot = dev[3]
let dev_high_hot = dev[4]
echo "dev_162_m40_pct = $&dev_low_cold"
echo "dev_198_m40_pct = $&dev_high_cold"
echo "dev_162_85_pct = $&dev_low_hot"
echo "dev_198_85_pct = $&dev_high_hot"
echo "rf_drift_pct = $&worst"
.endc
.end
