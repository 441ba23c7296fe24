Corner crossings
================

Each block's shortest bench, and the channel, linearity, lin10k, start-up, phase-margin and supply
benches, were run once at the crossings of the specification's ranges that the three sign-off corners
leave out.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_rchigh
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_low_rclow
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_low_rchigh
     - ff
     - 1.62 V
     - 85 C
     - high
   * - sf_cold_low, sf_hot_low
     - sf
     - 1.62 V
     - -40 C, 85 C
     - typical
   * - fs_cold_low, fs_hot_low
     - fs
     - 1.62 V
     - -40 C, 85 C
     - typical

The crossings are the corners of benches/crossings.toml. ``make crossings`` runs every bench of that
file at every crossing through ``signoff sim``, one run folder a worker, and writes
build/crossings/table.csv. The table below is copied from that file as written by the run of
``make crossings`` on 22 December 2026, on the circuit as it stands, and every figure here comes from
that run. The channel, linearity, lin10k and start-up benches ran on the extracted core and the
op-amp benches on the extracted op-amp, as in the sign-off configuration; the other blocks are
schematic. Each figure is the worst of its run, for example the lowest phase margin over the three
sensor values and both buffer levels. Bounds marked row are the specification's, own row the
project's own rows beside them, and plan the block targets of the design plan. The bias is timed
from the start of its 10 us supply ramp, so its 5 us target reads 15 us. The run took 11.2 minutes
and 75 CPU minutes on the 8-core machine with nothing else running (``/usr/bin/time -v``).

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Bench, figure
     - Bound
     - ss_cold_rchigh
     - ss_cold_rclow
     - ff_hot_low_rclow
     - ff_hot_low_rchigh
     - sf_cold_low
     - sf_hot_low
     - fs_cold_low
     - fs_hot_low
   * - channel, code_err_lsb (LSB)
     - at most 1 (row)
     - 0.0662
     - 0.0493
     - 0.5
     - 0.167
     - 0.139
     - 0.372
     - 0.863
     - 0.406
   * - linearity, rf_dev_pct (%)
     - at most 2 (row)
     - 0.193
     - 0.443
     - refused at 100 MOhm
     - 0.557
     - 0.349
     - 0.211
     - 0.0653
     - 0.228
   * - lin10k, dev_10k_pct (%)
     - at most 5 (stretch row)
     - 4.85
     - 6.96 (missed)
     - 0.87
     - 5.07 (missed)
     - 6.16 (missed)
     - 0.0923
     - 2.44
     - 1.73
   * - startup, t_first_us (us)
     - at most 50 (row)
     - 10.0
     - 10.7
     - 11.2
     - 10.9
     - 10.5
     - 10.6
     - 11.0
     - 10.6
   * - pm_ota, pm_deg (deg)
     - at least 55 (row)
     - 68.4
     - 59.5
     - 68.9
     - 79.7
     - 61.5
     - 71.6
     - 70.7
     - 74.1
   * - pm_ota, pm_cp_deg (deg)
     - at least 55 (own row)
     - 57.4
     - 50.6 (missed)
     - 59.0
     - 67.7
     - 51.9 (missed)
     - 60.6
     - 59.8
     - 63.2
   * - pm_buf, pm_deg (deg)
     - at least 55 (row)
     - 69.4
     - 62.4
     - 67.8
     - 75.8
     - 65.5
     - 70.3
     - 67.1
     - 72.5
   * - pm_buf, pm_cp_deg (deg)
     - at least 55 (own row)
     - 59.2
     - 53.8 (missed)
     - 58.6
     - 65.6
     - 56.4
     - 60.3
     - 57.1
     - 63.1
   * - sw_settle, tap_settle_mv (mV)
     - at most 1 (plan)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - cmp_delay, delay_fall_ns (ns)
     - at most 9 (plan)
     - 4.71
     - 4.71
     - 5.09
     - 5.09
     - 4.32
     - 4.97
     - 4.19
     - 5.42
   * - cmp_delay, delay_rise_ns (ns)
     - at most 9 (plan)
     - 4.33
     - 4.33
     - 5.16
     - 5.16
     - 4.03
     - 4.91
     - 4.12
     - 5.67
   * - cmp_delay, offset_diff_mv (mV)
     - at most 1 (plan)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.012
     - 0.000
   * - bias_ref, t_on_us (us)
     - at most 15 (plan)
     - 8.6
     - 8.54
     - 7.88
     - 7.88
     - 8.61
     - 8.04
     - 8.42
     - 7.86
   * - bias_ref, i_ota_ua (uA)
     - at least 2.5 (plan)
     - 3.18
     - 4.56
     - 6.69
     - 4.68
     - 3.64
     - 5.2
     - 3.96
     - 5.65
   * - ota_drive, sum_exc_mv (mV)
     - recorded
     - 177
     - 134
     - 156
     - 197
     - 162
     - 176
     - 150
     - 181
   * - buf_step, td_fall_ns (ns)
     - at most 14 (plan)
     - 4.86
     - 3.97
     - 2.29
     - 3.06
     - 4.96
     - 3.54
     - 3.07
     - 2.77
   * - buf_step, td_rise_ns (ns)
     - at most 14 (plan)
     - 3.28
     - 2.66
     - 2.63
     - 3.53
     - 3
     - 3.54
     - 2.79
     - 3.23
   * - buf_step, e_diff_mv (mV)
     - recorded
     - 3.8
     - 3.65
     - 1.72
     - 1.87
     - 4.22
     - 3.26
     - 2.85
     - 2.77
   * - idd, idd_ua (uA)
     - recorded
     - 202
     - 284
     - 469
     - 340
     - 224
     - 345
     - 272
     - 408

Every row of the specification but the stretch row lin10k is met at every crossing where it was
measured. The linearity bench refused its 100 MOhm run at ff_hot_low_rclow: the fine pass found a
reversal at 4.79 ms outside every fine-step window placed from the coarse pass, so no figure was
taken there, and the bench printed its 100 MOhm deviation as -100 %. Its 100 kOhm and 10 MOhm runs
at that crossing read 0.14 % and 0.03 %. Whether the bench or the circuit is at fault has not been found yet, and the item is
listed in signoff/pending.

The phase margins with a 4 pF sensor shunt (pm_cp_deg, the project's rows pm_ota_cp and pm_buf_cp)
fall below 55 degrees with slow NMOS at -40 C and 1.62 V, with the sensor at 100 MOhm: the op-amp
reads 50.6 degrees at ss_cold_rclow and 51.9 at sf_cold_low, and the buffer 53.8 degrees at
ss_cold_rclow at its high level. With the specification's 2 pF shunt both hold 55 degrees at every
crossing. These misses are listed in signoff/pending.

The stretch row lin10k (R·f at 10 kOhm against its 1 MOhm value, 5 %) is met at tt, ss and ff
(1.79, 4.85 and 4.49 %, ``make signoff``, 22 December 2026) and missed at
ss_cold_rclow, ff_hot_low_rchigh and sf_cold_low. ff_hot_low_rchigh and fs_hot_low were also run at
1.98 V (``signoff sim benches/crossings.toml lin10k --corner NAME --at vdd=1.98``, same day), where
they read +9.25 % and +5.82 %. The residual loop delay follows the transistors and Rz·Ceff, which
cancels it, follows the resistors and capacitors. R·f at 10 kOhm therefore falls with slow
transistors and low passives (-6.96 % at ss_cold_rclow) and with slow NMOS at -40 C (-6.16 % at
sf_cold_low), and rises with fast transistors and high passives (+5.07 % at ff_hot_low_rchigh) and
with fast NMOS at 85 C and 1.98 V.
