# Tulip-Span

Tulip-Span is a wide-range type-I clock synthesizer IP for IHP SG13G2. From a 100 MHz
reference it produces 1.6, 2.0, 2.4 or 2.8 GHz (N = 16, 20, 24, 28). A CMOS XOR detector
drives a master-slave sampling filter (MSSF), which holds the control voltage between samples
so that the XOR ripple never reaches the oscillator. The oscillator is a three-stage npn13G2
ring with emitter followers, tuned finely by tail current through a V2I stage and coarsely by
16 bands of switched cap_cmim. CMOS runs at 1.2 V (vdd) and the HBT and CML circuits at 2.5 V
(vcc).

## 1. Block diagram

The loop and its blocks are shown below. Each block is one SPICE subcircuit in spice/, and
spice/pll_core.sp connects them.

```
            +--------+   xo   +------+ vctrl +-----+ itune +--------------+ bufp/n +------------+
  ref ----->| xor_pd |------->| mssf |------>| v2i |------>|     vco      |------->| out_buffer |--> outp/outn
       +--->|        |        | C1,C2|       +-----+       | 3-stage ring |        +------------+
       |    +--------+        +------+          ^          | 16 bands     |
       |         ref -->[nonoverlap]--phi1/phi2 |   vmid   +--------------+
       |                [ctrl_ref]--------------+------------^  divp/n |
       |                                                             v
       |   fb  +-----------+   +--------------+   +----------+   +----------+
       +-------| tspc_div2 |<--| prog_counter |<--| cml2cmos |<--| cml_div2 |
               |    /2     |   |  /P, P=4..7  |   |          |   |    /2    |
               +-----------+   +--------------+   +----+-----+   +----------+
                                                       |
                                                  [monitor_fe] --> mon_q[3:0], mon_clk
  [bias] --> 50 uA references for vco, v2i, cml_div2, cml2cmos, out_buffer
```

## 2. Results

The figures below come from the runs named in each row. "Schematic" means the hand-written
transistor netlists with estimated wire loads, simulated in ngspice with the kit's models. No
figure comes from an extracted layout or from the loop model yet.

The table gives each row of the specification with its limit and the figure of the last
whole sign-off run (`signoff run signoff/tulip_span.toml`, commit 9a0af48, the run that CI
repeats), at its worst corner.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Every setting inside a band (setting_in_band) | 0 % or more | 3.5 % | fast | schematic, bands bench |
| Adjacent band overlap (band_overlap) | 25 % or more | 28.4 % | slow | schematic, bands bench |
| Band overlap under mismatch, 5 seeds (band_overlap_mismatch) | 25 % or more | 24.8 %, unmet | tt, sample 2 | schematic, bands bench |
| Lock error, typical corner (lock_typical) | 25 ppm or less | 61.5 ppm, unmet | tt | schematic, transistor loop |
| Lock error, every corner (lock) | 25 ppm or less | 86.7 ppm, unmet (fast 22.9) | slow | schematic, transistor loop |
| Reference spur at 2.8 GHz (reference_spur) | -33 dBc or less | -57.7 dBc | tt | schematic, transistor loop |
| TIE over the last 20 cycles (tie) | 8 ps or less | 54.5 ps, unmet (tt 21.8, fast 4.5) | slow | schematic, transistor loop |
| Output swing into 200 fF (output_swing) | 300 mV or more | 326 mV | slow | schematic, transistor loop |
| Power at 2.8 GHz (power) | 50 mW or less | 31.5 mW | tt | schematic, transistor loop |
| Bandwidth, peaking, lock time, jitter, model agreement | see specification | not built | | loop model not built |
| Monitor count | 1 count or less | not built | | monitor bench not built |
| Logic checks, reset, slack, route | see specification | not built | | logic not built |

The whole transistor loop at tt took 2761 CPU-seconds (cpu_s of the loop bench, one ngspice
thread), which is over the 30 minutes that the specification allows for one corner. It is kept
as the sign-off run. The two-run scheme that would replace it is described in section 6 of the
datasheet.

The rows of the specification that are not met yet, and the parts that are not built yet, are
listed in signoff/pending, which CI prints.

## 3. Use

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, g++ and make. `.ci/run` installs
the Debian packages it uses.

The main job runs the typical transistor loop at 2.8 GHz and prints its figures:

    make loop

The tests build the measurements, run their unit tests, run `signoff run` on every
configuration in signoff/ and print the open items:

    make check

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that
every failing item is listed in signoff/pending.

## 4. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and pll_core.sp |
| benches/ | Block benches, the ring and loop decks, the loop and bands commands, behavioural stand-ins |
| model/ | C++17 measurements (edges, frequency, lock error, TIE, ripple, spur, swing, power, bands) and their tests |
| signoff/ | The configuration, the locked limits and the list of open items |
| doc/ | Datasheet, plan review table, design failures |
| tests/cases/ | Inputs the tests read |
