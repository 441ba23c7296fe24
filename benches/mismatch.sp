rdc mismatch sample, R*f at 100k against its own 1M trim, and Cp read at 1M

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_drive.inc"

.param rsen=1meg
.csparam half={vdd / 2} cpar={sensor_shunt}

.control
set num_threads=1
save v(osc)
let rf = vector(2)
let first = vector(2)
let second = vector(2)
let index = 0
* 1 MOhm runs on to one period at the second threshold, 100 kOhm ends after its first
foreach r 1e6 1e5
  alterparam rsen = $r
  reset
  * at tt the fourth fall of 1 MOhm comes 4.7 nominal periods in and the second rise of 100 kOhm 2.2
  let tper = 4 * $r * 8e-12
  set through = "--through-fall 4"
  let tstop = 5.2 * tper
  if index = 1
    set through = "--through-rise 2"
    let tstop = 2.6 * tper
  end
  let tmax = tper / 1000
  let tstep = tmax / 10
  * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
  * decision needs (rdc/period.py sets the step, the windows and the end)
  alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
  tran $&tstep $&tstop 0 $&tmax
  wrdata coarse v(osc)
  set fine_stop = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance $r --stop $&tstop --out marks.raw $through`
  load marks.raw
  alter @vmark[pwl] = marks
  tran $&tstep $fine_stop 0 $&tmax
  wrdata fine v(osc)
  set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $r` )
  let rf[index] = $r / $cycle[2]
  let first[index] = $cycle[2]
  if index = 0
    let after = $cycle[1] + $cycle[2] + tper / 20
    set later = ( `python3 $ROOT/rdc/period.py cycle fine --from-fall --level $&half --period $&tper --reference coarse --resistance $r --after $&after` )
    let second[index] = $later[2]
  end
  let index = index + 1
end
let rf_1meg = rf[0]
let dev = abs(100 * (rf[1] / rf[0] - 1))
echo "rf_1meg = $&rf_1meg"
echo "dev_100k_pct = $&dev"

* sensor capacitance from the first threshold after the sample's own trim at 1 MOhm
let scale = (second[0] - first[0]) / (4 * 1e6)
let cp_read = (2 * scale - first[0] / (4 * 1e6)) * 1e12
let cp_err = abs(cp_read - cpar * 1e12)
echo "cp_read_pf = $&cp_read"
echo "cp_err_pf = $&cp_err"
.endc
.end
