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
  let tstop = 3 * tper
  let tmax = tper / 1000
  let tstep = tmax / 10
  let tskip = tper / 20
  let tshort = tper / 10
  let reach = tper / 100
  * the ramp crosses the comparator's 100 uV decision band in 100u*r*20p/va
  let tfine = 100e-6 * $r * 20e-12 / 0.4 / 10
  if tfine < 0.1e-9
    let tfine = 0.1e-9
  end

  * pass 1 finds the reversals, pass 2 holds the step to tfine around each
  alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
  tran $&tstep $&tstop 0 $&tmax
  wrdata coarse v(osc)
  set made = `python3 $ROOT/rdc/period.py marks coarse --level $&half --reach $&reach --step $&tfine --stop $&tstop --out marks.raw`
  load marks.raw
  alter @vmark[pwl] = marks
  tran $&tstep $&tstop 0 $&tmax
  wrdata fine v(osc)
  set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --after $&tskip --shortest $&tshort --reference coarse --reach $&reach` )
  let rf[index] = $r / $cycle[2]
  let index = index + 1
end
let rf_1meg = rf[0]
let dev = abs(100 * (rf[1] / rf[0] - 1))
echo "rf_1meg = $&rf_1meg"
echo "dev_100k_pct = $&dev"
.endc
.end
