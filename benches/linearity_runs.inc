* linearity runs at 1 MOhm, 100 kOhm, 10 MOhm and 100 MOhm, and where dual_run is 1 at both
* thresholds, with 100 kOhm and 10 MOhm again at 0.5 pF and 4 pF of sensor shunt

.param rsen=1meg
.csparam half={vdd / 2} vcmv={vcm} cpar={sensor_shunt} dual={dual_run}

.control
set num_threads=1
save v(osc) v(sen_sum)
* the bench's own shunt, before the runs alter it
let cp_bench = cpar * 1e12
let shunts = vector(8)
let shunts[0] = cpar
let shunts[1] = cpar
let shunts[2] = cpar
let shunts[3] = cpar
let shunts[4] = 0.5e-12
let shunts[5] = 0.5e-12
let shunts[6] = 4e-12
let shunts[7] = 4e-12
let runs = 4
if dual = 1
  let runs = 8
end
let rf = vector(8)
let first = vector(8)
let second = vector(8)
let index = 0
* each resistance its own transient from a threshold: the first threshold's period from the rise
* that follows the first fall to the next rise, and with dual_run the half period in which gsel
* rises, then the second threshold's period from the fall that ends it to the next fall
foreach r 1e6 1e5 1e7 1e8 1e5 1e7 1e5 1e7
  if index < runs
    let shunt = shunts[index]
    alterparam rsen = $r
    alterparam sensor_shunt = $&shunt
    reset
    let tper = 4 * $r * 8e-12
    * the second rise comes 2.6 nominal periods in at most and the fourth fall 5.3, at ss
    let tstop = 3 * tper
    set through = "--through-rise 2"
    if dual = 1
      let tstop = 6 * tper
      set through = "--through-fall 4"
    end
    let tmax = tper / 1000
    let tstep = tmax / 10
    * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
    * decision needs and ends after the last period taken (rdc/period.py)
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
    let t1 = $cycle[1]
    let t2 = t1 + $cycle[2]
    if dual = 1
      let after = t2 + tper / 20
      set later = ( `python3 $ROOT/rdc/period.py cycle fine --from-fall --level $&half --period $&tper --reference coarse --resistance $r --after $&after` )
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
  end
  let index = index + 1
end

* first threshold alone, trimmed at 1 MOhm
let dev = 100 * (rf / rf[0] - 1)
let dev_100k = dev[1]
let dev_10meg = dev[2]
let dev_100meg = dev[3]
let worst = max(max(abs(dev_100k), abs(dev_10meg)), abs(dev_100meg))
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
  let difference = second - first
  let dual_100k = 100 * ((resistances[1] / difference[1]) / (resistances[0] / difference[0]) - 1)
  let dual_10meg = 100 * ((resistances[2] / difference[2]) / (resistances[0] / difference[0]) - 1)
  let dual_100meg = 100 * ((resistances[3] / difference[3]) / (resistances[0] / difference[0]) - 1)
  let dual_worst = max(max(abs(dual_100k), abs(dual_10meg)), abs(dual_100meg))
  echo "dual_dev_100k_pct = $&dual_100k"
  echo "dual_dev_10meg_pct = $&dual_10meg"
  echo "dual_dev_100meg_pct = $&dual_100meg"
  echo "dual_dev_pct = $&dual_worst"

  * sensor capacitance from the first threshold, with C*(G2 - G1) from the 1 MOhm trim and the drawn
  * ratio G1/(G2 - G1) = 2
  let scale = difference[0] / (4 * 1e6)
  let cp_1meg = (2 * scale - first[0] / (4 * 1e6)) * 1e12
  let cp_10meg = (2 * scale - first[2] / (4 * 1e7)) * 1e12
  let cp_err = max(abs(cp_1meg - cp_bench), abs(cp_10meg - cp_bench))
  let scale_pf = scale * 1e12
  echo "scale_pf = $&scale_pf"
  echo "cp_read_1meg_pf = $&cp_1meg"
  echo "cp_read_10meg_pf = $&cp_10meg"
  echo "cp_err_pf = $&cp_err"

  * a reading trimmed with 2 pF moves with 0.5 pF and 4 pF as T(G1) alone, or as T(G2) - T(G1)
  let default_100k_low = 100 * (first[4] / first[1] - 1)
  let default_10meg_low = 100 * (first[5] / first[2] - 1)
  let default_100k_high = 100 * (first[6] / first[1] - 1)
  let default_10meg_high = 100 * (first[7] / first[2] - 1)
  let dual_100k_low = 100 * (difference[4] / difference[1] - 1)
  let dual_10meg_low = 100 * (difference[5] / difference[2] - 1)
  let dual_100k_high = 100 * (difference[6] / difference[1] - 1)
  let dual_10meg_high = 100 * (difference[7] / difference[2] - 1)
  echo "move_default_100k_0p5_pct = $&default_100k_low"
  echo "move_default_100k_4p_pct = $&default_100k_high"
  echo "move_default_10meg_0p5_pct = $&default_10meg_low"
  echo "move_default_10meg_4p_pct = $&default_10meg_high"
  echo "move_dual_100k_0p5_pct = $&dual_100k_low"
  echo "move_dual_100k_4p_pct = $&dual_100k_high"
  echo "move_dual_10meg_0p5_pct = $&dual_10meg_low"
  echo "move_dual_10meg_4p_pct = $&dual_10meg_high"
  let default_moves = max(max(abs(default_100k_low), abs(default_100k_high)), max(abs(default_10meg_low), abs(default_10meg_high)))
  let dual_moves = max(max(abs(dual_100k_low), abs(dual_100k_high)), max(abs(dual_10meg_low), abs(dual_10meg_high)))
  echo "move_default_pct = $&default_moves"
  echo "move_dual_pct = $&dual_moves"
end
.endc
