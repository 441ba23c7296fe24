rdc supply current over one period, sensor current excluded

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_static.inc"

.param rsen=1meg
.csparam half={vdd / 2} rsen={rsen}

.control
set num_threads=1
save v(osc) i(vdda) i(vcmsrc) i(vhisrc) i(vlosrc) v(sen_exc) v(sen_sum)
let tper = 4 * rsen * 8e-12
let tstop = 3 * tper
let tmax = tper / 1000
let tstep = tmax / 10
* pass 1 finds the reversals, pass 2 holds the step near each to what the comparator's
* decision needs (rdc/period.py sets the step and the windows)
alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
tran $&tstep $&tstop 0 $&tmax
wrdata coarse v(osc)
set fine_stop = `python3 $ROOT/rdc/period.py marks coarse --level $&half --period $&tper --resistance $&rsen --stop $&tstop --out marks.raw --through-rise 2`
load marks.raw
alter @vmark[pwl] = marks
tran $&tstep $fine_stop 0 $&tmax
wrdata fine v(osc)
set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse --resistance $&rsen` )
let t1 = $cycle[1]
let t2 = t1 + $cycle[2]
meas tran i_supply avg i(vdda) from=$&t1 to=$&t2
let sensor = abs(v(sen_exc) - v(sen_sum)) / rsen
meas tran i_sensor avg sensor from=$&t1 to=$&t2
meas tran i_vhi avg i(vhisrc) from=$&t1 to=$&t2
meas tran i_vlo avg i(vlosrc) from=$&t1 to=$&t2
let idd = (abs(i_supply) - i_sensor) * 1e6
let iref = (abs(i_vhi) + abs(i_vlo)) * 1e6
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
.endc
.end
