Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and the fix that was made.

Integrator op-amp phase margin at ss
------------------------------------

The first cut of rdc_ota showed 53.7 degrees at ss, -40 C, 1.62 V. Body effect on the upper device of
the PMOS class-AB stack left its current sink with 0.07 V across it, and ratioed-width NMOS mirrors
copied 9 % high at that corner, so the output stage ran at about 21 uA and its pole fell. The upper
stack device and the floating PMOS were given wells tied to their sources, every mirror copy became a
separate 3.5 um unit, and the PMOS reference went to l = 2 um.

Integrator op-amp gain
----------------------

The gain was 58.6 to 60.3 dB with the output PMOS at l = 0.5 um, whose output conductance dominated.
The output PMOS and its stack replica went to l = 0.75 um.

Operating point of the drive bench
----------------------------------

The op-amp drive bench stopped at t = 0 with "timestep too small" when a 1 GH inductor held the
integrator's operating point in a transient, because L/h makes the matrix ill-conditioned. That bench
holds the operating point with a switch that opens at 100 ns. The loop-gain bench keeps the inductor,
since it runs only an operating point and AC.

Excitation buffer at ss
-----------------------

At ss, -40 C, 1.62 V the first buffer had 43 degrees of phase margin and a 13 mV error at the high
level. The class-AB stacks needed two gate-source voltages at gm/ID 10, about 1.55 V, which put their
feed transistors in triode. The output devices now run at lower current density, and the stack and
floating PMOS are short and wide (w = 8 um, l = 0.35 um), which leaves the lowest stack node at 0.19 V.

Excitation buffer gain and current at ff
----------------------------------------

With PMOS loads and output at l = 0.35 um the buffer's first stage had a gain near 9, and at ff the
output quiescent current rose to about 130 uA, with a drive-amplitude difference of -8.7 mV between
the two levels. Loads and output went to l = 0.5 um at matched current density and the input pairs
to l = 1 um. The difference at ff is now -5.4 mV in the buffer's own step bench.

Excitation buffer falling step at ss
------------------------------------

With 0.35 pF Miller capacitors and the 3 uA that the bias gives at ss, the falling step's
charge-equivalent delay was 13.4 ns, just inside its 14 ns target. The capacitors went to 0.29 pF,
which gives 10.9 ns and keeps at least 63.5 degrees of phase margin.

Comparator offset from low gain
-------------------------------

The first comparator had one preamp stage and an uncascoded mirror stage, 49 dB to the decision node.
Its balance point sat 0.15 V from the inverter trip, which gave a 0.42 mV offset and delays of 1.4 and
5.6 ns on the two edges. The second stage was cascoded and the preamp gain raised.

Comparator decision node at a rail
----------------------------------

With the cascodes, the decision node rested at a rail and began to move only at the crossing, which
gave 6.6 and 7.4 ns. Two more preamp stages, each with a diode load and a cross-coupled half-size
PMOS, brought the delay to 4.7 ns. Doubling the output-stage width instead made it slower (5.5 ns),
because it loaded the last preamp node more than it added gm.

Bias diode wiring
-----------------

The PMOS diode of the beta multiplier was first wired with its gate off its drain, so the current
hardly followed the resistor. The gate was tied to the drain.

Counter code read on the valid edge
-----------------------------------

The first d_cosim run of the counter read 51 counts for a 3.2 us period at 32 MHz, half the true 102.
The code bits and valid change on the same clock edge, and the bench sampled the code at the moment
valid crossed its threshold, while each bit of the DAC bridge was still halfway through its edge. The
channel bench now reads the code 5 ns after valid rises.

Stretch bench window at 10 kOhm
-------------------------------

The stretch bench first ran 2.5 nominal periods at 10 kOhm, and at ss its second rising edge fell
outside the run, since the residual loop delay lengthens the period there by about 10 %. The 10 kOhm
transient now runs four nominal periods, which costs little at that resistance.

Mismatch sample measured from a start-up glitch
-----------------------------------------------

The first mismatch run put one sample of 30 at 5.2 % at 100 kOhm. In that sample the comparator
toggled twice within 10 ns of the start, while the integrator left the operating point that the
initial conditions had forced, and the bench took its 1 MOhm period from that glitch. The initial
conditions now also set the threshold node, so the comparator starts in a definite state, and every
bench that starts from initial conditions takes the period from the first rise that follows a fall
later than a twentieth of a period. The same sample then reads 0.05 %.

Integrator op-amp phase margin with a 100 MOhm sensor
-----------------------------------------------------

With the sensor as a plain resistor the op-amp held 61 degrees at ss with 100 MOhm, but only 53.7
degrees with slow transistors, low resistors and capacitors, -40 C and 1.62 V. The nulling resistor
Rc (3.6 kOhm) sat too close to 1/gm of the class-AB output stage there, so the Miller zero moved up
past the crossover and gave little phase lead, while the low Miller capacitance raised the crossover
itself. Rc went to 5.8 kOhm (w = 1.41 um, a width the kit draws, l = 24 um), which puts the zero near
30 MHz. The worst margin over every corner, crossing and sensor value is now 62 degrees
(pm_ota, crossing runs).

Excitation buffer phase margin with a 100 MOhm sensor
-----------------------------------------------------

The buffer showed 56.5 degrees at the high level with a 100 MOhm sensor, slow transistors, low
passives, -40 C and 1.62 V, because a light resistive load leaves only the Miller zero to add phase.
The nulling resistors went from 1.7 to 2.9 kOhm, which gives 59.3 degrees there and shortens the
charge-equivalent step delay by 0.2 ns at ss.

Period measured with a coarse time step
---------------------------------------

The linearity and mismatch benches took the period from a transient whose step was limited to a
thousandth of the period. Across the comparator's decision such a step is several times the time the
ramp needs to cross the comparator's 100 uV decision band. Linearity read 0.74 % at ss in the last
sign-off run before the change, and 0.04 % and 0.06 % at tt and ff once the decision was resolved
(signoff sim, schematic). In the design review's 300-sample mismatch run two samples split a
reversal into a runt and the bench measured across it, and a rerun here after the op-amp change read
four of 300 samples at 50 % to 100 %. Every bench that takes a period now runs twice: the first
transient finds the reversals, and the second holds the step, by the breakpoints of a marker source,
to a tenth of the band-crossing time (at least 0.1 ns) within a hundredth of a period of each.
rdc/period.py then refuses a level shorter than a tenth of a period and a reversal that fell outside
the fine windows, and the run fails instead of reporting a figure.

A 5 ns window step at 10 MOhm still split a reversal at ff, because ngspice's default truncation
error tolerance (trtol = 7) let the step stay long while the comparator's decision node moved. With
trtol = 1 in the channel fixture the same run is clean at the same cost, and so was a run with 0.5 ns
windows.

The channel bench can't take a second transient, since Icarus in d_cosim starts once per ngspice
process and reported no ports on the second run. It runs once at the fine step throughout.

Split reversal at the fast corner
---------------------------------

With the comparator's decision resolved, the rising reversal at 1 MOhm split at ff, 85 C, 1.98 V:
osc rose, fell 0.8 ns later and rose again. The decision node of the comparator is a cascoded,
high-impedance node that moves slowly at 1 MOhm, and the gate-drain charge of the first output
inverter pulled it back by about 0.17 V when the inverter switched, below its own trip point. The
first inverter became a Schmitt trigger, whose hysteresis at the decision node (a few hundred
millivolts, some 30 uV at the input) is larger than the kick. The comparator's delay rose by
0.6 to 0.9 ns, which Rz cancels with the rest of the loop delay.

Chatter at the start of mismatch samples
----------------------------------------

The channel benches start from initial conditions with vout 0.1 V above the lower threshold. When
the initial conditions are released the integrator settles with a dip of about 0.15 V, and in some
mismatch samples it reached the threshold, so the comparator toggled for the first 15 ns. The two
passes of a bench then disagreed about every later reversal, and 11 of 300 samples failed. The
benches now start as just after a rising reversal, with vout at the upper threshold.

Core layout
-----------

The core was drawn block by block and each block was matched alone before assembly. These failures
were met on the way, each found by the DRC or LVS of the block.

- Devices whose gate is contacted on one side only are not centred on their origin in the kit's
  generator (a w = 4 um PMOS spans -1.82 to 2.18 um). Placed by half their width, comparator devices
  pushed their drains into the supply rail, and LVS shorted three nets to vdda. Devices are now
  placed by the diffusion box read from the generated cell.
- Contact centres off the 5 nm grid came out 0.175 um wide after snapping (ct.1), and tap contacts
  at a 0.34 um pitch broke the contact spacing. Centres are rounded to 10 nm and taps use a 0.36 um
  pitch.
- Neighbouring cells each carried their own implant, which left nsdm and psdm gaps of 0.05 to
  0.34 um against the 0.38 um rule. Each row now gets one implant box, and tap rows end 0.4 um
  inside a block's edge.
- The Miller capacitor's top plate was first taken as the tallest met4 shape of the capacitor cell,
  which is its bottom-plate contact strip, so LVS found Rc shorted to the output. The plate is the
  widest met4 shape.
- The bar that joins the op-amp's output fingers started at the first NMOS drain, right of the first
  PMOS drain because the two devices have different finger pitches, and left one PMOS finger open.
- The n-wells of the two op-amp PMOS devices that sit in their own wells were 1.0 um from the
  current-source well, against 1.27 um (nwell.2a).
- The first core assembly failed LVS by two NMOS and two PMOS, because the comparator schematic had
  just gained its Schmitt trigger and the comparator layout had not. The layout was updated and the
  core matched (101 devices, 12 ports).

Transient too short at ss
-------------------------

After the benches moved their start to the upper threshold, the first reversal comes half a period
later, and the first whole cycle ends near two periods. On the extracted core at ss the period is
about 24 % longer than its nominal value (R·f of 2.53e10 against 3.125e10 in the linearity bench;
capacitors high, and the plate coupling that Magic adds),
so in a transient of 2.5 nominal periods the cycle's second rising edge fell outside the run, and
rdc/period.py failed the run with one rising edge. The linearity, mismatch, drift and idd benches now
run three nominal periods.

Model above the transistors by 0.22 %
-------------------------------------

The first model of the period took one summing-node level for both halves, the capacitor's own
value for the ramp of vout, and the comparator's trip points and delay from the schematic comparator
alone with a fixed threshold. It gave R·f 0.22 % above the extracted channel at 1 MOhm, tt. The
loop-opened integrator run showed two terms that it left out. The summing node sits 0.37 mV higher
while the excitation is high than while it is low (30 mV at 10 kOhm), because the op-amp needs an
input error to deliver the sensor current, and this step lowers both drive amplitudes and both jumps
at the reversals. The node also follows vout by the op-amp's gain of about 1300, so vout ramps 0.08 %
slower than the capacitor voltage. The model now takes each half's summing-node level and the
op-amp's gain from that run, and the comparator from the extracted core on the integrator's own ramp
with the core's own threshold, where it trips 0.1 to 0.3 mV further out and decides 14 to 20 ns after
the trip point at the 1 MOhm ramp, against 9 ns for the schematic comparator alone.

Comparator ramps from an initial condition
------------------------------------------

The first ramps on the extracted core put the model 0.63 % above the transistors, from two faults of
the bench. A ramp started 5 mV from the threshold from an initial condition made vout jump by 20 mV
as the op-amp settled, and at 1 GOhm it crossed the threshold within 6 ns. A step of a
four-hundredth of the run then put the q edge between samples 0.75 mV of ramp apart. Every ramp now
starts at vcm, the slowest is that of 10 MOhm, and a marker source holds the step to 20 uV of ramp
within 8 % of the expected crossing. The model then agreed within 0.15 % at every corner.

Model curve between its resistances
-----------------------------------

Parameters taken at 10 kOhm, 100 kOhm and 1 MOhm were first interpolated in the logarithm of R. The
summing-node step and the buffer's level under load follow the sensor current, so between 10 kOhm
and 100 kOhm the curve dipped by 2 % at tt. Those tables are now interpolated in 1/R.

Counter at the full-scale boundary
----------------------------------

The counter bench found that a gate whose last edge came exactly when the count reached 2^24 - 1 read
all ones with ovf low, because the end of the gate took priority over the overflow. Such a code can't
be told from an overflow, so the gate now sets ovf when it ends on the last count.

Jitter estimate of the op-amp
-----------------------------

The first jitter estimate weighted the whole .noise spectrum at vout as a free integrator sampled a
period apart. The op-amp's 1/f noise reaches vout through the sensor as a slow current, which the
reversing excitation cancels over a period, so that weight counted it in full. Its bandwidth was also
taken from the comparator's delay at the ramp, which is zero at the slowest ramp by definition, so
the noise was integrated to 160 MHz. The op-amp term read 0.11 % of the period at 10 MOhm and above.
Noise current into the summing node is now weighted with the reversal (16·sin(pi·f·T/2)^4), and the
bandwidth is taken from the comparator's longest delay. The term now reads 3.0e-4 to 3.4e-4 over the
range, and the sensor's own term agrees with 4kT/R worked by hand within 1.5 %.

Counter flow mapped for 31 ps
-----------------------------

The stock flow passed the SDC's clock period, in ns, to ABC as picoseconds, so synthesis mapped the
counter for a 31 ps clock. ABC_CLOCK_PERIOD_IN_PS is now set to 31250 in flow/config.mk. The timing
script also sets the kit's via resistances before extraction, because the flow's database holds
via3 and via4 values 10 and 65 times below them.

Dummies that LVS kept
---------------------

The first dummies in the op-amp's diffusions had their gates on the rail and both diffusions on the
end node (gate_p). LVS counted them as devices (19 nfets against 18, 36 pfets against 35), because a
dummy is dropped only when gate, source and drain are one net. Each dummy now has all three on the end
node, so it is off with Vgs = 0.

Core layout rules met while shielding
-------------------------------------

Three rules failed while vth was rerouted and the array shielded. q's metal3 jog at 1.2 um from the
switches put its port box 0.1 um from qb's (met2.2), so the jog moved to 1.3 um. The via stacks from
the tap ring up to the metal5 sheet left metal3 pads below the minimum area (m3.6), and now have
0.5 um pads. The op-amp's current-source group, moved right to take its dummies, broke psdm.1 until it
shared one psdm box with its neighbour.

Comparator trip points with the decision's kick
-----------------------------------------------

The model bench read vout at the q edge as the comparator's trip point. The decision itself kicks
vout by 0.2 to 0.4 mV, by a different amount at each slope, so the model's threshold band read
0.53 mV too wide at 100 kOhm and tt, most of the model's -0.1 % at 100 kOhm. The bench now fits vout's
ramp between 20 and 2 mV before the decision and takes that line at the q edge.

Ceff from straight-line fits
----------------------------

Ceff closed each reversal's charge balance with ramps fitted as straight lines half a period from the
edge. The sensor current drifts along a ramp, so the lines misplaced the ramp at the edge by about
1 fC. An ideal integrator (single-pole op-amp, exact R, C and Rz) gave Ceff/C = 1.053 against an
analysis that bounds it by 1. Ramps are now fitted as parabolas, and the delay and excursion integrals
start 5 ns before the q edge; the ideal integrator then gives 0.996.

Model at 10 kOhm
----------------

At 10 kOhm the op-amp recovers from a reversal with a time constant of 16 to 27 ns at ss, and the
first fitting window started inside that recovery, so the model stood 3.06 % from the transistors at
ss. The window now starts once the transient is within 100 uV, and the 10 kOhm loop run is repeated at
the half period that the model predicts from the first pass. The error at ss fell to 0.55 %. In the
same run the core's own comparator fired at tt (vout dipped to 0.635 V), so the deck's divider
references moved to vcm +- 1.75·va, whose currents into vcm cancel, and the analysis refuses a run in
which q moves.

Buffer delay from its own bench
-------------------------------

The model's buffer bench drove the buffer with a 1 ns PWL edge for q and held its summing node with an
ideal source, so its charge-equivalent delay read 0.46 ns longer than in the channel. The buffer's
levels and delays now come from the loop-opened run, which has the real buffer, sensor and summing
node, and the bench was removed.

Jitter weight of a gate
-----------------------

The jitter estimate took the noise at vout as sampled at the two crossings that bound a gate, 2σ².
Every crossing inside a gate decides when the next half period starts, so a gate of N periods collects
(8N - 2)σ². A discrete simulation in the tests gives the square root of 6 for one period. The
estimate now uses that weight, with the noise between vout and vth and the comparator's own
input-referred noise.

Conversion clock
----------------

The coarse and fine passes alone cut a conversion at 1 MOhm from 724 s to 235 s (farm-bench, one run
each), short of the minute aimed at. Of the fine pass's 97,400 time steps, 72,600 came from the clock:
a pulse source's corners are permanent breakpoints, after each of which ngspice cuts the step tenfold,
and the clock node's capacitor made the truncation-error control cut it again at every edge. The
clock is now XSPICE's square generator, whose corners are temporary breakpoints, through 50 Ohm with
1 ns edges and no capacitor on the node. The fine pass then takes 46,100 steps and the conversion
190 s, still about 10 steps a clock cycle.

Model bench on the Rz length fault
----------------------------------

On a copy with Rz drawn 14.4 um long, the model bench read Rz as 3.62 kOhm in every loop run and then
stopped, because the channel on transistors at 10 kOhm gave a single rising edge (``make fault-model``,
doc/results/rz_length_model_runs.txt). On the core as drawn with the metal5 sheet, the same run had
stopped earlier, at the model's half period for 10 kOhm, which was not positive. The fault is now caught by
lead_rz, a row on the integrator's lead read from the summing node in seconds.

Metal5 shield over the integrator
---------------------------------

A grounded metal5 sheet was drawn over the capacitor array to keep the chip's metal5 and substrate
noise off sen_sum. It added 739 fF from sen_sum to vssa, which lowers the feedback factor's pole
through Rz. pm_ota fell from 70.7 to 63.5 degrees at ss, and to 55.1 degrees at the slow, cold,
low-passive crossing (``signoff sim benches/crossings.toml pm_ota``). A metal5 mesh with 3.2 um gaps
still added 588 fF. The sheet was removed and metal5 is declared blocked over the integrator; the tap
ring round the array stays. pm_ota then reads 68.5 degrees at ss and 59.5 degrees at that crossing
with the summing node at its 100 fF budget.

Rz read early from the summing node
-----------------------------------

The Rz bench (benches/lead.sp) first solved for Rz and C from the summing node 3.5 ns after each step. With 0.75 pF
on the summing node (the metal5 sheet, since removed) the node had not settled through the sensor
and Rz by then, and Rz read 1074 Ohm at ff against 1166 Ohm read later, 10 % low and near the row's
lower bound. The first reading point moved to 10.5 ns, where a 15.5 ns point reads the same to 1 Ohm
(``signoff sim`` of the bench with the point moved, tt and ff).

Stretch range at 10 kOhm
------------------------

The stretch row lin10k read -8.70 % at ss and +2.15 % at ff (signoff run on the core before these
changes). The residual loop delay is the sum of the comparator's and the buffer's delays and the
summing node's excursion, less Rz·Ceff. At 10 kOhm the model bench put the comparator's delay at
11.3 ns at ss against 5.7 ns at ff and the buffer's at 8.1 ns against 2.1 ns, because both are set
by slewing currents that the constant-gm bias gives at about 0.6 of typical at ss, -40 C, while
Rz·Ceff moves only with the poly and MIM corners (35.8 ns at ss, 23.7 ns at ff). A one-point trim can
centre that spread but not remove it. Three changes were run (lin10k, extracted core, ss and ff):

1. Rz from 4.44 to 5.11 um (1.30 to 1.46 kOhm), to centre the spread: -5.60 % at ss, +5.59 % at ff.
2. The buffer's tail from 40 to 60 uA, with Rz at 4.77 um: -5.42 % at ss, +4.62 % at ff. The faster
   slew raised the buffer's gain-bandwidth, and its phase margin with a 4 pF sensor shunt fell to
   54.1 degrees at ss, below the 55 of pm_buf_cp.
3. The buffer's tail at 60 uA and the comparator's bias from 5 to 7.5 uA, with Rz at 4.60 um: -4.32 %
   at ss, +4.99 % at ff. The buffer's nulling resistors then went from 2.9 to 4.6 kOhm, which moves
   the Miller zero down to where its lead restores the margin (59.2 degrees at ss with 4 pF), and Rz
   to 4.51 um centred the result: -4.50 % at ss, +2.01 % at tt, +4.56 % at ff.

The third is kept. It costs 44 uA of typical supply current (350 uA against 306 uA, idd bench at tt),
and every other row holds. The switch block's second threshold later added about 0.3 % at ss (next
entry).

Threshold select in series with the tap
---------------------------------------

The second threshold reaches vth through a transmission gate that gsel sets, in series with the
switch that q sets. At G1 the high tap sits at 1.1 V, where the select's NMOS barely conducts and its
w = 0.42 um PMOS carries the level alone, so vth's source resistance rose from 45 to 64 kOhm (.tf of
rdc_sw) and lin10k moved from 1.09 to 1.28 % at tt and from 8.70 to 9.01 % at ss on the core before
the three changes above. A select PMOS of w = 1 um cut it to 53 kOhm and gave 1.19 % at tt in a trial
copy. The sizes were kept, because the row holds at every corner with them (-4.85 % at ss).

gsel raised on the start's settling
-----------------------------------

In one of three mismatch samples the comparator chattered for 20 ns after the start from .ic, and
the bench's gsel drive, which counted every rising edge of osc, took that chatter for the first
period. gsel then rose one period early, the 1 MOhm period was taken across the change, and the
capacitance read-out gave -9.7 pF. The drive now counts only edges after a twentieth of the nominal
period, as the period benches do, and the sample reads 2.02 pF.

Split reversal in the coarse pass
---------------------------------

At ff and 100 MOhm the linearity bench stopped with a single rising edge where it needed two. The
coarse pass, whose step there is 3.2 us, had not resolved the comparator's decision when gsel
changed the threshold 60 ns after the osc edge, and it reversed twice within 0.1 us. The runt counted
as a rising edge, so the fine pass was told to end one period early. Levels shorter than a tenth of
the period are now taken out of the coarse pass's reversals before the windows and the end of the
fine pass are set. The fine pass still refuses any such level.

Fine-step windows
-----------------

The fine pass held the step to the comparator's decision for a hundredth of the period either side
of every reversal, and those windows took four fifths of its steps (51,400 points for 5 periods at
1 MOhm, tt). The coarse pass's reversals lie 0.4 to 2.4 ns from the fine pass's at 1 MOhm, 0.5 ns
at 10 kOhm, but up to 5.7 us at 100 MOhm and ff, about two of its steps. The windows now reach a
250th of the period or 50 fine steps, whichever is more, and a fine-pass reversal outside every
window still fails the run. At 1 MOhm the fine pass took 10,400 points for the same result to six
digits, and the linearity bench at tt 204 s instead of 525 s.

Loop-gain bench's copy of Rz
----------------------------

The op-amp's loop-gain bench rebuilds the integrator around the op-amp drawn alone, with its own Rz.
When Rz was lengthened to 5.11 um in the core, pm_ota with a 4 pF shunt at first read the old 57.5
degrees, since the bench still held 4.44 um; with the bench's Rz at 5.11 um it read 56.7 degrees.
tests/test_bench_copies.py now holds the Rz and C of the loop-gain and drive benches to the core's.

Switch bench's divider ratio
----------------------------

sw_settle printed g_lo through an expression that took vcm as a node vector, so ngspice printed a
table of 12,000 rows and no figure. It now measures vcm at the end of each half and prints g_lo for
both thresholds (-0.500 and -0.750 at tt).

Two-threshold reading at 10 kOhm
--------------------------------

In the two-threshold mode R/(T(G2) - T(G1)) read 5.09 % below its 1 MOhm value at 10 kOhm at ss,
4.05 % at tt and 3.45 % at ff, against a goal of 2 %, and 0.507 % at 100 kOhm at ss against 0.5 %
(lin10k and linearity benches, extracted core). The loop delay cancels as planned, but the op-amp's
finite gain-bandwidth wu does not: while vout ramps at va/(R·C) the summing node sits va/(wu·R·C) off
vcm, towards the excitation, in both halves. The integrator thus puts an input resistance 1/(wu·C) in
series with the sensor, 0.51, 0.40 and 0.35 kOhm at ss, tt and ff by the runs at 10 kOhm (0.51, 0.38
and 0.33 kOhm at 100 kOhm), which neither threshold sees differently. Three changes were run:

1. The op-amp's tail from 20 to 30 uA, which raises wu by about half (schematic core, ss): 3.79 % at
   10 kOhm, but pm_ota_cp fell to 42.6 degrees with 0.5 pF at 10 kOhm, where a second crossing
   near 130 MHz appeared.
2. A buffer that regulates sen_exc - sen_sum rather than sen_exc, with a sense pair on sen_sum and
   vcm and a one-pole filter of 65 ns on its inputs: 0.43 % at tt and 0.46 % at ss at 10 kOhm. The
   sense path bootstraps the sensor's shunt capacitance, and its lag acts as a negative
   conductance on the summing node at the op-amp's crossover: the op-amp's margin with 4 pF, taken
   with the buffer in the loop, fell from 56.5 to 50.8 degrees at ss.
3. The same buffer with a two-pole filter (about 130 ns of lag at ss): 0.78 % at ss at 10 kOhm and
   0.095 % at 100 kOhm, the op-amp's margin with 4 pF back to 56.2 degrees. The lag moved the
   default mode's 10 kOhm figure to +6.82 % at ff, out of the specification's 5 %, with a spread from
   ss to ff of 11.3 % that no length of Rz centres, and slowed the buffer's step by about 2 ns.

None is kept: the first breaks the op-amp's stability and the other two the stretch row lin10k,
which the mode must not undo. Both rows stay unmet in signoff/pending. Because the term is a
resistance in series with the sensor, a host can take a fixed 0.38 kOhm off the two-threshold
reading; the datasheet gives what is left at each corner.

Record scripts behind the benches
---------------------------------

``make plots`` stopped because doc/plots/datasheet_plots.py still read the capacitance rejection
from a bench of its own, which the linearity bench's run had replaced, and ``make crossings``
stopped on the idd bench, which the supply target had added to benches/crossings.toml without a
figure for rdc/crossings.py to read. The plot script now reads the rejection from the linearity
bench, and the crossing script records idd_ua. Both targets then ran to the end (22 December 2026).
