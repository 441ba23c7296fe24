Corner crossings
================

Each block's shortest bench, and the channel, linearity, start-up and phase-margin benches, were run
once at the crossings of the specification's ranges that the three sign-off corners leave out.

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
``make crossings`` on 21 December 2026, and every figure here comes from that run. The channel,
linearity and start-up benches ran on the extracted core and the op-amp benches on the extracted
op-amp, as in the sign-off configuration; the other blocks are schematic. Each figure is the worst of
its run, for example the lowest phase margin over the three sensor values and both buffer levels.
Bounds marked row are the specification's; those marked plan are the block targets of the design
plan. The bias is timed from the start of its 10 us supply ramp, so its 5 us target reads 15 us.
Every bounded figure is met at every crossing, so no block was mended for the crossings beyond the
phase-margin changes that the sensor range called for.

The core was redrawn after that run (the threshold wire, the dummies in the op-amp's diffusions and
the tap ring round the capacitor array), and the op-amp's loop-gain bench now holds the summing node
at its 100 fF wiring budget. Only pm_ota was run again at the crossings on the redrawn core
(``signoff sim benches/crossings.toml pm_ota`` at all eight, same day). It reads 68.5, 59.5, 69.0,
79.8, 61.6, 71.7, 70.8 and 74.2 degrees in the order of the table's columns, the lowest at
ss_cold_rclow; the table's row below keeps the earlier run. Every other figure is from the core as it
was drawn before.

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
     - 0.24
     - 0.0851
     - 0.258
     - 0.398
     - 0.19
     - 0.457
     - 0.128
     - 0.0474
   * - linearity, rf_dev_pct (%)
     - at most 2 (row)
     - 0.599
     - 0.745
     - 0.077
     - 0.294
     - 0.712
     - 0.0832
     - 0.321
     - 0.0727
   * - startup, t_first_us (us)
     - at most 50 (row)
     - 10
     - 10.7
     - 11.3
     - 10.9
     - 10.9
     - 10.7
     - 11
     - 10.7
   * - pm_ota, pm_deg (deg)
     - at least 55 (row)
     - 70.7
     - 62
     - 71.2
     - 81.8
     - 63.8
     - 73.9
     - 73
     - 76.4
   * - pm_buf, pm_deg (deg)
     - at least 55 (row)
     - 65
     - 59.3
     - 64
     - 70.5
     - 61.8
     - 66.3
     - 63
     - 67.7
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
     - 6.1
     - 6.1
     - 6.21
     - 6.21
     - 5.67
     - 6.1
     - 5.35
     - 6.55
   * - cmp_delay, delay_rise_ns (ns)
     - at most 9 (plan)
     - 5.36
     - 5.36
     - 6.4
     - 6.4
     - 5.06
     - 6.09
     - 5.08
     - 7.12
   * - cmp_delay, offset_diff_mv (mV)
     - at most 1 (plan)
     - 0.000
     - 0.000
     - 0.005
     - 0.005
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - bias_ref, t_on_us (us)
     - at most 15 (plan)
     - 8.57
     - 8.51
     - 7.83
     - 7.8
     - 8.57
     - 7.96
     - 8.34
     - 7.81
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
     - 169
     - 128
     - 150
     - 191
     - 154
     - 169
     - 144
     - 174
   * - buf_step, td_fall_ns (ns)
     - at most 14 (plan)
     - 7.03
     - 5.52
     - 3.58
     - 4.78
     - 6.82
     - 5.12
     - 4.8
     - 4.22
   * - buf_step, td_rise_ns (ns)
     - at most 14 (plan)
     - 4.67
     - 3.72
     - 3.85
     - 5.09
     - 4.31
     - 4.81
     - 4.08
     - 4.54
   * - buf_step, e_diff_mv (mV)
     - recorded
     - 0.123
     - 0.0153
     - 4
     - 3.87
     - 0.247
     - 1.76
     - 1.11
     - 4.04
