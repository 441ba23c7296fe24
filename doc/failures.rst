Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and the fix that was made.

Counter code read on the valid edge
-----------------------------------

The first d_cosim run of the counter read 51 counts for a 3.2 us period at 32 MHz, half the true 102.
The code bits and valid change on the same clock edge, and the bench sampled the code at the moment
valid crossed its threshold, while each bit of the DAC bridge was still halfway through its edge. The
bench now reads the code 5 ns after valid rises.
