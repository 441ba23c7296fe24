rdc mismatch sample, R*f at 100k against its own 1M trim

.include "$ROOT/benches/channel_fixture.inc"

.param rsen=1meg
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
  let tstop = 3 * tper
  let tmax = tper / 1000
  let tstep = tmax / 10
  * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
  * decision needs (rdc/period.py sets the step and the windows)
  alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
  tran $&tstep $&tstop 0 $&tmax
  wrdata coarse v(osc)
  set made = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance $r --stop $&tstop --out marks.raw`
  load marks.raw
  alter @vmark[pwl] = marks
  tran $&tstep $&tstop 0 $&tmax
  wrdata fine v(osc)
  set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse` )
  let rf[index] = $r / $cycle[2]
  let index = index + 1
end
let rf_1meg = rf[0]
let dev = abs(100 * (rf[1] / rf[0] - 1))
echo "rf_1meg = $&rf_1meg"
echo "dev_100k_pct = $&dev"
.endc
.end
