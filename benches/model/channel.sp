rdc model: the channel at 1 MOhm on the extracted core

.include "@HEADER@"
.include "@NETLIST@"
.include "@FIXTURE@"

.param rsen=1meg cpar=2p
.csparam half={vdd / 2}

.control
set num_threads=1
save v(osc)
let tper = 4 * 1e6 * 8e-12
let tstop = 3 * tper
let tmax = tper / 1000
let tstep = tmax / 10
alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
tran $&tstep $&tstop 0 $&tmax
wrdata coarse v(osc)
set made = `python3 @ROOT@/rdc/period.py marks coarse --level $&half --period $&tper --resistance 1e6 --stop $&tstop --out marks.raw`
load marks.raw
alter @vmark[pwl] = marks
tran $&tstep $&tstop 0 $&tmax
wrdata fine v(osc)
set cycle = ( `python3 @ROOT@/rdc/period.py cycle fine --level $&half --period $&tper --reference coarse` )
echo "start = $cycle[1]"
echo "period = $cycle[2]"
.endc
.end
