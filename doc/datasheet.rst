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

=============  ======  =======  ===========  ============================================
Block          Supply  Devices  Power (mW)   Main figure at tt
=============  ======  =======  ===========  ============================================
bias           vcc     23       0.81         ivco 49.6 uA, 49.4 to 49.6 uA from -40 to 125 C
vco            vcc     303      23.0 (1)     2.233 GHz at band 8 and Vmid, largest Vce 1.33 V
v2i            vcc     6        0.32         itune 34.7 to 44.8 uA over Vlo to Vhi, flat within 1.7 %
ctrl_ref       vdd     28       0.28         Vlo 0.180, Vmid 0.600, Vhi 1.020 V, settles in 14.6 ns
xor_pd         vdd     31       0.034        equal delay from ref and fb (644 ps rising)
mssf           vdd     25       0 (2)        Kpd 0.40 / 0.46 / 0.42 V/rad at 0.15, 0.5, 0.85 pi
nonoverlap     vdd     40       0.029        gaps 185 and 173 ps, phi2 311 ps
cml_div2       vcc     29       2.60         divides 4.4 GHz, largest Vce 1.02 V
cml2cmos       vcc     20       0.32         duty 50.1 % at 1.4 and 2.2 GHz
prog_counter   vdd     52       0.086        P = 4 to 7 exact at 1.4 and 1.8 GHz
tspc_div2      vdd     11       0.005        fb duty 49.8 %
out_buffer     vcc     17       4.79         410 mV single-ended into 200 fF at 2.8 GHz
monitor_fe     vdd     78       0.13         count error 0 over 37 cycles at 1.4 GHz
=============  ======  =======  ===========  ============================================

(1) ring with v2i. (2) R1 loss is counted in xor_pd. Devices exclude wire-load elements.

The project rows on these benches are met at all three corners, except kpd_flatness. The
sampled Kpd spreads by 13.1 % at tt, 11.9 % at fast and 28.4 % at slow against a target of
10 %, and the row stands in signoff/pending. The bias current spans 44.9 to 55.2 uA over the
corners and temperatures, which follows the rppd sheet resistance (about 10 %), and it moves
by less than 0.4 % with temperature at any one corner.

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
