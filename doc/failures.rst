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
