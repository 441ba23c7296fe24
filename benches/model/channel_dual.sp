rdc model: the channel on the extracted core at one sensor resistance, at both thresholds

.include "@HEADER@"
.include "@NETLIST@"
.include "@FIXTURE@"
.include "@ROOT@/benches/gsel_drive.inc"

.param rsen=@RSEN@
.csparam half={vdd / 2}

.control
set num_threads=1
save v(osc) v(gsel)

* the linearity bench's steps, windows and cycles: the first threshold's period from rise to rise,
* the half period in which gsel rises, and the second threshold's period from the fall that ends it
* to the next fall; the first pass ends a little after the model puts that fall
let tper = 4 * @RSEN@ * 8e-12
let tstop = @TSTOP@
let tmax = tper / 1000
let tstep = tmax / 10
alter @vmark[pwl] = [ 0 0 $&tstop 0 ]
tran $&tstep $&tstop 0 $&tmax
wrdata coarse_@TAG@ v(osc)
set fine_stop = `python3 @ROOT@/rdc/period.py marks coarse_@TAG@ --level $&half --period $&tper --resistance @RSEN@ --stop $&tstop --out marks_@TAG@.raw --through-fall 4`
load marks_@TAG@.raw
alter @vmark[pwl] = marks
tran $&tstep $fine_stop 0 $&tmax
wrdata fine_@TAG@ v(osc) v(gsel)
set cycle = ( `python3 @ROOT@/rdc/period.py cycle fine_@TAG@ --level $&half --period $&tper --reference coarse_@TAG@ --resistance @RSEN@` )
let after = $cycle[1] + $cycle[2] + tper / 20
set later = ( `python3 @ROOT@/rdc/period.py cycle fine_@TAG@ --from-fall --level $&half --period $&tper --reference coarse_@TAG@ --resistance @RSEN@ --after $&after` )
echo "start = $cycle[1]"
echo "period = $cycle[2]"
echo "start_g2 = $later[1]"
echo "period_g2 = $later[2]"
.endc
.end
