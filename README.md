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

The figures below come from the clean-clone run of commit d4abdad (`.ci/run`, `signoff run
signoff/tulip_span.toml -j 8` and `signoff run signoff/vco.toml -j 3`, 2026-12-21), the first on
the stand-in of the drawn ring, except the loop bench at tt and fast: that run's loop bench
failed there (failure note 71), and after its fix the loop bench was run at those two corners
alone (`signoff sim signoff/tulip_span.toml loop`, commit d01d98f); the slow loop figures, where
the fix changes nothing, are the clean-clone run's. CI repeats all of it. Each figure is given at
its worst corner with the others beside it. "Schematic" means the hand-written transistor
netlists simulated in ngspice with the kit's models, with the vco cell as its stand-in: the
drawn netlist with the extraction's wire loads lumped (datasheet, section 4.4). "Model" means
the event-driven loop model fitted at each corner to those schematic benches in the same run.
"Extracted" means the drawn vco cell's extraction, simulated alone in signoff/vco.toml.

| Row | Limit | Worst figure | Corner | Others | Source |
|---|---|---|---|---|---|
| Every setting inside a band (setting_in_band) | 0 % or more | 17.4 % | tt | slow 30.7, fast 36.3 | schematic, bands bench |
| Adjacent band overlap (band_overlap) | 25 % or more | 28.6 % | fast | tt 33.0, slow 31.9 | schematic, bands bench |
| Band overlap under mismatch, 5 seeds (band_overlap_mismatch) | 25 % or more | 29.4 % | tt, sample 2 | 29.4 to 37.7 | schematic, bands bench |
| Lowest bandwidth after trim (bandwidth_low) | 4 MHz or more | 4.77 MHz | slow | tt 7.53, fast 8.03 | model |
| Highest bandwidth after trim (bandwidth_high) | 10 MHz or less | 8.54 MHz | fast | tt 7.94, slow 6.54 | model |
| Peaking after trim (peaking) | 1.5 dB or less | 0.48 dB | fast | tt 0.45, slow 0.05 | model |
| Lock after any divide change, search included (lock_time) | 3 us or less | 2.35 us | tt, fast | slow 2.21 | model |
| Integrated jitter, 10 kHz to 50 MHz (jitter) | 10 ps or less | not built | | | |
| Lock error, typical corner (lock_typical) | 25 ppm or less | 0.77 ppm | tt | | schematic, loop bench |
| Lock error, every corner (lock) | 25 ppm or less | 3.93 ppm | slow | tt 0.77, fast 1.47 | schematic, loop bench |
| Reference spur at 2.8 GHz (reference_spur) | -33 dBc or less | -59.2 dBc | fast | tt -68.7, slow -74.8 | schematic, loop bench |
| TIE over the last 20 cycles (tie) | 8 ps or less | 1.17 ps | fast | tt 0.45, slow 0.89 | schematic, loop bench |
| Output swing into 200 fF (output_swing) | 300 mV or more | 335 mV | slow | tt 411, fast 464 | schematic, loop bench |
| Power at 2.8 GHz (power) | 50 mW or less | 28.1 mW | tt | | schematic, loop bench |
| Largest Vce in the drawn ring (ring_vce) | 1.6 V or less | 1.581 V | fast | tt 1.352, slow 1.156 | extracted, vco_drawn bench |
| Stand-in against the drawn ring (standin_agreement) | -3 to 3 % | -2.70 % | fast | tt -2.01, slow -1.20 | extracted and stand-in, vco_drawn bench |
| Model against transistors, phase step (model_agreement) | 20 % or less | 1.96 % | fast | tt 1.42, slow 1.21 | schematic and model, loop bench |
| Monitor count (monitor_count) | 1 count or less | not built | | | |
| Logic bench checks, failures, search failure reported | 20 or more, 0, 1 or more | 77, 0, 1 | | | logic bench (RTL with the model) |
| Reset: unknown outputs, bits checked | 0, 16 or more | 0, 33 | | | reset test (Icarus) |
| Setup and hold slack, derate, route violations | see specification | not built | | | OpenROAD flow not built |

The project's own rows on the block benches (Vce, swings, ratios, duty, gaps, Kpd spread,
sharing, slave update, settling, tuning flatness, bias current, ring gain spread and power) are
met at every corner in the same run. Three project rows on the model are missed: the loop
latency (1.916 periods at slow and 1.863 at tt against 1.7, 1.669 at fast) and the loop gain
window (K of 0.1745 at slow and 0.2246 at tt against 0.23, 0.3232 at fast against 0.30).

The loop bench's locked run and step runs start from the warm-up at its own 7 ps cap, where the
plan asks for 1.8 ps in the measured periods; a rerun of the fast locked deck at 3.5 ps gave the
same figures within 0.9 ppm and 0.04 ps over the periods where both had settled (failure note
64), and the change waits for the plan's review (signoff/pending, key locked_step). The loop
bench took 4961, 4613 and 6171 CPU-seconds (cpu_s, one ngspice thread a run) at tt, slow and fast;
the slow figure is from the full load of the clean-clone run, the others from two loop benches
run side by side with one bands bench. Section 7 of the datasheet describes the loop bench's
runs.

The drawn vco cell passes DRC and LVS in the same run of signoff/vco.toml, and its planted
fault, the via stack under one band capacitor left out of layout/vco.py, fails LVS. Of the three
other planted faults, the halved V2I degeneration resistor and the inverted band-search
comparison were caught in that run; the swapped band elements read an overlap of -43.8 and
-45.2 % at tt and slow, but the bench stopped at fast and so the fault did not count (failure
note 71). After the fix the faulted bands bench at fast read -52.7 % (`signoff sim` at commit
f07f090). The rows not met yet and the parts not built yet are listed in signoff/pending, which
CI prints.

## 3. Use

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, g++, make, Verilator and Icarus
Verilog for the logic, and Yosys with read_slang for its synthesis check. `.ci/run` installs
the Debian packages it uses (make, g++, time, verilator, iverilog); ngspice, the kit, Yosys and
`signoff` come with the machine image, as does the Python with KLayout's module (`$PYTHON_EXE`)
that `make layout` runs. `doc/plots.sh` needs gnuplot (gnuplot-nox).

The main job fits the loop model at one corner to the schematic benches, sweeps the ring's
scale through the logic, and prints the per-setting table (band, lock phase, K, latency,
poles, bandwidth and peaking after search and trim), the lock times and the rows that it
misses, in about ten minutes. It exits 0 whenever the bench ran to its end:

    make dynamics CORNER=tt

The transistor loop at 2.8 GHz (the two-run scheme of the loop bench) has its own target and
takes about 25 minutes at one corner on an idle machine:

    make loop CORNER=tt

The swapped band elements, a planted fault kept outside CI because it reruns the bands bench
at every corner, run on a patched copy in build/ with:

    make fault-band-elements

The drawn vco cell is written to build/layout/vco.gds, and judged alone (DRC, LVS, extraction
and its Vce and stand-in rows on the extracted ring, in about ten minutes):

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
| tests/faults/ | Planted faults, each a patch applied to a copy: by signoff, or by `make fault-band-elements` for the swapped band elements |
