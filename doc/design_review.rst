Design review
=============

The plan was reviewed before any design work, against the specification alone. Concrete cases were
worked through it from the kit's model files and arithmetic, with no simulation. A second reading of
the plan and the specification added case R2-1. A review of the landed netlists, benches and
waveforms, with the benches run again at 10 kOhm, 100 kOhm and 100 MOhm and at the crossings of the
ranges, added cases DR-13 to DR-16. A review of the drawn core, the model and the datasheet, which
read the layout script, the extracted netlists, the model with its bench and tests, the counter's
benches and flow, and ran held-out cases on the extracted core, added cases DR-17 to DR-24. A review
of the plan beyond the specification (the two-threshold mode, the channel drawn as a macro with
power-down, and the runs on the drawn channel), read beside the landed netlists and the kit's
mismatch terms, added DR-25 to DR-29, and a review of the plan for a second channel and a four-sensor
array added DR-30 to DR-34.
Each finding below names the case that fails, the fix, and the test or run that covers it. Status is
that of the schematic as it stands, from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 16 14

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR-1
     - serious
     - nsel = 0 at 100 kOhm with rst_n released while osc is high: synchroniser flip-flops reset to 0
       see a rising edge that never happened, and the first code is a partial gate. A change of nsel
       and the restart after an overflow do the same.
     - Reset synchroniser; synchroniser flip-flops reset to 1; nsel registered twice; after reset, a
       change of nsel or an overflow the counter waits for the first real rising edge, and valid
       follows a complete gate only.
     - channel bench (rows convert_tt, convert) judges the first valid code; counter bench cases
     - Built in rtl/rdc_counter.sv and met in the channel bench at tt, ss and ff. The counter bench
       (counter_tb) releases reset with osc high and low, changes nsel mid-gate and resumes after an
       overflow, and reports no failure; a patched copy whose synchroniser resets to 0 fails it.
   * - DR-2
     - serious
     - Buffer at ff, 85 C, 1.98 V, input 1.3 V: both input pairs conduct, gm doubles and the phase
       margin falls to about 41 degrees; the offset at the high level changes pair with temperature.
     - q steers the buffer's tail current, so the NMOS pair alone serves vhi and the PMOS pair alone
       serves vlo.
     - pm_buf at both levels on every corner; drift; buf_step prints the current of the pair that
       should be off
     - Built. pm_buf met at every corner at both levels; the off pair carries at most 13 nA (ff).
   * - DR-3
     - serious
     - 100 kOhm, rising reversal: the 1.6 pC Cp charge arrives within the buffer edge and a class-A
       second stage sinks only its bias, so the summing node rises and the input pair slews.
     - Class-AB second stage in rdc_ota that sinks and sources 150 uA; the summing-node excursion is
       part of the loop delay that Rz cancels.
     - linearity (prints sum_exc_mv at 100 kOhm); lin10k
     - Built. Linearity is met at every corner, but the summing node still moves 0.33 to 0.61 V, most
       of it the Cp current through Rz, against the plan's 0.1 V.
   * - DR-4
     - serious
     - Model at 1 MOhm, ss: the two drive amplitudes differ by e and the comparator offsets at 0.7 V
       and 1.1 V differ by delta, moving T by 0.16 %/mV and 0.31 %/mV; the model had neither term.
     - The model takes both drive amplitudes and both comparator trip points from block runs at the
       corner.
     - model on every corner
     - Built. The model takes each drive amplitude from the buffer with the sensor load, each
       half's summing-node level from the loop-opened integrator, and both trip points from the
       extracted core's comparator on its own ramp. It agrees with the extracted channel within
       0.011 % (tt), 0.012 % (ss) and 0.014 % (ff) at 1 MOhm.
   * - DR-5
     - serious
     - All four resistances in one transient: 100 MOhm needs 10 ms while the 100 kOhm copy reverses
       6,500 times, about an hour a corner.
     - Each resistance its own transient in one deck, started at a threshold with .ic, step limit
       T/1000, 2.5 periods.
     - CPU time of the linearity bench
     - Built as planned; the time is in the README.
   * - DR-6
     - moderate
     - 30 mismatch samples of a minute each take the whole CI aim in series.
     - About 20 s a sample from .ic; samples spread over the cores.
     - CPU time of the mismatch bench
     - Built; the time is in the README.
   * - DR-7
     - minor
     - The drift budget gave a 4 mV drift of the buffer's level difference 0.5 %, but the Cp step
       scales with the actual drive, so it is 0.625 %.
     - Drift budget re-split: delay 0.5 %, e at most 3 mV (0.47 %), delta at most 1 mV (0.31 %).
     - drift
     - Drift is met at every process corner.
   * - DR-8
     - minor
     - pm_ota with the real network: C is open at DC and the sensor pushes 4 uA into the summing node,
       so the operating point puts vout at a rail.
     - The bench holds the DC point with a 1 GH inductor across C, breaks the loop by Middlebrook's
       double injection, and prints vout at the operating point.
     - pm_ota
     - Built; vout sits at 0.89 V and the row is met at every corner.
   * - DR-9
     - minor
     - Cap-high die: 16 periods of 1 GOhm exceed 2^24 - 1 and read as an open sensor; at 100 kOhm with
       nsel = 0 one count is 1 %.
     - 24 bits kept; the datasheet states the full scale for each nsel and asks for nsel = 2 below
       1 MOhm.
     - model sweep at ss; counter bench overflow case
     - Built. The model sweep gives 0.83 GOhm full scale at nsel = 2 on the cap-high die (ss) and
       0.95 GOhm on a typical one; the counter bench overflows at 1 GOhm, ss, and checks the code
       after the resume; the datasheet states the full scale for each nsel.
   * - DR-10
     - minor
     - Tap settling within 5 ns needs at most 34 fF on a 25 kOhm node.
     - Target restated: tap within 1 mV 100 ns after a reversal.
     - sw_settle
     - Met at tt.
   * - DR-11
     - minor
     - The Cp current also flows through Rz, so the cancelling term is Rz times Ceff, with Ceff between
       C - Cp and C.
     - Principle corrected; Ceff taken from a run.
     - model
     - Built. The model bench takes Ceff from the jumps of the loop-opened integrator, with the
       summing node's own step counted apart: 22.1 pF at tt against C = 21.2 pF, so the
       cancelling term is Rz·Ceff with Ceff close to C.
   * - DR-12
     - minor
     - 10 kOhm stretch: a 6 ns residual is 7.5 %, above 5 %.
     - Residual budget 3 ns; if 5 % is still missed the row is printed unmet with its best figure.
     - lin10k (stretch)
     - Met at tt, ss and ff (1.79, 4.85 and 4.49 %), missed at four crossings (Corner crossings);
       printed, and the crossings listed. The model follows it (-5.46 % at ss).
   * - R2-1
     - serious
     - The core is drawn with a metal spacing error, or with an LVS mismatch that hardly changes its
       behaviour such as a missing well tap. The extracted netlist still oscillates, and the only
       configuration, of kind models, has no DRC or LVS row, so a layout that can't be made passes.
     - When the core is drawn it gets its own configuration of kind analog, with DRC, LVS and a
       planted layout fault, and linearity, drift and model run on the netlist extracted from that
       same layout.
     - the configuration of kind analog for rdc_core
     - Built: signoff/rdc_core.toml, of kind analog, checks DRC (KLayout and Magic), LVS and
       extraction of rdc_core and runs the linearity bench on the extracted core; the planted fault
       core_missing_vout_via (a via left out between the comparator input and the op-amp output) is
       caught by LVS. signoff/rdc.toml simulates the same extracted core in its channel benches.
   * - DR-13
     - serious
     - pm_ota and pm_buf judged the sensor at 100 kOhm only. With 100 MOhm the margins fall, and at
       slow transistors with low resistors and capacitors, -40 C and 1.62 V, the op-amp held 53.7
       degrees and the buffer 56.5 degrees.
     - The op-amp's nulling resistor went from 3.6 to 5.8 kOhm and the buffer's from 1.7 to
       2.9 kOhm (see the two phase margin entries of Design failures). Both benches now judge the sensor at
       10 kOhm, 100 kOhm and 100 MOhm.
     - pm_ota and pm_buf at every corner; the crossing runs (Corner crossings)
     - Met at every corner and crossing for every sensor value; the worst figures are in the README
       and in Corner crossings.
   * - DR-14
     - moderate
     - A user who wants the code for a given sensor had no command.
     - ``make convert R=... CORNER=...`` runs the whole channel with the counter through signoff sim
       and prints the code, the period, R·f and the run folder; a bad R or CORNER gets an error and
       no run.
     - tests/test_convert.py; the README's first command
     - Built.
   * - DR-15
     - minor
     - Supply current at ff with a 100 kOhm sensor is about 490 uA against 306 uA typical; the row
       is typical only, and nothing stated the maximum.
     - The datasheet gives the typical and the largest supply current over the corners and the
       crossings.
     - idd bench at every corner and crossing, at 100 kOhm and 1 MOhm (``make supply``)
     - Built. 349.8 uA typical, 554.4 uA at ff (1.98 V, 85 C), 202.2 uA at ss; 469.3 uA at most at
       the crossings (1 MOhm sensor). The datasheet states them.
   * - DR-16
     - serious
     - In 2 of 300 fixed-seed mismatch samples a reversal split into a runt, and the mismatch bench
       measured the period across it (48.9 % in one sample). A step of a thousandth of the period
       crossed the comparator's decision in one or two steps.
     - Every bench that takes a period runs a second transient whose step is held, near each
       reversal found by the first, to a tenth of the time the ramp takes to cross the comparator's
       100 uV decision band; rdc/period.py refuses a level shorter than a tenth of a period and a
       reversal outside the fine windows, and the run then fails. Resolving the decision exposed a
       real split reversal at ff, which a Schmitt trigger in the comparator's output stage removed.
     - tests/test_period.py (a split waveform must fail); ``make mismatch300``
     - Built. ``make mismatch300`` on the extracted core: 300 of 300 samples measured, none
       refused, the worst 0.51 % at 100 kOhm.
   * - DR-17
     - serious
     - Magic's extraction with the kit's tech file couples metal4 to metal3 straight through capm,
       which lies between them at the top plate's potential. One 25 x 25 um unit drawn by the kit's
       generator and extracted alone shows 55.3 fF between its plates beside the 1.25 pF device;
       the core shows 954 fF across the 20 pF array and 49 fF across the Miller capacitor, so every
       extracted figure runs with C and Cc about 4.5 % high.
     - Not a layout fault: the top plate's metal4 must cover capm to contact it. signoff's
       extraction counts the term, and its route for a project netlist refuses one with less than
       half of Magic's capacitance, so the item stands in signoff/pending as a 'tool:' row.
       ``make mim-plates`` stands in. It removes the overlap area of metal4 and metal3 over each
       capm shape, from the GDS, times the tech file's 84.03 aF/um² (827 fF from the array, 45 fF
       from the Miller capacitor; the top plate's fringe, 4.4 fF a unit alone, stays in) and runs
       linearity, lin10k and pm_ota on those netlists at tt, ss and ff.
     - tests/test_mim_plates.py (one unit drawn and extracted alone); ``make mim-plates``
       (doc/results/mim_plates.csv)
     - Open as a 'tool:' row. On the stand-in netlists (``make mim-plates``) linearity is 0.33,
       0.25 and 0.40 % at tt, ss and ff, pm_ota at least 67.3 degrees (ss), and lin10k 1.20, 5.50
       and 3.96 %. Every specification row holds on them.
   * - DR-18
     - moderate
     - vth ran 32 um along the vdda rail on metal2 in the comparator (5.05 fF of its 13 fF of
       wiring). Behind about 25 kOhm, supply ripple above about 160 MHz reaches the threshold as
       period jitter.
     - vth leaves the comparator through its bottom edge and runs on metal3 under the comparator
       between vcm's line and a vssa line tied to the comparator's rail.
     - couplings bench on the extracted core, row vth_vdda (at most 0.5 fF), signoff/rdc_core.toml
     - Built. 0.34 fF to vdda (couplings bench).
   * - DR-19
     - minor
     - The op-amp's input pair and load were drawn ABBA in one diffusion with their dummies on
       separate islands, so the outer fingers saw SA = 0.29 um and the inner ones 1.58 um. The kit's
       lvt model has stress terms that Magic does not extract (about 5 mV of systematic offset,
       estimated).
     - The input pair, the load and the PMOS current-source group each have a dummy finger at both
       ends of their own diffusion, with gate, source and drain on the end node so that the dummy
       is off and LVS drops it. The term 1/(SA + L/2) + 1/(SB + L/2) now differs between the two
       halves by 0.14 um⁻¹ in the pair (0.70 before), 0.17 in the load (0.82) and 0.10 in the
       source group (0.36), about 1 mV scaled from the estimate. The comparator draws every device
       as its own island with equal SA and SB, and needs no change.
     - LVS of signoff/rdc_core.toml; the layout script
     - Built. LVS matches. A second dummy a side does not fit the op-amp's width, so the halves are
       close, not equal.
   * - DR-20
     - moderate
     - The capacitor array had p-taps along one edge only, and sen_sum's metal4 was the top drawn
       layer, so substrate noise and any metal5 strap of the chip couple into the integrator.
     - A p-tap ring on all four sides of the array. A grounded metal5 sheet over the integrator was
       drawn first: it put 739 fF from sen_sum to vssa, which lowers the feedback factor's pole
       through Rz, and pm_ota fell to 63.5 degrees at ss and 55.1 degrees at the slow, cold,
       low-passive crossing (a metal5 mesh saved little before it stopped shielding: 588 fF with
       3.2 um gaps). The shield does not fit the op-amp's margin, so metal5 is declared blocked over
       the integrator in the datasheet's layout notes and the README, and the chip must route no
       metal5 there.
     - couplings bench, row sen_sum_wiring (at most 100 fF); pm_ota at tt, ss and ff and at the
       crossings
     - Built. sen_sum couples 14.3 fF to vssa and 16.9 fF to every net but its devices' plates;
       pm_ota 68.4 degrees at ss and 59.5 degrees at the worst crossing (``make signoff`` and
       ``make crossings``), with the summing node held at the 100 fF budget.
   * - DR-21
     - serious
     - The model was compared at 1 MOhm only and held its loop tables at their 1 MOhm values above
       it, although the summing-node step follows the sensor current. Its R·f slope above 1 MOhm
       had the opposite sign to the extracted core's (100 MOhm: -0.08 % against +0.06 to +0.15 %).
     - Loop-opened runs and comparator ramps at 10 kOhm, 100 kOhm, 1 MOhm, 10 MOhm and 100 MOhm,
       every table interpolated in 1/R (Ceff, a capacitance, is held above 1 MOhm, where Rz's lead is
       under 2 fC and the balance measures only fit residue). The model bench runs the channel on
       the extracted core at all five resistances and prints the model's deviation at each after
       the 1 MOhm trim.
     - model bench, rows model_range (at most 0.1 % from 100 kOhm to 100 MOhm) and model_10k (at
       most 1 % at 10 kOhm)
     - Built. Worst 0.0016, 0.015 and 0.020 % from 100 kOhm to 100 MOhm at tt, ss and ff, and
       0.27, 0.64 and 0.071 % at 10 kOhm; the locked row at 1 MOhm reads 0.011, 0.012 and 0.014 %
       (``make signoff``).
   * - DR-22
     - moderate
     - Ceff was solved so that the model reproduced the loop-opened jump, so an error in any named
       term hid in the Rz term; the leakage figure was the simulator's floor; the divider term was
       the nominal ratio; Cp was typed in twice.
     - Every extraction of the model bench reads a wrdata file and has known-answer tests on
       synthetic waveforms that catch a factor of two and a flipped sign. Ceff/C is printed and
       bounded by the analysis (between (C - Cp)/C and 1). The leakage figure is printed as the
       simulator's floor (nothing at the summing node leaks in the kit's models; the pad and its
       protection belong to the chip). The divider's ratio spread comes from a fixed-seed mismatch
       run of 100 copies of rdc_sw. Cp comes from one file, benches/sensor_shunt.inc.
     - tests/test_characterise.py, tests/test_model.py; model bench, row model_ceff
     - Built. Ceff/C 0.995, 0.996 and 0.992; divider ratio 0.12 % (1 sigma), 0.15 % of R·f before
       the trim. Ceff/C sits 0.4 to 0.8 % inside its upper bound.
   * - DR-23
     - minor
     - .noise was taken at vout alone, leaving out the divider tap's and the comparator's noise, and
       the band was a rule that nothing printed.
     - .noise between vout and vth, and the comparator's own input-referred noise from a .noise of
       the comparator; the band is printed (noise_band_hz). A gate of N periods collects
       (8N - 2) times one crossing's variance, not twice it, since each crossing inside the gate
       starts a half period.
     - model bench; tests/test_model.py (a discrete simulation of the crossings)
     - Built. Estimates at 1 MOhm and tt: 18.9 ns rms a period, band 5.9 MHz.
   * - DR-24
     - moderate
     - Datasheet claims without runs: the open sensor (198 us at 1 TOhm against a half period of
       16 s), the shorted sensor's code (never counted), the rz_length fault's model figures, and
       independence of va.
     - The datasheet now says what the equation and the counter bench show of an open sensor (a
       period far past the counter's full scale, so a gate ends in overflow). The shorted sensor is
       run with the counter. The model bench is run on a copy with the fault. va is swept.
     - ``make sensor-faults``, ``make fault-model``, ``make va-sweep`` (doc/results/)
     - Built. At 100 Ohm the counter loaded 128 codes of 4 or 5 counts. On the fault the model
       bench read Rz as 3.62 kOhm and stopped, the channel at 10 kOhm giving a single rising edge. R·f at 1 MOhm
       moved +0.17 % at va = 0.3 V and -0.11 % at 0.5 V against 0.4 V.
   * - DR-25
     - serious
     - Cp read-out on a real die: the trim gives C·(G2 - G1) only, so G1·C rests on the drawn ratio
       G1/(G2 - G1), 1 % of which is 0.1 pF, and one w = 0.35, l = 25 um divider half has about 1.2 %
       mismatch.
     - Each divider is four equal halves of w = 0.69, l = 50 um, four times the area of the old half,
       each drawn as two bodies mirrored about the row's centre so that every half has its centroid
       there. The read-out is judged at the corners and on the 30 mismatch samples.
     - rows cp_readout (linearity bench, tt, ss, ff) and cp_readout_mismatch (mismatch bench, 30
       samples); the model bench's divider run of 100 copies
     - Built. The read-out ratio's spread is 0.30 % (1 sigma, mean of both sides, schematic; 0.32 %
       with each half as its two drawn bodies), about 0.03 pF. The read-out is within 0.006 pF at
       the corners (figures in the README).
   * - DR-26
     - serious
     - A sensor that changes between the two gates enters their difference about 2.6 times; at
       100 MOhm with 64 periods the gates are about 0.27 s apart.
     - The counter runs the thresholds in groups G1, G2, G2, G1, drops the period in which gsel
       changes, and tags each code with its threshold and its place in the group, so a linear drift
       cancels in one group.
     - counter bench (counter_tb and counter_sweep), with an oscillator that follows gsel; channel_dual
       bench (row convert_dual) on transistors
     - Built. The counter bench checks every code, tag and dropped period in both modes. The
       behavioural view's bench with R ramping belongs to the channel drawn as a macro and is not
       built.
   * - DR-27
     - serious
     - Stability at Cp = 4 pF was never judged: the feedback factor's pole through Rz falls from about
       55 to about 29 MHz, near the crossover.
     - pm_ota and pm_buf also run with 0.5 pF and 4 pF at 10 kOhm, 100 kOhm and 100 MOhm. The buffer's
       nulling resistors went from 2.9 to 4.6 kOhm, which moves its Miller zero down far enough to
       hold the margin with 4 pF and the faster tail.
     - rows pm_ota_cp and pm_buf_cp, tt, ss and ff
     - Built. Worst with 4 pF, at ss: 57.4 degrees for the op-amp and 59.2 for the buffer (figures
       in the README). At the crossings with slow NMOS at -40 C and 1.62 V, 4 pF leaves the op-amp
       50.6 degrees and the buffer 53.8 (Corner crossings), listed in signoff/pending.
   * - DR-28
     - moderate
     - Power-down: the dividers draw 7.7 uA from vhi and vlo, and the start-up pull-up conducts while
       start is held low.
     - To be fixed with the power-down input.
     - a power-down current row
     - Open. The channel has no power-down input yet.
   * - DR-29
     - moderate
     - CI time: the new benches had no estimate, and the mode adds about 14 transients a corner.
     - The README's bench table gives each bench's CPU time, estimated before the runs and measured
       after. Both thresholds are taken in one transient from .ic, one run prints several rows
       (linearity, dual linearity and Cp read-out), no ngspice run is planned over about 8 minutes,
       and the fine-step windows reach a 250th of the period rather than a hundredth.
     - the README's bench table; CPU minutes of .ci/run on a clean clone
     - Built. Figures in the README.
   * - DR-30 to DR-34
     - serious, moderate
     - The second channel and the four-sensor array: an open film holding a channel, the
       two-threshold mode across channels, the multiplexer's switch size and capacitance, one
       channel's film change inside the other's gate, and power-down of one channel.
     - To be fixed with the array.
     - the array's benches
     - Open. The array is not built.
