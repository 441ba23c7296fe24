* linearity runs at 1 MOhm, 100 kOhm, 10 MOhm and 100 MOhm, both thresholds where dual_run is 1

.param rsen=1meg
.csparam half={vdd / 2} vcmv={vcm} cpar={sensor_shunt} dual={dual_run}

.control
set num_threads=1
save v(osc) v(sen_sum)
let rf = vector(4)
let first = vector(4)
let second = vector(4)
let index = 0
* each resistance its own transient from a threshold: two periods at the first threshold, and
* with dual_run the period in which gsel rises and one period at the second threshold
foreach r 1e6 1e5 1e7 1e8
  alterparam rsen = $r
  reset
  let tper = 4 * $r * 8e-12
  * the fourth rise comes 6.4 nominal periods in at most, at 100 MOhm and ss
  let tstop = 7 * tper
  let rises = 4
  if dual = 0
    let tstop = 3 * tper
    let rises = 2
  end
  let tmax = tper / 1000
  let tstep = tmax / 10
  * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
  * decision needs and ends after the last period taken (rdc/period.py)
  alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
  tran $&tstep $&tstop 0 $&tmax
  wrdata coarse v(osc)
  set fine_stop = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance $r --stop $&tstop --out marks.raw --through-rise $&rises`
  load marks.raw
  alter @vmark[pwl] = marks
  tran $&tstep $fine_stop 0 $&tmax
  wrdata fine v(osc)
  set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $r` )
  let rf[index] = $r / $cycle[2]
  let first[index] = $cycle[2]
  let t1 = $cycle[1]
  let t2 = t1 + $cycle[2]
  if dual = 1
    let after = t2 + tper / 20
    set later = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $r --after $&after` )
    let second[index] = $later[2]
  end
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

* first threshold alone, trimmed at 1 MOhm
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

* both thresholds: R over T(G2) - T(G1) against its 1 MOhm value
if dual = 1
  let resistances = vector(4)
  let resistances[0] = 1e6
  let resistances[1] = 1e5
  let resistances[2] = 1e7
  let resistances[3] = 1e8
  let rf_dual = resistances / (second - first)
  let dual_dev = 100 * (rf_dual / rf_dual[0] - 1)
  let dual_100k = dual_dev[1]
  let dual_10meg = dual_dev[2]
  let dual_100meg = dual_dev[3]
  let dual_worst = vecmax(abs(dual_dev))
  echo "dual_dev_100k_pct = $&dual_100k"
  echo "dual_dev_10meg_pct = $&dual_10meg"
  echo "dual_dev_100meg_pct = $&dual_100meg"
  echo "dual_dev_pct = $&dual_worst"

  * sensor capacitance from the first threshold, with C*(G2 - G1) from the 1 MOhm trim and the drawn
  * ratio G1/(G2 - G1) = 2
  let scale = (second[0] - first[0]) / (4 * 1e6)
  let cp_1meg = (2 * scale - first[0] / (4 * 1e6)) * 1e12
  let cp_10meg = (2 * scale - first[2] / (4 * 1e7)) * 1e12
  let cp_bench = cpar * 1e12
  let cp_err = max(abs(cp_1meg - cp_bench), abs(cp_10meg - cp_bench))
  let scale_pf = scale * 1e12
  echo "scale_pf = $&scale_pf"
  echo "cp_read_1meg_pf = $&cp_1meg"
  echo "cp_read_10meg_pf = $&cp_10meg"
  echo "cp_err_pf = $&cp_err"
end
.endc
