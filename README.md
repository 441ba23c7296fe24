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
         +-------------|         |--> osc --> rdc_counter --> code, valid, ovf
                       +---------+
      rdc_bias: beta multiplier with start-up, 5 uA each to rdc_ota, rdc_buf and rdc_cmp
```

## Results

Every figure below comes from `signoff run signoff/rdc.toml` (the CI job) on the schematic netlists
of the blocks, with junction areas and estimated wire loads, at the corners tt (1.8 V, 27 C), ss
(1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The core is not drawn
yet, so the rows that the specification sets on the extracted core are met on the schematic only.
The Python model is not built, so no figure comes from it.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| convert_tt: code error of the whole channel at 100 kOhm, one period | at most 1 LSB | 0.44 LSB | tt | schematic |
| convert: the same at every corner | at most 1 LSB | 0.59 LSB | ff | schematic |
| linearity: R·f at 100 kOhm, 10 MOhm, 100 MOhm against 1 MOhm | at most 2 % | 0.74 % | ss | schematic (extracted core not drawn) |
| drift: R·f at 1 MOhm over supply and temperature | at most 1.5 % | 0.49 % | ff | schematic (extracted core not drawn) |
| mismatch: 30 samples at tt, each trimmed at its own 1 MOhm | at most 2 % | 0.47 % | tt | schematic |
| pm_ota: integrator op-amp phase margin at its real load | at least 55 deg | 61.7 deg | ss | schematic |
| pm_buf: excitation buffer phase margin, both levels | at least 55 deg | 61.6 deg | ss | schematic |
| startup: first reversal at 100 kOhm after a 10 us supply ramp | at most 50 us | 11.7 us | ss | schematic |
| idd: supply current, sensor excluded | at most 400 uA | 306 uA | tt | schematic |
| lin10k (stretch): R·f at 10 kOhm against 1 MOhm | at most 5 % | 9.8 % (missed) | ss | schematic |
| model: model against extracted transistors at 1 MOhm | at most 0.5 % | not built | | |
| counter bench, reset test, route, setup and hold slack | | not built | | |

At 100 kOhm and tt the channel oscillates with a period of 3.26 us, 2.0 % above 4R(GC - Cp) = 3.2 us,
and the counter reads 104 counts against 104.4 expected (channel bench, same run). The summing node
moves 0.32 V at tt and 0.41 V at ff after each reversal at 100 kOhm (sum_exc_mv
of the linearity bench), most of it the Cp charge through Rz.

In the same run the linearity bench took about 30 s a corner, the mismatch bench about 12 s a sample
and the whole sign-off under 2 minutes on 8 cores. The planted fault (tests/faults) was caught by the
pm_ota row.

Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

## Pins

rdc_channel:

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V | analog supply and ground |
| vcm | input | 0.9 V | summing-node bias, divider centre |
| vhi, vlo | input | vcm ± va = 1.3 V, 0.5 V | excitation references |
| sen_exc | output | 0.5 V or 1.3 V | sensor drive |
| sen_sum | input | 0.9 V | sensor return, summing node |
| osc | output | CMOS | oscillator, to the counter |

rdc_counter (rtl/rdc_counter.sv):

| Pin | Direction | Use |
|---|---|---|
| clk | input | 32 MHz count clock |
| rst_n | input | asynchronous reset, released through a synchroniser |
| nsel[1:0] | input | gate of 1, 4 or 16 periods (0, 1, 2; 3 acts as 2) |
| osc | input | oscillator, synchronised by two flip-flops that reset to 1 |
| code[23:0] | output | clock cycles over the gate |
| valid | output | one-cycle pulse when code is loaded |
| ovf | output | set with valid when the count reached 2^24 - 1 (open sensor) |

After reset, a change of nsel or an overflow, the counter waits for the first real rising edge of osc,
and valid follows a complete gate only. At 100 kOhm one period is about 102 counts, so nsel = 2 is
recommended below 1 MOhm.

## Use

On a machine with the tools below, from the project's root:

    make setup      # Python packages, gm/ID and delay tables, the counter for d_cosim
    make check      # unit tests, then signoff run on each configuration, then signoff/pending

`make check` is the test command that CI runs (`.ci/run`). One bench can be run at one corner while
working, for example `signoff sim signoff/rdc.toml channel --corner tt`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line alone decides, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means every failure stands in signoff/pending) |
| ngspice 45 | every bench, with the SKY130 models under PDK_ROOT |
| Icarus Verilog (with libvvp) | the counter inside ngspice through d_cosim |
| Python 3 with numpy and pytest | gm/ID and delay tables, period extraction and its tests |
| Yosys, OpenROAD flow scripts | the counter's flow (not built yet) |

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: rdc_bias, rdc_ota, rdc_buf, rdc_cmp, rdc_sw, and the levels rdc_core and rdc_channel |
| rtl/ | rdc_counter.sv and the d_cosim wrapper with one input and one output vector |
| benches/ | ngspice decks, one for each row and a few block benches |
| rdc/ | tables.py (gm/ID and inverter delay tables from ngspice sweeps), period.py (period extraction) |
| signoff/ | rdc.toml, the locked rdc.limits.toml and the pending list |
| tests/ | unit tests, cases written by tests/make_cases.py, planted faults |
| doc/ | design review and design failures |

## References

A. Lombardi, "A Fully Integrated Wide Dynamic-Range Read-Out and Temperature Control Circuit for
Microhotplate Thin Film Gas Sensors", doctoral thesis, University of Pavia, 2008, chapter 3, sections
3.4 and 3.6 (oscillator-based front end and its frequency measurement).
