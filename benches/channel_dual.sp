rdc channel at 100 kOhm in the two-threshold mode, the counter at one period driving gsel

.include "$ROOT/benches/channel_fixture.inc"

.param rsen=100k fclk=32meg trel=2u
.param gate_bit1=0 gate_bit0=0 dual_mode=1
.csparam rsen={rsen} fclk={fclk} trel={trel} tgate={trel + 100n} half={vdd / 2}

.include "$ROOT/benches/counter_cosim.inc"
rgsel_link gsel_count gsel_src 1 $ the counter's gsel to the channel's pin, through its driver's 1k

.control
set num_threads=1
save v(osc) v(valid) v(tag_g2) v(tag_p1) v(tag_p0) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23)
let tper = 4 * rsen * 8e-12
let tstop = trel + 14 * tper
let tmax = tper / 1000
let tstep = tmax / 10

* One group is G1, a dropped period, G2, G2, a dropped period and G1, so it closes six whole
* cycles after the first rise once the counter is armed. The coarse pass keeps the counter, which
* sets gsel and so the channel's own periods; it runs in a process of its own, since the
* co-simulated counter runs once a process.
set fine_stop = `python3 $ROOT/rdc/period.py coarse run.sp --wave coarse --keep-counter --gates 6 --level $&half --period $&tper --resistance $&rsen --stop $&tstop --after $&tgate --tail 5e-7 --out marks.raw`
load marks.raw
alter @vmark[pwl] = marks
tran $&tstep $fine_stop 0 $&tmax
wrdata fine v(osc)
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15) + 65536*v(c16) + 131072*v(c17) + 262144*v(c18) + 524288*v(c19) + 1048576*v(c20) + 2097152*v(c21) + 4194304*v(c22) + 8388608*v(c23)
let tag = 4 * v(tag_g2) + 2 * v(tag_p1) + v(tag_p0)

* the group's gates: rises 0 to 1 at G1, 2 to 3 and 3 to 4 at G2, 5 to 6 at G1
set rises = ( `python3 $ROOT/rdc/period.py rises fine --level $&half --period $&tper --after $&tgate --count 7 --reference coarse --resistance $&rsen` )
let edges = vector(7)
let edges[0] = $rises[1]
let edges[1] = $rises[2]
let edges[2] = $rises[3]
let edges[3] = $rises[4]
let edges[4] = $rises[5]
let edges[5] = $rises[6]
let edges[6] = $rises[7]
let gates = vector(4)
let gates[0] = edges[1] - edges[0]
let gates[1] = edges[3] - edges[2]
let gates[2] = edges[4] - edges[3]
let gates[3] = edges[6] - edges[5]
let ends = vector(4)
let ends[0] = edges[1]
let ends[1] = edges[3]
let ends[2] = edges[4]
let ends[3] = edges[6]
* tags 4*tag_g2 + tag_pos of the four positions: G1 at 0, G2 at 1 and 2, G1 at 3
let tags = vector(4)
let tags[0] = 0
let tags[1] = 5
let tags[2] = 6
let tags[3] = 3

let worst = 0
let index = 0
while index < 4
  let k = index + 1
  meas tran t_valid when v(valid)=0.5 rise=$&k
  let t_read = t_valid + 5e-9
  meas tran code_read find code at=$&t_read
  meas tran tag_read find tag at=$&t_read
  let expected = gates[index] * fclk
  let err = abs(code_read - expected)
  let lag_ns = (t_valid - ends[index]) * 1e9
  * a code that is not its gate's own, or whose tag is wrong, is a miss
  if (lag_ns < 0) | (lag_ns > 300) | (abs(tag_read - tags[index]) > 0.5)
    let err = 1000
  end
  let worst = max(worst, err)
  echo "code_$&index = $&code_read"
  echo "code_expected_$&index = $&expected"
  echo "tag_$&index = $&tag_read"
  let index = index + 1
end
echo "code_err_lsb = $&worst"

* the group's two-threshold difference, against 4 R C (G2 - G1) with the 20 pF drawn
let difference = (gates[1] + gates[2] - gates[0] - gates[3]) / 2
let difference_us = difference * 1e6
let g1_us = (gates[0] + gates[3]) / 2 * 1e6
echo "period_g1_us = $&g1_us"
echo "difference_us = $&difference_us"
.endc
.end
