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
each block's own bench, run with ``signoff sim signoff/tulip_span.toml BENCHES --corner
tt,slow,fast`` before the ring's cross capacitor went from 44 to 40 fF (schematic). The ring
line is from the sign-off run at commit 9a0af48. Power counts the block's own supply pins.

=============  ======  =======  ===========  ============================================
Block          Supply  Devices  Power (mW)   Main figure at tt
=============  ======  =======  ===========  ============================================
bias           vcc     23       0.81         ivco 49.6 uA, 49.4 to 49.6 uA from -40 to 125 C
vco            vcc     303      23.0 (1)     2.316 GHz at band 8 and Vmid, largest Vce 1.33 V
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

The ring has 16 bands. Band code 0 switches in all 15 graded elements of each ring node, and
code 15 none, so each step removes one element. The elements are graded from 30.7 fF down to
12.9 fF so that the band steps follow the band width, which keeps the overlap even along the
comb. The tuning curves at tt are shown in img/tuning_curves.png.

The bands bench runs the ring with the bias cell, the V2I, the output buffer and the divider
as loads, at every code and at both control limits (0.15 vdd and 0.85 vdd). Its figures from
the sign-off run at commit 9a0af48 are listed below (schematic).

=======  ==================  ===========  =====================================
Corner   Setting margin (%)  Overlap (%)  Notes
=======  ==================  ===========  =====================================
tt       23.4                33.4         bands 0 to 15 cover about 1.24 to 3.6 GHz
slow     22.4                28.4
fast     3.5                 39.1         1.6 GHz sits 3.5 % of a band inside band 0
=======  ==================  ===========  =====================================

Under mismatch at tt (five fixed seeds) the overlap ranges from 24.8 to 35.5 %, so one seed
misses the 25 % row by 0.2 points. The row stands in signoff/pending.

6. Closed loop at 2.8 GHz
=========================

The loop bench runs the whole transistor deck (spice/pll_core.sp with every block) at
P = 7. Before the loop run it picks the band by a four-step search on the ring deck at Vmid,
rounding to the nearest band, and measures the band's gain between 0.4 vdd and 0.6 vdd. The
slave trim is preset to code 0, vctrl and the master start at the predicted lock point, and
the reference is placed so that fb lags by the lock phase plus 0.05 of a period. The lock
phase is estimated from the preset as pi vctrl / vdd, the plain XOR average, while the
sampled detector locks about 0.2 ns away from that at tt, so the true starting error differs
from 0.05 of a period and the bench does not print it. Kv for the spur is the secant between
0.4 vdd and 0.6 vdd, not the slope at the lock point. The ring is started by a 1 mA, 100 ps
current pulse from the bench into one ring node at t = 0. The loop then
runs for 0.5 us with a time step of 1.8 ps or less. The figures are taken over the last 20
reference cycles by the project's measurements (model/), and the spur is the vctrl ripple at
fref carried through the simulated band gain as narrowband FM. The run is noiseless, so the TIE
is deterministic and says nothing about random jitter.

The figures of the sign-off run at commit 9a0af48 are listed below (schematic, transistor
loop).

=======  ====  ==========  ===========  ========  ==========  ===========  ======  ======
Corner   Band  Kv (MHz/V)  Lock (ppm)   TIE (ps)  Spur (dBc)  Swing (mV)   P (mW)  CPU (s)
=======  ====  ==========  ===========  ========  ==========  ===========  ======  ======
tt       11    303         61.5         21.8      -57.7       402          31.5    2761
slow     15    275         86.7         54.5      -60.6       326          25.9    2758
fast     8     336         22.9         4.5       -70.4       452          37.4    3170
=======  ====  ==========  ===========  ========  ==========  ===========  ======  ======

The loop locks at every corner, but at tt and slow it still rings after 0.5 us, with the fb
phase moving by about 10 ps a period at tt in the last 20 cycles. Lock error and TIE are
therefore unmet at tt and slow. The same loop with a 44 fF ring cross capacitor locked at
vctrl = 0.44 V and read 7.05 ppm and 7.88 ps at tt (make loop, before the comb was moved to
cover 2.8 GHz at the slow corner). The loop's poles sit near 0.9 a period, set by the slave
step (alpha about 0.86 at trim code 0, less for incomplete charge sharing), the master
memory and the loop gain, and the settling depends on where in the band the loop locks. The
trim map and the slave bank are to be set from the z-domain model, which is the next piece of
work.

The lock transient at tt is shown in img/lock_transient.png.

The run takes 2761 CPU-seconds at tt, more than the 30 minutes a corner that the
specification allows, and it is kept. The two-run scheme that would replace it works as
follows. A settling run uses the stand-in ring and dividers of benches/behavioural, fitted at
the corner to the ring deck (band centre and gain, as the loop bench already measures them)
and to the divider benches (delay), with the detector, the filter, the V2I and the bias on
transistors. The loop_swap bench runs exactly this split. It settles in 0.5 us at about 11
CPU-minutes. A second run on transistors alone then starts in lock from the settling run's
vctrl, master voltage and fb phase, and runs 25 reference cycles so that the 20-cycle rows
can be taken. It must show the lock count and a correction of the right sign.

The loop was closed first on stand-ins for every block and then with the transistor blocks
swapped in, with these results at tt.

==========================================================  ==========  =========  ==========================
Transistor blocks in the loop (the rest stand-ins)          Lock (ppm)  TIE (ps)   Run
==========================================================  ==========  =========  ==========================
none                                                        0.37        0.84       make loop-behavioural
xor_pd, nonoverlap, mssf, ctrl_ref                          56.8        14.6       make loop-swap, first slave
the same, 30 fF fixed slave part                            9.47        4.45       make loop-swap
every block, first ring mirror                              6518        1448       make loop, no lock
every block, fast tuning mirror, 44 fF ring cross cap       7.05        7.88       make loop
every block, as released (40 fF cross cap)                  61.5        21.8       signoff run, 9a0af48
==========================================================  ==========  =========  ==========================

The step with the bias, V2I, dividers, buffer and monitor on transistors and the stand-in ring
was started and stopped before it finished, so it has no figures. Notes 27 and 28 of the
design failures give the causes of the two failing steps.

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
