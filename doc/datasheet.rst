rdc: resistance-to-digital read-out channel
============================================

rdc converts the resistance of a heated tin-oxide gas sensor into a count of a 32 MHz clock. The
sensor is driven alternately at vcm + va and vcm - va, and its current is integrated on a 20 pF MIM
capacitor. A comparator with a threshold at vcm -+ G·va reverses the excitation and the threshold
at each crossing, so the channel oscillates with the period

    T = 4·R·(G·C - Cp)

where G = 0.5 is set by resistor ratios, C is the integrating capacitor and Cp the sensor's shunt
capacitance. T does not depend on va or on the supply. A reciprocal counter counts the clock over
1, 4, 16 or 64 periods into a 24-bit code. One trim at 1 MOhm, 27 C and 1.8 V sets the scale of each
die, and the channel then converts 100 kOhm to 100 MOhm within 2 % at every corner.

A second threshold, G2 = 0.75, selected by the input gsel, gives a two-threshold mode. The counter
then alternates gates at G1 = 0.5 and G2, and

    T(G2) - T(G1) = 4·R·C·(G2 - G1)

holds no Cp and no loop delay, so the reading no longer depends on the sensor's shunt capacitance,
and the first gate also gives Cp.

The channel is built in SKY130 for a supply of 1.62 to 1.98 V and -40 to 85 C. The integrator
op-amp, its capacitor, the comparator and the dividers with their switches form the drawn core
(rdc_core, 213.1 x 110.3 um). The excitation buffer and the bias are schematic blocks and the
counter is synthesisable SystemVerilog. A ring of substrate taps surrounds the capacitor array, and
metal5 is blocked over the integrator (the capacitor array, Rz and the op-amp's right edge): the chip
that places the core must route no metal5 there, since the summing node lies on the array's metal4.

Block diagram
-------------

::

          vhi vlo vcm
           |   |   |
        +--v---v---v--+  vexr  +---------+ sen_exc           sen_sum
        |   rdc_sw    |------->| rdc_buf |------o--[R || Cp]--o----+----[Rz]--||C--+
        |  dividers   |        +---------+                         |                |
        |  switches   |                                            +--(-)           |
        +--^-------+--+                                     vcm -------(+) rdc_ota -+-- vout
           |       | vth                                                            |
         q, qb     |     +---------+                                                |
           |       +---->| rdc_cmp |<-----------------------------------------------+
           +-------------|         |--> osc --> rdc_counter --> code, valid, ovf
                         +---------+
        rdc_bias: beta multiplier with start-up, 5 uA each to rdc_ota and rdc_buf, 7.5 uA to rdc_cmp
        gsel from rdc_counter to rdc_sw selects the threshold pair: vcm -+ va/2 or vcm -+ 3·va/4

Rz, a poly resistor in series with the capacitor, makes the integrator output lead the capacitor
voltage, so the comparator fires early by about the loop delay and the delay cancels to first
order. The op-amp's offset and any leakage into the summing node lengthen one half period and
shorten the other, and cancel over a period.

Pins
----

.. list-table:: rdc_channel
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - vcm
     - input
     - 0.9 V
     - summing-node bias and divider centre
   * - vhi, vlo
     - input
     - vcm + va, vcm - va (1.3 V, 0.5 V)
     - excitation references, 4 uA each into the dividers
   * - sen_exc
     - output
     - 0.5 V or 1.3 V
     - sensor drive, with at most 100 fF to ground beyond the sensor's own shunt
   * - sen_sum
     - input
     - 0.9 V
     - sensor return, the integrator's summing node, with at most 100 fF to ground beyond the
       sensor's own shunt, the pad and its protection included
   * - osc
     - output
     - CMOS
     - oscillator output, high while the excitation is high
   * - gsel
     - input
     - CMOS, vdda
     - threshold select: low for G1 = 0.5 (0.7 V and 1.1 V), high for G2 = 0.75 (0.6 V and 1.2 V);
       driven by rdc_counter

.. list-table:: rdc_counter
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 32 MHz count clock
   * - rst_n
     - input
     - reset, asserted asynchronously and released through a two-flip-flop synchroniser
   * - nsel[1:0]
     - input
     - gate of 1, 4, 16 or 64 periods (0 to 3), a static pin registered twice
   * - dual
     - input
     - two-threshold mode, a static pin registered twice
   * - osc
     - input
     - oscillator, synchronised by two flip-flops
   * - code[23:0]
     - output
     - clock cycles counted over the gate
   * - valid
     - output
     - one-cycle pulse when code is loaded, 2 to 3 clock cycles after the gate's last osc edge
   * - ovf
     - output
     - set with valid when the count reached 2^24 - 1
   * - gsel
     - output
     - threshold of the gate in progress (1 for G2), to rdc_channel; 0 while dual is low
   * - tag_g2
     - output
     - threshold of the gate whose code is loaded, loaded with code
   * - tag_pos[1:0]
     - output
     - place of that gate in its group of four (0 to 3), loaded with code; 0 while dual is low

Operation
---------

Conversion
~~~~~~~~~~

The counter starts a gate at a rising edge of osc and loads code at the rising edge that ends the
gate's last period. The next gate starts on the same edge, so no clock cycle is lost between codes.
A code is the gate length in clock cycles to within one count: code = N·T·f with N the number of
periods of the gate and f = 32 MHz. After reset, after a change of nsel and after an overflow, the
counter waits for the next real rising edge, and valid follows a complete gate only.

Two-threshold mode
~~~~~~~~~~~~~~~~~~

With dual high the counter runs gates in groups of four, at G1, G2, G2 and G1 (tag_pos 0 to 3), and
starts the next group at G1 again. gsel changes on the clock edge that loads the code of the gate
before, 2 to 3 clock cycles after the osc edge that ends it. The period that starts at that edge
holds the change, so the counter drops it and starts the next gate at the following rising edge.
Between two gates at one threshold no period is dropped. A group of N-period gates thus takes
4·N + 2 periods. A sensor whose resistance changes linearly in time enters the group's two G2 gates
and its two G1 gates with the same mean, and cancels from their difference. After reset, after a
change of nsel or dual and after an overflow, a new group starts at G1 and the counter drops one
more period if gsel had to change. An overflow gives the code of all ones with ovf and the tags of
its gate, so the host discards the group that holds it.

With c0 to c3 the codes of one group in tag_pos order and N its gate, the group gives

    D = (c1 + c2 - c0 - c3) / (2·N)        A = (c0 + c3) / (2·N)

D/f is T(G2) - T(G1) and A/f is T(G1), with f = 32 MHz. The trim at 1 MOhm gives D_t and A_t, and

    R = 1 MOhm · D / D_t
    K = C·(G2 - G1) = D_t / (4·f·1 MOhm)
    Cp = (G1/(G2 - G1))·K - A / (4·f·R) = 2·K - A / (4·f·R)

The ratio G1/(G2 - G1) = 2 is the drawn ratio of the dividers' equal halves and is not trimmed. The
trim takes any fixture's Cp. While vout ramps the op-amp's finite gain-bandwidth holds the summing
node a little off vcm, which acts as a resistance of about 0.4 kOhm in series with the sensor (0.33
to 0.51 kOhm over the corners) and does not cancel between thresholds. A host may take 0.38 kOhm off
R below 100 kOhm. The figures below are without that correction.

Trim
~~~~

The scale is trimmed once on each die with a known 1 MOhm resistor at 27 C and 1.8 V. With code_t
the code read at the trim point and N_t its gate,

    R = 1 MOhm · (code / N) / (code_t / N_t)

The trim absorbs C, G, the sensor's shunt capacitance Cp and the drive amplitude. In the default
mode Cp must be the sensor's in use, since R·f moves about 11.8 % for each pF at tt (model bench,
cp_sensitivity_pct_per_pf). The two-threshold mode is trimmed as given above. Every accuracy figure
below applies after the trim.

Gate length and full scale
~~~~~~~~~~~~~~~~~~~~~~~~~~

One count is 1/(N·T·f) of the reading, so a longer gate gives a finer code and a slower update. At
100 kOhm and nsel = 0 a code is about 110 counts and one count is 0.9 %, so nsel = 2 is advised below
1 MOhm. The code overflows when N·T·f reaches 2^24 - 1. The full scale is highest on a die with low
capacitors and lowest on one with high capacitors.

.. list-table:: Full scale and conversion time (model sweep, doc/results/model_sweep.csv)
   :header-rows: 1

   * - nsel
     - Periods
     - Full scale at G1, tt
     - Full scale at G1, ss (capacitors high)
     - Full scale at G2, tt
     - Full scale at G2, ss
     - Gate at 100 MOhm, tt
     - Group at 100 MOhm, tt
     - Mean code at 100 kOhm, tt
   * - 0
     - 1
     - 15.3 GOhm
     - 13.4 GOhm
     - 9.46 GOhm
     - 8.33 GOhm
     - 3.43 ms
     - 27 ms
     - 109.4
   * - 1
     - 4
     - 3.82 GOhm
     - 3.34 GOhm
     - 2.36 GOhm
     - 2.08 GOhm
     - 13.7 ms
     - 81 ms
     - 438
   * - 2
     - 16
     - 0.956 GOhm
     - 0.834 GOhm
     - 0.591 GOhm
     - 0.521 GOhm
     - 54.9 ms
     - 0.30 s
     - 1750
   * - 3
     - 64
     - 0.239 GOhm
     - 0.209 GOhm
     - 0.148 GOhm
     - 0.130 GOhm
     - 0.22 s
     - 1.16 s
     - 6999

In the two-threshold mode the G2 gate sets the full scale, and a group of N-period gates takes
(2·N + 1)·(T(G1) + T(G2)) with its two dropped periods (T(G2) = 5.54 ms at 100 MOhm, tt). At
10 kOhm one period at G1 is about 11 counts and the difference of a group's gates about 7 counts a
period, so nsel = 3 is advised there.

Open and shorted sensor
~~~~~~~~~~~~~~~~~~~~~~~

An open sensor stretches the period beyond the counter's range. By the period equation a 1 TOhm
leak gives T = 4·R·(G·C - Cp) = 32 s, a half period of 16 s, against the counter's full scale of
2^24 - 1 clock cycles (0.52 s). A gate in progress then runs to the count of 2^24 - 1 and reads all
ones with ovf and valid, and the counter waits for the next rising edge of osc (counter bench,
overflow case at 1 GOhm on the cap-high die, with the resume after it). A transistor run of 198 us
at 1 TOhm (``make sensor-faults``) gave no osc edge, which is what the equation predicts for so short
a window; no run covers a whole half period of an open sensor. A host should treat ovf, or a missing
valid for longer than 2^24 clock cycles (0.52 s), as an open sensor.

A shorted sensor (100 Ohm) keeps the loop oscillating, but the buffer then overdrives the summing
node (0.53 to 1.27 V) and the periods are irregular. In 20 us at tt with the counter at nsel = 0 the
channel gave 130 periods after the first 2 us, and the counter loaded 128 codes, 73 of 4 counts and
55 of 5, none with ovf (``make sensor-faults``, doc/results/sensor_faults.csv). Any code well below
that of 10 kOhm (11 counts at nsel = 0, 180 at nsel = 2 at tt) marks a short.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V,
85 C, low). The crossings are the eight combinations of the ranges that the corners leave out
(slow transistors with low passives at -40 C, fast transistors at 1.62 V and 85 C, and the skewed
sf and fs corners, Corner crossings). Each figure names its source: the Python model, the
transistor-level schematic, or the extracted core (the drawn core's capacitance-only extraction,
with the buffer and the bias schematic). Minimum and maximum are over the corners, and over the
crossings where a crossing column is given. The corner figures are from one ``make signoff`` on
22 December 2026 (doc/results/signoff_figures.csv), and the crossing columns from ``make crossings``
of the same day (Corner crossings), both on the circuit as it stands.

.. list-table:: Accuracy after trim
   :header-rows: 1
   :widths: 34 9 9 9 11 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings, max
     - Source
   * - R·f at 100 kOhm, 10 MOhm, 100 MOhm against 1 MOhm (limit 2 %)
     -
     - 0.37 %
     - 0.44 %
     - 0.56 %, one run refused
     - extracted core, linearity bench; crossings from Corner crossings
   * - R·f at 10 kOhm against 1 MOhm (stretch, 5 %)
     -
     - 1.79 %
     - 4.85 %
     - 9.25 %
     - extracted core, lin10k bench; crossings from Corner crossings
   * - R·f from 100 kOhm to 1 GOhm against 1 MOhm
     - -0.21 %
     -
     - 0.44 %
     -
     - model sweep
   * - R·f at 1 MOhm over 1.62 to 1.98 V and -40 to 85 C (limit 1.5 %)
     -
     - 0.12 %
     - 0.13 %
     -
     - extracted core, drift bench
   * - R·f at 100 kOhm, 30 mismatch samples, each trimmed (limit 2 %)
     -
     -
     - 0.57 %
     -
     - extracted core, mismatch bench
   * - The same, 300 samples
     -
     -
     - 0.51 %
     -
     - make mismatch300 on an earlier circuit (Sources)
   * - Code against the period at 100 kOhm, one period (limit 1 LSB)
     -
     - 0.37 LSB
     - 0.43 LSB
     - 0.86 LSB
     - extracted core with the counter, channel bench
   * - Model against transistors, R·f at 1 MOhm (limit 0.5 %)
     - 0.011 %
     - 0.011 %
     - 0.014 %
     -
     - model bench
   * - Model against transistors after the trim, 100 kOhm to 100 MOhm (goal 0.1 %)
     -
     - 0.002 %
     - 0.020 %
     -
     - model bench
   * - Model against transistors after the trim, 10 kOhm (goal 1 %)
     -
     - 0.27 %
     - 0.64 %
     -
     - model bench

.. list-table:: Loop, start-up and supply
   :header-rows: 1
   :widths: 34 9 9 9 11 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings, min or max
     - Source
   * - Op-amp phase margin, sensor 10 kOhm to 100 MOhm, 100 fF from sen_sum to ground (limit 55 deg)
     - 68.4 deg
     -
     -
     - 59.5 deg
     - extracted op-amp, pm_ota bench
   * - The same with a 0.5 pF and a 4 pF sensor shunt
     - 57.4 deg
     -
     -
     - 50.6 deg, missed
     - extracted op-amp, pm_ota bench
   * - Buffer phase margin, both levels, the same sensors, 100 fF from sen_exc to ground (limit 55 deg)
     - 69.4 deg
     -
     -
     - 62.4 deg
     - schematic, pm_buf bench
   * - The same with a 0.5 pF and a 4 pF sensor shunt
     - 59.2 deg
     -
     -
     - 53.8 deg, missed
     - schematic, pm_buf bench
   * - First reversal at 100 kOhm after a 10 us supply ramp (limit 50 us)
     -
     -
     - 10.9 us
     - 11.2 us
     - extracted core, startup bench
   * - Supply current, sensor excluded, 1 MOhm (limit 400 uA at tt)
     - 202.2 uA
     - 349.8 uA
     - 554.4 uA
     - 469.3 uA
     - extracted core, idd bench (make supply)
   * - Supply current, sensor excluded, 100 kOhm
     - 202.7 uA
     - 349.9 uA
     - 553.4 uA
     - 468.2 uA
     - extracted core, idd bench (make supply)
   * - Reference current, vhi and vlo together
     -
     - 8.1 uA
     -
     -
     - extracted core, idd bench (iref_ua)
   * - Core area
     -
     - 23510 um²
     -
     -
     - layout, rdc_core.toml

The largest supply current is drawn at ff (1.98 V, 85 C, low resistors), where the constant-gm bias
raises every branch current. It exceeds the typical figure by 58 %, and the supply must be sized for
554 uA.

The phase margins are taken with 100 fF from the summing node and from the buffer's output to ground
beside the sensor and its shunt (pm_ota, pm_buf). With the specification's 2 pF shunt they hold with
at most 100 fF from each sensor pin to ground beyond the sensor's own shunt. A pad and its
protection on sen_sum lower the op-amp's margin and must stay within that. With a 4 pF shunt the
margins hold at tt, ss and ff but fall to 50.6 degrees (op-amp) and 53.8 degrees (buffer) at the
crossings with slow NMOS at -40 C and 1.62 V (Corner crossings).

Noise
~~~~~

The figures below are estimates. ngspice has no periodic noise analysis and its devices are silent in
transient, so the model integrates .noise spectra at the operating point: the noise between vout and
vth (the integrator, the sensor and the divider tap) and the comparator's own input-referred noise,
each up to the comparator's bandwidth, which the bench prints (noise_band_hz, 5.9 MHz at tt). Each
crossing inside a gate decides when the next half period starts, so a gate of N periods collects
(8N - 2) times the variance of one crossing (rdc/model.py). The table gives rms jitter of one period
at tt (``make model-sweep``, doc/results/model_sweep.csv).

.. list-table:: Period jitter at G1, estimates (model sweep, tt)
   :header-rows: 1

   * - R
     - Period
     - Sensor thermal noise
     - Integrator and tap
     - Comparator
     - Total
     - Relative
   * - 100 kOhm
     - 3.42 us
     - 0.13 ns
     - 1.7 ns
     - 0.69 ns
     - 1.8 ns
     - 5.4e-4
   * - 1 MOhm
     - 34.3 us
     - 1.3 ns
     - 18 ns
     - 7.0 ns
     - 19 ns
     - 5.5e-4
   * - 10 MOhm
     - 343 us
     - 13 ns
     - 180 ns
     - 71 ns
     - 194 ns
     - 5.6e-4
   * - 100 MOhm
     - 3.43 ms
     - 131 ns
     - 1.8 us
     - 0.73 us
     - 2.0 us
     - 5.8e-4

The noise at the crossings dominates, and the share of one reading falls as the square root of the
gate grows: at nsel = 2 (16 periods) the estimate is about 1.6e-4 of the reading. A two-threshold
reading is the difference of two such gates, about 0.35 of T(G1) at 100 kOhm, so its share of the
reading is about 2.7 times that of one gate.

Error terms
~~~~~~~~~~~

The model bench turns each extra term of the period to its ideal value in turn and prints the change
of T at 1 MOhm (model bench, share_*_pct). The trim absorbs these at 27 C and 1.8 V, and only their
change with R, supply and temperature remains.

.. list-table:: Share of each term at 1 MOhm, %
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ff
   * - Cp charge step (-4·R·Cp)
     - -23.3
     - -20.4
     - -27.0
   * - Drive amplitudes (buffer levels)
     - -0.33
     - -0.34
     - -0.19
   * - Op-amp (finite gain, summing-node step with output current)
     - 0.19
     - 0.24
     - 0.19
   * - Comparator delay
     - 0.15
     - 0.19
     - 0.13
   * - Comparator trip points
     - 0.014
     - 0.006
     - 0.024
   * - Buffer step delay
     - 0.03
     - 0.05
     - 0.02
   * - Summing-node excursion
     - 0.03
     - 0.03
     - 0.03
   * - Rz lead (-4·Rz·Ceff)
     - -0.33
     - -0.35
     - -0.30
   * - Divider ratio
     - 0.00
     - 0.00
     - 0.00
   * - Leakage into the summing node
     - 0.00
     - 0.00
     - 0.00

The shares are from ``make model-sweep`` (doc/results/model_figures.csv). The divider ratio enters
at its drawn value. Its spread, from a fixed-seed mismatch run of 100 copies of rdc_sw in the model
bench, is 0.12 % (1 sigma) of G, or 0.15 % of R·f before the trim, which the trim absorbs. The ratio
G1/(G2 - G1) that the two-threshold mode's Cp read-out rests on spreads by 0.42 % and 0.45 % on the
high and low dividers, and by 0.30 % for their mean, which the period follows (about 0.03 pF of Cp).
No junction
touches the summing node and the kit's models give the op-amp's input gates no leakage, so the
leakage figure is the simulator's floor (a few fA) and the term is zero at every corner, 85 C
included. The pad and its protection belong to the chip that integrates the channel, which must add
their leakage at 100 MOhm. Ceff/C, the share of C that Rz's lead acts on, is 0.995, 0.996 and 0.992
at tt, ss and ff, inside its bounds of (C - Cp)/C and 1.

The excitation amplitude cancels from the period to first order. With va at 0.3, 0.4 and 0.5 V at
tt, R·f at 1 MOhm reads 2.92003, 2.91502 and 2.91174 · 10^10 Ohm·Hz, within +0.17 % and -0.11 % of
its value at 0.4 V (``make va-sweep``, doc/results/va_sweep.csv). At 10 kOhm the residual loop delay
does depend on va: R·f there stands +2.78, +1.79 and +0.85 % from its 1 MOhm value, and the
two-threshold reading -4.03, -4.05 and -4.51 %, so the trim holds
for the va it was taken at.

Counter
~~~~~~~

.. list-table:: rdc_counter through the kit's stock OpenROAD flow (sky130hd)
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Worst setup slack, slow and fast libraries, 5 % derate
     - 4.39 ns
     - counter_flow bench
   * - Worst hold slack, the same
     - 0.116 ns
     - counter_flow bench
   * - Violations after detailed routing
     - 0
     - counter_flow bench
   * - Instances, core area
     - 415 (fillers not counted), 8217 um²
     - counter_flow bench

Curves
------

.. figure:: plots/rf_error.png

   Left, R·f against its 1 MOhm value from 10 kOhm to 1 GOhm at each corner, at G1 alone and as
   T(G2) - T(G1): the model, and the extracted core's points from the linearity and lin10k benches.
   Right, the move of the reading with a 0.5 pF and a 4 pF sensor shunt after a trim with 2 pF, in
   both modes (linearity bench).

.. figure:: plots/drift.png

   R·f at 1 MOhm over supply and temperature against its 27 C, 1.8 V value, extracted core, drift
   bench.

.. figure:: plots/rdc_core_layout.png

   The drawn core: switches and dividers, comparator, op-amp, and the 4 x 4 capacitor array with Rz.

Sources
-------

Every figure comes from one of these runs in the work tree, with the netlists named in each table.
On the circuit as it stands: ``make signoff`` (``signoff run`` on signoff/rdc.toml and
signoff/rdc_core.toml, recorded in doc/results/signoff_figures.csv) and ``make crossings`` with the
lin10k runs at the crossings (Corner crossings) on 22 December 2026, and ``make model-sweep``
(doc/results/model_sweep.csv, model_figures.csv and model_runs.txt), ``make supply``
(doc/results/supply_100k.csv, supply_1meg.csv and supply_runs.txt), ``make sensor-faults``
(doc/results/sensor_faults.csv) and ``make va-sweep`` (doc/results/va_sweep.csv) on 21 December
2026. ``make mismatch300`` ran on 21 December 2026 on an earlier circuit, with the core as drawn
before the repairs of DR-18 to DR-20, before the buffer and the comparator were sped up at ss and
before the second threshold was added, and has not been run again since. The plots are drawn by
doc/plots/datasheet_plots.py and doc/plots/layout_png.py.
