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

Every figure below comes from the sign-off run of commit e04cf78 (`.ci/run` on a clean clone,
`signoff run signoff/tulip_span.toml -j 8`, 2026-12-21), which CI repeats, and is given at its
worst corner with the others beside it. "Schematic" means the hand-written transistor netlists
with estimated wire loads, simulated in ngspice with the kit's models; "model" means the
event-driven loop model fitted at each corner to those schematic benches in the same run. The
one figure from an extracted layout is that of the drawn vco cell alone (ring_vce, below),
from `signoff run signoff/vco.toml` at commit 47780ed; the other benches still simulate the
ring's schematic with estimated wire loads (datasheet, section 4.4).

| Row | Limit | Worst figure | Corner | Others | Source |
|---|---|---|---|---|---|
| Every setting inside a band (setting_in_band) | 0 % or more | 18.2 % | fast | tt 22.1, slow 31.1 | schematic, bands bench |
| Adjacent band overlap (band_overlap) | 25 % or more | 30.3 % | fast | tt 35.7, slow 34.0 | schematic, bands bench |
| Band overlap under mismatch, 5 seeds (band_overlap_mismatch) | 25 % or more | 32.3 % | tt, sample 2 | 34.0 to 40.1 | schematic, bands bench |
| Lowest bandwidth after trim (bandwidth_low) | 4 MHz or more | 5.27 MHz | slow | tt 7.22, fast 8.60 | model |
| Highest bandwidth after trim (bandwidth_high) | 10 MHz or less | 8.83 MHz | fast | tt 7.98, slow 6.74 | model |
| Peaking after trim (peaking) | 1.5 dB or less | 0.69 dB | fast | tt 0.34, slow 0.08 | model |
| Lock after any divide change, search included (lock_time) | 3 us or less | 2.35 us | all | | model |
| Integrated jitter, 10 kHz to 50 MHz (jitter) | 10 ps or less | not built | | | |
| Lock error, typical corner (lock_typical) | 25 ppm or less | 0.63 ppm | tt | | schematic, loop bench |
| Lock error, every corner (lock) | 25 ppm or less | 1.71 ppm | slow | tt 0.63, fast 0.64 | schematic, loop bench |
| Reference spur at 2.8 GHz (reference_spur) | -33 dBc or less | -55.6 dBc | fast | tt -65.6, slow -74.0 | schematic, loop bench |
| TIE over the last 20 cycles (tie) | 8 ps or less | 1.44 ps | fast | tt 0.47, slow 0.48 | schematic, loop bench |
| Output swing into 200 fF (output_swing) | 300 mV or more | 332 mV | slow | tt 410, fast 464 | schematic, loop bench |
| Power at 2.8 GHz (power) | 50 mW or less | 28.0 mW | tt | | schematic, loop bench |
| Largest Vce in the drawn ring (ring_vce) | 1.6 V or less | 1.582 V | fast | tt 1.353, slow 1.152 | extracted, vco_drawn bench |
| Model against transistors, phase step (model_agreement) | 20 % or less | 2.58 % | fast | tt 1.43, slow 1.05 | schematic and model, loop bench |
| Monitor count (monitor_count) | 1 count or less | not built | | | |
| Logic bench checks, failures, search failure reported | 20 or more, 0, 1 or more | 77, 0, 1 | | | logic bench (RTL with the model) |
| Reset: unknown outputs, bits checked | 0, 16 or more | 0, 33 | | | reset test (Icarus) |
| Setup and hold slack, derate, route violations | see specification | not built | | | OpenROAD flow not built |

The project's own rows on the block benches (Vce, swings, ratios, duty, gaps, Kpd spread,
sharing, slave update, settling, tuning flatness, bias current, ring gain spread and power) are
met at every corner in the same run. Three project rows on the model are missed: the loop
latency (1.885 periods at slow against 1.7, and 1.72 at tt and fast), and the loop gain window
(K of 0.192 at slow and 0.330 at fast against 0.23 to 0.30).

The loop bench's locked run and step runs start from the warm-up at its own 7 ps cap, where the
plan asks for 1.8 ps in the measured periods; a rerun of the fast locked deck at 3.5 ps gave the
same figures within 0.9 ppm and 0.04 ps over the periods where both had settled (failure note
64), and the change waits for the plan's review (signoff/pending, key locked_step). The
loop bench took 3755, 3744 and 4547 CPU-seconds (cpu_s, one ngspice thread a run) and 42, 40
and 50 minutes of wall time at tt, slow and fast under the full load of that run, over the 30
minutes a corner of the plan. The sign-off stage of the run took 4027 s. Section 7 of the
datasheet describes the loop bench's runs and gives each run's CPU time.

The drawn vco cell passes DRC and LVS in the same run of signoff/vco.toml, and its planted
fault, the via stack under one band capacitor left out of layout/vco.py, fails LVS. The three
other planted faults (halved V2I degeneration resistor, swapped band elements, inverted
band-search comparison) are run in the fault stage of every sign-off run. In the run of commit
e04cf78 the halved resistor gave bw_max of 10.95 and 12.75 MHz at tt and slow against 10, the
swapped elements an overlap of -33.7 and -33.4 % at tt and slow against 25, and the inverted
comparison failed the logic bench; that run was stopped before its fast-corner fault reruns and
its verdict, to free the machine for the run of commit d2d15e1. The rows not
met yet and the parts not built yet are listed in signoff/pending, which CI prints.

## 3. Use

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, g++, make, Verilator and Icarus
Verilog for the logic, and Yosys with read_slang for its synthesis check. `.ci/run` installs
the Debian packages it uses (make, g++, time, verilator, iverilog); ngspice, the kit, Yosys and
`signoff` come with the machine image, as does the Python with KLayout's module (`$PYTHON_EXE`)
that `make layout` runs. `doc/plots.sh` needs gnuplot (gnuplot-nox).

The main job fits the loop model at one corner to the schematic benches and prints its
figures (bandwidth, peaking, poles, latency, K and lock time at every setting) in about ten
minutes:

    make dynamics CORNER=tt

The transistor loop at 2.8 GHz (the two-run scheme of the loop bench) has its own target and
takes about 45 minutes at one corner:

    make loop CORNER=tt

The drawn vco cell is written to build/layout/vco.gds, and judged alone (DRC, LVS, extraction
and its Vce row on the extracted ring, in about eight minutes):

    make layout
    signoff run signoff/vco.toml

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
| benches/ | Block benches, the ring and loop decks, the loop and bands commands, behavioural stand-ins |
| model/ | C++17 measurements (edges, frequency, lock error, TIE, ripple, spur, swing, power, bands), the event-driven loop model and its fits, the logic bench around the Verilated logic, and their tests |
| rtl/ | Control logic in SystemVerilog (tulip_ctrl) and the generated trim map |
| signoff/ | The configurations (tulip_span.toml, and vco.toml for the drawn ring), the locked limits and the list of open items |
| doc/ | Datasheet, review table, design failures, and plots.sh, which makes the PNGs in doc/img from named run folders |
| tests/cases/ | Inputs the tests read |
| tests/logic/ | The reset test of the logic |
| tests/faults/ | Planted faults, each a patch that signoff applies to a copy |
