# Tulip-Span

Tulip-Span is a wide-range type-I clock synthesizer IP for IHP SG13G2. From a 100 MHz
reference it produces 1.6, 2.0, 2.4 or 2.8 GHz (N = 16, 20, 24, 28). A CMOS XOR detector
drives a master-slave sampling filter (MSSF), which holds the control voltage between samples
so that the XOR ripple never reaches the oscillator. The oscillator is a three-stage npn13G2
ring with emitter followers, tuned finely by tail current through a V2I stage and coarsely by
16 bands of switched cap_cmim. CMOS runs at 1.2 V (vdd) and the HBT and CML circuits at 2.5 V
(vcc). Control logic in SystemVerilog runs the start-up, a self-test of every band, the band
search, the bandwidth trim, lock detection and a frequency monitor.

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
  [tulip_ctrl, rtl/] <-- mon_q, mon_clk;  --> band, trim, div_sel, loop_en, hold_sel
```

## 2. Results

The figures below come from the clean-clone run of commit 4702da2 (`.ci/run` with an empty
HOME, which runs `signoff run signoff/tulip_span.toml -j 8` and `signoff run signoff/vco.toml
-j 3` side by side, 2026-12-24, 8 cores). That run took 5103 s and passed; the sign-off's spec
stage took 4269 s and its fault stage 739 s. Its monitor bench at fast repeated one band run
that had stopped in the ring's start-up kick (failure note 114). Each figure
is given at its worst corner with the others beside it. "Extracted" means that the bench
simulates the drawn vco cell's extraction (capacitance only) with every other block as its
hand-written transistor netlist, in ngspice with the kit's models; every bench that holds the
ring does so. "Schematic" means the hand-written transistor netlists alone. "Model" means the
event-driven loop model fitted at each corner to those benches in the same run, with the
Verilated logic around it.

| Row | Limit | Worst figure | Corner | Others | Source |
|---|---|---|---|---|---|
| Every setting inside a band (setting_in_band) | 0 % or more | 16.2 % | fast | tt 31.5, slow 31.9 | extracted, bands bench |
| Adjacent band overlap (band_overlap) | 25 % or more | 27.0 % | fast | tt 31.5, slow 29.4 | extracted, bands bench |
| Band overlap under mismatch, 5 seeds (band_overlap_mismatch) | 25 % or more | 29.5 % | tt, sample 2 | 29.5 to 34.2 | extracted, bands bench |
| Comb ends beyond the search's guard (comb_guard, project row) | 0 % or more | 0.15 % | slow | tt 12.4, fast 0.57 | extracted, bands bench |
| Lowest bandwidth after trim (bandwidth_low) | 4 MHz or more | 4.84 MHz | slow | tt 7.02, fast 8.36 | model |
| Highest bandwidth after trim (bandwidth_high) | 10 MHz or less | 8.67 MHz | fast | tt 7.78, slow 6.38 | model |
| Peaking after trim (peaking) | 1.5 dB or less | 0.56 dB | fast | tt 0.27, slow 0.01 | model |
| Lock after any divide change, search included, over the ring-scale sweep (lock_time) | 3 us or less | 2.92 us | slow, fast | tt 2.60 | model with the logic |
| Integrated jitter, 10 kHz to 50 MHz (jitter) | 10 ps or less | 7.70 ps | slow | tt 6.49, fast 5.17 | estimate from .noise and the ring ISF through the model's loop, every device where it acts, loop bench (datasheet 7.4) |
| Lock error, typical corner (lock_typical) | 25 ppm or less | 3.16 ppm | tt | | extracted, loop bench |
| Lock error, every corner (lock) | 25 ppm or less | 3.16 ppm | tt | slow 2.12, fast 1.76 | extracted, loop bench |
| Reference spur at 2.8 GHz (reference_spur) | -33 dBc or less | -57.4 dBc | fast | tt -65.6, slow -73.4 | extracted, loop bench |
| TIE over the last 20 cycles (tie) | 8 ps or less | 2.87 ps | fast | tt 1.24, slow 0.53 | extracted, loop bench |
| Output swing into 200 fF (output_swing) | 300 mV or more | 332 mV | slow | tt 409, fast 462 | extracted, loop bench |
| Power at 2.8 GHz (power) | 50 mW or less | 28.1 mW | tt | | extracted, loop bench |
| Model against transistors, phase step (model_agreement) | 20 % or less | 2.84 % | fast | tt 1.95, slow 1.86 | extracted and model, loop bench |
| Largest Vce in the drawn ring (ring_vce) | 1.6 V or less | 1.535 V | fast | tt 1.312, slow 1.124 | extracted, vco_drawn bench |
| Monitor count (monitor_count) | 1 count or less | 0.22 count | slow | tt 0.19, fast 0.17 | extracted ring with schematic front end and co-simulated logic, monitor bench (at fast one band run repeated after a stop in the start-up kick) |
| Logic bench checks, failures, search failure reported | 20 or more, 0, 1 or more | 130, 0, 1 | | | logic bench (RTL with the model) |
| Reset: unknown outputs, bits checked | 0, 16 or more | 0, 33 | | | reset test (Icarus) |
| Setup and hold slack at slow and fast, derate, route violations | 0 ns or more, 5 % or more, 0 | hold 0.104 ns, derate 5.00 %, 0 violations | fast | setup 0.444 ns at slow and 4.857 at fast, hold 0.319 at slow | routed layout, wiring scaled 1.1 at slow and 0.9 at fast, flow bench (datasheet 8.4) |

The project's own rows on the block benches (Vce, swings, ratios, duty, gaps, Kpd spread,
sharing, slave update, trim step, settling, tuning flatness, bias current and readiness, ring
power) are met at every corner in the same run. The vctrl step at a trim change under the hold
is 6.39, 7.44 and 7.20 mV at tt, slow and fast against 12 mV. The model bench sweeps the ring's
scale from 0.90 to 1.10 in 201 steps through the logic at each corner (5025 cases: reset, the
12 divide changes, and divide writes in the bias wait and the self-test), and no case ends in
search_fail while a band's table range holds the target; neither does a covered case of the
drifted-table sweep. The loop bench fits K and latency to
the transistors' step response. K agrees with the model's at the lock point within -0.12 % (tt),
-0.70 % (slow) and -1.82 % (fast), and the latency within -0.081, -0.092 and -0.064 of a period.

These project rows are missed and listed in signoff/pending: the loop latency (1.869 periods
at slow against 1.7, 1.685 at tt and 1.698 at fast), the loop gain window (K of 0.1757 at slow
and 0.2276 at tt against 0.23, 0.3292 at fast and 0.303 at tt against 0.30) and the ring's local
gain spread (15.05, 15.98 and 13.54 % at tt, slow and fast against 10 %). The crossings of the
specification's ranges, run outside CI by `make crossings`, miss rows of the comb, the ring,
the filter, the control reference and the converter, and the loop model at slow_cold holds
its peaking (1.14 dB) but misses latency and K there (datasheet 6.2 and 10.3).

The loop bench took 3345, 3509 and 4070 CPU-seconds (cpu_s, one ngspice thread a run) and
2331, 2369 and 2637 s of wall time at tt, slow and fast, under the full load of that run. The
bands bench took 320 to 447 CPU-seconds a run, the model bench 571 to 801, and the monitor bench
1586, 1789 and 2574 at slow, tt and fast.

### 2.1 Drawn ring and planted faults

The drawn vco cell passes DRC, LVS and extraction in the same run of signoff/vco.toml, and its
planted fault, the via stack under one band capacitor left out of layout/vco.py, fails LVS.
The three planted faults of signoff/tulip_span.toml (the inverted band-search comparison, the
halved V2I degeneration resistor and the divider bias mirror drawn with one finger's width)
are caught in that run. The swapped band elements are kept outside CI (`make
fault-band-elements`) and read an overlap of -49.3, -49.8 and -59.3 % at tt, slow and fast
on the extracted ring (datasheet, section 9). The rows not met yet and the parts not built yet are listed in
signoff/pending, which CI prints.

## 3. Use

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, g++, make, Verilator and Icarus
Verilog for the logic, Yosys with read_slang for its synthesis check, and the OpenROAD flow scripts in `$FLOW_HOME` with
OpenROAD for its layout. `.ci/run` installs
the Debian packages it uses (make, g++, time, verilator, iverilog); ngspice, the kit, Yosys and
`signoff` come with the machine image, as does the Python with KLayout's module (`$PYTHON_EXE`)
that `make layout` runs. `doc/plots.sh` needs gnuplot (gnuplot-nox).

Every bench that holds the ring simulates the drawn cell's extraction, so each target below
draws the layout first. The main job fits the loop model at one corner to the benches,
sweeps the ring's scale through the logic, once with the band table written at the ring's own
scale and once with the ring moved by up to 2 % after the self-test, and prints the
per-setting table (band, lock phase, K, latency, poles, bandwidth and peaking after search and
trim), the lock times and the rows that it misses, in about ten minutes. It exits 0 whenever
the bench ran to its end:

    make dynamics CORNER=tt

The transistor loop at 2.8 GHz (the two-run scheme of the loop bench) has its own target and
takes about 25 minutes at one corner on an idle machine:

    make loop CORNER=tt

The loop bench's jitter estimate alone (band search, fit, the ring's kicked runs, the noise
runs and the filter's held capacitances, then the estimate by source) runs at one corner in
about 20 minutes:

    make jitter CORNER=slow

The V2I's tune-to-latch ratio at -40, 27 and 125 C and its slope times vdd at 1.14 and 1.26 V
at each corner, and the tuning path's start-up from the supply ramp (signoff/startup.toml),
each take under a minute:

    make tuning-sweep
    make tail-start

The swapped band elements, a planted fault kept outside CI because it reruns the bands bench
at every corner, run on a patched copy in build/ with:

    make fault-band-elements

The bands bench at the kit's wire corners (the vco's extracted capacitance scaled by 1.1 at
slow and 0.9 at fast) runs outside CI, and its result stands in signoff/pending (key
wire_corner):

    make wire-corner

The monitor bench counts through the logic, co-simulated in Icarus, at bands 0, 8 and 15 with
three ngspice runs side by side. After `make model layout` it runs at one corner with:

    signoff sim signoff/tulip_span.toml monitor --corner tt --out build/sim/monitor_tt -j 1

The drawn vco cell is written to build/layout/vco.gds, and judged alone (DRC, LVS, extraction
and its Vce row on the extracted ring, in about ten minutes):

    make layout
    signoff run signoff/vco.toml

The control logic goes through the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on
three threads, and its routed layout is timed at slow and at fast with a 5 % derate. It prints
the slacks, the derate as applied and the detailed router's violations, and takes 15 to 25
minutes of wall time on a shared machine (run folder build/sim/flow):

    make flow

The tests build the measurements, the model and the logic, run their unit tests, run
`signoff run` on every configuration in signoff/ and print the open items:

    make check

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that
every failing item is listed in signoff/pending.

## 4. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and pll_core.sp |
| layout/ | The KLayout script of the drawn vco cell, and the script that pictures it |
| benches/ | Block benches, the ring and loop decks, the loop, bands and monitor commands, the monitor's logic wrapper, behavioural stand-ins |
| model/ | C++17 measurements (edges, frequency, lock error, TIE, ripple, spur, swing, power, bands, monitor count), the event-driven loop model and its fits, the logic bench around the Verilated logic, and their tests |
| rtl/ | Control logic in SystemVerilog (tulip_ctrl) and the generated trim map |
| flow/ | The logic's configuration, constraints and step scripts for the stock OpenROAD flow |
| signoff/ | The configurations (tulip_span.toml, and vco.toml for the drawn ring), the locked limits and the list of open items |
| doc/ | Datasheet, review table, design failures, and plots.sh, which makes the PNGs in doc/img from named run folders |
| tests/cases/ | Inputs the tests read |
| tests/logic/ | The reset test of the logic |
| tests/faults/ | Planted faults, each a patch applied to a copy: by signoff, or by `make fault-band-elements` for the swapped band elements |
