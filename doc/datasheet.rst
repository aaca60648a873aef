=====================================
Tulip-Span datasheet
=====================================

1. Description
==============

Tulip-Span is a type-I clock synthesizer for IHP SG13G2. A CMOS XOR compares the 100 MHz
reference with the divided feedback. A master-slave sampling filter turns the XOR output into
the control voltage vctrl and holds it between samples, so the XOR ripple at twice the
reference never reaches the oscillator. A V2I stage converts vctrl into the tuning current of
a three-stage npn13G2 ring, which has 16 coarse bands of switched cap_cmim. The ring drives a
CML output buffer and the divider chain (CML divide-by-2, CML-to-CMOS converter, TSPC
divide-by-P with P = 4 to 7, TSPC divide-by-2), so N = 4P and fb has 50 % duty.

Every figure below names the run that made it and says where it comes from. "Schematic" is
the hand-written transistor netlist with estimated wire loads, simulated in ngspice 45 with the
kit's models through ``signoff sim``. Nothing here comes from an extracted layout, and the loop
model is not built yet.

2. Operating conditions
=======================

The corners used by every bench are listed below.

========  =======  =======  =======  ======  ===================
Corner    Process  vdd (V)  vcc (V)  T (C)   Passives and HBT
========  =======  =======  =======  ======  ===================
tt        tt       1.20     2.500    27      typical
slow      ss       1.14     2.375    125     wcs
fast      ff       1.26     2.625    -40     bcs
========  =======  =======  =======  ======  ===================

3. Pins
=======

The pins of pll_core are listed below. Codes are 1.2 V CMOS levels.

===========  ===  =========  ==============================================
Pin          Dir  Domain     Function
===========  ===  =========  ==============================================
vdd, vcc     -    supply     1.2 V CMOS, 2.5 V HBT and CML
ref          in   vdd        100 MHz reference
b3..b0       in   vdd        band code, 0 slowest, 15 fastest
t2..t0       in   vdd        slave bank trim, 0 smallest slave
s1, s0       in   vdd        P = 4 + 2 s1 + s0
loop_en      in   vdd        phi1 and phi2 run
hold1,hold0  in   vdd        none, Vlo, Vmid or Vhi forced on both capacitors
mon_gate     in   vdd        monitor counting window
outp, outn   out  vcc        CML clock, 200 fF per side
fb           out  vdd        divided clock, 100 MHz at lock
vctrl        out  vdd        control voltage (probe)
vmaster      out  vdd        master capacitor (probe)
mon_q3..q0   out  vdd        monitor prescaler state, static when parked
mon_clk      out  vdd        prescaler carry, clk/16
===========  ===  =========  ==============================================

4. Blocks
=========

The blocks, their devices and their main figures at tt are listed below. Figures come from
each block's own bench (``signoff sim signoff/tulip_span.toml BENCH --corner tt``,
schematic). Power counts the block's own supply pins.

BLOCK_TABLE

Two choices differ from the plan. The ring tunes by the ratio of two tail currents, a
switching pair on itune and a latch pair on iref in each stage, because a resistor-loaded
stage delay hardly depends on its tail current. The band switches are sg13_lv_nmos with a
40 kohm keeper to vss on each switch node, so a 1.2 V gate turns them on and no level
shifter is needed.

5. Frequency plan
=================

BANDS_SECTION

6. Closed loop at 2.8 GHz
=========================

LOOP_SECTION

7. Control logic
================

The logic is not built yet. It will run from ref with an asynchronous reset released
synchronously, and it drives the band, trim, div_sel, loop_en, hold_sel and mon_gate pins.
The rules below are fixed now, because the analog blocks and their benches already assume
them.

- The band search starts on any write to div_sel. It opens the loop, forces Vmid and runs a
  four-step binary search. A step clears its bit only when the count exceeds 16N + N/2 for a
  32-cycle window, so the search rounds to the nearest band.
- Before the range check and the trim, the stored table limits of the chosen band are scaled
  by the live Vmid count of the search divided by the mean of that band's stored limits. The
  table is written once by the self-test, so without this a die that has warmed since would
  fail a good band.
- The chosen band must hold the target inside its scaled range less two counts, or
  search_fail is set and the loop stays open. A lock timeout of four windows after closure
  also sets search_fail.
- The monitor counts down by one for each ÷2 clock cycle in the window, and mon_clk rises
  when the state wraps from 0 to 15. The cycles in a window are 16 times the mon_clk rises
  plus the state before less the state after.

8. Open items
=============

The rows of the specification that are not met yet, and the parts that are not built yet, are
listed in signoff/pending with their reasons. CI prints that list on every run.
