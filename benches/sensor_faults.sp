rdc channel with a shorted or an open sensor

.include "$ROOT/benches/channel_fixture.inc"

.param rsen=100 tstop=20u
.csparam half={vdd / 2} tstop={tstop}

.control
set num_threads=1
save v(osc) v(sen_sum)
let tmax = 2n
tran 0.2n $&tstop 0 $&tmax

* rising osc edges after the first 2 us, and the summing node's range
let above = v(osc) gt half
let count = length(above)
let rises = (above[1,count - 1] - above[0,count - 2]) gt 0.5
let starts = time[1,count - 1] gt 2u
let osc_rises = mean(rises * starts) * (count - 1)
meas tran sum_max max v(sen_sum) from=2u to=$&tstop
meas tran sum_min min v(sen_sum) from=2u to=$&tstop
let window_us = (tstop - 2u) * 1e6
echo "osc_rises = $&osc_rises"
echo "window_us = $&window_us"
.endc
.end
