rdc supply current over one period at 1 MOhm, sensor current excluded

.include "$ROOT/benches/channel_fixture.inc"

.param rsen=1meg cpar=2p
.csparam half={vdd / 2}

.control
set num_threads=1
save v(osc) i(vdda) i(vcmsrc) i(vhisrc) i(vlosrc) v(sen_exc) v(sen_sum)
let tper = 4 * 1e6 * 8e-12
let tstop = 2.5 * tper
let tmax = tper / 1000
let tstep = tmax / 10
tran $&tstep $&tstop 0 $&tmax
* the period starts at the first rise after a fall, and edges in the first
* twentieth of a period are the operating point settling, not reversals
let tskip = tper / 20
meas tran t0 when v(osc)=$&half fall=1 td=$&tskip
meas tran t1 when v(osc)=$&half rise=1 td=$&t0
meas tran t2 when v(osc)=$&half rise=2 td=$&t0
meas tran i_supply avg i(vdda) from=$&t1 to=$&t2
let sensor = abs(v(sen_exc) - v(sen_sum)) / 1e6
meas tran i_sensor avg sensor from=$&t1 to=$&t2
meas tran i_vhi avg i(vhisrc) from=$&t1 to=$&t2
meas tran i_vlo avg i(vlosrc) from=$&t1 to=$&t2
let idd = (abs(i_supply) - i_sensor) * 1e6
let iref = (abs(i_vhi) + abs(i_vlo)) * 1e6
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
.endc
.end
