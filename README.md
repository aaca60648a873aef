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

RESULTS_TABLE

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
