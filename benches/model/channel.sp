rdc model: the channel on the extracted core at one sensor resistance

.include "@HEADER@"
.include "@NETLIST@"
.include "@FIXTURE@"
.include "@ROOT@/benches/gsel_static.inc"

.param rsen=@RSEN@
.csparam half={vdd / 2}

.control
set num_threads=1
save v(osc)

* the linearity bench's steps, windows and cycle; the first pass ends 2.3 model periods after its start
let tper = 4 * @RSEN@ * 8e-12
let tstop = @TSTOP@
let tmax = tper / 1000
let tstep = tmax / 10
alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
tran $&tstep $&tstop 0 $&tmax
wrdata coarse_@TAG@ v(osc)
set fine_stop = `python3 @ROOT@/rdc/period.py marks coarse_@TAG@ --level $&half --period $&tper --resistance @RSEN@ --stop $&tstop --out marks_@TAG@.raw --through-rise 2`
load marks_@TAG@.raw
alter @vmark[pwl] = marks
tran $&tstep $fine_stop 0 $&tmax
wrdata fine_@TAG@ v(osc)
set cycle = ( `python3 @ROOT@/rdc/period.py cycle fine_@TAG@ --level $&half --period $&tper --reference coarse_@TAG@ --resistance @RSEN@` )
echo "start = $cycle[1]"
echo "period = $cycle[2]"
.endc
.end
