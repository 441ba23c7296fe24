rdc sensor capacitance rejection, the reading with Cp 0.5p and 4p against 2p at one resistance

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_drive.inc"

.param rsen=1meg rread=100k
.csparam half={vdd / 2} resistance={rread}

.control
set num_threads=1
save v(osc)
let first = vector(3)
let second = vector(3)
let index = 0
let r = resistance
alterparam rsen = $&r
* the trim's own shunt first, then the two others
foreach c 2e-12 0.5e-12 4e-12
  alterparam sensor_shunt = $c
  reset
  let tper = 4 * r * 8e-12
  let tstop = 7 * tper
  let tmax = tper / 1000
  let tstep = tmax / 10
  * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
  * decision needs and ends after the period at the second threshold (rdc/period.py)
  alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
  tran $&tstep $&tstop 0 $&tmax
  wrdata coarse v(osc)
  set fine_stop = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance $&r --stop $&tstop --out marks.raw --through-rise 4`
  load marks.raw
  alter @vmark[pwl] = marks
  tran $&tstep $fine_stop 0 $&tmax
  wrdata fine v(osc)
  set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $&r` )
  let first[index] = $cycle[2]
  let after = $cycle[1] + $cycle[2] + tper / 20
  set later = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $&r --after $&after` )
  let second[index] = $later[2]
  let index = index + 1
end

* a reading trimmed at 2 pF is proportional to T(G1) alone, or to T(G2) - T(G1) at both thresholds
let difference = second - first
let default_low = 100 * (first[1] / first[0] - 1)
let default_high = 100 * (first[2] / first[0] - 1)
let dual_low = 100 * (difference[1] / difference[0] - 1)
let dual_high = 100 * (difference[2] / difference[0] - 1)
echo "move_default_0p5_pct = $&default_low"
echo "move_default_4p_pct = $&default_high"
echo "move_dual_0p5_pct = $&dual_low"
echo "move_dual_4p_pct = $&dual_high"
let default_worst = max(abs(default_low), abs(default_high))
let dual_worst = max(abs(dual_low), abs(dual_high))
echo "move_default_pct = $&default_worst"
echo "move_dual_pct = $&dual_worst"
.endc
.end
