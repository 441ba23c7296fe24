rdc channel converting 100 kOhm with the counter at one period

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_static.inc"

.param rsen=100k fclk=32meg trel=2u
.param gate_bit1=0 gate_bit0=0 dual_mode=0
.csparam rsen={rsen} cpar={sensor_shunt} fclk={fclk} trel={trel} tgate={trel + 100n} half={vdd / 2}

.include "$ROOT/benches/counter_cosim.inc"

.control
set num_threads=1
save v(osc) v(valid) v(ovf) v(sen_sum) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23)
let tper = 4 * rsen * 8e-12
let tstop = trel + 3.5 * tper
let tmax = tper / 1000
let tstep = tmax / 10

* The co-simulated counter runs once per process, so the coarse pass that finds the reversals runs
* the channel alone in a process of its own, on the deck that signoff composed in this run's folder
* (run.sp, split by rdc/period.py coarse). This process then runs the fine pass with the counter,
* its step held fine around each reversal, and stops 500 ns after the window of the reversal that
* closes the first gate, past the 300 ns that the code may lag.
set fine_stop = `python3 $ROOT/rdc/period.py coarse run.sp --wave coarse --level $&half --period $&tper --resistance $&rsen --stop $&tstop --after $&tgate --tail 5e-7 --out marks.raw`
load marks.raw
alter @vmark[pwl] = marks
tran $&tstep $fine_stop 0 $&tmax
wrdata fine v(osc)
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15) + 65536*v(c16) + 131072*v(c17) + 262144*v(c18) + 524288*v(c19) + 1048576*v(c20) + 2097152*v(c21) + 4194304*v(c22) + 8388608*v(c23)

* gate of the first valid code: the first two osc rises after reset release
set cycle = ( `python3 $ROOT/rdc/period.py cycle fine --level $&half --period $&tper --after $&tgate --first-rise --reference coarse --resistance $&rsen` )
let t_gate_start = $cycle[1]
let t_gate_end = t_gate_start + $cycle[2]
meas tran t_valid when v(valid)=0.5 rise=1
let t_read = t_valid + 5e-9
meas tran code_first find code at=$&t_read
meas tran ovf_first find v(ovf) at=$&t_read
let period = $cycle[2]
let expected = period * fclk
let err = abs(code_first - expected)
let valid_lag_ns = (t_valid - t_gate_end) * 1e9
* a code that is not the gate's own is a miss
if (valid_lag_ns < 0) | (valid_lag_ns > 300)
  let err = 1000
end
let period_us = period * 1e6
let ideal = 4 * rsen * (0.5 * 20e-12 - cpar)
let period_err_pct = (period / ideal - 1) * 100
echo "period_us = $&period_us"
echo "period_err_pct = $&period_err_pct"
let rf = rsen / period
echo "rf_ohm_hz = $&rf"
echo "code = $&code_first"
echo "code_expected = $&expected"
echo "valid_lag_ns = $&valid_lag_ns"
echo "code_err_lsb = $&err"
.endc
.end
