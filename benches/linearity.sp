rdc linearity, R*f at 100k, 10M and 100M against 1M

.include "$ROOT/benches/channel_fixture.inc"

.param rsen=1meg
.csparam half={vdd / 2} vcmv={vcm}

.control
set num_threads=1
save v(osc) v(sen_sum)
let rf = vector(4)
let index = 0
* each resistance its own transient from a threshold, three periods long
foreach r 1e6 1e5 1e7 1e8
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
  let t1 = $cycle[1]
  let t2 = t1 + $cycle[2]
  if index = 1
    meas tran sum_max max v(sen_sum) from=$&t1 to=$&t2
    meas tran sum_min min v(sen_sum) from=$&t1 to=$&t2
    let above = abs(sum_max - vcmv)
    let below = abs(vcmv - sum_min)
    let excursion = 1000 * above
    if below > above
      let excursion = 1000 * below
    end
    echo "sum_exc_mv = $&excursion"
  end
  let index = index + 1
end
let dev = 100 * (rf / rf[0] - 1)
let dev_100k = dev[1]
let dev_10meg = dev[2]
let dev_100meg = dev[3]
let worst = vecmax(abs(dev))
let rf_1meg = rf[0]
echo "rf_1meg = $&rf_1meg"
echo "dev_100k_pct = $&dev_100k"
echo "dev_10meg_pct = $&dev_10meg"
echo "dev_100meg_pct = $&dev_100meg"
echo "rf_dev_pct = $&worst"
.endc
.end
