# rdc: resistance-to-digital read-out channel in SKY130

rdc converts the resistance of a heated tin-oxide gas sensor, 100 kOhm to 100 MOhm, into a count of a
32 MHz clock. It is a bipolar-excitation relaxation oscillator followed by a reciprocal counter. The
sensor is driven at vcm + va and vcm - va and its current is integrated on a 20 pF MIM capacitor. A
comparator with a threshold at vcm -+ G·va (G = 0.5, taken from res_high_po dividers) reverses the
excitation and the threshold at each crossing, so the period is

    T = 4·R·(G·C - Cp)

and does not depend on va or the supply. A poly resistor Rz in series with the integrating capacitor
makes the integrator output lead the capacitor voltage, so the comparator fires early by about the
loop delay and the delay cancels to first order. Op-amp offset and leakage into the summing node
change one half period up and the other down and cancel over a period. The per-die trim at 1 MOhm,
27 C and 1.8 V absorbs the sensor's shunt capacitance Cp and the scale.

A second threshold pair, vcm -+ 3·va/4 (G2 = 0.75), is selected by the input gsel. In the
two-threshold mode the counter drives gsel and runs its gates in groups at G1, G2, G2 and G1, so
that T(G2) - T(G1) = 4·R·C·(G2 - G1) reads R free of Cp and of the loop delay, with one group
cancelling a sensor that drifts linearly, and the first gate reads Cp = 2·C·(G2 - G1) - T(G1)/(4·R).

```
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
         +-------------|         |--> osc --> rdc_counter --> code, valid, ovf, tag_g2, tag_pos
                       +---------+                    |
         gsel <-------------------------------------------+ (two-threshold mode)
      rdc_bias: beta multiplier with start-up, 5 uA each to rdc_ota and rdc_buf, 7.5 uA to rdc_cmp
```

## Results

The core (rdc_core: the integrator op-amp, Rz, the 20 pF capacitor, the comparator and the dividers
with their switches) is drawn by layout/rdc_core.py and passes DRC in the kit's KLayout deck and in
Magic, and LVS against its schematic (`signoff run signoff/rdc_core.toml`, SIGNOFF PASS). Its capacitance-only extraction replaces the core's schematic in every channel bench
(channel, linearity, drift, mismatch, lin10k, startup, idd). The op-amp is also drawn alone, and its
extraction serves the op-amp's loop-gain bench. The buffer and the bias stay schematic, with junction
areas and estimated wire loads. signoff labels such a mixed netlist "schematic" in its table; the
column below says which part is extracted.

Every figure in the first table comes from one `make signoff` in the work tree on 22 December 2026
(`signoff run` on both configurations), at the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C,
resistors and capacitors high) and ff (1.98 V, 85 C, low). `make records` wrote its printed figures
to doc/results/signoff_figures.csv. The datasheet, doc/datasheet.rst, gives the channel's
characteristics over the corners and the crossings.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| convert_tt: code error of the whole channel at 100 kOhm, one period | at most 1 LSB | 0.37 LSB | tt | extracted core |
| convert: the same at every corner | at most 1 LSB | 0.43 LSB | ff | extracted core |
| linearity: R·f at 100 kOhm, 10 MOhm, 100 MOhm against 1 MOhm | at most 2 % | 0.44 % | ff | extracted core |
| drift: R·f at 1 MOhm over supply and temperature | at most 1.5 % | 0.13 % | ff | extracted core |
| mismatch: 30 samples at tt, each trimmed at its own 1 MOhm | at most 2 % | 0.57 % | tt | extracted core, schematic buffer and bias |
| pm_ota: op-amp phase margin, sensor at 10 kOhm, 100 kOhm, 100 MOhm | at least 55 deg | 68.4 deg | ss | extracted op-amp, summing node's wiring budget |
| pm_buf: buffer phase margin, both levels, the same sensors | at least 55 deg | 69.4 deg | ss | schematic |
| startup: first reversal at 100 kOhm after a 10 us supply ramp | at most 50 us | 10.9 us | ff | extracted core |
| idd: supply current, sensor excluded | at most 400 uA | 349.8 uA | tt | extracted core |
| lin10k (stretch): R·f at 10 kOhm against 1 MOhm | at most 5 % | 4.85 % | ss | extracted core |
| model: Python model against extracted transistors, R·f at 1 MOhm | at most 0.5 % | 0.014 % | ff | model; extracted core |
| counter_bench: failures of the counter's self-checking bench | 0 | 0 (17144 checks) | | RTL, Icarus |
| counter_reset: outputs with an unknown bit after reset | 0 | 0 | | RTL, Icarus |
| counter_route: violations after detailed routing | 0 | 0 | | sky130hd, stock flow |
| counter_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 4.39 ns | slow | sky130hd, stock flow |
| counter_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.116 ns | fast | sky130hd, stock flow |

Rows of the project's own stand in signoff/rdc.own.limits.toml and signoff/rdc_core.own.limits.toml,
beside the locked ones. Their limits were set from analysis before the runs, and they are judged like
the specification's rows. The figures come from the same run, the two couplings rows from its
`signoff run signoff/rdc_core.toml`. The rows from pm_ota_cp on judge the two-threshold mode and the
wider shunt that it invites. The two that are missed are listed in signoff/pending, so
`signoff run signoff/rdc.toml` ends SIGNOFF OPEN.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| model_range: model against transistors after the trim, 100 kOhm to 100 MOhm | at most 0.1 % | 0.020 % | ff | model; extracted core |
| model_10k: the same at 10 kOhm | at most 1 % | 0.64 % | ss | model; extracted core |
| model_ceff: Ceff/C of the loop-opened run at 1 MOhm | 0.9 to 1.0 | 0.992 to 0.996 | ff, ss | extracted core |
| lead_rz: Rz and the op-amp's output device, from the summing node's step | 1100 to 1700 ohm | 1268 to 1527 ohm | ff, ss | extracted core |
| vth_vdda: the threshold's coupling to vdda | at most 0.5 fF | 0.34 fF | | extracted core |
| sen_sum_wiring: the summing node's wiring but its own devices' plates | at most 100 fF | 17 fF | | extracted core |
| counter_sweep: failures of the counter over the model sweep in both modes | 0 | 0 | | RTL, Icarus |
| pm_ota_cp: op-amp phase margin with a 0.5 pF and a 4 pF sensor shunt | at least 55 deg | 57.4 deg | ss | extracted op-amp, summing node's wiring budget |
| pm_buf_cp: buffer phase margin with the same shunts | at least 55 deg | 59.2 deg | ss | schematic |
| threshold_g2: the threshold span with gsel high against the excitation's | 0.7475 to 0.7525 | 0.75 | | schematic switch block |
| dual_linearity: R/(T(G2) - T(G1)) at 100 kOhm, 10 MOhm, 100 MOhm against 1 MOhm | at most 0.5 % | 0.509 % (missed) | ss | extracted core |
| dual_lin10k: the same at 10 kOhm | at most 2 % | 5.08 % (missed) | ss | extracted core |
| cp_rejection: the reading's move with a 0.5 pF and a 4 pF shunt after a 2 pF trim | at most 0.2 % | 0.019 % | ff | extracted core |
| cp_readout: Cp read at 1 MOhm and 10 MOhm against the bench's shunt | at most 0.1 pF | 0.005 pF | ss | extracted core |
| cp_readout_mismatch: the same at 1 MOhm, 30 samples at tt | at most 0.3 pF | 0.100 pF | tt | extracted core, schematic buffer and bias |
| convert_dual: each code of one group with the counter driving gsel, 100 kOhm | at most 1 LSB | 0.67 LSB | tt | extracted core |
| model_dual: model against transistors in the two-threshold mode at 1 MOhm | at most 0.5 % | 0.015 % | ff | model; extracted core |

The drawn core's own configuration holds the linearity row on the extracted core alone and the two
couplings rows (`signoff run signoff/rdc_core.toml` in the same run, SIGNOFF PASS): linearity
0.37 % at tt, 0.19 % at ss and 0.44 % at ff. That run gives the core's area and wiring capacitance:

| Figure | Value |
|---|---|
| rdc_core.area_um2 | 23510 um² (213.1 x 110.3 um) |
| rdc_core.wiring_fF | 1669 fF |

Of the wiring capacitance, 954 fF lies between the plates of the capacitor array and 49 fF across
the op-amp's Miller capacitor. It is not wiring. Magic's extraction with the kit's tech file couples
metal4 to metal3 straight through capm, which sits between them at the top plate's potential, so it
adds the plates' overlap beside the MIM device that the kit's model already counts (55 fF on one
25 x 25 um unit extracted alone, tests/test_mim_plates.py). Every extracted figure therefore runs with
C and the Miller capacitance about 4.5 % high. signoff's extraction counts the term and its route for
a project netlist refuses one with so much less capacitance, so the item stands in signoff/pending as
a 'tool:' row. `make mim-plates` stands in: it removes the overlap term, computed from the GDS, from
the extracted core and op-amp and runs linearity, lin10k and pm_ota on them at tt, ss and ff
(doc/results/mim_plates.csv).

![rdc_core layout](doc/plots/rdc_core_layout.png)

The plot is drawn by doc/plots/layout_png.py from build/layout/rdc_core.gds. The switches and
dividers sit at the left, then the comparator and the op-amp, and the 4 x 4 array of capacitor units
with Rz at the right. sen_sum and vout meet where the op-amp abuts the array, and q, qb and osc stay
at the left, away from them. A ring of substrate taps surrounds the array. Metal5 is blocked over the
integrator (the capacitor array, Rz and the op-amp's right edge): a chip that places the core must
route no metal5 over it. A grounded metal5 sheet there put 0.74 pF on sen_sum and cost the op-amp
its margin (Design failures, under doc/). vth runs on metal3 under the comparator between the vcm line and a vssa
line, 0.34 fF from vdda (couplings bench). The op-amp's input pair, load and PMOS current sources
each end in a dummy finger in their own diffusion, so every finger sees nearly the same stress.

At 100 kOhm and tt the channel oscillates with a period of 3.42 us and the counter reads 109 counts
against 109.37 expected (channel bench, same run). The summing node moves 0.42 V at tt, 0.33 V at ss
and 0.61 V at ff after each reversal at 100 kOhm (sum_exc_mv of the linearity bench), most of it the
Cp charge through Rz.

The Python model (rdc/model.py) is the period equation with each extra term taken from block runs at
the same corner: the capacitor, the op-amp's summing-node level in each half and its gain, the Rz
lead with its Ceff, the buffer's levels and step delay and the summing-node excursion from the
extracted integrator with the buffer and the sensor and the loop opened at the excitation, both
divider taps and their spread in a fixed-seed mismatch run, the extracted comparator's trip points
and delay against the slope of its own ramp, and .noise between vout and vth with the comparator's
own input noise. Every table is taken at 10 kOhm, 100 kOhm, 1 MOhm, 10 MOhm and 100 MOhm and
interpolated in 1/R. The model bench (rdc/characterise.py, the decks in benches/model/) runs them,
then the channel on the extracted core at the same five resistances, and prints the model's R·f
error at 1 MOhm, its deviation from the transistors at each resistance after the 1 MOhm trim, and
each term's share. In the signoff run above the model agrees within 0.011, 0.012 and 0.014 % at
1 MOhm (tt, ss, ff), within 0.020 % from 100 kOhm to 100 MOhm and within 0.64 % at 10 kOhm. The
bench takes about 4 CPU minutes a corner. Nothing at the summing node leaks in the kit's models, so the
leakage figure is printed as the simulator's floor (leakage_simulator_floor_pa); the pad and its
protection belong to the chip that integrates the channel. `make model-sweep` runs the model bench
at each corner and the model from 10 kOhm to 1 GOhm (doc/results/model_sweep.csv). The noise terms
are estimates, since ngspice has no periodic noise analysis.

The counter's bench (benches/counter_tb.sv) runs in Icarus on the oscillator periods of the model
sweep at every corner, 10 kOhm to 1 GOhm, and checks every code against the count of its gate, with
reset released while osc is high and low, nsel changed mid-gate, every nsel, and the overflow at
1 GOhm on the cap-high die with the resume after it. The reset test (benches/counter_reset.sv) holds
every other input unknown during reset. flow/counter_flow.py takes the counter through the stock
OpenROAD flow at sky130hd with both library corners and times the result at each with a 5 % derate.

Every bench that takes a period finds the reversals in a first transient and resolves the
comparator's decision in a second one, and refuses a split reversal instead of measuring across it
(rdc/period.py). `make mismatch300`, the mismatch bench at 300 fixed-seed samples on the extracted
core, had no run fail and no split reversal, and every sample held within 0.51 % at 100 kOhm (sample
109), against the limit of 2 %. It ran on 21 December 2026 on an earlier circuit (the core before the
repairs of DR-18 to DR-20, the buffer and the comparator before their speed-up at ss, one threshold)
and has not been run again since.

Every bench was also run once at the eight crossings of the ranges that the corners leave out (`make
crossings`, 22 December 2026, on the circuit as it stands). Every row of the specification but the
stretch row lin10k is met where it was measured, with the lowest phase margins 59.5 degrees (op-amp)
and 62.4 degrees (buffer) at slow transistors, low passives, -40 C and 1.62 V. Three items there are
open and listed in `signoff/pending`. The linearity bench refused its 100 MOhm run at fast
transistors, low passives, 85 C and 1.62 V. With a 4 pF sensor shunt the op-amp's margin falls to
50.6 degrees and the buffer's to 53.8 degrees at -40 C and 1.62 V with slow NMOS (ss with low
passives, and sf), against the 55 of the project's rows pm_ota_cp and pm_buf_cp. The stretch row
lin10k is missed as described below. The table is in Corner crossings, under doc/.

`.ci/run` on a clean clone of the circuit and benches above took 12.2 minutes and 70 CPU minutes on
the 8-core machine with nothing else running (`/usr/bin/time -v`, 22 December 2026), against an aim
of 20 minutes. By its CPU time a 2-core machine would need about 35 minutes, which was not run. Most
of it is the `make signoff` timed under Benches and their CPU time. signoff starts the benches in
the order of the rows, so the longest rows come first. Six faults are planted, each a patch that
signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| core_missing_vout_via | a via left out between the comparator input and the op-amp output | LVS, signoff/rdc_core.toml |
| ota_miller_width | the Miller capacitor a tenth of its width, in the schematic and the layout script | pm_ota (3.9 to 10.7 degrees) |
| rz_length | Rz drawn 14.4 um long for 4.51 um, in the schematic and the layout script | lead_rz (3291 to 4028 ohm); `make fault-model` runs the model bench at tt on the patched copy: it reads Rz as 3.62 kOhm in every loop run, and then stops because the channel on transistors at 10 kOhm gives a single rising edge (doc/results/rz_length_model_runs.txt) |
| counter_sync_reset_low | the osc synchroniser resets to 0, so osc high at release makes a false edge | counter_bench (2 failures) |
| counter_keeps_mixed_period | in the two-threshold mode the gate after a change of gsel counts the period in which gsel changes | counter_bench (380 failures) |
| sw_g2_quarter_tap | the low side's second-threshold select wired to the divider's quarter node | threshold_g2 (0.5 for 0.75) |

Every row of the specification is built and met. signoff/rdc_core.toml ends SIGNOFF PASS, and
signoff/rdc.toml ends SIGNOFF OPEN because two rows of the project's own for the two-threshold mode
are missed and listed in signoff/pending. The stretch row lin10k gates nothing. It is met at tt, ss
and ff and missed at the crossings of passives against transistors (slow transistors with low
resistors and capacitors, fast ones with high) and at sf, 1.62 V, -40 C and fs, 1.98 V, 85 C, by up
to 9.25 % (Corner crossings, under doc/). Those misses, the rows not yet met and the open findings
of the design are listed in `signoff/pending`, which CI prints.

## Benches and their CPU time

Each bench of signoff/rdc.toml and signoff/rdc_core.toml, with the runs it makes and its CPU time on
the 8-core machine, summed over its corners and samples. The estimates were set before the sign-off
runs of the two-threshold mode, from single runs of each bench at one corner on a machine shared
with other simulations (so they run high). The measured column is the sum of each run's wall time in
the folders of the `make signoff` of 22 December 2026, alone on the machine (`python3 -m
rdc.bench_times build/signoff/rdc`). Each ngspice run is single-threaded, so its wall time is its CPU
time. That `make signoff` took 10.3 minutes and 68 CPU minutes (`/usr/bin/time -v`).

| Bench | Rows | Runs | CPU min, estimated | CPU min, measured |
|---|---|---|---|---|
| model | model, model_range, model_10k, model_dual, model_ceff | block runs at both thresholds, the channel at 10 kOhm to 100 MOhm and at 1 MOhm in both modes; 3 corners | 30 | 12.3 |
| mismatch | mismatch, cp_readout_mismatch | 1 MOhm at both thresholds, 100 kOhm at the first; 30 samples | 39 | 21.4 |
| rejection | cp_rejection | 100 kOhm and 10 MOhm each with 2, 0.5 and 4 pF, both thresholds; 3 corners | 17 | in linearity |
| linearity | linearity, dual_linearity, cp_readout, cp_rejection | 1 MOhm, 100 kOhm, 10 MOhm, 100 MOhm, both thresholds, then 100 kOhm and 10 MOhm with 0.5 and 4 pF; 3 corners | 15 | 12.9 |
| linearity (rdc_core.toml) | core_linearity | the same at the first threshold | 6 | 3.7 |
| drift | drift | 1 MOhm at five supply and temperature points; 3 corners | 6 | 4.5 |
| lin10k | lin10k, dual_lin10k | 1 MOhm and 10 kOhm, both thresholds; 3 corners | 5 | 2.7 |
| channel | convert_tt, convert | 100 kOhm with the counter; 3 corners | 3 | 1.0 |
| channel_dual | convert_dual | 100 kOhm, one group with the counter driving gsel; tt | 3.3 | 1.4 |
| counter_sweep | counter_sweep | Icarus, every row of the model sweep in both modes, two overflows | 10 | 2.9 |
| counter_flow | counter_route, counter_setup, counter_hold | OpenROAD, slow and fast libraries | 4 | 1.7 (wall) |
| counter_tb, counter_reset | counter_bench, counter_reset | Icarus | 1.2 | 0.3 |
| startup, idd, pm_ota, pm_buf, lead, sw_settle | startup, idd, pm_ota, pm_ota_cp, pm_buf, pm_buf_cp, lead_rz, threshold_g2 | 3 corners each, idd at tt | 5 | 2.3 |
| faults | six planted faults | pm_ota, lead, sw_settle, counter_tb twice, LVS; each with its own build | 6 | 1.1 |
| drc, lvs, pex | the drawn core and op-amp | KLayout and Magic DRC, LVS, extraction | 6 | 0.3 |
| set-up, conversion, unit tests | | packages, tables, layout, counter build; make convert at 1 MOhm; pytest | 7 | not in this run |

The capacitance rejection was estimated as a bench of its own and is now read in the linearity
bench's run, after the four resistances. cmp_delay, bias_ref, ota_drive and buf_step are block
benches for `signoff sim` while designing. No row uses them, so `signoff run` does not run them.

## Pins

The pins of rdc_channel and rdc_counter, with their levels, are listed in the datasheet's Pins
section. The counter's gate is 1, 4, 16 or 64 periods (nsel = 0 to 3), so a code is divided by the
gate's number of periods. The channel's gsel input is driven by the counter's gsel output in both
modes, low while dual is low, and must not be left floating.

## Use

On a machine with the tools below, from the project's root:

    make setup convert R=1meg CORNER=tt   # packages, tables, layout and counter, then one conversion
    make check                            # unit tests, signoff run on each configuration, signoff/pending

The first command converts one sensor resistance with the whole channel and its counter at one
period, through `signoff sim`, and prints the code, the period, R·f and the run folder. R takes
10k to 100meg (SPICE suffixes k, meg, g; a bare M is refused as ambiguous) and CORNER takes tt, ss or
ff; any other value gets an error and no run. A coarse pass of the channel without the counter, in
an ngspice process of its own, finds the reversals. The fine pass runs the channel with the counter
and holds the step that resolves the comparator's decision only in windows around them, and it fails
if a reversal falls outside every window. The time that is left goes mostly to the 32 MHz clock,
whose edges the transient must follow (about 10 time steps a clock cycle).

| R at tt | Before (whole run at the fine step) | Now | Code, expected, error now |
|---|---|---|---|
| 100 kOhm | 426 s | 60.5 s | 110, 110.41, 0.41 LSB |
| 1 MOhm | 814 s | 190 s | 1105, 1105.35, 0.35 LSB |
| 10 MOhm | 3290 s | 956 s | 11049, 11048.8, 0.23 LSB |

The times are wall times of one run each on the 8-core machine, shared with other simulations, from
`farm-bench -n 1` with the old deck and the new one paired in one call at 100 kOhm and 1 MOhm. At
10 MOhm the old deck outlasts signoff's 30-minute run limit, so it was run as a plain ngspice deck
and the two were timed in separate calls. A conversion at 1 MOhm takes about three minutes, not the
one minute aimed at. A clock made of XSPICE gates ran it in 82 s, but it would drop the real clock
edges that the benches must have, so it is not used.

`make check` is the test command that CI runs (`.ci/run`). One bench can be run at one corner while
working, for example `signoff sim signoff/rdc.toml channel --corner tt`. Longer runs are make targets
whose results are recorded:

| Target | Runs | Record |
|---|---|---|
| `make crossings` | every bench at the eight crossings | Corner crossings, under doc/ |
| `make mismatch300` | the mismatch bench at 300 samples | this file |
| `make model-sweep` | the model bench at tt, ss and ff, and the model from 10 kOhm to 1 GOhm | doc/results/model_sweep.csv, model_figures.csv, model_runs.txt |
| `make supply` | the idd bench at 100 kOhm and 1 MOhm at every corner and crossing | doc/results/supply_100k.csv, supply_1meg.csv, supply_runs.txt |
| `make sensor-faults` | the channel with its counter, a shorted and an open sensor at tt | doc/results/sensor_faults.csv |
| `make va-sweep` | R·f at 1 MOhm, and at 10 kOhm against it, with va at 0.3, 0.4 and 0.5 V, tt | doc/results/va_sweep.csv |
| `make mim-plates` | linearity, lin10k and pm_ota at tt, ss and ff on the extracted netlists less Magic's plate coupling through capm | doc/results/mim_plates.csv, mim_plates_runs.txt |
| `make fault-model FAULT=rz_length` | the model bench at tt on a copy with one planted fault | doc/results/rz_length_model_runs.txt |
| `make records` | the printed figures of the last `make signoff` | doc/results/signoff_figures.csv |
| `make plots` | the datasheet's plots from the records | doc/plots/*.png |

Each file in doc/results/ is generated by its target and says so in its first line; a run that fails
leaves its last lines in the matching runs file.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line alone decides, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means every failure stands in signoff/pending) |
| ngspice 45 | every bench, with the SKY130 models under PDK_ROOT |
| Icarus Verilog (with libvvp) | the counter inside ngspice through d_cosim |
| Magic, Netgen, KLayout | the kit's device generators for the layout script; DRC, LVS and extraction through signoff; the layout plot |
| Python 3 with numpy, pytest, gdstk and matplotlib | gm/ID and delay tables, the layout script, period extraction, the model and its bench, conversion and crossing runs, records, plots, and their tests |
| Yosys, OpenROAD, OpenROAD flow scripts (FLOW_HOME) | the counter through the stock flow at sky130hd, and its timing |

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: rdc_bias, rdc_ota, rdc_buf, rdc_cmp, rdc_sw, and the levels rdc_core and rdc_channel |
| layout/ | the core's layout script: one file a block (rdc_ota, integrator, rdc_cmp, rdc_sw), rdc_core.py that places and wires them, draw.py with layers, contacts and the Magic device generator call |
| rtl/ | rdc_counter.sv and the d_cosim wrapper with one input and one output vector |
| benches/ | ngspice decks, one for each row and a few block benches; model/, the model bench's block decks; the counter's bench and reset test with their runners; sensor_shunt.inc, the sensor's shunt capacitance for every bench; crossings.toml, datasheet.toml and mim_plates.toml, configurations for the make targets |
| flow/ | the counter's flow configuration, SDC and flow script |
| rdc/ | tables.py (gm/ID and inverter delay tables), period.py (reversals, fine-step windows, runt refusal), model.py (the model and its sweep), characterise.py (the model bench), records.py, convert.py (`make convert`), crossings.py (`make crossings`), couplings.py (the couplings bench), mim_plates.py (`make mim-plates`) |
| signoff/ | rdc.toml and rdc_core.toml, the locked limits files and the pending list |
| tests/ | unit tests; cases, the waveforms written by tests/make_cases.py and hand-written netlists and decks; planted faults |
| doc/ | datasheet, design review, design failures, corner crossings; results/, the recorded runs; plots/, the plots with their scripts |

## References

A. Lombardi, "A Fully Integrated Wide Dynamic-Range Read-Out and Temperature Control Circuit for
Microhotplate Thin Film Gas Sensors", doctoral thesis, University of Pavia, 2008, chapter 3, sections
3.4 and 3.6 (oscillator-based front end and its frequency measurement).
