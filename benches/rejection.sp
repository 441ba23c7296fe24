rdc sensor capacitance rejection, readings at 100k and 10M with Cp 0.5p and 4p against 2p

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_drive.inc"

.param rsen=1meg
.csparam half={vdd / 2}

.control
set num_threads=1
save v(osc)
let first = vector(6)
let second = vector(6)
let index = 0
* the trim's own shunt first at each resistance, then the two others
foreach r 1e5 1e7
  foreach c 2e-12 0.5e-12 4e-12
    alterparam rsen = $r
    alterparam sensor_shunt = $c
    reset
    let tper = 4 * $r * 8e-12
    let tstop = 8 * tper
    let tmax = tper / 1000
    let tstep = tmax / 10
    * pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
    * decision needs and ends after the period at the second threshold (rdc/period.py)
    alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
    tran $&tstep $&tstop 0 $&tmax
    wrdata coarse v(osc)
    set fine_stop = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance $r --stop $&tstop --out marks.raw --through-rise 4`
    load marks.raw
    alter @vmark[pwl] = marks
    tran $&tstep $fine_stop 0 $&tmax
    wrdata fine v(osc)
    set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $r` )
    let first[index] = $cycle[2]
    let after = $cycle[1] + $cycle[2] + tper / 20
    set later = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $r --after $&after` )
    let second[index] = $later[2]
    let index = index + 1
  end
end

* a reading trimmed at 2 pF is proportional to T(G1) alone, or to T(G2) - T(G1) at both thresholds
let difference = second - first
let default_100k_low = 100 * (first[1] / first[0] - 1)
let default_100k_high = 100 * (first[2] / first[0] - 1)
let default_10meg_low = 100 * (first[4] / first[3] - 1)
let default_10meg_high = 100 * (first[5] / first[3] - 1)
let dual_100k_low = 100 * (difference[1] / difference[0] - 1)
let dual_100k_high = 100 * (difference[2] / difference[0] - 1)
let dual_10meg_low = 100 * (difference[4] / difference[3] - 1)
let dual_10meg_high = 100 * (difference[5] / difference[3] - 1)
echo "move_default_100k_0p5_pct = $&default_100k_low"
echo "move_default_100k_4p_pct = $&default_100k_high"
echo "move_default_10meg_0p5_pct = $&default_10meg_low"
echo "move_default_10meg_4p_pct = $&default_10meg_high"
echo "move_dual_100k_0p5_pct = $&dual_100k_low"
echo "move_dual_100k_4p_pct = $&dual_100k_high"
echo "move_dual_10meg_0p5_pct = $&dual_10meg_low"
echo "move_dual_10meg_4p_pct = $&dual_10meg_high"
let default_worst = max(max(abs(default_100k_low), abs(default_100k_high)), max(abs(default_10meg_low), abs(default_10meg_high)))
let dual_worst = max(max(abs(dual_100k_low), abs(dual_100k_high)), max(abs(dual_10meg_low), abs(dual_10meg_high)))
echo "move_default_pct = $&default_worst"
echo "move_dual_pct = $&dual_worst"
.endc
.end
