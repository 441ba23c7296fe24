rdc channel with a shorted or an open sensor, counter at one period

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_static.inc"

.param rsen=100 tstop=20u fclk=32meg trel=2u
.param gate_bit1=0 gate_bit0=0 dual_mode=0
.csparam half={vdd / 2} tstop={tstop} trel={trel}

.include "$ROOT/benches/counter_cosim.inc"

.control
set num_threads=1
save v(osc) v(sen_sum) v(valid) v(ovf) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23)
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

* each code the counter loaded, read 5 ns after its valid pulse
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15) + 65536*v(c16) + 131072*v(c17) + 262144*v(c18) + 524288*v(c19) + 1048576*v(c20) + 2097152*v(c21) + 4194304*v(c22) + 8388608*v(c23)
let flag = v(valid) gt 0.5
let valid_rises = mean((flag[1,count - 1] - flag[0,count - 2]) gt 0.5) * (count - 1)
echo "valids = $&valid_rises"
let index = 1
while index <= valid_rises
  meas tran t_valid when v(valid)=0.5 rise=$&index
  let t_read = t_valid + 5e-9
  meas tran code_read find code at=$&t_read
  meas tran ovf_read find v(ovf) at=$&t_read
  echo "code = $&code_read"
  echo "code_ovf = $&ovf_read"
  let index = index + 1
end
.endc
.end
