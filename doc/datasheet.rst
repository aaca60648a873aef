=====================================
Tulip-Span datasheet
=====================================

1. Description
==============

Tulip-Span is a type-I clock synthesizer for IHP SG13G2. From a 100 MHz reference it makes
1.6, 2.0, 2.4 or 2.8 GHz (N = 16, 20, 24, 28). A CMOS XOR compares the reference (ref) with the
divided feedback (fb). A master-slave sampling filter (MSSF) turns the XOR output into the
control voltage vctrl. Its master capacitor C1 is charged through R1 during phi1, reset to Vmid
in the gap before phi1 so that it keeps no memory of the last period, and shared once a period
during phi2 into a slave bank C2 of 3 trim bits. vctrl is held between phi2 pulses, so the XOR
ripple at twice the reference never reaches the oscillator.

A V2I stage steers one degenerated pair between the tune and latch tails of a three-stage
differential npn13G2 ring, so the ring follows the log of a current ratio. The V2I is referred
to vdd, which makes the ring gain scale as 1/vdd while the detector gain scales with vdd. The
ring has 16 coarse bands of graded cap_cmim elements switched by sg13_hv_nmos. It drives a CML
output buffer and the divider chain (CML divide-by-2, CML-to-CMOS converter, TSPC divide-by-P
with P = 4 to 7, TSPC divide-by-2), so N = 4P and fb has 50 % duty. A monitor front end on the
divide-by-2 clock feeds the control logic, which runs the start-up, the self-test, the band
search, the trim and the lock detection.

Every figure below names the run that made it and says where it comes from. "Schematic" is
the hand-written transistor netlist, simulated in ngspice with the kit's models, either through
``signoff sim signoff/tulip_span.toml BENCH --corner C -j 1`` or in a sign-off run (``.ci/run``
on a clean clone, 8 cores, the latest being the clean-clone run of commit 080d9fe), as each
section says. "Extracted" is a bench that simulates the drawn vco cell's extraction with every
other block as its schematic. Since commit 6aa3702 every bench that holds the ring does so
(section 4.4); before it, those benches simulated a stand-in of the drawn ring. "Model" is the
event-driven loop model fitted at each corner to those benches.

2. Operating conditions
=======================

The analog benches and the model run at the corners listed below. The bias bench also runs at
-40, 27 and 125 C at each corner. The logic benches have no corners.

========  =======  =======  =======  ======  =====================
Corner    Process  vdd (V)  vcc (V)  T (C)   Resistors, caps, HBT
========  =======  =======  =======  ======  =====================
tt        tt       1.20     2.500    27      typical
slow      ss       1.14     2.375    125     wcs
fast      ff       1.26     2.625    -40     bcs
========  =======  =======  =======  ======  =====================

The slow corner pairs slow passives with heat and the fast corner fast passives with cold, so
the ring's temperature shift and that of its passives partly cancel at both (design review
R-11). The four crossings of the ranges listed below are run once outside CI by ``make
crossings``, and their results are given in section 10.3.

============  =======  =======  =======  ======  =================================
Crossing      Process  vdd (V)  vcc (V)  T (C)   Resistors, caps, HBT
============  =======  =======  =======  ======  =================================
slow_cold     ss       1.14     2.375    -40     wcs
fast_hot_low  ff       1.14     2.375    125     bcs
ss_bcs        ss       1.14     2.375    125     bcs resistors and caps, wcs HBT
ff_wcs        ff       1.26     2.625    -40     wcs resistors and caps, bcs HBT
============  =======  =======  =======  ======  =================================

3. Pins
=======

The pins of pll_core are listed below. Inputs are 1.2 V CMOS levels.

=============  ===  =======  ============================================================
Pin            Dir  Domain   Function
=============  ===  =======  ============================================================
vdd, vcc, vss  -    supply   1.2 V CMOS, 2.5 V HBT and CML, ground
ref            in   vdd      100 MHz reference
b3..b0         in   vdd      band code, 0 slowest (every element on), 15 fastest
t2..t0         in   vdd      slave trim, 0 smallest slave (largest update)
s1, s0         in   vdd      P = 4 + 2 s1 + s0
loop_en        in   vdd      phi1, phi2 and rst run
hold1, hold0   in   vdd      00 none, 01 Vlo, 10 Vmid, 11 Vhi forced on master and slave
mon_gate       in   vdd      monitor counting window
outp, outn     out  vcc      CML clock, 200 fF per side
fb             out  vdd      divided clock, 100 MHz in lock
vctrl          out  vdd      control voltage (probe)
vmaster        out  vdd      master capacitor (probe)
mon_q3..q0     out  vdd      monitor prescaler state, static when parked
mon_clk        out  vdd      prescaler carry, one per 16 divide-by-2 cycles
=============  ===  =======  ============================================================

4. Blocks
=========

4.1 Summary
-----------

The blocks, their devices and their main figures at tt are listed below. Devices are kit
devices and exclude wire-load elements. Power counts the block's own supply pins. The figures
come from the block benches at tt in the clean-clone run of commit 7a2ebea (schematic), except
the xor_pd line, which comes from the xor_pd bench at commit d244d8c because that run does not
simulate it, and the ctrl_ref and mssf lines, which come from their benches at commit dd45293.

=============  ========  =======  ==========  ===================================================
Block          Supply    Devices  Power (mW)  Main figure at tt
=============  ========  =======  ==========  ===================================================
bias           vcc       24       0.61 (3)    idiv 49.5 to 49.7 uA from -40 to 125 C
vco            vcc       391      19.4 (1)    local gain spread 15.9 %, largest Vce 1.35 V (4)
v2i            vcc, vdd  26       0.69        ratio slope flat to 0.29 % from Vlo to Vhi
ctrl_ref       vdd       30       0.281       Vlo, Vmid, Vhi at 0.396, 0.500, 0.604 vdd, settles in 9.0 ns
xor_pd         vdd       54       0.055       812 ps delay, 0 ps between the ref and fb paths
mssf           vdd       89       (2)         Kpd 0.353 vdd/pi, spread 0.95 % over 0.15 pi to 0.85 pi
nonoverlap     vdd       96       0.197       gaps of 151, 148 and 148 ps, phi2 0.230 ns
cml_div2       vcc       29       2.60        divides 4.4 GHz, largest Vce 1.02 V
cml2cmos       vcc, vdd  20       0.32        duty 50.1 % at 2.2 GHz
prog_counter   vdd       52       0.086       ratio 7.0001 at P = 7 and 1.8 GHz
tspc_div2      vdd       11       0.005       fb duty 49.9 %
out_buffer     vcc       17       4.79        410 mV single-ended into 200 fF at 2.8 GHz
monitor_fe     vdd       78       0.13        count error 0 over a known window
=============  ========  =======  ==========  ===================================================

(1) Ring and V2I at band 15, so the V2I is counted in the v2i line too. (2) Not measured apart
from the detector and the clocks. (3) At 27 C. (4) Extracted ring, vco bench in the clean-clone
run of commit 080d9fe.

4.2 Filter
----------

R1 is 69.5 kohm of rppd (Ra), with 60 kohm (Rb) switched in from vdd while the XOR output is
high, so the master charges 1.7 times faster than it discharges. That cancels the weight that
a plain RC gives the later fb edges and flattens Kpd. A further 142 kohm (Rs), opened by phi1,
centres the sampled curve on Vmid. The master and the node between the resistors and the phi1
switch are both reset to Vmid. The reset and sharing switches work at mid-rail, where a 1.14 V
supply leaves either half of a pair little overdrive, so their PMOS halves sit in n-wells tied
to Vmid, with no source-to-well bias. At ss, -40 C and 1.14 V that makes a PMOS about six times
stronger at mid-rail than in a well at vdd (failure note 115), while C1 is trimmed for the wells' junctions so that
R1 C1, Kpd and the update stay where they were at the three corners. The slave bank is seven graded elements, switched in as a
thermometer code of the three trim bits. Every edge of phi1, phi2 and rst is a tap of one
22-stage inverter line, so their order is fixed by construction. ctrl_ref sets Vlo, Vmid and
Vhi from one rppd string and carries about 40 pF of MOS decoupling on Vmid.

The figures of the filter at the three corners are listed below (mssf, nonoverlap and ctrl_ref
benches, ``signoff sim`` at each corner at commit dd45293, schematic).

================================================  =============  =============  =============  ==============
Figure                                            tt             slow           fast           Limit
================================================  =============  =============  =============  ==============
Kpd at Vmid (vdd/pi)                              0.353          0.307          0.402
Kpd spread over 0.15 pi to 0.85 pi (%)            0.95           6.17           1.09           10 or less
Sampled master at 0.15 pi and 0.85 pi (vdd)       0.381, 0.628   0.399, 0.614   0.359, 0.642
R1 C1 (ns)                                        19.1           22.6           15.9
Master memory (%)                                 2.3            2.4            1.6
Sharing completed in phi2, worst code (%)         99.0           99.1           98.9           95 or more
Update at code 4                                  0.513          0.512          0.516          0.465 to 0.565
Lock offset from switch charge (mV)               -7.9           -5.6           -9.4
vctrl ripple at fref, 0.5 pi, code 0 (mV)         0.32           0.28           0.36
phi2 width (ns)                                   0.230          0.344          0.162
Gaps lead, trail, reset (ps)                      151, 148, 148  204, 193, 206  112, 110, 109  100 or more
phi1 closed about the XOR ref edge (ps)           -459, +464     -664, +645     -333, +333
XOR delay (ps)                                    812            1164           590
Forced settling, Vmid to Vhi (ns)                 9.0            14.9           5.2            20 or less
================================================  =============  =============  =============  ==============

R1 C1 comes from the charge and discharge time constants, 13.9 and 24.2 ns at tt. The update is
the share of an open-loop step of the sampled master that vctrl takes in one period, measured
at every trim code. The updates at tt are listed below (the same mssf run at tt).

=========  =====  =====  =====  =====  =====  =====  =====  =====
Code       0      1      2      3      4      5      6      7
=========  =====  =====  =====  =====  =====  =====  =====  =====
Update     0.736  0.676  0.621  0.566  0.513  0.459  0.405  0.351
=========  =====  =====  =====  =====  =====  =====  =====  =====

Kpd moves by a factor of 1.3 over the corners, because R1 C1 moves by +18 % and -16 %. The
taps are taken from the slow curve so that the locked fb edge stays out of the phi1 gap there,
so the control range is 0.21 vdd. vctrl carries a 37 to 50 mV spike during phi2, while its
content at fref is the 0.28 to 0.36 mV above.

A trim change is made while ctrl_ref forces Vmid, and the loop is released two periods later.
An idle slave element keeps its plate at vctrl through a 2 um PMOS tie, so that a freed plate
settles well inside those two periods, and the last hold switches are balanced NMOS against PMOS with a
dummy on vslave, so that the release itself moves vctrl little. The largest vctrl step over
trim changes from code 0 to each code and back, read at the release and one period after it,
is 6.39, 7.44 and 7.20 mV at tt, slow and fast, against 12 mV, which is 5 % of the control
range (the same mssf runs, failure note 83). The
same deck with the trim changed on the release edge, the sequence of design review R-2, reads
158 to 166 mV, against the 100 mV or more that row trim_step_control requires of it.

4.3 Ring and V2I
----------------

Both V2I tails come from vdd/Rs through a matched follower and a 1:1.64 mirror. The tails also
carry a zero-sum term (PTAT into the tune tail, Vbe/R into the latch tail), and Rs is rsil,
whose temperature coefficient raises the gain when hot. Each tuning pin carries about 164 uA at
Vmid and tt, four times the first build, and feeds the ring's tail mirror through a 1.46 kohm
pin resistor: 1:6 into the 1 mA switching-pair tails and 1:2 into the 0.33 mA latch tails, with
6 um / 0.3 um inputs of the outputs' 3 um fingers. Every source in the tuning path then carries
a quarter of its former power as a share of the pin current. The V2I's degeneration, filter
resistors and the pin resistors are a quarter of the first build's, and the filters keep their
3 MHz corners with 4 pF. The V2I takes 1.48 mW at tt (v2i bench), and the ring with the V2I
19.48 mW at band 15 (vco bench, extracted ring), against 19.42 mW before. The ring tails carry 1.33 mA, with 0.3 mA followers and
0.25 mA output followers. Each band element switches its two capacitors to vss through an
sg13_hv_nmos. While the element is off, a keeper (sg13_hv_pmos, 0.3/2 um, gate on the switch
gate) holds each drain at vcc, where it would otherwise float and creep under the ring swing
(failure notes 58, 60 and 65), and the decoder is one static stage at vcc,
driven by the vdd level bits. The bank is generated by spice/make_vco.py, with elements from 21.7 fF (element 1)
down to 10.1 fF (element 15), and a 13.0 fF cross capacitor across each stage.

The figures of the ring at the three corners are listed below. The gain spread and Vce come
from the vco bench on the extracted ring and the V2I flatness from the v2i bench (schematic), in
the clean-clone run of commit 080d9fe. The ring gain s and the band 8 centre come from the vco
and bands benches at commit 093932e, on the schematic before the layout and the keepers.

============================================  ==============  ===================  ==============  ===========
Figure                                        tt              slow                 fast            Limit
============================================  ==============  ===================  ==============  ===========
Ring gain s, band 0 to band 15 (per V)        0.348 to 0.308  about 0.33 to 0.286  0.315 to 0.29
Local gain spread, worse of bands 0, 15 (%)   15.9            16.9                 13.1            10 or less
Largest Vce of a conducting HBT (V)           1.352           1.156                1.582           1.6 or less
V2I ratio slope flatness, Vlo to Vhi (%)      0.46            4.02                 0.43            5 or less
Band 8 centre against tt                      1               0.89                 1.15
============================================  ==============  ===================  ==============  ===========

The gain spread is the spread of the local slopes of the parabola through Vlo, Vmid and Vhi,
over the slope at Vmid, and it misses its project row (signoff/pending). Read as two half-band
secants, as before failure note 86, it was about half as large.

The V2I's tune-to-latch ratio r at Vmid over temperature, and its ratio slope times vdd at the
supply's two limits, are listed below (``make tuning-sweep`` at commit f77d7d7, which adds it,
v2i bench at each corner, schematic). The ratio rises about 1.5 times from -40 to 125 C by
design, because the steering holds the ring's frequency at the CI corners, which pair
ss with 125 C and ff with -40 C. The slope times vdd rises by 1.0 to 2.7 % from 1.14 to 1.26 V.

======  ============  ===========  ============  =========================  =========================
Corner  r at -40 C    r at 27 C    r at 125 C    Slope x vdd at 1.14 V      Slope x vdd at 1.26 V
======  ============  ===========  ============  =========================  =========================
tt      0.900         1.035        1.398         0.958                      0.972
slow    0.887         1.030        1.421         1.210                      1.243
fast    0.912         1.037        1.369         0.776                      0.784
======  ============  ===========  ============  =========================  =========================

The band 8 centre stays within 0.85 to 1.17 of tt, the shift that the comb absorbs. Halving the V2I degeneration resistor multiplies the V2I
slope by 1.75 (v2i bench, tt). Moved one library at a time from tt (ring deck, band 8, Vmid),
the ring frequency shifts by these factors at the slow and fast ends: rppd 0.93 and 1.08,
cap_cmim 0.93 and 1.09, HBT 0.97 and 1.03, temperature 0.97 and 1.02.

4.4 Ring layout
---------------

The vco cell, the ring with its band bank, decoder, tail mirrors and output followers, is the
one drawn cell. ``make layout`` runs layout/vco.py, which places the kit's PCells and the kit's
own npn13G2 cell at fixed coordinates and draws every wire, and writes build/layout/vco.gds.
The bank is six rows of the 15 elements at an 8 um pitch, each element a cap_cmim over its
sg13_hv_nmos switch and keeper, with a TopMetal1 bus over the top plates. The rows are stacked
in mirrored pairs, one pair beside each stage, so that every ring node has the same route to
its bus. The decoder lies under the bank, and its outputs run up the columns on Metal3. The
three stages are one cell. Their follower outputs run from stage to stage on Metal3 tracks over
the whole column, so that the three connections have the same length, and the output
followers tap the buses of stages 2 and 3 beyond the bank. The cell is 214.2 um by 86.1 um
(18,452 um2).

.. image:: img/vco_layout.png

In ``signoff run signoff/vco.toml`` the drawn cell passes the kit's DRC deck and LVS, and its
extraction (capacitance only) is simulated alone by the
bench benches/vco_drawn.sh. That bench feeds the tails with the V2I's output currents at Vlo
and Vhi of each corner and loads each output with one HBT base. Its figures are listed below
(signoff/vco.toml in the clean-clone run of commit 080d9fe, extracted).

==========================================  =======  =======  =======  ============
Figure                                      tt       slow     fast     Limit
==========================================  =======  =======  =======  ============
Largest Vce of a conducting HBT (V)         1.352    1.156    1.581    1.6 or less
Band 15 at Vlo and Vhi (GHz)                3.140,   2.716,   3.650,
                                            3.375    2.892    3.922
Band 0 at Vhi (GHz)                         1.480    1.346    1.675
Ring power (mW)                             18.9     14.3     25.9
==========================================  =======  =======  =======  ============

In that run LVS matched 391 devices and 13 ports, and the extraction held 856 fF of wiring.

The cross capacitor is 13.0 fF (28.5 fF before the layout). The extraction loads each ring node
with 27 to 30 fF, of which about 7 fF lies between the two nodes of a stage, where it adds to the
cross capacitor, and each follower output with 13.5 to 14.6 fF (failure notes 67 and 69). The
nodes of stages 2 and 3 carry about 2 fF more than those of stage 1, which is the output
followers' tap (design review D-5).

Every bench of signoff/tulip_span.toml simulates this extraction in place of the vco's
schematic, because the cell has its layout key there, so ``make layout`` must run before any
bench. A ring run on the extraction, with its 1,362 coupling capacitors, costs about 20 to 34 %
more CPU than on the schematic. Until commit 6aa3702 the benches simulated a stand-in, the drawn
netlist with the extraction's wire loads lumped, which ran 1 to 2 % slower than the extraction
and hid a shortfall of the band search's guard at the bottom of the comb (failure note 88).
A figure in sections 5 to 8 from a run before that commit comes from the stand-in, and the
text says so.

5. Frequency plan
=================

Band code 0 switches in all 15 graded elements of each ring node and code 15 none. The elements
are graded so that the band steps are nearly equal fractions of the frequency. Vlo and Vhi are
the ctrl_ref taps at 0.395 and 0.605 of vdd. On the extracted ring the Vhi frequency of each
band lies 6.5 to 9.0 % over its Vlo frequency, and the steps between band centres are 5.1 to
5.9 % at tt, 4.4 to 5.7 % at slow and 5.4 to 6.1 % at fast (bands bench in the clean-clone run
of commit 080d9fe, extracted). The tuning curves at tt are shown below, each band measured at
Vlo and Vhi (bands bench, tt, sign-off run of commit e04cf78, schematic on the first estimate).

.. image:: img/tuning_curves.png

The bands bench runs the ring with the bias cell, the V2I, ctrl_ref, the output buffer and the
CML divider as loads, at every code and at both control limits. It measures five periods from
3 ns (section 5.1), and the two halves of the measured periods must agree within 0.2 %. Its
figures are listed below (bands bench in the clean-clone run of commit 080d9fe, extracted).
The guard excess is the smaller of band 0 at Vlo under 1.6 GHz and band 15 at Vhi over 2.8 GHz,
each less the band search's guard at that setting (two counts of the 16N window and 2 %, so
2.78 % at 1.6 GHz and 2.45 % at 2.8 GHz).

==================  ==================  ============  ================  ========================
Corner              Setting margin (%)  Overlap (%)   Guard excess (%)  Range (GHz)
==================  ==================  ============  ================  ========================
tt                  33.0                30.4          12.39             1.357 to 3.373
slow                23.6                28.8          0.68              1.242 to 2.888
fast                16.1                26.4          0.60              1.546 to 3.921
tt, 5 samples       20.4 to 34.7        26.6 to 32.8  10.65 to 13.65    1.337 to 1.385 (band 0)
==================  ==================  ============  ================  ========================

The setting margin is the distance of a setting from the nearer end of the band that holds it
best, as a share of that band, at the worst setting. The overlap is that of adjacent bands as a
share of the narrower. The limits are 0 % and 25 %, under mismatch too, and 0 % for the guard
excess (project row comb_guard). The five mismatch samples move band 0 at Vlo by -1.5 to +2.0 %
against tt, and the halves of every run agree to 0.17 % or better. Every run kept at least 50.7
steps a cycle. At tt three ring runs and at fast two were stopped in the start-up kick and
repeated at the 5 ps cap (retried_runs), and no run was refined. The planted fault with the
smallest and largest band elements swapped is described in section 9.

The comb was re-sized on the extracted ring (failure note 88), and it holds the search's guard
at both ends by 0.60 % at fast (band 0) and 0.68 % at slow (band 15). The extraction is
nominal at every corner, while the kit scales wire capacitance by 1.1 at its slow capacitor
corner and 0.9 at its fast one. ``make wire-corner`` runs the bands bench with the vco's
extracted capacitance so scaled, outside CI. On the extracted ring of commit 697521a it gave
the following, and the comb fails there (design review R-5, signoff/pending key wire_corner).

==================  ==================  ============  ================  ========================
Wire corner         Setting margin (%)  Overlap (%)   Guard excess (%)  Range (GHz)
==================  ==================  ============  ================  ========================
slow, 1.1           -5.87               30.5          -2.80             1.225 to 2.790
fast, 0.9           15.9                23.6          -0.77             1.568 to 4.086
==================  ==================  ============  ================  ========================

At slow 2.8 GHz lies in no band, and at fast one overlap falls under 25 % and band 0 starts
inside the guard. The runs took 309 and 600 CPU-seconds; at fast 20 runs were refined, since
the scaled ring outruns the corner's comb.

5.1 Bands bench runs
--------------------

Each ring run of the bands bench measures five periods from 3 ns. Its step cap and its length
come from its corner's comb, a fit of band frequency against code and control limit made from
the Vlo and Vhi ring runs of that corner's model fit and raised to lie at or above every run,
so that every run keeps at
least 50 steps a cycle of its top frequency. A mismatch sample takes 10 % more. Conditions
without a comb (the crossings) take the fastest comb's cap and the slowest comb's length, with
20 % of margin. A run that proves too coarse or too short for its own measured frequency is
repeated from that frequency (figure refined_runs), and a run that ngspice stops in the start-up
kick is repeated at a 5 ps cap (failure notes 41 and 80). bandsum prints steps_per_cycle_min,
the fewest steps that any cycle kept, and fails below 50. The start time was taken from bands 0
and 15 at both limits at tt, slow and fast, each written from 1 ns: five periods from 3 ns read
within 0.049 % of the window from 4 ns, and their halves within 0.062 %.

The figures before and after the change are listed below (bands bench, ``signoff sim`` one
corner at a time, schematic on the stand-in ring; before at commit 33bfaab, after at commit
b21d24c). The machine was shared with other runs, so the CPU times carry some noise.

==================  ==================  ===========  ==========
Run                 Setting margin (%)  Overlap (%)  CPU (s)
==================  ==================  ===========  ==========
fast, before        36.32               28.64        656.3
fast, after         35.93               28.41        287.2
tt, after           17.57               32.65        205.9
slow, after         30.64               31.62        211.4
==================  ==================  ===========  ==========

After the change the fast run kept at least 51.03 steps a cycle. At fast the band frequencies
of the two runs agree within 0.034 % in the median (0.43 % of a band). The largest difference, 1.5 % of a band at band 8 and Vlo, comes from a run that the
earlier bench repeated at 5 ps, which reads 0.1 to 0.15 % low (failure note 79).

6. Loop dynamics
================

6.1 Model
---------

The loop model is an event-driven C++17 simulator (model/). Its events are the ref, fb, phi1
and phi2 edges and the logic clock, and between events vctrl is constant, so the ring phase and
the master's RC response are exact. The Verilated logic is stepped on ref edges. At each corner
the model bench fits it to the transistor benches, on the extracted ring: ring frequency against band and vctrl, the
tuning path from a control step, divider delays, and the sampled master from the MSSF curve,
with the time constants that the MSSF bench measures. The master fit lands within 0.07, 0.29
and 0.17 mV rms of the curve at tt, slow and fast (model bench in the clean-clone run of commit
080d9fe, fitted to the extracted ring). Each ring run of the fits takes its own step
cap from the corner's comb estimate, at 50 steps a cycle or more, and the fit prints
ring_steps_min and fails below 50 (commit b39237e). The fitted frequency depends on the cap by
about 0.1 % (failure note 79), so where a run is repeated at a finer cap, after a timestep stop
in the start-up kick or for too few steps, every point of its band runs again at the band's
finest cap, and no band's slope mixes caps (failure note 115). The model bench's figures before and after the change are listed
below (model bench, ``signoff sim`` one corner at a time, before at commit 33bfaab, after at
commit 9ddd1df, model fitted to the schematic). Before it, band 15 at Vhi at fast kept only 37.1
steps a cycle at the 7 ps cap.

=====================  ===========  ==========  ===========  ==========
Figure                 Fast before  Fast after  Slow before  Slow after
=====================  ===========  ==========  ===========  ==========
Fit CPU (s)            610.29       496.07      445.24       366.54
ring_steps_min                      51.87                    51.27
bw_min (MHz)           8.034        8.013       4.773        4.793
bw_max (MHz)           8.535        8.514
peaking (dB)           0.477        0.472
k_max                  0.3232       0.3222
k_min                                           0.1745       0.1751
latency (periods)      1.669        1.671       1.916        1.915
=====================  ===========  ==========  ===========  ==========

The model's band search counts whole cycles as the logic does, with the logic's step limits
(8N + N/4 and 16N + N/2), its scaled range check and its neighbour rules (section 8.1). A trim
change puts a charge step on the slave. The slave's capacitance over the master's is taken as
1/update - 1 from the fitted updates, which gives a step ratio of 0.352, against 0.371 in the
filter deck of design review R-2. A trim change under a forced hold settles back to the forced
level.

The loop gain per reference period is K = 2 pi s Kpd, with s the ring gain d ln f / d vctrl at
the lock point and Kpd the local slope of the sampled curve. Because vctrl changes once a
period and is then held, the loop is analysed in z. The latency is taken from the model's
small-step response and follows 1.75 - (lag - divider delay - phi2 time) / T, where lag is the
fb delay behind ref at lock and T the reference period. It therefore rises as the lock phase
falls, and the divider (0.7 to 1.3 ns) and phi2 (about 0.6 ns after ref) add about 0.15 of a
period.

6.2 Bandwidth and peaking
-------------------------

Each setting after search and trim is listed below with its band, trim code, lock phase, gain,
latency, dominant pole pair, bandwidth and peaking (model bench, ``signoff sim`` at each corner at commit abca608, model fitted to the extracted ring at each corner, tuning path at four times the pin current, filter PMOS wells at Vmid).

======  ===  ====  ====  ==========  ======  =======  =================  ==========  =========
Corner  N    Band  Trim  Phase (pi)  K       Latency  Poles (abs, deg)   Band (MHz)  Peak (dB)
======  ===  ====  ====  ==========  ======  =======  =================  ==========  =========
tt      16   2     4     0.525       0.2846  1.667    0.764, 19.8        7.78        0.25
tt      20   6     4     0.493       0.2793  1.685    0.765, 19.5        7.68        0.23
tt      24   9     4     0.593       0.2654  1.635    0.757, 18.4        7.15        0.07
tt      28   12    4     0.522       0.2580  1.673    0.759, 18.0        7.02        0.06
slow    16   4     4     0.448       0.2290  1.812    0.764, 16.3        6.38        0.01
slow    20   8     4     0.528       0.2160  1.775    0.758, 15.0        5.88        0.00
slow    24   12    4     0.350       0.2088  1.869    0.764, 14.7        5.76        0.00
slow    28   15    4     0.528       0.1855  1.786    0.750, 12.0        4.84        0.00
fast    16   0     4     0.457       0.3175  1.628    0.766, 21.7        8.59        0.49
fast    20   4     4     0.391       0.3167  1.663    0.770, 21.8        8.67        0.56
fast    24   7     4     0.440       0.3078  1.637    0.765, 21.2        8.36        0.41
fast    28   10    4     0.323       0.3094  1.698    0.772, 21.5        8.57        0.56
======  ===  ====  ====  ==========  ======  =======  =================  ==========  =========

At tt, N = 24 can also land on band 9 with code 5 (update 0.459), where a count or a table
entry comes out one off its nearest value, and then reads 7.04 MHz and 0.27 dB. Each setting
has a second pole pair near 0.45 at about 9 degrees. The rows of the specification and of the
project on the model are summarised below (the same run).

=====================  ===========  ===========  ===========  ============  ======
Row                    tt           slow         fast         Limit         Met
=====================  ===========  ===========  ===========  ============  ======
bandwidth_low (MHz)    7.02         4.84         8.36         4 or more     yes
bandwidth_high (MHz)   7.78         6.38         8.67         10 or less    yes
peaking (dB)           0.27         0.01         0.56         1.5 or less   yes
lock_time (us)         2.60         2.92         2.92         3 or less     yes
loop_latency (T)       1.685        1.869        1.698        1.7 or less   no
loop_gain_low (K)      0.2276       0.1757       0.2585       0.23 or more  no
loop_gain_high (K)     0.303        0.2444       0.3292       0.30 or less  no
=====================  ===========  ===========  ===========  ============  ======

The last three are project rows that bound the loop's sizing. The latency is highest where the
lock phase is low, at N = 24 at slow (0.35 pi) and N = 28 at fast (0.32 pi), and it misses at
slow alone. K spans 0.18 to 0.33
over bands, corners and lock points, a ratio of 1.87 against the 1.3 that the gain window
allows. The ring gain falls from band 0 to band 15 and Kpd moves 1.3 times over the corners, so
band 15 at slow reads 0.176 and band 0 at fast 0.329. Bandwidth and peaking still hold at every
setting and corner, so these rows stand in signoff/pending rather than being fixed. A shorter
divider path or an earlier phi2 would lower the latency everywhere.

The filter's PMOS wells at Vmid (section 4.2, failure note 115) took the latency to 1.685,
1.869 and 1.698 from 1.715, 1.921 and 1.712 (``make trim-map`` at commit c4902d8) and K at
fast to 0.3292 from 0.3274. The tuning path at four times the pin current (section 4.3) moved
none of these toward its limit. In the clean-clone run of commit 080d9fe, on the first tuning
path, the latency read 1.735, 1.943 and 1.723, K 0.1794 to 0.3405, and the fast corner 8.76 MHz
and 0.57 dB.

At the crossing slow_cold (slow devices and passives, -40 C, low supplies), where the filter's
sharing and reset are least complete (section 10.3), ``make crossings`` runs the model bench
too. The settings there read as listed below (``signoff sim`` at commit abca608, the same
model bench).

===  ====  ====  ======  ==========  ======  =======  =================  ==========  =========
N    Band  Trim  Update  Phase (pi)  K       Latency  Poles (abs, deg)   Band (MHz)  Peak (dB)
===  ====  ====  ======  ==========  ======  =======  =================  ==========  =========
16   6     4     0.456   0.511       0.2533  2.204    0.827, 18.5        7.50        1.14
20   10    4     0.456   0.375       0.2420  2.290    0.829, 17.9        7.26        1.08
24   13    4     0.456   0.395       0.2328  2.300    0.826, 17.4        7.02        0.89
28   15    5     0.395   0.693       0.2263  2.183    0.843, 15.9        6.42        0.96
===  ====  ====  ======  ==========  ======  =======  =================  ==========  =========

Peaking stays inside its 1.5 dB there, while the latency, 2.18 to 2.30 periods, and K at its
lowest, 0.2216, miss their project rows (key crossing_model). Before the wells moved to Vmid
the same bench read 2.34 dB and 2.656 periods there (commit 3e7285e with this fit's ring
estimate for slow_cold).

6.3 Trim map
------------

The trim map (rtl/trim_map.svh) is generated by ``make trim-map``, which runs ``loopmodel
trim-map`` on the model bench's fits at tt, slow and fast. The committed map was generated on
the fits of commit c4902d8 (extracted ring, tuning path at four times the pin current), before
the filter's PMOS wells moved to Vmid. Over the 336 lock points that the band check lets
through, two counts inside each end of every band, it holds code 4 (update 0.513) where 16N
lies in the lower 11/16 of the band's span and code 5 (update 0.459) above it, whatever the
band's gain, so it tolerates any error in the gain estimate. On the fits of commit 2c9b714,
with the wells at Vmid, the generator gives a map with a second gain bin: above 11/16 it holds
code 5 only in bands whose span is under 72/1024 of their mid count and code 4 in wider ones,
tolerating 8.8 % of gain error against the 6.22 % that one count of the narrowest span makes.
That map holds the same model rows as the committed one (section 6.2, 0.25 dB at tt and 6.67
MHz at slow_cold where the committed map reads 0.27 dB and 6.42 MHz), but its decode took the
logic's setup slack at slow from 0.44 to 0.02 ns in the flow bench, so the committed map is
kept and ``make trim-map`` now writes a map that differs from it. At the slow corner K falls to
0.176 to 0.200 in band 15, and from 1 of 7 lock points in band 0 to all 7 in bands 13 to 15
(and 1 of 7 in band 15 at tt) no code meets the generator's targets; those points take the
code nearest them, and none misses the limits. The map on the first tuning path (commit
697521a) held code 4 at every lock point, and the map on the stand-in ring (commit d4abdad)
gave code 5 to the top of the narrowest bands.

With the ring gain doubled in the fits, as a halved V2I degeneration resistor would give, the
model reads bw_max of 13.5 to 14.6 MHz, over the 10 MHz limit.

6.4 Lock time
-------------

Lock time runs from the divide write to the locked bit and includes the search. The model bench
takes it over a sweep of ring scale from 0.90 to 1.10 in 201 steps at its corner. At every scale
it runs the start from reset, the 12 divide changes, and a write to each of the four settings
in the bias wait, early in the self-test and midway through it, 5025 cases in all. It prints
sweep_cases, search_failures (cases that end in search_fail while a band's table range holds
16N), lock_us (the worst over the sweep, a miss counting as the whole wait), lock_reset_us and
the missed cases. ``make dynamics`` prints the per-setting table, the sweep's lock times and
the missed cases. The rows on the sweep are listed below.

=====================  ==============
Row                    Limit
=====================  ==============
lock_time              3 us or less
sweep_cases            2613 or more
sweep_search_failures  0
=====================  ==============

The sweep's figures are listed below (model bench, ``signoff sim`` at each corner at commit abca608, model fitted to the extracted ring at each corner, tuning path at four times the pin current, filter PMOS wells at Vmid, four model benches side by side).

=================  =====  =====  =====
Figure             tt     slow   fast
=================  =====  =====  =====
sweep_cases        5025   5025   5025
search_failures    0      0      0
lock_us            2.60   2.92   2.92
lock_reset_us      26.51  26.55  26.51
sweep_cpu_s        7.7    7.7    8.0
=================  =====  =====  =====

At slow 495 cases and at fast 344 end in search_fail with no band that holds the target, at
scales where 2.8 GHz (slow) or 1.6 GHz (fast) lies in no band. No case misses or times out, and
none locks on a band other than the one the model's search chooses. Before the live limit of the
band check was widened by its own count, two cases at fast ended in search_fail at band 0's edge
(failure note 89).

A die that warms up after its self-test searches a table written at another ring scale. The
model bench therefore runs a second sweep: the self-test writes the table at ring scales from
0.90 to 1.10 in 201 steps, the search for N = 28 follows, and the ring then moves by -2 to +2 %
in 17 steps, with the four settings written at each step (13668 cases). A case is covered when
some band's exact range from Vlo to Vhi at the ring's own scale holds 16N. The sweep prints
drift_cases,
drift_failures (covered cases that end in search_fail or run out of time), drift_search_differs
(locks on another band than the model's own search on the same table) and drift_lock_us (the
worst over the sweep, a miss counting as the whole wait). The rows on it are listed below.

==============  ==============
Row             Limit
==============  ==============
drift_cases     13668 or more
drift_failures  0
==============  ==============

The figures of both sweeps with the repaired band check (failure notes 96 to 98 and 102) are
listed below (model bench, ``signoff sim`` at each corner at commit abca608, model fitted to the extracted ring at each corner, tuning path at four times the pin current, filter PMOS wells at Vmid, four model benches side by side).

======================================  =======  =======  =======
Figure                                  tt       slow     fast
======================================  =======  =======  =======
sweep_cases                             5025     5025     5025
search_failures                         0        0        0
lock_us                                 2.60     2.92     2.92
lock_reset_us                           26.51    26.55    26.51
drift_cases                             13668    13668    13668
drift_failures                          0        0        0
drift_search_differs                    0        0        0
drift_lock_us                           2.6      2.64     2.6
Drift, worst lock of the locked cases   2.6 us   2.64 us  2.6 us
sweep_cpu_s                             7.7      7.7      8.0
drift_cpu_s                             8.0      7.4      8.1
cpu_s                                   413      462      617
======================================  =======  =======  =======

In the drifted sweep 1189 cases at slow and 930 at fast end in search_fail with no band that
reaches the target, no covered case misses, and none locks on a band other than the one the
model's search chooses. Before the filter's wells moved to Vmid (``make trim-map`` at commit
c4902d8) one covered case at fast missed: a table written at ring scale 1.040 and searched on a
ring 0.75 % slower (1.0322), where N 28 to 16 ended in search_fail on band 0. On the first
tuning path (``make dynamics`` at commit 33ba4d0) the one miss at fast was a table at 1.058
searched on a ring 2 % slower, where band 0 reached 16N only 0.07 count inside its Vlo end.
Both sat within a count of band 0's end, and the fit at fast now reads band 0 at one 5 ps cap
(section 6.1 and failure note 115), so a case that close may come back with another fit. The logic of commit f5f7d4b, before the repair, run in
the same program on the same fits, misses none of the main sweep but 21 drifted cases at slow
(N = 28, search_fail on band 15) and 41 at fast (N = 16, search_fail on band 0), and none at tt.

The lock-time program took 8.5 CPU-seconds at tt and 10.4 at fast before the drifted sweep
(``make dynamics`` at commit f5f7d4b on the same shared machine) and about 17 to 20 with it. The
bench's CPU time is set by the fit, whose share moved from 439 to 705 CPU-seconds at tt between
two runs of the same fit as the machine's load changed, so the budget of 600 CPU-seconds a
corner cannot be judged from these runs.

7. Closed loop at 2.8 GHz
=========================

7.1 Loop bench
--------------

The loop bench (benches/loop.sh, bench ``loop``) runs the two-run scheme of the plan at P = 7
at each corner. Each ngspice run has one thread, and runs go side by side where they do not
depend on each other.

1. Band search on the ring deck at Vmid, rounding as the logic does, with the ctrl_ref deck
   beside it for the control limits. Then the fits of benches/fit.sh, which fit the chosen
   band alone at Vlo, Vmid and Vhi and at three control voltages about its lock point,
   together with the divider delays and the MSSF curves. The three local points make the fit
   for the stand-ins and the model comparison (fit_local.txt), and Vlo, Vmid and Vhi the fit
   that gives the model's K and latency at the lock point (fit_wide.txt). Beside them runs a
   100 ns open-loop warm-up of the whole deck at a 7 ps cap from the operating point at the
   first lock estimate, started by a kick on one ring node (failure note 63).
2. The settling run, beside the rest of the warm-up once the fits are in: the fitted
   phase-domain ring and divider, every other block on transistors, for 410 ns from a phase
   error of 0.05 of a period, in which the settling test (fb phase spread under 0.5 ps over 8
   periods) must hold. It gives the lock phase, vctrl, the master at each point of the period
   and the reset level Vmid, and prints settle_margin_ns, the time left after the test first
   holds.
3. The step runs: every block on transistors at a 7 ps cap for 10 periods from the warm-up
   state, with the reference moved 0.02 of a period later and, in a mirror run, earlier. Half
   their difference is the step response. It is compared with the model's answer from the
   local fit (loop.model_error_pct), and K and latency fitted to it are compared with the
   model's at the lock point (loop.k_error_pct and loop.latency_error_periods).
4. The locked run, beside the two step runs: every block on transistors at the same 7 ps cap
   for 26 periods from the same warm-up state, preset in lock. Lock error, TIE, ripple, spur,
   swing and power are taken over its last 20 periods; the first 6 let the start from the
   stand-in's lock phase die out. The plan puts the measured periods at a 1.8 ps cap; the
   bench keeps the warm-up's 7 ps, where a rerun at 3.5 ps gave the same figures within 0.9
   ppm and 0.04 ps over the periods where both had settled (fast, failure note 64), and the change stands in signoff/pending until the plan's review takes it up.

The transistor runs restart from a snapshot of every ring-side node of the warm-up at their own
step cap, with vctrl taken from the local slope at the lock point and the reference placed from
the settled phase. They start in the middle of the stretch from 1.3 ns after an fb falling edge
to the next ref edge, where no edge is in flight in the detector's delay lines or the clock
generator (failure note 57). A ring run that ngspice stops in its start kick is repeated once at
a 5 ps cap, and a run whose operating point fails under KLU once with the default solver
(failure note 62); the CPU time of both attempts counts.

The run lengths come from measured need. The settling run ends 26 ns after the settling test
could first hold at the latest settled time seen, 274 ns (loop bench at fast, sign-off run of
commit e04cf78). The warm-up's drift in the bench is the sag of the held vctrl, about 25 uV/ns,
which the restarts preset away. At fixed vctrl a 160 ns warm-up deck at fast showed no trend
beyond 40 ppm of window noise from 10 ns after the kick (commit 33bfaab, schematic), and the slow
ring deck settled from 70 ns (failure note 60), so 100 ns leaves 30 ns over the slower. The
bench prints the ring's own drift at fixed vctrl as warm_ring_drift_ppm (failure note 78).

K and latency are fitted to the step response by least squares against a sampled type-I loop
with the model's slave update at the lock point held (fit_loop_step). A latency between whole
periods splits the slave's tap between its two neighbours. K is searched from 0.01 to 1.5 and
the latency from 1 to 4 periods on a grid refined three times about the best point, and a best
point on the edge of the grid fails the fit. The residual is printed as fit_rms_pct. Applied to
the model's own step the fit reads K within 2 % and the latency 0.035 to 0.04 of a period under
the model's open-loop figure. The project rows on the comparison are listed below.

======================  ==============================  ====================
Row                     Figure                          Limit
======================  ==============================  ====================
loop_gain_agreement     loop.k_error_pct                -10 to 10 %
loop_latency_agreement  loop.latency_error_periods      -0.15 to 0.15 period
======================  ==============================  ====================

The loop bench at fast on commit e906830 (one bench at a time on a shared machine, schematic)
read a fitted K of 0.2977 against the model's 0.2962 (0.52 %) and a latency of 1.543 against
1.663 periods (-0.120). It settled after 233.3 ns (margin 66.7 ns), with a warm-up drift of
-59.1 ppm and a ring drift of +22.6 ppm. It read 1.011 ppm of lock error, 1.069 ps of TIE,
-59.22 dBc of spur, 464.5 mV of swing, 36.63 mW and a model error of 1.965 %. The bench took 2351 CPU-seconds and 1253 s of wall time: fits
381, warm-up 362, settling run 176, step runs 651 and locked run 780. The same commit with the
earlier 160 ns warm-up and 400 ns settling run took 2490 CPU-seconds and 1400 s.

7.2 Figures
-----------

The loop bench's figures at each corner are listed below (clean-clone run of commit 080d9fe,
``.ci/run`` on 8 cores, extracted ring), under the names that the bench prints. The start error
is that of the settling run, and the model error is the largest gap between the step responses
of the transistors and the model as a share of the step. The latency error compares the fit of
the transistors' step with the same fit of the model's own mirrored step (failure note 85). The
CPU and wall times are in seconds.

=================================  ==========  ==========  ==========  ====================
Figure                             tt          slow        fast        Limit
=================================  ==========  ==========  ==========  ====================
band                               12          15          10
trim                               4           4           4
kv_mhz_per_v                       852.7       750.9       843.1
vctrl_fitted_v                     0.6153      0.5780      0.5433
start_error_ui                     0.0471      0.0469      0.0437
settled_ns                         252.9       283.0       233.9
settle_margin_ns                   77.1        47.0        96.1
warm_drift_ppm                     -86.6       -45.7       -92.3
warm_ring_drift_ppm                -9.8        -0.2        -22.9
preset_error_ppm                   -15.4       -61.0       -41.4
model_error_pct                    1.27        1.54        1.95        20 or less
step_k                             0.2624      0.1880      0.3058
model_wide_k                       0.2570      0.1875      0.3056
k_error_pct                        2.12        0.27        0.08        -10 to 10
step_latency                       1.577       1.684       1.630
model_wide_latency_periods         1.718       1.841       1.719
model_wide_latency_fitted_periods  1.641       1.726       1.690
latency_error_periods              -0.064      -0.042      -0.060      -0.15 to 0.15
step_fit_rms_pct                   0.14        0.05        0.27
lock_error_ppm                     0.82        0.84        0.39        25 or less
tie_pp_ps                          0.62        0.30        1.37        8 or less
ripple_mv                          0.197       0.147       0.383
spur_dbc                           -61.5       -65.2       -55.8       -33 or less
swing_mv                           411.1       334.6       464.1       300 or more
power_mw                           27.98       21.63       36.51       50 or less (tt)
jitter_ps                          7.41        8.86        5.99        10 or less
cpu_fit_s                          278.0       282.3       326.2
cpu_warmup_s                       315.9       309.5       403.5
cpu_settle_s                       235.4       245.0       235.2
cpu_step_s                         612.6       751.6       876.6
cpu_locked_s                       797.8       827.1       1092.2
cpu_noise_s                        372.0       374.9       460.0
cpu_s                              2611.7      2790.4      3393.7
wall_s                             1883        1911        2184
=================================  ==========  ==========  ==========  ====================

Every row of the loop bench is met at every corner. The warm-up drift is the change of the
open-loop ring over the warm-up's last 22 ns, and the closed loop takes it up.

The bench took 1883, 1911 and 2184 s of wall time at tt, slow and fast under the full load of
that run, over the plan's 30 minutes at every corner (signoff/pending, key loop_cpu_time). The
extracted ring costs each transistor run about a fifth more CPU than the stand-in did, and the
noise runs of section 7.4 add 372 to 460 CPU-seconds beside the warm-up. The CPU of every bench
in the run is given in section 10.1.

The step response at slow is plotted below (loop bench at slow in the sign-off run of commit
e04cf78, schematic on the first estimate), followed by the band search and lock from N 16 to 28
in the loop model with the Verilated logic at tt, slow and fast beside the fb phase error of the
loop bench's settling runs at tt and slow, all from the model fits and loop bench runs on main at
commit 0309c07 (schematic on the first estimate), which has no settling run at fast. In those
runs the model followed the transistors within 1.5 % of the step at every period, with a latency
of about two periods and a dominant pole near 0.75.

.. image:: img/phase_step.png

.. image:: img/lock_transient.png

7.3 Whole transistor run
------------------------

The whole transistor run (bench loop_whole, ``make loop-whole``, 500 ns at the 1.8 ps cap from
the preset) is kept as a make target outside CI. On the first landing's blocks it took 2758 to
3170 CPU-seconds a corner (sign-off run at commit 9a0af48). It was run once at each corner on
commit a6f6259 for the design review (schematic). At tt and slow it settled at 269 and 260 ns,
with 0.23 and 0.22 ppm of lock error, 0.32 and 0.25 ps of TIE and 4828 and 4218 CPU-seconds.
At fast the open run placed the first fb edge about 0.55 of a period off, so the loop had not
settled by 500 ns (design review, section 5).

The first ref edge is now placed (lock_ui + 0.05) of a period before an fb edge that the loop
run really has. The open run that finds that edge is the loop deck itself with ref held low past
its end, so both runs follow the same path up to the first ref edge (commit d48de6d). With that
placement the whole run settles at every corner, as listed below (``signoff sim
signoff/tulip_span.toml loop_whole`` at each corner on a copy of main at commit 0309c07,
schematic, run at the lowest priority beside other work, so the wall time says little).

======================  ==========  ==========  ==========  ===========
Figure                  tt          slow        fast        Limit
======================  ==========  ==========  ==========  ===========
Band                    12          15          10
Start error (period)    0.0456      0.0522      0.0391
Settled after (ns)      269.3       259.9       240.4
lock_error_ppm          0.155       0.309       0.649       25 or less
tie_pp_ps               0.313       0.255       0.482       8 or less
spur_dbc                -68.9       -74.9       -59.7       -33 or less
swing_mv                412.4       335.2       465.4       300 or more
power_mw                28.07       21.68       36.64       50 or less (tt)
CPU (s)                 4631        4592        5282
======================  ==========  ==========  ==========  ===========

The whole run agrees with the two-run scheme of CI within 3.0 ppm of lock error, 0.6 ps of TIE
and 0.4 dB of spur at every corner (section 7.2). At 4592 to 5282 CPU-seconds a corner it stays
outside CI.

7.4 Jitter estimate
-------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
integrated jitter (figure loop.jitter_ps) is an estimate from simulated sensitivities and device
noise. The TIE of section 7.2 comes from noiseless runs and is no measure of random jitter. The
loop bench makes the estimate from runs that follow the warm-up in its slot, beside the settling
run, and from the model's loop at the lock point. `make jitter CORNER=X` runs the same estimate
alone, with the band search and the fit at Vlo, Vmid and Vhi that it needs.

1. Two kicked runs of the ring deck (ring, bias, V2I and their loads) at the bench's band and
   first lock estimate, side by side at the 1.8 ps cap. One kicks a load node (a1n) 24 times
   with 2 fC spread over the cycle, seven cycles apart, and four more times with 4 fC. It then
   steps 1 uA into itune and into ilatch and 10 uA into one tail of each kind (t1, l1), which
   give the current-to-frequency gain of each. The other kicks a follower's emitter (e1n) 40
   times with 1 fC, because that node's ISF has peaks a tenth of a cycle wide. Each kick's phase shift
   comes from lines fitted to four rising output crossings before it and four from two cycles
   after it.
2. .noise of the ring deck at its operating point, where every pair is balanced as at its
   crossings, with Vmid from the control reference. It is read at each load node (a1p to a3n)
   and follower node (e1p to e3n) from a test source there, at each tail (t1 to l3), and at the
   two mirror gates (mb, ma) from test sources at the tuning pins, one gate and the two against
   each other.
3. An AC run of the filter cell at the loop's trim code, with phi1 closed and then phi2 closed,
   gives the capacitance that each switch opening holds (Im(Y)/w at 1 MHz).

Each device is counted where its noise acts. The vco's devices are sorted from its extracted
netlist by their connections. A ring or bank device is read at the load or follower node of its
own stage and side, through that kind of node's ISF, its white noise through the ISF's rms and
its low-frequency noise through its mean. The mirror inputs, the pin resistors, the V2I, the
bias and the control reference are read at the mirror gates, each referred to a pin current
through the transimpedance from that pin to its gate, and reach frequency through the pins'
gains. A device that moves both gates counts with its cross term. A mirror output is read at its
own tail and reaches frequency through that tail's gain. The buffer and the divider read the
ring at the node that their follower takes. These ring-side spectra are shaped by 1/(1 + G) of
the model's loop, with the K, update and latency that the model prints at the lock point. The
filter holds kT/C1 on the master when phi1 opens, whatever the reset left, and kT/(C1 + C2) on
master and slave when phi2 opens. The two count as one master error a period, the slave's over
the update, shaped by G/(1 + G). Each spectrum is integrated from 10 kHz to 50 MHz. The
estimate fails if a device of the IP is in no source or in two. The bench's own control and
band sources are printed apart (jitter_bench_ps, 0.13 to 0.17 ps) and left out of the sum. The
timing noise that the feedback dividers, the XOR and the non-overlap generator add at the
detector's edges is not estimated yet (signoff/pending, key jitter_sources).

The first estimate read every device at the tuning pins as a pin voltage over the pin's
impedance. A mirror diode's noise moves only its own gate, and the 5.9 kohm pin resistor sits
between pin and gate, so that reading counted the mirror inputs 5.5 to 12.7 times low in power.
It also read every ring device at the one kicked node, which weighs the second and third stages
by 0.1 and less, left the tail mirrors' output devices out, and integrated the filter's noise
with every switch closed, which counts the small capacitances behind the switches. That
estimate gave 7.41, 8.86 and 5.99 ps at tt, slow and fast (clean-clone run of commit 080d9fe).

Counted in full on the first tuning path, the estimate is listed below by source, with each
source's closed-loop phase noise at 1 MHz offset, its integrated jitter and its share of the
jitter power (`make jitter` on the extracted ring, noise runs of commit 26f0599 with the held
capacitances and the estimate of commit 5605e97 rerun in the same folders).

=====================  ========================  ========================  ========================
Source                 tt: dBc/Hz, ps (share)    slow: dBc/Hz, ps (share)  fast: dBc/Hz, ps (share)
=====================  ========================  ========================  ========================
Mirror inputs          -87.4, 9.20 (62.1 %)      -86.9, 9.29 (55.6 %)      -88.5, 8.36 (69.9 %)
Bias                   -91.9, 3.66 (9.9 %)       -89.1, 4.74 (14.5 %)      -94.8, 2.80 (7.9 %)
Ring devices           -98.6, 3.04 (6.8 %)       -96.0, 3.36 (7.3 %)       -109.2, 1.01 (1.0 %)
V2I tails              -98.7, 2.98 (6.5 %)       -97.0, 2.99 (5.8 %)       -100.5, 2.72 (7.4 %)
V2I steering           -99.1, 2.79 (5.7 %)       -96.3, 3.23 (6.7 %)       -102.0, 2.23 (5.0 %)
V2I bias-line filters  -95.3, 2.59 (4.9 %)       -93.4, 2.88 (5.4 %)       -97.3, 2.26 (5.1 %)
V2I pair and Rdeg      -105.9, 1.31 (1.3 %)      -102.6, 1.57 (1.6 %)      -109.0, 1.03 (1.1 %)
V2I reference          -101.7, 1.28 (1.2 %)      -99.3, 1.54 (1.5 %)       -104.3, 1.04 (1.1 %)
Mirror outputs         -105.7, 1.12 (0.9 %)      -105.2, 1.12 (0.8 %)      -106.9, 1.00 (1.0 %)
Filter                 -109.0, 0.81 (0.5 %)      -106.6, 0.91 (0.5 %)      -111.5, 0.69 (0.5 %)
Bank and decoder       -113.2, 0.56 (0.2 %)      -109.4, 0.72 (0.3 %)      -116.2, 0.40 (0.2 %)
Control reference      -123.8, 0.11              -120.9, 0.14              -126.7, 0.08
Pin resistors          -152.8, 0.01              -149.9, 0.02              -154.6, 0.01
Buffer and divider     under 0.003 ps            under 0.003 ps            under 0.001 ps
All                    11.67 ps                  12.46 ps                  10.00 ps
=====================  ========================  ========================  ========================

The load node's ISF has an rms of 0.0085, 0.0101 and 0.0054 rad/fC at tt, slow and fast, and
the follower node's 0.0110, 0.0112 and 0.0031. The held capacitances are 0.47, 0.50 and 0.44 pF
on the master and 0.80, 0.86 and 0.74 pF shared, so the held samples are 94 and 72 uV at tt.
The pin gains are 24.3, 24.1 and 22.2 MHz/uA at itune and -25.2, -26.5 and -20.3 MHz/uA at
ilatch, and a tail of the switching pairs moves the ring by about 0.33 MHz/uA.

That estimate missed the specification's 10 ps at tt and slow. Four fifths of it was the tuning
path, which the ring turned into frequency at about 24 MHz/uA of pin current. The mirror inputs
led at every corner: 41 uA diodes of 0.45 um2 with a flicker corner near 10 MHz, mirrored 1:24
into the 1 mA tails. In the first V2I the input pair XMA and XMB had the names of the replica's
XMa and XMb, which SPICE reads without case, so the rows V2I reference and V2I pair and Rdeg of
that table split the pair's and the replica's noise between them (failure note 110).

The tuning path now runs at four times the pin current, with 1:6 and 1:2 tail mirrors and the
V2I's tails and steering scaled with it (section 4.3). Its estimate is listed below in the same
form (``make jitter`` at each corner at commit c4902d8, extracted ring, one folder a corner).

=====================  ========================  ========================  ========================
Source                 tt: dBc/Hz, ps (share)    slow: dBc/Hz, ps (share)  fast: dBc/Hz, ps (share)
=====================  ========================  ========================  ========================
Mirror inputs          -96.0, 3.40 (27.2 %)      -95.2, 3.52 (20.7 %)      -97.2, 3.07 (35.0 %)
Bias                   -92.2, 3.40 (27.1 %)      -89.3, 4.53 (34.2 %)      -95.1, 2.57 (24.5 %)
Ring devices           -100.5, 2.44 (13.9 %)     -96.4, 3.16 (16.6 %)      -109.6, 0.96 (3.4 %)
V2I steering           -98.4, 2.54 (15.2 %)      -95.7, 3.01 (15.1 %)      -101.2, 2.04 (15.4 %)
V2I tails              -103.8, 1.65 (6.4 %)      -102.1, 1.66 (4.5 %)      -105.6, 1.52 (8.6 %)
V2I bias-line filters  -101.6, 1.17 (3.2 %)      -99.9, 1.33 (3.0 %)       -103.5, 1.02 (3.9 %)
Mirror outputs         -105.3, 1.16 (3.2 %)      -104.8, 1.17 (2.3 %)      -106.6, 1.04 (4.0 %)
Filter                 -109.0, 0.81 (1.5 %)      -106.6, 0.90 (1.4 %)      -111.5, 0.69 (1.8 %)
V2I pair and Rdeg      -111.3, 0.70 (1.1 %)      -107.8, 0.86 (1.2 %)      -114.6, 0.54 (1.1 %)
Bank and decoder       -111.6, 0.68 (1.1 %)      -108.3, 0.80 (1.1 %)      -109.5, 0.79 (2.3 %)
Control reference      -123.6, 0.11              -120.5, 0.14              -126.6, 0.08
V2I reference          -145.9, 0.02              -138.8, 0.02              -127.1, 0.08
Pin resistors          -158.7, 0.004             -155.8, 0.005             -160.2, 0.003
Buffer and divider     under 0.003 ps            under 0.005 ps            under 0.001 ps
All                    6.52 ps                   7.76 ps                   5.19 ps
=====================  ========================  ========================  ========================

The jitter row is met at every corner, at 6.52, 7.76 and 5.19 ps against 10 ps, and the plan's
target of 5 ps is not reached at tt and slow. The pins now move the ring by 6.36, 6.46 and 5.72
MHz/uA at itune, a quarter of before, and the mirror inputs, four times wider at four times the
current, fell from 9.20 to 3.40 ps at tt. The bias cell, whose 50 uA references set the
V2I's tails and steering, now leads at slow (4.53 ps), followed by the mirror inputs, the ring and
the steering. A temperature-flat V2I without steering would remove the steering's row and the
bias's share through it, but it moved the comb off its settings at the CI corners (failure note
108), so it waits for the comb's re-size over the crossings. The bias-line filters keep their
3.2 MHz corners (failure note 107). The bench's own control and band sources read 0.16, 0.17 and
0.13 ps.

The load node's ISF has an rms of 0.0097, 0.0108 and 0.0056 rad/fC at tt, slow and fast, and the
follower node's, kicked with 1 fC, 0.0082, 0.0101 and 0.0028. The held capacitances are 0.47,
0.50 and 0.44 pF on the master and 0.80, 0.86 and 0.74 pF shared. The noise runs took 890 to
1240 CPU-seconds a corner, beside the band search and fit that the target runs first.

The free-running ring, counted from its own devices and the bank alone, reads -87.97, -86.73
and -92.81 dBc/Hz at 1 MHz from 2.8 GHz at tt, slow and fast (loop bench in the clean-clone
run of commit 5199821). With the 19.48, 14.72 and 26.75 mW that the ring and V2I draw at band 15
(vco bench, same run), its figure of merit, L - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), is
-144.0, -144.0 and -147.5 dBc/Hz.

The phase noise by source at slow, the worst corner, is plotted below (``make jitter`` at
commit c4902d8).

.. image:: img/phase_noise.png

8. Control logic
================

8.1 Operation
-------------

The logic (rtl/) runs on ref. Its reset is asserted at once and released on ref. After reset it
holds the loop open with Vmid forced and waits 10 reference cycles for the bias. It then runs
the self-test: every band at Vlo and at Vhi, each entry the rounded mean of two 32-cycle
counts, into the 32-entry band table. The coverage flag is set when every band spans a positive
range, each band's limits read at least three counts above those of the band below, and every
setting lies inside some band less two counts at each end. A dead band element (no count) or a
stuck one (a band that runs as its neighbour) therefore clears it.

The band search starts at the end of the self-test and on any write to the divide register. It
opens the loop, forces Vmid and runs a four-step binary search from band 8, with 16-cycle
counts for the first three steps and a 32-cycle count for the last. A step clears the bit under
test when the count exceeds the target plus half a band step (16N + N/2 for a 32-cycle count),
so the search ends on the nearest band. The chosen band's stored limits are then scaled by the
Vmid count of the last step over the mean of the stored limits of the band counted in that
step, so that a die that has warmed since the self-test does not fail a good band. The band
passes when the target lies inside its scaled range less two counts. A band with a zero count,
a zero scale or an empty span fails, so the search never closes the loop on a dead band. If
the chosen band fails, the neighbouring band on the target's side is checked once with the same
scaling. If both fail, the band with the larger scaled margin among those that hold the target
is taken. A band holds the target when its scaled range or its stored range, each widened by one
count, does, because a stored limit can be a count off and the scale carries the live count's
own count. Both bands are judged the same way, and the chosen band is latched when the check
starts. Only when neither band holds the target is search_fail set, and the loop stays open.

On a good band the trim code is looked up from the band's span and lock point in the trim map
and applied while the hold still forces Vmid (state 8, trim). The hold is released and the loop
closes two reference periods later, so that the slave's charge step at the trim change is
taken up by the forcing switches. Counting windows then run back to back from closure. The
locked bit is asserted after two windows in a row within one count of 16N. If lock has not come
by the fourth window (1.4 us after closure), search_fail is set and the loop is opened at Vmid. In
lock, a window more than two counts from 16N clears locked and sets the sticky lost_lock flag,
and with automatic relock enabled it restarts the search.

A write to the divide register during start-up is a divide change. During the self-test it
starts the search at once, and during the bias wait it starts the search when the wait ends.
The band table then holds only the bands that the self-test has reached, if any, and each
entry carries a written bit. For a band whose entries are not both written, only the limit on
the target's side is counted live in a 16-cycle window, first for the chosen band and then for
the neighbour's facing limit. After a write in the bias wait, and after a self-test start
written there, the self-test runs once the search has locked or failed, and its own search
follows, so the loop opens for about 26 us after the first lock. After a write during the
self-test the coverage flag waits for a self-test started from the register. A write of the
value that the divide register already holds starts no search while the loop is locked.

The monitor counts divide-by-2 cycles over the window. Its prescaler is parked with every TSPC
output statically driven before its state is read, so the crossing carries a static word.

8.2 Registers
-------------

The register port is synchronous to ref, with a 6-bit address, 16-bit write and read data and
a write enable. Read data is registered and comes one cycle after the address. The registers
are listed below.

==========  =======  ==========  ============================================================
Address     Name     Access      Fields
==========  =======  ==========  ============================================================
0x00        CONTROL  read/write  [0] self-test start (write 1, reads 0), [1] auto relock
                                 (reset 1), [2] band override enable, [6:3] band override,
                                 [7] trim override enable, [10:8] trim override
0x01        DIVIDE   read/write  [1:0] div_sel, P = 4 + div_sel (reset 3). A write starts
                                 the search, unless it holds the value already set while
                                 the loop is locked.
0x02        STATUS   read        [0] locked, [1] lost_lock (write 1 to clear), [2]
                                 search_fail, [3] coverage_ok, [4] busy, [11:8] state
0x03        CODES    read        [3:0] band, [6:4] trim, [7] loop_en, [9:8] hold_sel
0x04        COUNT    read        [11:0] last window count
0x20..0x3F  TABLE    read/write  [11:0] entry at 0x20 + 2 band (Vlo) and 0x21 + 2 band (Vhi)
==========  =======  ==========  ============================================================

The state field reads 0 bias wait, 1 self-test, 2 coverage, 3 search, 4 check, 5 acquire,
6 track, 7 failed and 8 trim. Overrides take effect at the next search, so a trim override
written during a search leaves that search's trim code as the map gives it, and a band override
replaces the four search steps with one final count. Table writes are dropped while the self-test runs.
An entry written by the self-test or by the register port counts as held.

8.3 Verification
----------------

The logic bench closes the logic's loops around the event-driven loop model, with a fixed fit
built into the bench (a comb of 5.5 % steps from 1.45 GHz, K of 0.27, and filter and divider
figures typical of the block benches at tt), and on a second, narrow comb of 7.1 % bands at
K = 0.21, as the ring fitted at tt, on which a failing band check shows (failure note 76). It
covers the start from reset, the 12 divide changes, targets two counts either side of a search
limit, a target outside every band, a table written cold and searched on a ring 5 % slower,
loss of lock with and without relock, the lock timeout and the register port. Further cases
plant table entries one to three counts inside and outside the guard on both sides of a band
boundary, the narrowest legal overlap at N = 16, and gaps at N = 16 of one count (which closes
and locks) and three counts (which fails at once). A ring-scale sweep from 0.90 to 1.10 in steps
of 0.005 runs on both combs with a divide write in the bias wait and one in the self-test at
every scale. The trim-order case checks the hold, trim and release order at five trim changes.

The faulty combs of the design review (T-6 to T-10) have their own cases, listed below with the
outcome that each must reach.

==============================================  ==================================================
Case                                            Expected outcome
==============================================  ==================================================
Band 8 dead, from reset, then N = 16 and 20     coverage_ok reads 0; each search ends in
                                                search_fail with the loop open, or locks on a
                                                band whose ring range holds 16N; the loop never
                                                closes on band 8
Band 13 dead, N = 28 from reset                 the loop never closes on band 13, also in the
                                                searches that follow
Band 13 dead, N = 28 written in the bias wait   as above, before and after the self-test that
                                                follows the search
Overlap comb (band 1 at 231 to 254, band 2 at   lock on band 1 or 2 within 3 us of the write
251 to 276), ring moved by -1.5 to +1.5 % in
steps of 0.25 % after the self-test, N = 16
Narrow comb at scale 1.0226, band 1 running as  the loop closes on band 2 and locks; the
band 0, N = 16 written in the bias wait         self-test that follows clears coverage_ok
Locked at N = 28, DIVIDE = 3 written again      locked and loop_en stay high and busy stays low
                                                for 3 us
Self-test start and N = 20 written in the bias  lock at N = 20, then the self-test runs, sets
wait                                            coverage_ok and the loop locks again
Trim override written during a search           that search keeps the map's code, and the next
                                                search applies the override
==============================================  ==================================================

The overlap comb spaces every band like bands 1 and 2, and puts band 2's Vmid count at 258.5,
below the middle of its span, so that the search ends on band 2 with band 1 as the neighbour,
and band 3's Vlo entry is planted a count low (272). At +1.25 and +1.5 % both bands then miss
their guards while both hold 256.

The Verilated logic is built with unknown and initial values drawn at run time
(``--x-assign unique --x-initial unique``), and the bench runs with
``+verilator+rand+reset+2 +verilator+seed+11``, so a register that reset leaves unset starts at
a random value and changes the outcome. The reset test runs the logic in Icarus and fails on
any unknown output. Their figures are listed below (``make logic`` and ``make reset`` at commit
c2d9da2, no corners). The logic bench took 6.7 CPU-seconds, with its lint and synthesis.

=============================  ================  ===========================
Figure                         Value             Limit
=============================  ================  ===========================
logic.checks                   130               20 or more
logic.failures                 0                 0
logic.out_of_band_reported     1                 1 or more
reset.unknown_outputs          0                 0
reset.checked_bits             33                16 or more
Generic cells (Yosys synth)    8139
Write in bias wait to lock     2.21 us
Write in self-test to lock     2.49 us
=============================  ================  ===========================

Lint is clean with Verilator 5.046. With the search comparison inverted on a copy, the logic
bench reports 95 failures. On the logic of commit f5f7d4b, before these repairs, the same
bench fails 13 checks: the coverage flag with band 8 dead, both band 13 cases, the overlap comb
at +1.25 and +1.5 % (search_fail with the loop open), both stuck-band checks, the divide
rewrite, the self-test start in the bias wait, the trim override, the self-test after a write in
the bias wait and both band boundary cases, which now read the frequency after the self-test
that follows. The band 8 searches at N = 16 and 20 end in search_fail on both, because the dead
band hides bands 2 and 6 from the binary search. Each of the earlier rules was also broken on a
copy, and each break fails the bench: without the neighbour check 7 checks fail, with the margin
rule inverted 2, with the release one period after the trim 1, and with the trim applied at the
release 2 (clean-clone run of commit 7a2ebea). On the narrow comb the logic before the neighbour
check left 28 of 533 sweep cases without lock.

8.4 Implementation
------------------

The logic is placed and routed on IHP SG13G2 by the stock OpenROAD flow scripts, with its
configuration and constraints in flow/. Yosys reads the SystemVerilog through read_slang. The
flow repairs timing at the slow and the fast corner together, rebuilds the port budgets on the
built clock tree before its timing repair, and routes on tracks aligned to the cells' grid.
The constraints are listed below.

======================  ============================================================
Item                    Constraint
======================  ============================================================
ref (clk)               10 ns
mon (mon_clk)           6.25 ns (160 MHz, the prescaler's fastest carry clock)
Uncertainty             0.20 ns setup, 0.05 ns hold, on both clocks
Derate                  0.95 early and 1.05 late, cells and nets
Inputs on ref           3.0 ns maximum, 0.3 ns minimum, driven by sg13g2_buf_4
Outputs on ref          3.0 ns maximum, 0 ns minimum, 10 fF load
mon_state               1.0 ns after mon
mon to ref              10 ns bound, no hold check
ref to mon              6.25 ns bound, no hold check
======================  ============================================================

Port delays count from the mean arrival of ref at the registers, as a neighbour in the ref
domain sees it. The window samples carries and mon_state only after the gate has closed and
the prescaler is parked, and the reset reaches the carry counter while mon_clk is still, so
both directions between the clocks carry a static word. They keep a setup bound of one period
of the receiving clock, and their hold checks are removed.

The flow bench (benches/flow.sh) runs the flow and then times the routed layout with one
corner's Liberty loaded at a time. At each corner the wiring is extracted again with the
flow's OpenRCX rules and scaled by 1.1 at slow and 0.9 at fast, as the kit scales its
capacitance at those corners, and the SDC is read again. Its figures are listed below (flow
bench with ``make flow`` at commit 4b4e511, routed layout). The worst setup path at slow ends
on a scaled band limit in the band check, and the worst hold path at fast on a register read
port output.

===============================  ===========  ===========  ==========
Figure                           Slow         Fast         Limit
===============================  ===========  ===========  ==========
Setup slack                      0.449 ns     4.614 ns     0 or more
Hold slack                       0.332 ns     0.111 ns     0 or more
Derate, early and late           5.00 %       5.00 %       5 % or more
Detailed-route violations        0                         0
Cells (fill left out)            8022
Cell area                        121,596 um2
===============================  ===========  ===========  ==========

With the flow's nominal extraction at both corners, the slacks were 0.662 and 4.519 ns for
setup and 0.329 and 0.113 ns for hold (commit 5c946d9). The bench took 2467 CPU-seconds and
1438 s of wall time (1424 s in the flow) with three threads on 8 cores shared with other
runs, almost all of it in the flow's detailed routing.

8.5 Frequency monitor
---------------------

The monitor bench (benches/monitor.sh, bench ``monitor``) checks a count made by the logic
against the frequency that the same transistor run gives. Each run is the ring deck at one band
and Vmid (the extracted ring with its bias, V2I, output buffer, CML divider and converter) with
the monitor front end on the converter's clk2 (schematic). The window logic runs in Icarus
through d_cosim. It is tulip_window and tulip_carry_counter from rtl/, inside a wrapper that
only flattens their ports into one input and one output vector and sets the long window. ref
comes from a 100 MHz source with 50 ps edges behind 100 ohm, and mon_gate returns to the front
end with 50 ps edges behind 200 ohm. The first ref edge after reset, at 4 ns, opens the window,
and the count is read from the logic two periods after it closes. The expected count is the
clk2 frequency, from its rising edges inside the window, times the 32 reference periods of the
window. The three bands run side by side with one ngspice thread each, at a step cap of 50
steps a ring cycle. At twice the steps (band 0 at tt) the count stayed at 227 and the expected
count moved by 0.08.

The counts are listed below (monitor bench, ``signoff sim`` at tt on commit 52f26ec and at slow
and fast on commit 5adbddf, which changed only a comment; extracted ring with schematic front
end and co-simulated logic).

======  ====  ==============  =====  ==========  ======
Corner  Band  clk2 (GHz)      Count  Expected    Error
======  ====  ==============  =====  ==========  ======
tt      0     0.7087          227    226.79      +0.21
tt      8     1.1188          358    358.01      -0.01
tt      15    1.6272          521    520.71      +0.29
slow    0     0.6463          207    206.82      +0.18
slow    8     0.9982          320    319.42      +0.58
slow    15    1.3991          448    447.72      +0.28
fast    0     0.8057          258    257.83      +0.17
fast    8     1.2816          411    410.12      +0.88
fast    15    1.8923          606    605.54      +0.46
======  ====  ==============  =====  ==========  ======

The row monitor_count reads the largest error of a corner, 0.29 at tt, 0.58 at slow
and 0.88 at fast, against one count. The CPU time of each run and the bench's wall time
are listed below (same runs, on a machine shared with other workers' runs at a load average of
6 to 14 on 8 cores).

======  ===========  ===========  ===========  =========  ========
Corner  Band 0 (s)   Band 8 (s)   Band 15 (s)  cpu_s      Wall (s)
======  ===========  ===========  ===========  =========  ========
tt      350.2        522.5        763.5        1636.2     938
slow    412.3        600.0        789.1        1801.4     1033
fast    703.6        950.0        1284.2       2937.8     1710
======  ===========  ===========  ===========  =========  ========

A rerun at tt on commit c196346, which only dropped an unused cap override, gave the same counts
in 1413.5 CPU-seconds (328.7, 450.9 and 633.9 for the bands) and 662 s of wall time, at a
lighter load. The bench is over the plan's 900 CPU-seconds a corner (signoff/pending, key
monitor_cpu_time). Each run holds 347 ns of the ring at 50 steps a ring cycle (the 4 ns start,
the 320 ns window, the two park periods and the read), and the band 15 run takes 44 to 47 %
of the corner's time.

9. Integration
==============

vdd is 1.2 V and vcc 2.5 V, each within 5 %. The bias cell starts on a vcc ramp from zero and
gives 49.74 uA on idiv at 27 C (bias bench at tt in the clean-clone run of commit 080d9fe,
schematic). The logic waits 10 reference cycles (100 ns) after reset before its self-test, so
ref must run from the release of reset, and reset must be released with vcc already up. The
bias bench measures ready_ns, the time after its 1 us supply ramp at which the bias comes within
0.1 % of its steady value, and the project row bias_ready holds it at 50 ns or less, half the
wait. It reads 22.9 to 33.2 ns over tt, slow and fast at -40, 27 and 125 C (the same run).
The wait does not yet cover the tuning path. The tail_start bench (``make tail-start``,
schematic bias, V2I and the ring's tail mirror on the ramp, outside CI) reads the
tune-to-latch ratio within 0.1 % of its steady value 346 to 805 ns after the ramp, and up to
4.8 % off (slow, 125 C) when the first self-test window opens (failure note 111,
signoff/pending, key tail_start). A
start from reset reaches lock in 26.51 to 26.87 us, the worst over the ring-scale sweep at the
three corners (section 6.4, model), most of it the self-test. The band table and the coverage
flag can be read once busy has cleared.

A count is the number of divide-by-2 cycles in 32 reference cycles, so it is the ring frequency
times 160 ns, and the targets are 256, 320, 384 and 448 counts. The band limits at tt and the
counts that they give, rounded to the nearest whole count, are listed below as a guide to the
table that the self-test writes at tt (bands bench at tt in the clean-clone run of commit
080d9fe, extracted ring).

=====  ===========  ===========  ============  ============
Band   Vlo (GHz)    Vhi (GHz)    Count at Vlo  Count at Vhi
=====  ===========  ===========  ============  ============
0      1.357        1.479        217           237
1      1.438        1.566        230           251
2      1.524        1.659        244           265
3      1.614        1.757        258           281
4      1.708        1.858        273           297
5      1.809        1.967        289           315
6      1.916        2.082        307           333
7      2.029        2.203        325           353
8      2.148        2.330        344           373
9      2.273        2.463        364           394
10     2.403        2.602        385           416
11     2.541        2.747        406           440
12     2.684        2.898        429           464
13     2.832        3.054        453           489
14     2.985        3.213        478           514
15     3.140        3.373        502           540
=====  ===========  ===========  ============  ============

Each planted fault is a patch applied to a copy, and it must move the row that it names past
its limit. The faults of the sign-off run are listed below, with the figure that each gave in
the fault stage of the clean-clone run of commit 080d9fe (extracted ring, schematic and model).

========================  ==============================================  ================  ========================
Fault                     Change on the copy                              Row               Figure with the fault
========================  ==============================================  ================  ========================
search_compare_inverted   search comparison inverted in the logic         logic_failures    78
v2i_degeneration_halved   V2I degeneration resistor halved                bandwidth_high    12.42, 10.86, 13.44 MHz
bias_mirror_finger_width  divider bias mirror M7 given one finger's       bias_current      22.77 to 27.92 uA
                          width (w = 10u with ng = 2, where the kit's w
                          is the total)
========================  ==============================================  ================  ========================

The V2I fault reads bw_max at tt, slow and fast, and every one of the nine bias figures lies
outside its limit. The bias fault replaces the swapped band elements in CI, because it runs on
the bias bench in about 12 CPU-seconds for the three corners, against 330 to 455 CPU-seconds a
run for the bands bench. With it applied, idiv reads the values below at -40, 27 and 125 C
against a limit of 40 to 60 uA (bias bench in the spec and fault stages of the clean-clone run
of commit 080d9fe, schematic).

========  ======================  ======================
Corner    Patched (uA)            Unpatched (uA)
========  ======================  ======================
tt        25.07, 25.13, 25.03     49.50, 49.74, 49.67
slow      22.82, 22.88, 22.77     45.09, 45.31, 45.20
fast      27.84, 27.92, 27.86     54.96, 55.25, 55.26
========  ======================  ======================

The swapped band elements (smallest and largest exchanged) are run by ``make
fault-band-elements``, which applies the patch to a copy in build/, runs the bands bench at the
corners in FAULT_CORNERS (tt, slow and fast by default) and reads overlap_pct against the 25 %
of band_overlap. With the patch the layout is drawn again, so the bench simulates the
extraction of the faulted ring. It read -49.264, -49.838 and -59.344 % at tt, slow and fast, so
the fault is caught at every corner (``make fault-band-elements`` on main at commit 9d926b3,
extracted, 396.5, 314.5 and 431.7 CPU-seconds).

10. Sign-off
============

10.1 CPU budget
---------------

The clean-clone run of commit 080d9fe took 3226 s on 8 cores, within the 75 minutes that the
extracted ring was given. Its spec stage took 2186 s and its fault stage 969 s, and the spec
stage of signoff/vco.toml took 251 s. The CPU-seconds of each bench in that run are listed
below, next to the plan's budget a corner. The loop, bands and model figures are the cpu_s that
each bench prints, and those of the deck benches are the ngspice analysis time that post.log
prints (the bias figure sums the three temperatures).

====================  ========  ========  ========  ==============
Bench                 tt        slow      fast      Plan, a corner
====================  ========  ========  ========  ==============
loop                  2611.7    2790.4    3393.7    2700
bands                 372.6     339.6     454.8     450
bands, tt sample 1    331.9
bands, tt sample 2    347.4
bands, tt sample 3    354.3
bands, tt sample 4    352.6
bands, tt sample 5    330.2
model                 606.9     607.9     783.9     600
mssf                  295.2     275.3     269.7
vco                   239.2     250.6     458.4
monitor_fe            86.0      81.0      72.6
prog_counter          114.9     107.1     80.5
nonoverlap            22.2      24.3      23.3
cml2cmos              26.1      35.2      30.8
cml_div2              19.6      22.9      24.6
tspc_div2             9.9       10.6      12.0
ctrl_ref              9.0       8.4       8.8
bias                  4.2       3.4       3.2
out_buffer            2.2       2.3       2.0
v2i                   0.9       0.8       0.7
logic                 4.7
reset                 0.03
====================  ========  ========  ========  ==============

The monitor bench, added after that run, took 1636.2, 1801.4 and 2937.8 CPU-seconds at tt, slow and
fast in the runs of section 8.5, against a plan of 900 a corner.

The spec stage's benches add up to about 16,300 CPU-seconds. The loop bench holds the jitter
estimate's noise runs (section 7.4), and it took 1883, 1911 and 2184 s of wall time at tt, slow
and fast. The loop bench at every corner but tt, the model bench at every corner and the bands
bench at fast are over the plan's budget, because every ring run now simulates the extracted
ring. The fault stage spent 2191 CPU-seconds on the model bench with the halved V2I
degeneration (659, 653 and 879 at tt, slow and fast), and little on the bias and logic faults.
A first clean-clone run of the same circuits (commit b17e722), which failed only on a pending
row that its estimate had met, ran its spec stage in 2475 s, with the loop bench at 3129, 3249
and 3798 CPU-seconds and 2166, 2241 and 2473 s of wall time, because other runs shared the
machine.

The flow bench came after that run. Alone with signoff sim on a shared machine it took 2467
CPU-seconds and 1438 s of wall time on three threads (section 8.4), and its time limit is 60
minutes.

10.2 Open items
---------------

signoff/pending holds the list of open items, and CI prints it on every run. In summary, after
the clean-clone run of commit 4702da2, it holds the
following.

* Model rows: loop_latency (1.869 periods at slow against 1.7, met at tt and fast),
  loop_gain_low (0.1757 at slow and 0.2276 at tt against 0.23) and loop_gain_high (0.3292 at
  fast and 0.303 at tt against 0.30), all in section 6.2.
* The ring's local gain spread (vco_gain_spread), 15.05, 15.98 and 13.54 % at tt, slow and fast
  against 10 % (section 4.3), with no circuit attempt yet.
* The rows that miss at the crossings of the ranges (section 10.3, keys crossing_bands,
  crossing_vco, crossing_mssf, crossing_model, crossing_ctrl_ref and crossing_cml2cmos), and the
  bias bench, which did not run at ss_bcs (key crossing_bias).
* Design items: the comb at the kit's wire corners (section 5, key wire_corner), the ring gain
  window that leaves the top bands at tt and slow under K = 0.23 and band 0 at fast and tt over
  0.30 (key ring_gain_window), the loop bench's wall time over the plan's 30 minutes (section
  7.2, key loop_cpu_time), the locked run's measured periods at 7 ps instead of 1.8 ps (key
  locked_step, failure note 87), the timing noise of the dividers, the XOR and the
  non-overlap generator, which the jitter estimate does not count yet (section 7.4, key
  jitter_sources), the monitor bench's CPU time over the plan's 900 CPU-seconds a corner
  (section 8.5, key monitor_cpu_time), and the tuning path still settling when the self-test
  begins (section 9, key tail_start).

Every other row is met at every CI corner: the transistor loop and the bands on the extracted
ring, the block benches, the jitter estimate and the model's bandwidth, peaking and lock time.

10.3 Crossings
--------------

The CI corners hide the ring's temperature shift and its passives' own shift, which cancel in
part there (section 2). ``make crossings`` therefore runs the shortest bench of each block once
at the four crossings of section 2, outside CI. Its configuration, signoff/crossings.toml, adds
the four corners to the main one and changes nothing else. Each run is one ``signoff sim`` on
one ngspice thread with no mismatch sample. The block benches run two at a time, and the bands
bench runs alone because it runs two ngspice sessions itself. The target prints every row with
its limit and writes build/crossings/summary.txt. A row that misses is recorded there, while a
run that crashes or prints no figures fails the target.

The loop and monitor benches are not run at the crossings, since they take 600 to 3400
CPU-seconds a corner (section 10.1). The model bench runs at slow_cold alone, the one crossing
for which its fit has a ring frequency estimate (band 0 at Vlo 1.075 GHz and band 15 at Vhi
2.859 GHz, the bands bench's ends there raised by 0.8 %), with ring runs of 6 ns, 8 ns in
bands 0 to 5; its settings there are listed in section 6.2. The logic, reset and flow benches have no corners. The
mismatch row band_overlap_mismatch is not run either.

The figures at each crossing are listed below (``make crossings`` at commit 3122dca, 2306 s of
wall time on a shared 8-core machine, except the mssf lines, from ``signoff sim`` at each
crossing at commit dd45293, the model lines, from ``signoff sim`` at commit abca608, and the
ctrl_ref line, from ``make crossings`` at commit abca608, all after the filter's PMOS wells
moved to Vmid; the nonoverlap and xor_pd benches, rerun in that target, gave the figures
listed here to the digit). The bands and vco benches simulate the extracted ring
with every other block as its schematic, and every other bench is schematic.

============  =========================  ==============  ================  ==============  ==============  ==============
Bench         Row or figure              Limit           slow_cold         fast_hot_low    ss_bcs          ff_wcs
============  =========================  ==============  ================  ==============  ==============  ==============
bands (1)     setting_in_band (%)        0 or more       17.43 met         -127.93 missed  -61.45 missed   13.07 met
bands (1)     band_overlap (%)           25 or more      25.13 met         32.33 met       32.88 met       21.06 missed
bands (1)     comb_guard (%)             0 or more       -1.17 missed      -14.23 missed   -7.71 missed    11.70 met
bands (1)     Range (GHz)                no row (2)      1.066 to 2.836    1.783 to 3.896  1.679 to 3.480  1.111 to 3.196
vco (1)       vce_vco (V)                1.6 or less     1.359 met         1.162 met       1.163 met       1.477 met
vco (1)       vco_gain_spread (%)        10 or less      14.01 missed      15.50 missed    15.76 missed    14.09 missed
vco (1)       vco_power (mW)             20 at tt (3)    15.92             18.92           18.23           21.36 over
v2i           tuning_flatness (%)        5 or less       0.22 met          3.61 met        3.56 met        0.70 met
ctrl_ref      control_settling (ns)      20 or less      21.76 missed      5.60 met        9.98 met        7.93 met
bias          bias_current (uA)          40 to 60        45.09 met         55.06 met       not run (4)     44.88 met
bias          bias_ready (ns)            50 or less      33.24 met         25.95 met       not run (4)     31.05 met
xor_pd        Delay, ref rising (ps)     no row          980.3             840.3           1136.1          603.1
xor_pd        Pulse error (ps)           no row          15.03             0.49            9.90            3.69
mssf          kpd_flatness (%)           10 or less      3.42 met          1.54 met        1.70 met        2.77 met
mssf          sharing (%)                95 or more      78.93 missed      99.11 met       99.10 met       99.09 met
mssf          update_mid                 0.465 to 0.565  0.456 missed      0.516 met       0.518 met       0.509 met
mssf          trim_step (mV)             12 or less      20.60 missed      11.99 met       5.72 met        7.05 met
mssf          trim_step_control (mV)     100 or more     159.2 met         149.7 met       148.1 met       176.5 met
model (1)     bandwidth_low (MHz)        4 or more       6.42 met          not run         not run         not run
model (1)     bandwidth_high (MHz)       10 or less      7.50 met          not run         not run         not run
model (1)     peaking (dB)               1.5 or less     1.14 met          not run         not run         not run
model (1)     lock_time (us)             3 or less       2.92 met          not run         not run         not run
model (1)     loop_latency (T)           1.7 or less     2.30 missed       not run         not run         not run
model (1)     loop_gain_low (K)          0.23 or more    0.2216 missed     not run         not run         not run
model (1)     loop_gain_high (K)         0.30 or less    0.2659 met        not run         not run         not run
nonoverlap    nonoverlap_gap_lead (ps)   100 or more     183.0 met         145.7 met       206.2 met       110.4 met
nonoverlap    nonoverlap_gap_trail (ps)  100 or more     203.1 met         124.3 met       192.5 met       110.7 met
nonoverlap    nonoverlap_gap_reset (ps)  100 or more     181.9 met         149.1 met       199.7 met       112.0 met
cml_div2      vce_divider (V)            1.6 or less     0.966 met         0.887 met       0.995 met       1.033 met
cml_div2      divider_toggle             1.999 to 2.001  2.00004 met       2.00004 met     2.00005 met     2.00005 met
cml2cmos      converter_duty (%)         45 to 55        0 missed (5)      49.46 met       49.38 met       49.74 met
cml2cmos      Duty at 1.4 GHz (%)        no row          50.20             50.25           49.65           50.48
prog_counter  counter_ratio_p4           3.999 to 4.001  4.00000 met       3.99986 met     4.00001 met     4.00013 met
prog_counter  counter_ratio_p5           4.999 to 5.001  4.99998 met       5.00002 met     5.00000 met     5.00004 met
prog_counter  counter_ratio_p6           5.999 to 6.001  5.99992 met       6.00006 met     5.99994 met     6.00003 met
prog_counter  counter_ratio (P = 7)      6.999 to 7.001  6.99994 met       7.00010 met     6.99995 met     6.99998 met
tspc_div2     feedback_duty (%)          48 to 52        49.72 met         49.86 met       49.77 met       49.88 met
out_buffer    vce_buffer (V)             1.6 or less     1.380 met         1.213 met       1.289 met       1.388 met
out_buffer    buffer_swing (mV)          300 or more     444.9 met         373.7 met       335.7 met       466.0 met
monitor_fe    monitor_front_end (count)  0               0 met             0 met           0 met           0 met
============  =========================  ==============  ================  ==============  ==============  ==============

(1) Extracted ring. (2) The range runs from band 0 at Vlo to band 15 at Vhi. (3) The row holds
at tt only, so the figure gates nothing here. (4) The run at 125 C was voided by an ngspice
error in its operating point, and the runs at -40 and 27 C read 55.24 and 55.55 uA and 22.81
and 24.54 ns (failure note 113). (5) The output does not toggle at 2.2 GHz.

Five blocks miss a row at a crossing. The comb misses at every crossing, as design review R-11
found. At fast_hot_low and ss_bcs band 0 starts at 1.783 and 1.679 GHz, so 1.6 GHz lies in no
band. At slow_cold band 15 reaches 2.836 GHz, short of the search's guard over 2.8 GHz, and at
ff_wcs two bands overlap by only 21.06 %. The ring's gain spread misses at every crossing, as it
does at the CI corners. The filter misses sharing, update and trim step at slow_cold, where R1
C1 reads 27.4 ns and the master keeps 17.5 % of its last sample (19.1 ns and 2.3 % at tt,
section 4.2): at mid-rail its switches have little overdrive there even with the PMOS wells at
Vmid, which raised the sharing from 68.88 % and cut the memory from 29.4 % (failure note 115).
Its trim step holds at the other crossings, 11.99 mV at fast_hot_low. The model bench at
slow_cold holds bandwidth, peaking and lock time, and misses the latency and K rows as it does
at slow (key crossing_model).
The control reference settles in 21.76 ns at slow_cold against 20 ns. The converter stops
toggling at 2.2 GHz at slow_cold, while it still gives 50.20 % at 1.4 GHz, about the most that
the divide-by-2 hands it there (the ring tops out at 2.836 GHz). The ring with the V2I takes
21.36 mW at ff_wcs, over the 20 mW that holds at tt. These stand in signoff/pending.

The target ends in failure, because the bias bench gives no figure at ss_bcs. Its first run,
at commit 0767a38 (2729 s), gave the same figures except for the vco bench at slow_cold, where
band 0 at Vlo ran too slowly for the bench's 14 ns runs and the run gave no figure (failure
note 112).
