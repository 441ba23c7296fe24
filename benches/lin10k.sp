rdc stretch range, R*f at 10k against 1M, at both thresholds

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_drive.inc"

.param rsen=1meg
.csparam half={vdd / 2}

.control
set num_threads=1
save v(osc)
let rf = vector(2)
let first = vector(2)
let second = vector(2)
let index = 0
* the first threshold's period from the rise after the first fall to the next rise, the half period
* in which gsel rises, then the second threshold's period from the fall that ends it to the next fall
foreach r 1e6 1e4
  alterparam rsen = $r
  reset
  let tper = 4 * $r * 8e-12
  * the fourth fall comes 5.6 nominal periods in at 10 kOhm and ss
  let tstop = 6.2 * tper
  let tmax = tper / 1000
  let tstep = tmax / 10
  * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
  * decision needs and ends after the period at the second threshold (rdc/period.py)
  alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
  tran $&tstep $&tstop 0 $&tmax
  wrdata coarse v(osc)
  set fine_stop = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance $r --stop $&tstop --out marks.raw --through-fall 4`
  load marks.raw
  alter @vmark[pwl] = marks
  tran $&tstep $fine_stop 0 $&tmax
  wrdata fine v(osc)
  set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $r` )
  let rf[index] = $r / $cycle[2]
  let first[index] = $cycle[2]
  let after = $cycle[1] + $cycle[2] + tper / 20
  set later = ( `python3 $ROOT/rdc/period.py cycle fine --from-fall --level $&half --period $&tper --reference coarse --resistance $r --after $&after` )
  let second[index] = $later[2]
  let index = index + 1
end
let dev = 100 * (rf[1] / rf[0] - 1)
let rf_1meg = rf[0]
echo "rf_1meg = $&rf_1meg"
let dev_abs = abs(dev)
echo "dev_10k_signed_pct = $&dev"
echo "dev_10k_pct = $&dev_abs"

* both thresholds: R over T(G2) - T(G1) against its 1 MOhm value
let dual = 100 * ((1e4 / (second[1] - first[1])) / (1e6 / (second[0] - first[0])) - 1)
let dual_abs = abs(dual)
echo "dual_dev_10k_signed_pct = $&dual"
echo "dual_dev_10k_pct = $&dual_abs"
.endc
.end
