=====================================
Design failures
=====================================

Each entry is a failure met while designing, with its cause and its fix.

1. Behavioural loop rings for 30 cycles
=======================================

The first behavioural loop (benches/behavioural, trim code 4, alpha = 0.4) settled with a
ring of about 30 reference cycles and a decay of about 110 ns. Each phi2 leaves master and
slave at the same voltage, and R1 C1 (10 ns) forgets only 57 % of it during phi1, so the
slave moves by alpha times 0.57 of the error each period instead of alpha. With a loop gain
of 0.28 a period the poles sat at 0.91. The 2.8 GHz run now starts at the smallest slave
(trim code 0, alpha = 0.67), which settles in about 20 periods. The trim map must be taken
from the z-domain model with this memory term in it.

2. Bias mirror in triode
========================

The first hv PMOS mirror of the bias cell (w = 1 um, l = 4 um) needed about 2.3 V of Vsg, so
the mirror fell into triode, Q2 saturated and the Vbe/R branch starved. The hv PMOS gives only
about 9 uA at 1 V of Vsg for W/L = 5. The mirror now uses w = 10 um, l = 2 um.

3. Bias core HBTs over vce_max
==============================

Q3's collector sat at Vbe plus the follower's Vgs, 1.66 V at the slow corner and -40 C, and
Q2 at vcc less one Vsg. Collector resistors (52 kohm on Q3, 26 kohm on Q2) and a wider
follower bring the worst case down to 1.48 V.

4. Bias bench without an operating point
========================================

The bench holds a second bias copy on a supply ramp. With that ramp at exactly 0 V the
operating point of the steady copy failed at several corner and temperature points, although
each copy converges alone. The ramp now starts at 1 mV.

5. Bias current rose with temperature
=====================================

The first resistor ratio gave a current that rose 1.7 % from -40 to 125 C. A larger Vbe/R
share (R1 24.9 um, R2 87.5 um long) leaves a bow of 0.2 to 0.35 % and centres the corner
spread on 50 uA.

6. Divider tail current moved with the clock
============================================

The divider tails swung by 30 % at twice the clock rate, and the output low level drifted by
0.2 V in each half period. Cbc of the tail collectors coupled into the 2.5 kohm mirror node.
A 0.5 pF cap_cmim on that node holds the tail within 4 %. The output buffer has the same cap.

7. Short rppd resistors read low
================================

rppd at w = 2 um and l = 0.6 um gave 112 ohm instead of 200 ohm, so the divider tails ran at
0.77 mA. The head resistance adds about 34 ohm at w = 2 um and 64 ohm at w = 1 um. Short
resistors are now sized from measured R(w, l).

8. Converter latched on its input
=================================

A weak cross-coupled pair on the converter's input inverters latched them, and 0.3 V of input
could not flip it. The pair now sits after the second inverters.

9. Converter stuck low at the slow corner
=========================================

At ss, 125 C and 1.14 V the 1u/2u input inverters had a gain of only 1.3, and the output
stuck low at 2.2 GHz. The first stage is now 2u/4u and the coupling caps 96 fF.

10. Converter duty high
=======================

With an ideal input the duty still ran 1.2 to 1.9 % high at every corner, because the
self-biased stage clips asymmetrically. A wider driver NMOS (2.5 um) brings it to 49.4 to
50.5 %.

11. Counter divided by 6 at P = 7
=================================

At ff, 125 C, 1.14 V and a 0.64 GHz clock the counter divided by 6 with P = 7. The b input
sat on top of each cell's first-stage pull-down stack, whose inner nodes charged up and then
shared charge into the floating-low latch node while clk was high (0.47 V), which flipped the
state. The select input now sits on top and b at the bottom in both cells.

12. Final divider duty 50.5 %
=============================

The state node of the TSPC divide-by-2 rose through two stages and fell through one. A wider
evaluation stack and a weaker third-stage pull-down bring the duty to 49.7 to 49.9 %.

13. XOR output stuck high
=========================

The output NMOS of the XOR had drain and source swapped, so xo never fell. It was reconnected.

14. Negative non-overlap gap
============================

Long-channel gap inverters in a chain swallowed the short window pulse, so phi1 returned
before phi2 fell. Cross-coupled gates, in which each phase waits for the delayed fall of the
other, replaced the chain.

15. Kpd collapsed at the ends of the lock range
===============================================

When the phi1 gap reached past 0.15 pi of the XOR edge, the master lost part of the shortest
or longest XOR pulse. Both XOR inputs now pass through equal long-channel delay lines that
centre the XOR edge in the gap and track the clock delays over the corners. phi2 is 0.2 to
0.5 ns wide so that the whole gap fits.

16. Kpd spread from the sampled RC
==================================

Sampling an RC-filtered XOR at a fixed instant weights the last XOR edge exponentially, which
gives about 35 % of Kpd spread at R1 C1 = 10 ns. A pull-down resistor in the XOR output makes
the master discharge 1.25 times slower than it charges. An RC model then predicts 2 %, but the
transistors give 12 % at tt and 28 % at the slow corner. This row is still open.

17. Incomplete charge sharing
=============================

With a 2u/4u phi2 switch the charge shared in a 0.3 ns phi2 was incomplete, the effective
alpha was 0.14, and the loop settled by only 12 % a period. A 6u/12u switch with larger
phi2 drivers gives an effective alpha of 0.32 at trim code 4.

18. Dummy switches doubled the ripple
=====================================

Half-size dummies on the phi2 switch gave 13.2 mV of vctrl spike against 7.0 mV without,
because phi2 and phi2b do not switch at the same instant. They were removed.

19. Control references slow at the slow corner
==============================================

With a 6.4 kohm divider and 3u/6u switches the forced vctrl settled in 24.9 ns. A 5.1 kohm
divider and 4u/8u switches bring it to 19.7 ns.

20. Loop operating point did not converge
=========================================

The whole transistor loop failed its operating point (gmin and source stepping both failed),
although every block converged in its own bench. Floating nodes of the held capacitors and
the dynamic TSPC stages have no DC path, and the bias core has a zero-current state. A
1 Tohm shunt on every node (rshunt) was not enough once the ring cell changed, and a nodeset
on the bias core did not help. A 1 Gohm shunt converges. It leaks 0.6 nA from the held
control node, 12 uV a reference period against a step of about 1 mV, and its time constant
on a 5 fF dynamic node is 5 us, so it stands as a numerical aid only. At the fast corner the
operating point with the ring kick still failed, while the same deck without the kick
converged. Longer iteration limits (itl1 = 1000, itl2 = 200) let it converge with the kick at
every corner.

21. Resistor-loaded ring hardly tuned with tail current
=======================================================

The first ring, resistor-loaded stages with tail-current tuning, gave d ln f / d ln I of only
0.07 to 0.26, because an RC-limited stage delay does not depend on the current. Slew-limited
loads (diode clamps, PMOS sources) left no headroom at 2.5 V. Each stage now has a
cross-coupled latch pair on iref beside its switching pair on itune, and the frequency follows
the ratio of the two currents.

22. Ring pair over vce_max at the crossing
==========================================

At -40 C the pair HBTs reached 1.9 to 2.0 V of Vce at the crossing. Two Vbe less the swing
holds only for a fully switched pair. At the crossing both devices conduct, with Vbe of the
follower plus Vbe of the pair across them. A diode between each follower input and its pair
collector brings the worst case to 1.33 V at the fast corner.

23. Band switches turned themselves off
=======================================

The floating switch nodes of the band bank charged to the gate voltage through PSP gate
leakage and turned the switches off, so the bank had no effect. Each element has a 40 kohm
keeper to vss. Because the switch node now sits near vss, an sg13_lv_nmos with a 1.2 V gate
serves, and the ring has no level shifters.

24. Summed tuning currents would not simulate
=============================================

iref and itune were first summed by a wire inside the ring cell, which would not simulate.
Each now has its own mirror with a series pin resistor.

25. V2I tails in triode
=======================

A W/L = 5 diode put the V2I reference pin at vcc less 1.5 V and pushed the tails into triode
at the slow corner (slope flatness 9 %). A W/L = 40 diode and tails give vcc less 0.92 V and
2.3 %.

26. Ring kick at the slow corner
================================

An initial condition of 2.5 V on a ring load node that cannot reach vcc at the slow corner
stopped the operating point. The kick is now 2.3 V and 2.1 V.

27. Transistor loop oscillated
==============================

The first whole transistor loop at tt did not lock. vctrl swung from 0.35 to 0.81 V with a
period of about 25 reference cycles and a growing amplitude, while the same loop with the
stand-in ring and dividers had settled. The ring's tuning mirror carried a 19.7 kohm, 2 pF
filter and 450 um2 of tail gate, which put a pole near 1.3 MHz inside a loop meant for about
7 MHz. The tuning mirror now has no filter and 0.5 um tail devices with a quarter of the gate
area, which moves its pole to about 60 MHz. The 4 MHz filter stays on the latch mirror, which
carries no loop signal.

28. Loop still ringing after 0.5 us
===================================

With the stand-in ring and the transistor detector and filter, the loop rang for the whole
run and read 57 ppm of lock error. Incomplete charge sharing in the short phi2 and the master
memory put the poles near 0.9 a period. A 30 fF fixed slave part in place of 165 fF raises
alpha at trim code 0 from 0.69 to about 0.86, and the same run then reads 9.5 ppm and 4.5 ps
of TIE (make loop-swap CELLS="xor_pd nonoverlap mssf ctrl_ref", tt). Doubling the phi2
switch as well gave the same lock error with more ripple, so it was not kept.

29. Comb moved out of the settings
==================================

The fast tuning mirror lowered the ring frequency by about 3 %, and 2.8 GHz fell above the
top band at the slow corner (margin -11.5 % of a band). A 36 fF cross capacitor in place of
44 fF moved 1.6 GHz below the bottom band at the fast corner (margin -14.4 %). The corner
spread of the comb leaves little room, and 40 fF is the value between. The bands run at
every corner is the check.

30. Feedback divider bench window too short
===========================================

After the simulator options changed, the divide-by-2 bench started one period later and its
fifth rising edge fell outside the 66 ns run, so the duty measure failed. The run is now
80 ns long.

31. Loop unsettled at tt after the comb moved
=============================================

With the 40 fF cross capacitor the band search at tt still picks band 11, but the loop now
locks at vctrl = 0.59 V instead of 0.44 V, where the ring's gain is lower and the preset is
18 mV off the lock point. The loop rings at about 0.9 a period and reads 61.5 ppm of lock
error and 21.8 ps of TIE over the last 20 cycles of the 0.5 us run, against 7.05 ppm and
7.88 ps before. This is not fixed yet. The slave bank, the trim preset and the vctrl preset
are to be set from the z-domain model, and the rows stand in signoff/pending.

32. Comb and settling in conflict
=================================

With the 44 fF cross capacitor of note 29 the tt loop reads 7.05 ppm and 7.88 ps, but 2.8 GHz
lies above the top band at the slow corner, so the loop cannot lock there, and the vctrl of a
loop that slips cycles at that corner can carry a reference spur near the -33 dBc limit. With
40 fF the bands rows hold at every corner and the loop locks at every corner, but the tt loop
has not settled after 0.5 us (note 31). The release keeps 40 fF, the configuration whose
every row was measured. The way out is a comb with more reach at the slow corner and a loop
whose settling does not depend on where in the band it locks. Both are still open.

33. Lost-lock flag cleared one cycle late
=========================================

The first register block turned a write of 1 to the lost_lock bit into a registered pulse, so
the flag cleared one reference cycle after the write. A read issued right after the write still
returned the flag set, and the logic bench failed its write-one-to-clear check. The clear now
acts at the edge that takes the write.

34. Ring fit runs aborted at a coarser step
===========================================

The first fit script capped the ring runs at 50 steps a cycle of each band's own top
frequency, 15.6 ps at band 0. ngspice stopped most of those runs with "timestep too small" in
the converter and bias HBTs at 0.06 to 0.1 ns, at the end of the 100 ps start-up kick. Every
ring run of the fit now uses a 7 ps cap, which ran all 48 points and the control step without
a stop, at 0.72 CPU-seconds a simulated nanosecond at tt.

This changed with commit b39237e. Each ring run of the fit now takes its own cap from the
corner's comb, at 50 steps a cycle or more, and a run stopped in the kick is repeated (note 80).

35. Slow tuning path of the first ring
======================================

The control step of the fit (band 8, Vlo to Vhi at 6 ns, schematic of the first landing at tt)
shows the ring frequency following vctrl after a dead time of 0.29 ns and then with a lag of
3.45 ns. In a loop that updates vctrl once a period this adds about 0.37 of a period to the
latency, so it cannot stay under 1.7 periods. The model carries the dead time and the lag as
fitted from each corner's own step run, so a faster tuning path shows in its latency.

36. Ring gain compressed across a band
======================================

At the first landing the V2I moved only the tune tail, and the ring gain fell from 0.15 to
0.11 per volt across band 8. The ring follows the ratio of tune to latch current, and the log
of one current bends where the log of a ratio of two opposite currents does not. The V2I now
steers one degenerated pair between the tune and the latch tail. Its ratio slope is flat to
0.3 % from Vlo to Vhi (v2i bench, tt), and the ring gain within a band to about 7 % (vco bench,
band 0, tt and slow).

37. Ring frequency spread over the corners
==========================================

The ring at band 8 ran at 0.80 and 1.24 of tt at the slow and fast corners. Runs that moved one
factor at a time from tt (ring deck, band 8, Vmid, schematic) gave 0.934 and 1.077 for rppd,
0.926 and 1.088 for cap_cmim, 0.969 and 1.031 for the HBT, 0.967 at 125 C and 1.016 at -40 C,
and under 0.5 % for MOS and supply. The ring frequency is set by R C, and the tail current level
does not move it (20 % more current in both tails moved it by 0.2 %), so no bias current made
of the same passives can take the R C spread out. The V2I tails now carry a zero-sum term, PTAT
into the tune tail and Vbe/R out of it, with the reverse on the latch tail. The tune-to-latch
ratio rises when hot, which is where the slow corner sits, and the shift at the band 8 centre
came down to 0.89 and 1.15 (bands bench, slow and fast). This rests on the corners pairing slow passives with heat. The slow-cold and
fast-hot crossings will see the R C spread with the temperature term working against it, and
they have not been run.

38. Ring gain fell at the hot corner
====================================

With the temperature term of note 37, the gain at band 0 was 0.414, 0.346 and 0.269 per volt
at -40, 27 and 125 C (ring deck, tt process). The latch is weaker when hot, and the raised
ratio lowers the ring's own gain further. The V2I reference resistor is now rsil, whose
3100 ppm/K lowers both tails when hot and raises the V2I gain there. The same runs gave 0.336,
0.339 and 0.309 per volt.

39. Band bench halves did not agree
===================================

The first bands run failed its settling check at band 0, where the two halves of the window
differed by 0.27 %. The period still rose 1 % over the first 12 ns because the tune mirror
gate, with 90 um2 of tail gate behind a 41 uA diode, settled with a 2.5 ns time constant after
the ring started. Tail devices of 0.3 um in place of 0.5 um settle within 4 ns, and the halves
now agree to 0.05 %. The same change shortens the tuning lag of note 35.

40. Band bank too slow to simulate
==================================

The first sg13_hv_nmos bank, with a keeper on each switch node, a decoder at vdd and a level
shifter on each line, took about 10 ms of CPU a time step. An rppd keeper costs about twice an
sg13_hv_nmos in the solver. Each element now switches both of its caps to vss, so a switch
that is on holds its own node and no keeper is needed, and the decoder is one ratioed stage at
vcc whose pull-down networks take the vdd-level bits directly.

41. Start kick stopped some bands runs
======================================

At the fast corner 1 to 4 of the 32 bands runs stopped with "timestep too small" in an HBT of
the bias core or the ring during the 100 ps start kick, with every kick shape that was tried,
while no bias node moved by more than 0.4 mV. The gear method also stopped 2 runs at tt. A
5 to 7 ps step cap ran every failing case, but at every run it would cost about 40 % more CPU
time. The bench keeps trap at 50 steps a cycle and repeats a run that stops, once, at a 5 ps
cap. It prints how many runs it repeated, and a second stop fails it.

42. Ring over its power budget
==============================

With 1.6 mA in each stage, 0.4 mA followers and 0.3 mA output followers, the ring and V2I took
24.2 mW at band 0 and tt, against 20 mW. Tails of 1.33 mA with 397 ohm loads, which keep the
swing, 0.3 mA followers and 0.25 mA output followers bring it to 19.4 mW (vco bench, tt).

43. Reset started while phi2 was still on
=========================================

The first sequencer for the integrate-and-dump master started rst from a delay tap and held it
off with a delayed copy of phi2. When the tap came before phi2 had risen, the delayed copy was
still low and rst and phi2 overlapped, which would reset the slave. Every edge of phi1, phi2
and rst is now a tap of one inverter line, so their order is fixed by construction, and the
stage lengths set the gaps.

44. Master kept its last sample through node m
==============================================

With the master reset but node m (the junction of Ra, Rs and the phi1 switch) left floating
in the window, m carried about 50 fF charged to the last sample into the next phi1. The memory
read 0.5 ns after phi1 closed was 23 % at tt. Node m is now reset to vmid with the master, Rs
moved to the master side behind a phi1 switch, and faster rst drivers give 3.9 % at tt, 4.3 %
at slow and 2.6 % at fast (mssf bench).

45. Kpd fell near 0.85 pi at the slow corner
============================================

At the slow corner the slope of the sampled curve dropped by 30 % over 0.81 pi to 0.83 pi,
although the fb edge reached the detector output 170 ps before phi1 opened. The XOR output
fell in 200 ps, the Rb switch turned off 100 ps after xo through a minimum inverter, and node
m settled through a 6u/12u phi1 switch. A faster XNOR and output stage, a complement for the
Rb switch through a matched transmission gate, and a 10u/20u phi1 switch bring the slow-corner
spread to 6.0 % (mssf bench, slow).

46. Sharing read above 100 %
============================

The first pair of slices for the sharing figure ended at different levels, and the switch
charge, which moves with level, read as 101 % at code 0. The pair now starts from levels that
both share to Vmid, so the charge cancels, and the update is taken from a second pair that
keeps the level-dependent part.

47. Rs loaded the forced master
===============================

With Rs tied from vmaster to vss, the hold paths of ctrl_ref carried 5 uA, and the forced
master sat 44 mV below Vhi. Rs now opens with phi1, and the forced master is within 0.1 mV of
vctrl (ctrl_ref bench, tt).

48. Forced control settling at the slow corner
==============================================

Slave forcing switches of 2u/4u, sized for the new 0.8 pF slave, settled Vmid to Vhi in
24.0 ns at the slow corner against 20 ns. Switches of 4u/8u settle in 15.6 ns, and the fixed
slave capacitor is 15 fF smaller to keep the update at code 0.

49. Operating point of the delay lines
======================================

The 22-stage tap line and the detector delay lines needed gmin stepping, about 1300
iterations a run, which was most of the CPU time of a 2 ns sharing run. Operating point hints
for the state with ref and fb low bring every operating point to under 50 iterations.

50. Control range set by the slow corner
========================================

R1 C1 spreads by +23 % and -20 % over the corners, so the sampled curve and Kpd spread with it:
0.303, 0.347 and 0.396 vdd/pi at slow, tt and fast. The curve at 0.15 pi and 0.85 pi reads 0.401
and 0.613 of vdd at slow but 0.361 and 0.639 at fast. Taps taken from the typical curve would put
the locked fb edge inside the phi1 gap at the slow corner, so Vlo and Vhi sit at 0.395 and 0.605
of vdd. With the lock offset and the master memory that the mssf bench measures at the slow
corner, the slow curve puts the locked phase at about 0.18 pi and 0.82 pi there (estimated from
the curve, not run in a loop). The control range is 0.21 vdd, not the 0.26 vdd of the typical
curve, and Kpd still spreads 1.3 over the corners, which the loop gain budget must carry.

51. Transistor runs from a start kick were not in lock
======================================================

The first two-run loop bench started each transistor run from the ring's start kick with vctrl
preset. On the first landing's ring (tt, loop open, 7 ps cap) the output frequency rose by
3200 ppm over 200 ns after the kick while the floating nodes of the switched-off band elements
charged up, and a restart of the same state at a 1.8 ps cap drifted by another 2800 ppm in
30 ns, because the tuning input fell 2 mV in 16 ns there (3.8 mV at a 1 ps cap). A vctrl preset
taken from any other run was then far outside the 0.3 mV that 20 locked cycles tolerate. The
transistor runs now restart from every ring-side node of a 160 ns open-loop run at 7 ps, and
each run takes its vctrl preset at its own step cap, the locked run from a 14 ns rerun at
1.8 ps. On the present ring, restarts of one state at 7 ps and 1.8 ps agree within 40 ppm, and
the shared part of the mirrored step runs stays within 3 ps over 10 cycles (loop bench, tt).

52. One step run read the correction with the wrong sign
========================================================

On the first landing's blocks (tt, 40 ns warm-up) the error of the step run grew from -214 to
-237 ps over 10 cycles, because the ring drift moved fb by 250 ps in that time, and the sign
check failed on a loop that corrects. The step is now run twice from the same state, with the
reference 0.02 of a period later and earlier. Half the difference is the step response, which
the sign check and the model comparison use, and half the sum, the preset error and any drift,
is printed beside it.

53. Loop latency over 1.7 periods at low lock phases
====================================================

The model bench at commit 0aa6ada (schematic fits at each corner) measures 1.84 periods of
latency at tt, 1.99 at slow and 1.68 at fast, against the 1.7 that the plan sized the loop
for. From the small-step response the latency follows 1.75 - (lag - divider - phi2) / T,
where lag is the fb delay behind ref at lock, divider the 0.7 to 1.3 ns from the ring edge to
fb and phi2 the 0.6 ns from the ref edge to the middle of the sharing. It therefore grows as
the lock phase falls, and N = 20 at the slow corner locks at 0.25 pi. Bandwidth and peaking
still hold (5.2 to 8.8 MHz, 0.62 dB at most), so this is not fixed yet. A shorter divider
path or an earlier phi2 lowers it everywhere, and the row stands in signoff/pending.

54. Master model fitted along a flat valley
===========================================

The sampled curve of the MSSF bench is nearly straight over 0.15 pi to 0.85 pi, so a fit of
both time constants, both XOR drive levels and the delay found fits of equal quality with
very different time constants, one of them with its low level at the 0.5 V bound below
ground. The fit now takes the time constants that the MSSF bench measures while the XOR holds
still and fits the delay and the two levels, which lands within 0.3 mV rms of the curve at
every corner in the model bench at commit 0aa6ada. The model's phi1
window has sharp edges, so near 0.15 pi its Kpd drops to half where the transistor curve
falls by about 10 %. K is therefore taken only over the lock points that the band check lets
through, two counts inside each end of a band.

55. Bias core moved by the CML edges at the locked run's step cap
=================================================================

The locked run of the loop bench (tt) starts from the 7 ps warm-up state with 40 ns of 1.8 ps
prerun, and vctrl still climbed 6 mV in its 22 cycles while the fb phase slid by 90 ps (lock
error 440 ppm, TIE 85 ps). Restarts of one state for 30 ns show why. At a 7 ps cap the bias
node q3 and the PTAT pin of the V2I stay within 0.01 mV, at 3.5 ps q3 rises 0.96 mV, and at
1.8 ps it rises 2.69 mV with iptat 1.3 mV and the CML tail pins 1.4 mV lower. The shift grows as
the step falls, so the current spikes of the divider and buffer tails reach the shared bias
core, and the V2I's 50 ns PTAT filter carries the shift into the tuning ratio over about
70 ns. This is not fixed. The locked run cannot start at the steady state of its own step cap
in the bench's time, and the lock and TIE rows stay open. A bias core that the CML tails cannot
disturb (cascoded or filtered tail mirrors) would take the slow drift out of the locked run.

56. Saturated start-up HBT moved the bias core with the step cap
================================================================

The drift of note 55 comes from the bias cell itself and not from the CML tails. The bias
cell alone, with the bias bench's diode loads and nothing switching, was run from its
operating point at tt and 27 C for 3 ns (schematic). Node a fell 0.28 mV at a 7 ps cap,
1.02 mV at 1.8 ps and 5.2 mV at 0.25 ps, while the start-up node st went from 8.3 mV to 8.7,
9.6 and 15.9 mV. The transient therefore has no small-step limit that matches the operating
point. Q4, which sensed the core for the start-up, was starved by the 1 uA pull-up M14 and sat
at a Vce of 8 mV, deep in saturation, where the kit's HBT model draws a base current from a
that depends on the time step. Without Q4 the cell holds its operating point within 1 uV at
7 and 1.8 ps, and a 1 pF capacitor on st left the drift as it was.

Q4 is replaced by M15, an NMOS copy of M11, which holds st at 5 to 12 mV in triode once the
core runs. The cell alone now holds its operating point within 1 uV at 7, 1.8 and 0.5 ps, and
the bias bench still starts from the vcc ramp at tt, slow and fast at -40, 27 and 125 C.
Open-loop restarts of one warm state of the loop bench (tt, band 13, vctrl 0.521 V, 30 ns,
schematic) moved the bias nodes as listed below, from their mean over 1 to 5 ns to their mean
over 25 to 30 ns.

========  ===============  ===============  ===============
Cap (ps)  q3 (mV)          iptat (mV)       ictat (mV)
          before / after   before / after   before / after
========  ===============  ===============  ===============
7         -0.003 / 0.000   +0.009 / 0.000   0.000 / 0.000
3.5       +1.466 / 0.000   +0.522 / 0.000   +0.024 / 0.000
1.8       +4.092 / 0.000   +1.442 / 0.000   +0.068 / 0.000
========  ===============  ===============  ===============

Against the 7 ps restart in 8 ns windows, the ring of the 1.8 ps restart fell from -34 to
-211 ppm over the run with Q4 and stays between -33 and -45 ppm with M15. The remaining offset
is mostly the ring's own step error at 7 ps, which the prerun at the locked run's cap takes up.

The core current rises a little because Q4's base current no longer loads a. In the bias bench
idiv moves by +0.07, +0.19 and +0.51 % at -40, 27 and 125 C (tt) and by up to +0.72 % at slow
and 125 C, iptat by up to +0.50 % and ictat by 0.03 % at most (old and new cell in the same
decks). The ring at band 13 and Vmid runs 0.029 % faster at tt and 27 C and 0.12 % faster at
slow and 125 C (ring deck with bias, V2I and loads, 7 ps cap, 12 ns). The vco bench at tt
moves from 3.2017 to 3.2026 GHz at Vmid and its gain spread from 7.14 to 7.11 %. The CML
benches take their reference currents from sources and do not change.

57. Transistor runs started while the detector still carried an fb edge
=======================================================================

The loop bench at slow read a lock error of 158.81 ppm and a TIE of 32.0 ps against 25 ppm and
8 ps, in the sign-off run of commit 7141a6c and again in ``signoff sim signoff/tulip_span.toml
loop --corner slow`` on the same commit (schematic, same figures to the last digit). tt met
its row at 17.7 ppm in that sign-off run. In the slow locked run the fb offset rose from 3147 to
3173 ps in three periods and then crept down to 3141 ps, still moving 0.3 ps a period at the
end, while the held vctrl fell 6.6 mV at the first update from a preset that the run's own mean
later matched within 0.07 mV. The mirrored step runs showed the same start: their common part
rose from 8 to 29 ps and fell back to 12 ps over 10 periods.

The transistor runs restart from a snapshot of the ring side with the filter side at its
operating point, so t = 0 must find no edge in flight on the filter side. The bench put t = 0
in the middle of the stretch from the fb falling edge to the next ref edge. The detector's
ten-stage input lines and output stage pass an edge to the master about 1.1 ns late at slow
(the settling run's master keeps charging 1.1 ns after the fb fall). With the slow corner's
lock phase of 0.32 of a period that stretch is 1.8 ns, so t = 0 came 0.9 ns after the fb fall,
and the operating point settled the lines with the edge already through. The master began to
discharge about 0.3 ns early, its first sample came out 14 mV low, and the first update kicked
vctrl 6.6 mV down. At tt the lock phase of 0.15 leaves 3.5 ns, and the start was clean.

The runs now start in the middle of the stretch from 1.3 ns after the fb falling edge to the
next ref edge (0.47 ns at slow), and the bench fails if that stretch is under 0.3 ns. On the
same slow fit the common part of the step runs stays between 5.9 and 7.4 ps over the 10
periods, and the step response itself is unchanged (model error 1.5 %). A slow run with the
locked run stretched to 26 periods (the same commit with that one change) read 31.99 ppm and
6.35 ps: the start error was gone, and what was left is the steady drift of note 58. The
locked run stays at the plan's 22 periods. In the sign-off run of commit 1036bb4, which has
this fix, slow reads 27.25 ppm and 5.52 ps, and tt 16.29 ppm and 4.11 ps.

58. Band-bank drains of the off elements creep under the ring swing
===================================================================

With a clean start (note 57), the locked run at slow still slides. Over the 26-period run of
that note the fb offset fell at a steady 0.32 ps a period from the third period to the last,
and the held vctrl fell 0.025 mV a period, so the loop was tracking a ring whose free-running
frequency rises about 0.65 ppm a nanosecond (0.32 ps a period times K of about 0.2, over
10 ns). It reads 31.99 ppm over the last 20 of 26 periods and 27.25 ppm over periods 2 to 22
of the same run, against 25. The open-loop prerun shows the same rise once the slave's own
droop of 20 uV/ns at 125 C (0.025 mV a period is the loop replacing it) is taken out: -53 ppm
over its 22 ns window, of which the droop accounts for about -62 ppm.

The likely cause is the band bank. An off element's switch has no keeper, so its drain node
floats on the switch junction, and the ring swing coupled through the element pumps that node
through the junction on each negative peak. In the slow prerun the drains of the off elements
of band 15 rise 50 to 72 uV/ns, and the ring load nodes 50 to 62 uV/ns. The rising drain
reverse-biases the junction further, which lowers the element's off capacitance and speeds the
ring; a first estimate (15 elements, about 1.8 fF/V of off capacitance each) gives a few ppm
a nanosecond, enough for the drift seen. Band 15 at the slow corner has all 15 elements off and
the hottest junctions. Two other slow paths were looked at. The ring HBTs' thermal nodes move
by tens of microkelvin a nanosecond in the same window. The V2I with the bias cell alone (slow,
400 ns) answers a common step of 4.5 mV on vctrl and Vmid, as the locked run's preset makes,
with a slow part of under 1e-4 of its current ratio.

Not fixed here. A keeper from each drain to the complement of its gate (a high-value rppd, so
an off drain sits at vcc and an on drain at vss) would pin the off drains and shrink their
junction capacitance, which moves every band and must be sized with the comb (bands bench at
the three corners and under mismatch). The lock row at slow stays open with its figure.

59. Locked run measured before its start had died out at fast
=============================================================

In the sign-off run of commit 1036bb4 the loop bench read 27.14 ppm at fast against 25 (tt
16.29, slow 27.25 for the cause of note 58), with a TIE of 6.44 ps. Its fb offset rose 8 ps over
the first 9 periods of the locked run and then moved 0.8 ps over the last 12, so the miss is the
start and not a drift (fast runs at -40 C). The settling run's stand-in ring and divider put
the lock phase about 8 ps from the transistors': the mirrored step runs' common part rose
6.5 ps in the same way. The locked run has the plan's fixed 22 periods and measures from its
third, with no settling test before the measured 20, which the plan asks for. Not fixed here.
Taking the lock phase from the step runs' common part before the locked run starts, or
running the locked run until a settling test holds, would remove it; the first costs the step
runs' time on the bench's critical path, the second 80 to 110 CPU-seconds a period.

60. Keepers on the off band-bank drains, first tried and reverted
=================================================================

Note 58 was checked on the ring alone: the ring deck (benches/ring.cir with the divider's
CMOS converter left out) at slow, band 15 and a fixed vctrl of 0.62 V behind 1 kohm, 120 ns
at a 1.8 ps step cap, frequency over 10 ns windows. Without keepers the ring rose 0.72 ppm a
nanosecond from 20 ns to the end, 147 ppm in all, with no sign of slowing, while the off
drains that started at 0 V from the operating point were pumped below ground. That is the drift
that the loop tracked at slow. With a keeper on each off drain (sg13_hv_pmos, w 0.3 um, l 2 um,
its gate on the switch gate, so it conducts only while the element is off and holds the drain
at vcc) the same run rose 67 ppm over the first 40 ns after the kick and then moved less than
0.1 ppm in each 10 ns from 70 ns on, and the band moved 0.27 % up. The ring deck took 1032
CPU-seconds with keepers against 756 without.

With the keepers the bands bench met its rows with more room (overlap 35.7, 34.0 and 30.3 % at
tt, slow and fast, 32.3 to 40.1 % under mismatch; setting margin 22.1, 31.1 and 18.2 %; top of
band 15 at slow 2.859 GHz), and the model rows moved little (latency 1.72, 1.885 and 1.723
periods; K 0.192 to 0.330), all in the sign-off run of commit 1cddcb3. The loop did not: in the
same run the locked run read 30.86 ppm and 6.85 ps at tt and 77.75 ppm and 15.47 ps at slow
(fast unfinished when this was written), against 16.29 and 27.25 ppm before. The warm-up ring
in the whole loop deck still fell 95 ppm at tt and 57 ppm at slow over its last 22 ns, and
the common part of the mirrored step runs drifted 8.7 and 15.5 ps over 10 periods, so the loop
tracked a drifting ring again, now downwards. What drifts in the loop deck and not in the ring
deck was not found; note 63 is one difference (the loop deck's ring is not kicked). The
keepers, and the stand-in change of note 61 that went into the same run, were reverted. Every
run in the loop bench also took about 1.8 times its earlier CPU time, the settling run without
any keeper as well, so the machine was slower in that run; the keepers' own share is the 37 %
of the ring deck above.

61. Settling stand-in with one divider delay for both fb edges
==============================================================

The settling run's phase-domain ring (benches/behavioural/ring_phase.sp) puts fb's falling
edge half a cycle after its rising edge, both behind the divider's rise delay. The TSPC stage
delays the two edges differently: the divider deck of the fit (benches/fit_divider.cir at
P = 7, run on its own) gave 509.7 ps from the divided clock to the fb rising edge and 493.2 ps
to the falling edge at tt, and 366.4 and 355.8 ps at fast. The XOR detector averages both
edges, so the transistors would lock with the rising edge about half the difference away from
where the stand-in puts it, the size of the start error of note 59. A stand-in with the fit's
fall delay as well went into the run of note 60 with the keepers, and was reverted with them,
since that run cannot tell the two changes apart. It is to be tried again on its own.

62. Warm-up operating point lost under KLU at tt
================================================

The first clean-clone CI run with the keepers of note 60 (commit 8ada6f8, since reverted)
stopped the loop bench at tt: the warm-up, the first run of the whole loop deck from an
operating point (band 12, vctrl 0.648 V), ended with "Transient op failed" after a singular
matrix at an internal node of an rppd in the output buffer. The same deck without ``.option
klu`` found the operating point at once, and slow and fast found theirs under KLU. The loop
bench keeps KLU, which runs its transient in three quarters of the default solver's time, and
repeats once with the default solver any run whose operating point fails under KLU; the CPU
time of both attempts counts. Checked on the failing warm-up deck, cut to 0.5 ns: the KLU
attempt took 115 CPU-seconds to fail, and the repeat went through. The repeat kept the tt
warm-up going in the run of note 60, and stays in the bench after the keepers were reverted;
no run needed it in the sign-off run of commit 1036bb4.

63. The loop deck's start kick lands on two floating nodes
==========================================================

Found while reading the warm-up deck of note 62. The loop bench takes its start
kick from the ring bench's line ``Ikick xvco.a1n 0 pulse(...)`` and prefixes the third field
with ``xpll.``, which was right while that line read ``Ikick 0 xvco.a1n``. Since the ring
bench's kick was turned round (commit 093932e), the loop deck has carried ``Ikick xvco.a1n
xpll.0``: a current source between two new top-level nodes that only rshunt ties to ground,
and no kick on the ring. The warm-up rings all the same, as far as can be told started by the
operating point's numerical imbalance: its frequency over the last 22 ns, without which the
bench fails, was read at every corner in the sign-off run of commit 1036bb4, so no figure rests
on the kick. The loop bench now prefixes the second field, so the kick lands on xpll.xvco.a1n
and the warm-up starts from it (commit 6109366). Kicks have stopped fast runs before (note
41); the fast warm-up with the kick ran through (loop bench, fast, commit 6109366), and the
three corners are run together in the sign-off run.

64. The locked run at 1.8 ps kept CI past its time
==================================================

The landing of the stop before this one timed out in CI at 7200 s: its sign-off stage ended,
and the faults were still running. The loop bench was its longest run, 49 to 62 minutes of
wall time a corner under full load (sign-off run of commit 1036bb4), and its 22-period locked
run at a 1.8 ps cap, with a 40 ns open-loop prerun at that cap, was 2236 to 2773 of its 4041
to 4985 CPU-seconds. The same decks ran at about 1.7 times those CPU times on this machine
later (loop bench, fast, commit 6109366: the settling run took 496 s against 302), so a
machine's speed alone moves the sign-off run by that much. At 1.8 ps the whole deck costs
about 10 CPU-seconds a simulated ns, and at 7 ps about 3.8 (the step runs of the 1036bb4 run),
since Newton needs more iterations a step but far fewer steps.

The locked run now restarts from the same warm-up snapshot as the step runs, at the warm-up's
own 7 ps cap, so no run changes its cap and the prerun is gone, and it runs beside the two
step runs. Its presets are the step runs'. At the fast corner, 30 periods from that start
(loop bench, commit 6109366, schematic) read 3.56 ppm of lock error and 1.06 ps of TIE over
the last 20, against 27.14 ppm and 6.44 ps before: the fb offset at each ref edge rose 7 ps
over the first 7 periods from the stand-in's lock phase (note 61), settled by period 14 and
then moved 0.68 ps in 20 periods, where the 1.8 ps run had measured from its third period.
The locked run now has 26 periods, so that 6 take the start. The bench took 3049 s of wall
time and 5355 CPU-seconds there, the warm-up 1113 and the locked run 1837, on the slower
machine.

The plan asks for a 1.8 ps cap in the measured periods. Whether 7 ps changes the figures was
checked by halving the step: the fast locked deck of that run was run again at a 3.5 ps cap
from the same snapshot. The ring runs 0.12 % slower at 3.5 ps, so the loop moved vctrl 4.06 mV
from the 7 ps preset (1236 ppm) and the fb offset rose 48 ps over the first 7 periods; this
start, not the step, put 13.6 ppm and 3.22 ps into the last 20 of 30 periods. Over the last 13
periods, where both runs have settled, the two caps give 1.53 and 0.69 ppm of lock error, 0.57
and 0.60 ps of TIE, 0.256 and 0.249 mV of ripple, -59.2 and -59.5 dBc of spur, 465.4 and
466.2 mV of swing and 36.64 mW of power each (loop bench, fast, commit 6109366, schematic; the
3.5 ps run took 2699 CPU-seconds against 1837). So within one run the figures do not depend on
the cap, while the ring's frequency does, and every transistor run is to start at the cap of
the state it starts from. The plan's cap stands in signoff/pending (key
locked_step) until its review takes up the change.

65. Keepers on the off band-bank drains, with the kick on the ring
==================================================================

With the loop deck's kick on the ring (note 63) and the locked run at the warm-up's cap (note
64), the keepers of note 60 were tried again in the loop bench at slow (commit 6109366 with
the keepers, schematic). The locked run read 0.095 ppm of lock error and 0.21 ps of TIE over
its last 20 of 30 periods, against 27.25 ppm without keepers (sign-off run of commit 1036bb4);
its fb offset at each ref edge moved 1 ps in the first 3 periods and then less than 0.1 ps in
the last 20. The warm-up still fell 57.5 ppm over its last 22 ns, which the closed loop
absorbs. The keepers stay (commit b2f650e), and the stand-in's fall delay of note 61 is still
to be tried on its own. With the keepers and a 26-period locked run, the loop bench read 0.63
ppm and 0.47 ps at tt and 0.64 ppm and 1.44 ps at fast (commit b2f650e, schematic); at tt the
warm-up's operating point failed under KLU and was found by the default solver (note 62), and
at fast one band-search ring run was repeated at 5 ps. Those runs took 3774 and 4418
CPU-seconds and 34 and 42 minutes of wall time, with two benches side by side on the machine.


66. Sign-off run still near the CI limit
========================================

The clean-clone run of commit e04cf78, with the loop bench of note 64 and the keepers of note
65, took 4027 s in its sign-off stage, and its fault stage had run 15 minutes alone and 24 more
beside the next run when it was stopped, its tt and slow reruns done. The stop before had timed
out in CI at 7200 s, after about 100 minutes for its own run here, so the CI machine ran it at
least 1.2 times slower. signoff starts the eight bands jobs first, and the loop
benches only as they end (16 minutes in); the fast loop bench then took 50 minutes, of which
its warm-up ran 24 minutes of wall time for 17.5 minutes of CPU, because the model's fits and
the loop benches' own fits and settling runs shared the cores with it. The faults then rerun
the bands and model benches at three corners.

The ring points of the bands bench and of the fits now run in two ngspice sessions side by
side, so that the six bands and model reruns of the fault stage can use all eight cores. That
changes no waveform: the bands bench and the model bench at tt gave the same bands table, fit file and
figures as the run of e04cf78 (commit d2d15e1, signoff sim at tt). Commit d2d15e1 also niced
the loop bench's fits, settling run and step runs, and that was wrong: in its clean-clone run
the niced fits and settling run took 30 minutes at every corner while the warm-up took 15 to
21, so the transistor runs started 9 to 15 minutes later than the warm-up allowed. The loop
bench's runs are at normal priority again, and only the model bench's fits are niced, since
the model bench ends long before the loop bench (commit 14a6acb, not yet timed in a sign-off
run).


67. Extracted ring slower than its estimate
===========================================

The first drawn vco cell (layout/vco.py) passed DRC and LVS at its first sign-off, and its
extracted ring ran at 0.90 of the schematic at band 0 and Vlo, 0.85 at band 8 and 0.79 at band
15 and Vhi (bands bench at tt in a worktree with the vco's layout key, against the sign-off run
of commit e04cf78). The estimated wire loads of the schematic were 12 fF on each ring node, 2
fF on each follower output and 1 fF on each collector and tail node. The extraction gave 27 to
30 fF on the ring nodes, 7 fF of it between the two nodes of a stage, 17 to 20 fF on the
follower outputs, 2.3 fF on the collectors, 6.1 fF on the switching-pair tails and 5.2 fF on
the latch tails. A frequency loss that is the same period added at both ends of the comb is a
fixed capacitance: the extracted ring lost 0.079 ns of period at band 15 and 0.081 ns at band
0, which the cross capacitor of each stage can give back. With it cut from 28.5 to 10.5 fF the
comb returned to 1.372 to 3.318 GHz at tt, but the fast overlap fell to 20.1 % against 25 %,
because the top bands had narrowed to 6.4 % (note 68).

The comb for the extracted ring is found but not in the design: a cross capacitor of 13.5 fF
with the tracks of note 68 gave setting margins of 37.7, 22.4 and 16.0 % and overlaps of 31.0,
31.0 and 26.0 % at tt, slow and fast, from 1.378 to 3.376 GHz at tt, with band 15 at slow
reaching 2.890 GHz and band 0 at fast starting at 1.570 GHz, and overlaps of 26.9 to 34.7 %
over five mismatch samples at tt (bands bench in a worktree of commit cfb00c2 with the layout
key, extracted). The model bench on that ring was stopped before its fits were done. It stays out of the
design because every bench that simulates the extracted ring costs 34 % more CPU per ring run
(a 6 ns band 15 run at tt took 30.3 s extracted against 22.65 s on the schematic, one thread,
same load), which would take the sign-off run past CI's time limit (note 69).


68. Differential follower outputs on adjacent tracks
====================================================

The six follower outputs run from stage to stage on Metal3 tracks over the whole column, so
that the three connections have equal lengths. At a 1 um pitch with the two outputs of a stage
side by side, each output carried 17 to 20 fF, 7.5 fF of it to its partner, which swings
against it and so counts twice. With the cross capacitor at 10.5 fF, leaving out only those
coupling capacitors raised band 15 at tt from 3.109 to 3.508 GHz and its width from 6.7 to 8.0
% (a ring deck made by hand outside the project's benches, at tt, on an edited copy of the
extracted netlist). The tracks now have a
1.6 um pitch and 0.3 um width, and the partners lie three tracks apart, so that each track's
neighbours are outputs of other stages, 60 degrees off its phase. Each output now carries 13.5
to 14.6 fF, 2.7 fF of it to its partner (most of that inside the stage cell), and band 15 at
Vhi rose from 2.643 to 2.765 GHz at tt with the cross capacitor of the schematic (the same
hand-made deck, layout of commit f529867).


69. Extracted ring against the CI limit
=======================================

The extracted vco netlist holds 1,362 coupling capacitors between 161 nets, and every ring run
on it costs about 34 % more CPU than on the schematic with its 24 wire-load capacitors. KLU took
back about half of that (25.95 s against 30.3 s for the run of note 67). The bands bench took
1538, 1494 and 1921 CPU-seconds at tt, slow and fast on the extracted ring, with other runs
beside it, against 953, 1001 and 1328 in the sign-off run of commit e04cf78. The
landing before took 6160 s of CI's 7200, and the bands, model and loop benches, with the fault
stage's reruns of the first two, are most of it. The benches of signoff/tulip_span.toml
therefore still simulate the schematic with its estimated wire loads (spice/vco_estimated.sp),
and the drawn cell is signed off alone in signoff/vco.toml, until the loop bench's cost comes
down (signoff/pending, keys layout and loop_cpu_time).


70. Estimated wire loads on top of the kit's pre-layout parasitics
==================================================================

The ring of the benches (spice/vco_estimated.sp) added estimated wire loads to MOS devices that
keep the kit's default pre_layout=1, which itself adds gate overlap and fringe capacitance for
wiring not yet drawn. The extracted devices carry pre_layout=0, and their wiring comes from the
extraction. With every extracted capacitor taken out, the extracted devices ran band 15 at Vhi
at 5.498 GHz against 4.888 GHz for the schematic's (hand-made ring deck: the bands bench's deck
at tt with the cell swapped, 7 ps cap, KLU; cross capacitor 13.5 fF). Of that 12.5 %, 1 % came
from the tail mirrors, whose 12 and 4 fingers the extraction splits into devices of their own
(design review D-7); the rest was the pre-layout estimate counted twice on the bank switches,
whose drains hang on the ring nodes through the elements when they are off.

The benches' ring is now a stand-in built from the drawn netlist (commit 5b6085f): its MOS
devices take pre_layout=0, couplings of 0.3 fF or more between switching nodes (the two ring
nodes of a stage, ring node to each bank drain, collector and follower, follower pairs and
neighbouring follower tracks, tails) stay capacitors between them, and the rest of each node's
extracted capacitance goes to vss, all from the extraction of the layout with the 13.5 fF cross
capacitor. In the same hand-made deck at tt it ran at 0.990 of the extracted ring at band 0,
0.986 at band 8 and 0.980 at band 15 (Vlo and Vhi alike), for 169 CPU-seconds over the six
points against 176 for the old estimate with the 28.5 fF cross capacitor and 203 for the
extracted netlist. Its frequencies lie within 1.2 % of the old estimate's at those points, so
the comb, the fits and the loop move little. A first stand-in that sent each node's whole
capacitance to vss, but for the couplings across the ring pair and the follower pair of a
stage, ran 13.4 % under the extracted ring at band 15 and Vhi with pre_layout=1, and 10.3 %
under with pre_layout=0; keeping the couplings between switching nodes with pre_layout=1 left
it 5.9 % under. A coupling between two nodes that swing together is no load, and the
pre-layout estimate is no wire.

The drawn ring's bench (benches/vco_drawn.sh) now runs the stand-in beside the extracted ring,
and row standin_agreement of signoff/vco.toml judges the largest error at band 15 and Vlo, band
15 and Vhi and band 0 and Vhi. The first stand-in put its wire loads into the kit's cparasitic,
which the capacitor corner scales by 1.1 at slow and 0.9 at fast, while the extraction's
capacitors are nominal at every corner. Its largest error was -2.01 % at tt, -4.46 % at slow
and +1.32 % at fast (run of signoff/vco.toml at commit 6714739), and on it the model bench at
slow found band 15 spanning only 414.0 to 440.9 counts (2.588 to 2.756 GHz), so the search
failed at N = 28 (model bench in the trim-map run of commit 5b6085f). The stand-in's wire loads
are now plain capacitors, nominal like the extraction's (commit 89234d2). In the hand-made ring
deck at the slow corner it then ran band 15 at Vhi at 2.853 GHz against 2.857 GHz for the old
estimate and 2.884 GHz for the extracted ring, and at the fast corner band 0 at Vlo at 1.547
GHz against 1.554 GHz and 1.567 GHz. What the comb does when the wiring itself is 10 % over
nominal is open (design review D-8).


71. Loop bench on the stand-in ring: restart too late for the earlier step, and a retried fit
=============================================================================================

In the clean-clone run of commit d4abdad, the first on the stand-in ring, the loop bench failed
at tt and at fast and passed at slow. At tt the lock phase came to 0.326 of a period (band 12),
which leaves a quiet stretch of only 0.436 ns between the detector's answer to the fb edge and
the next ref edge. The transistor runs started in its middle, 0.218 ns before a ref edge, so
the step run that moves the reference 0.2 ns earlier had its first ref edge at t = 0 and lost
it, and the step analysis found 10 ref edges where it needs 11. The runs now start in the
middle of the stretch, or earlier where the middle would leave that run's first ref edge less
than 0.1 ns after t = 0, and the bench stops with its own message where the stretch is too
short for that (commit d01d98f). At slow (quiet stretch 0.638 ns) and fast (2.05 ns) the start
is unchanged.

At fast, a ring run of the loop bench's own fit (benches/fit.sh) stopped on a timestep failure
in the start-up kick and was repeated at 5 ps as designed, but the stopped run had left
ngspice's "incomplete or empty netlist" in its session's log, which the fit's error check took
for an error. That line is now passed over where a run was repeated (commit d01d98f); any
other error line still fails the fit.

In the same run the planted fault band_elements_swapped read an overlap of -43.8 % at tt and
-45.2 % at slow, but its bands bench at fast stopped: two runs of one ngspice session stopped on
a timestep failure in the start-up kick, the session then ended with a non-zero status, and the
bench took that for a crash before its repeat of stopped runs, so the row gave no value at fast
and the fault did not count as caught. A session that ends non-zero now goes on to the repeat
where its log shows a stopped run, and the repeat and the error check decide as before (commit
f07f090).


72. Model search disagreed with the logic
=========================================

The model's band search compared exact counts with exact band limits, while the logic counts
whole cycles, rounds its table entries and checks a scaled range with a two-count guard. Over
the divide changes of the ring-scale sweep at tt, the two ended on different bands or on
different outcomes in 39 of 2412 cases, so the model's lock time did not describe the logic.
The model's search now counts whole cycles, takes the logic's step limits (8N + N/4 for a
16-cycle count, 16N + N/2 for a 32-cycle count), and applies its scaled check and its
neighbour rules. The analysis covers every band that the search can reach with a count one off
its nearest value (commits a7f843b, 4bfdfe1 and 7197b62).

73. Search failed beside a band that held the target at the ends of the comb
============================================================================

With the neighbour check of design review R-1 in place, the model sweep still ended in
search_fail in 1 case at slow and 7 at fast (model bench fits, RTL before commit 190c506).
Each had 16N equal to a stored end of a band: the top of band 15 at slow (448) and the bottom
of band 0 at fast (256). A live count one off moved the scaled range across 16N. Checked on the
stored range alone, fast still failed 4 cases, because a table entry lay one count above its
exact value. A band held in the table now holds the target when its stored range widened by one
count does, since a stored limit can be a count off (commit 190c506). After it the sweep reads
no search failure at any corner.

The logic bench's planted case gap_n16_fails put the stored ranges one count apart on either
side of 16N and expected search_fail. Under the one-count rule that target closes and locks, so
the case was renamed gap1_n16_closes and now expects lock, and a gap of three counts was added
that must fail at once.

74. Divide writes during start-up held until the self-test ended
================================================================

A divide write during the bias wait or the self-test was held until the self-test had ended,
so it locked 25 to 26.9 us after the write, against 3 us for any divide change (model fitted
at tt, RTL before commit 47197b4). A write during the self-test now starts the search at once,
and one during the bias wait starts it when the wait ends. Where the table does not yet hold a
band, only the limit on the target's side is counted live. The coverage flag then waits for a
self-test started from the register (commit 47197b4).

75. Register-port case after the shorter bias wait
==================================================

When the bias wait was cut from 100 to 10 reference periods, the logic bench's register-port
case failed. Its divide write had been timed for the longer wait and now landed in the
self-test, where a write starts the search. The case now reads its reset values inside the
shorter wait and writes after start-up has ended (commit 47197b4).

76. Bench comb too wide to show R-1
===================================

The logic bench's built-in comb has bands that reach about 4.5 % either side of their centres,
with 5.5 % between centres, so neighbouring bands overlap widely. No ring scale put the target
where the chosen band fails its guard while its neighbour holds it, and the logic before the
neighbour check passed the ring-scale sweep on that comb. A second comb of 7.1 % bands at
K = 0.21, as the ring fitted at tt, was added, and the sweep runs on both. On the narrow comb
the logic before the neighbour check left 28 of 533 cases without lock, and the present logic
none (commits 9754621 and 96a12b9).

77. First form of the bias ready measure
========================================

The first measure of ready_ns took a rising crossing of the ramped copy of the bias against its
steady copy. The ramped copy ends its supply ramp about 1 % high and falls back, so that
crossing came before the bias had settled. The measure now takes the last time that the ramped
copy comes within 0.1 % of the steady copy, from either side (commits 47197b4 and ec7b18f).

78. Warm-up drift taken for unsettled slow nodes
================================================

The loop bench's warm-up drift (-48 to -75 ppm over its last 22 ns in the sign-off run of
commit e04cf78) was read as slow nodes still settling. A 160 ns warm-up deck run alone at fast
at fixed vctrl (commit 33bfaab, 622 CPU-seconds, schematic) showed no trend beyond about 40
ppm of window noise from 10 ns after the kick. The drift in the bench is the MSSF hold sag of
vctrl, about 25 uV/ns, which the restarts preset away. The warm-up was cut from 160 to 100 ns,
and the bench prints the ring's drift at fixed vctrl as warm_ring_drift_ppm (commits e906830
and 89d7703).

79. Ring frequency depends on the step cap by about 0.1 %
=========================================================

With a step cap per ring run, the fit's ring points at fast moved by up to +0.11 % at the low
bands, whose caps became coarser, and by up to -0.14 % at band 15, whose cap became finer
(model bench at fast, commits 33bfaab and 9ddd1df, schematic). In the bands bench, a run
repeated at a 5 ps cap after a stop in the kick reads 0.1 to 0.15 % lower than at about 51
steps a cycle, which is up to 1.5 % of a band (band 8 at Vlo at fast, commit 33bfaab). The
measured frequency therefore depends on the cap by about 0.1 %, and this is not corrected.
Every run keeps 50 steps a cycle or more. Cutting the fit's runs from 4.5 and 5.5 ns to 4.0
and 5.0 ns moved ring points by up to 99 ppm, so the lengths were kept.

80. Kick stops move with the step cap
=====================================

The runs that ngspice stops on a timestep failure in the start-up kick (note 41) depend on the
cap. With the caps set per corner from the comb, runs at tt stopped as well (band 0 at Vlo,
band 5 at Vhi). The bands bench now repeats a stopped run at each of its stages, and the fit
repeats one at 5 ps or at 5/7 of its cap (commits 95f746d and b39237e).

81. Bench script edited while it ran
====================================

A bands bench run broke when its script was edited in the same worktree while the run was in
progress. bash reads a script as it executes it, so the rest of the run came from the edited
file at the old byte offset. A bench script must not be changed while it runs.

82. Trim step deck: floating control-reference nodes and the step cap
=====================================================================

The trim step deck (benches/mssf_trim.cir) closes one filter slice under the Vmid hold. The
self-test's Vlo and Vhi entries leave the lower branch nodes of ctrl_ref at Vlo, and they float
there until the release joins them to master and slave, which moves vctrl by -14.2 mV with the
slave's branch at Vlo and -7.5 mV with it near vctrl. The deck starts those nodes at Vlo, the
furthest from Vmid that a closure can find them. At the default reltol a 50 ps step cap moved
the step of code 7 back to 0 by 2.4 mV. The deck sets reltol to 1e-4, which keeps the reads
within 0.3 mV of a 5 ps run at about half the CPU of a 10 ps cap (commit ac27399).


83. Trim step over its limit after the hold-first sequence
=========================================================

With the trim applied under the Vmid hold and the loop released two periods later, the trim
step deck still read 20.6, 17.0 and 18.3 mV at tt, slow and fast against 12 mV (commit
f5ea4ba), each at code 7 back to 0. Three causes were found. The 0.5 um idle ties pulled the
freed element plates up too slowly, so the largest plate was still at 0.23 V of 0.60 V at the
release and drew charge from the floating slave. The release itself kicked vctrl, because the
last hold switches were unbalanced NMOS against PMOS and the lower branch of ctrl_ref, left at
Vlo by the self-test, joined the slave. A trim up draws its charge from the decoupled vmid
node, which is still 6 to 7 mV low two periods later.

The first attempt, 2 um idle ties, gave 13.0 mV at tt, every step back down flattening to
about -8.9 mV. The second added NMOS as wide as the PMOS on the last hold switches and joined
the lower branch only under code 01, which gave 9.25 mV at tt and 8.78 mV at slow but 12.58 mV
at fast, where hold1b from a minimum inverter rose about 110 ps after hold1 fell and the PMOS
opened while the slave was still recovering from the NMOS kick. The third drove hold1 from a
4/2.4 um inverter, timed the NMOS gates through an always-on pass gate to match hold1b, and
added a 1 um dummy on vslave driven by hold1b. The bench then read 6.18, 7.26 and 8.15 mV,
with sharing, update, Kpd spread and the control settling still met (commit bbd3e5b,
schematic). The vmid droop on a trim up is left, and sets the slow corner's figure.


84. Loop bench at fast with two local fit points
================================================

In the clean-clone run of commit c7286a6 the loop bench stopped at fast before its settling
run with fewer than three ring points of band 10. The loop's own fit asks for band 10 at Vlo,
Vmid and Vhi and at three points about the lock estimate, and the fit runs only the first of
two voltages within 10 mV of each other. The estimate plus 30 mV (0.6326 V) lay 2.6 mV from
Vmid (0.6299 V), so the local split of the fit, which kept points at exactly the wanted
voltages, held two. Each split now keeps the ring point nearest each wanted voltage within
10 mV, so the local fit takes Vmid in place of the point not run (commit 7a2ebea). At tt and
slow no two voltages fell that close in the same run.



85. Step-fit latency read short of the model's own
==================================================

The loop bench compared the latency fitted to the transistors' mirrored step with the model's
open-loop tap centre and read 0.118 to 0.209 period short (clean-clone run of commit 7a2ebea).
Period by period the model's master samples matched the transistors' within 0.1 to 0.4 mV and
its phi2 transfer within 0.03 ns at tt. The fit itself reads the model's own mirrored step
0.096, 0.129 and 0.049 period short of its tap centre at tt, slow and fast, because the master
samples 0.35 ns after ref on the previous period's fb edges and sample 0 already sees the ref
step, a time shift that the fitted loop cannot express. The model now prints the same fit of
its own mirrored step, and the row compares fit with fit: -0.058, -0.080 and -0.069 period on
the saved transistor runs of that CI run (commit af7e2f4). The rest, 0.06 to 0.08 period, is a
slave update 0.01 to 0.02 higher in the loop than in the filter bench and about 0.3 ns more
from vctrl to the counted ring edge, neither yet traced to a device.


86. Gain spread read from half-band secants
===========================================

The ring and V2I spread rows took two half-band secants, each equal to the slope at a quarter
point, so they read half the slope change across a band (design review R-6). They now take
local slopes from the parabola through Vlo, Vmid and Vhi. The ring's row went from 6.84 to 8.02 %
to 13.68 to 16.06 % and now fails (commit 8a8313c, vco bench, schematic). The deck also lost
digits when a frequency passed through a control-block string (five significant digits), so it
reads each run's vectors from that run's plot.


87. Locked run at 1.8 ps from a 7 ps snapshot
=============================================

`make locked-step` reran the loop bench's locked deck of the clean-clone run of commit 7a2ebea
with a 1.8 ps cap. Spur, ripple, swing and power moved by less than 0.8 dB or a few percent, but
the lock error rose from 3.26 to 37.1 ppm at slow and from 0.94 to 24.8 ppm at fast, and the
preset error reached -829 and +1611 ppm. The snapshot and presets are the steady state at the
warm-up's 7 ps cap, so the finer cap starts the ring off its lock point and the measured window
still holds the pull-in. A 1.8 ps figure of the settled loop needs a warm-up and presets at that
cap, or a longer lead-in; pending key locked_step stays.


88. Comb sized on the stand-in ring
===================================

The benches simulated a stand-in for the drawn ring, its netlist with the extraction's wire
loads lumped, which ran 1 to 2 % slower than the extracted ring and was compared with it only at
band 15 and at band 0's Vhi. At fast, band 0 at Vlo on the extracted ring starts 2.06 % under
1.6 GHz, short of the 2.78 % that the band search's guard needs (design review R-4). Every bench
now simulates the extracted ring, and the comb was re-sized on it: the band elements rose from
20.9 to 10.2 fF to 21.7 to 10.1 fF and the cross capacitor fell from 13.5 to 13.0 fF, which
widens the comb at both ends. In the model fit of `make trim-map` at commit 6aa3702 (extracted),
band 0 at Vlo at fast runs at 1.5451 GHz, 3.43 % under 1.6 GHz, and band 15 at Vhi at slow at
2.8736 GHz, 2.63 % over 2.8 GHz, against guards of 2.78 and 2.45 %. The project row comb_guard
now holds both ends to the guard on the bands bench.


89. Band search failed at the edge of band 0 on a live count
============================================================

After the comb was re-sized, the model bench's sweep at fast ended two cases in search_fail
while band 0's table range held the target: a divide write in the bias wait and one early in
the self-test, both to N 16 at ring scales 1.036 and 1.037 (`make trim-map` at commit 6aa3702,
extracted ring). With the table empty the search counts one limit live, and band 0's lowest
count landed one over 16N. A stored limit was already widened by the one count that it can be
off, but a live one was not. The live limit is now widened by its own count, two units of the
doubled 8-cycle window, and the sweep ends with no such case at tt, slow and fast on the same
fits. A band that holds the target only within that count and does not lock is still caught by
the lock timeout.


90. Filter noise from the whole loop deck's operating point
===========================================================

A first .noise of the filter side used the whole loop deck at its operating point (tt,
schematic, band 12). With ref low and phi1 closed there, vmaster settled at 0.1 mV and vctrl at
12 mV, far from the lock point, and the noise analysis stopped on too many iterations without
convergence. The bench now runs the filter cell alone with every switch closed and the master
reset to Vmid, which puts the switches at their mid-rail bias.


91. ISF kicks six cycles apart
==============================

With the kicks six target cycles apart, the last single kick (23/24 of a cycle late) was
followed by the first check kick (no offset) only about six ring cycles later. The four
crossings fitted from two cycles after that kick then reached past the check kick, and the
loop model refused the run (ISF run at tt, schematic). The kicks are now seven cycles apart, and
the model still refuses any kick whose fit overlaps the next one.


92. Mirror inputs read at the tuning pins
=========================================

The first jitter estimate turned every device's noise voltage at a tuning pin into a pin current
by dividing by the pin's impedance. Each pin feeds its mirror diode through a 5.9 kohm rppd, so
the diode's own noise moves its gate and hardly the pin current, and the reading counted it 5.5
to 12.7 times low in power (7.41, 8.86 and 5.99 ps at tt, slow and fast, clean-clone run of
commit 080d9fe). The estimate now reads the tuning path at the mirror gates and refers each
device through the transimpedance from its pin to that gate. It gives 11.67, 12.46 and 10.00
ps, over the specification's 10 ps at tt and slow.


93. A follower's ISF from 24 kicks
==================================

The follower node's ISF has two peaks about a tenth of a cycle wide. With 24 kicks a cycle, one
pair of neighbouring kicks straddled a peak, and a check kick between them read 31 % of the peak
away from the line joined between them, so the model refused the run (`make jitter` at tt,
commit 4833474). The kicks themselves agreed with their own linearity. The follower's run now
takes 40 kicks, beside the load node's run of 24, and its check kicks lie within 6.5 to 12.7 %.


94. Devices of the extraction that no rule places
=================================================

The extracted vco holds plain capacitors for its wire loads and 1e15 ohm resistors with which
the sign-off ties floating nodes down. The device placement knew only the kit's subcircuits and
stopped on the first of each. Plain capacitors carry no noise and are now left out, and the ties
form their own source, read at the first stage's load node, which the table prints (under
1e-7 ps).


95. The filter's sample integrated from 1 Hz
============================================

A filter sample taken as the whole output noise of the node with its switch closed counted the
small capacitances behind the switches up to 10 THz (124 and 203 uV at tt against the 97 and
72 uV of kT/C). Integrated only over the node's own roll-off from 1 Hz, it met kT/C at tt, but
at slow the junction leakage through the simulator's 1 Gohm node shunt is no thermal noise, and
the slave read 200 uV. The estimate now takes kT/C of the capacitance that the AC run reads at
each switch opening (0.47 pF on the master and 0.80 pF shared at tt), which holds whatever
resistance charged it.


96. A dead band closed the loop and read as covered
===================================================

Driven with band 13 dead at N = 28, the last search step counted band 13 at zero and kept its
bit, so the chosen and the counted band were both 13. The scale, the sum of band 13's stored
limits, was then zero, every scaled term was zero, and the pass test (0 >= 0) held. The loop
closed on the dead band and the lock timeout set search_fail 2.6 us later. With band 8 dead the
coverage flag still read 1, because it only asked whether some stored range held each setting
(design review T-6, T-7). A zero count, a zero scale or an empty span now fails a band, and the
coverage flag also needs every band to span a positive range and to read at least three counts
above the band below. The new bench cases dead_band8_coverage_flag, dead_band13_from_reset and
dead_band13_write_in_bias_wait fail on the logic of commit f5f7d4b and pass on the present
logic (logic bench of commit a9ea9be on both).


97. Raw and scaled ranges mixed in the both-fail rule
=====================================================

When both the chosen band and its neighbour missed their guards, the check judged "holds" on the
chosen band's stored range and on the neighbour's scaled one (design review T-8). A first bench
case on a comb of geometric bands did not show it: the search then ends on band 1 with band 2
as the neighbour, and the old rule happened to take band 1. The failure needs the scale estimate
between 1.0139 and 1.0158, with band 2 chosen. The overlap comb of the logic bench therefore
puts band 2's Vmid count at 258.5, below the middle of its span, and plants band 3's Vlo entry a
count low (272 for 272.7), as a self-test may read it. With the ring 1.25 and 1.5 % faster than
at the self-test the old logic then set search_fail with the loop open, and the present logic,
which judges both bands the same way (failure note 98), locks on band 1.


98. First band read after the live count
========================================

The band check read the chosen band from the sequencer's band output when it made its decision.
Where the table did not hold the band, the neighbour's live count had already moved that output
to the neighbour, so the check could close the loop on a band that it had not chosen (design
review T-9, narrow comb at scale 1.0226, band 1 stuck at band 0's frequency, N = 16 written in
the bias wait: closed on band 1, search_fail 321 periods after the write). The first band is now
latched when the check starts. The case stuck_band1_p4_lock locks on band 2.


99. Same divide value rewritten in lock
=======================================

A write of the divide value already held opened a locked loop for 114 periods (design review
T-10). The register block now passes a divide write on only when the value changes or the loop
is not locked. The bench's override cases had relied on a rewrite to start a search with the
overrides, so they now enter that search through N = 16, which the forced band fails.


100. Self-test after a search opened the loop that the bench was reading
========================================================================

A divide write in the bias wait now leaves the self-test to run after the search, as does a
self-test start written there. The band boundary cases write in the bias wait and read the
output frequency two windows after lock. By then the self-test had opened the loop and the
frequency was 42 % low, so both cases failed. They now check the band after the first lock and
again after the self-test's own search, and read the frequency two windows after that lock.


101. Signal used before its declaration
=======================================

The band check's validity test used half_span above the line that declared it. Verilator
accepted it and the logic bench passed, but Icarus refused to elaborate the design, so the reset
test failed to run. The declaration was moved up with the other state of the check.


102. Scaled range alone missed targets that the ring reached
============================================================

With "holds" judged on the scaled range widened by one count alone, as design review T-8
proposed, the model bench at fast (`make dynamics`, commit e2ba7c8, extracted ring) ended three
cases of the main sweep in search_fail at scale 1.039 while band 0's table range held 16N (N = 16
from N = 20 and 24 and a write midway in the self-test), so lock_us rose from 2.83 to 80 us, and
seven cases of the drifted-table sweep at band 0's edge did the same. On an unmoved ring the
stored Vlo of band 0 read 257 against 256.48 exact, and the scale, 568 / 567 from the live count
of band 1, moved it to 257.45, beyond the one count. The stored limit carries one count of
error and the scale another, through the live count. Three rules were run on the fits of that
run:

The misses of each rule are listed below. A drifted case counts as covered either when a band's
range in whole counts holds 16N or, as row drift_failures counts it, when a band's exact range
does.

============================================  ==============  ==============  ==============
Rule for "holds" when both guards miss        Main sweep      Drift, counts   Drift, exact
============================================  ==============  ==============  ==============
Scaled range, one count wider                 3 at fast       7 at fast       1 at fast
Scaled range, two counts wider                none            none            none
Scaled or stored range, each one count wider  none            4 at fast       1 at fast
============================================  ==============  ==============  ==============

Two counts on the scaled range cleared both sweeps at every corner, but it closes the loop on
the logic bench's planted gap of three counts at N = 16 (case neighbour_gap3_n16_fails), which
must fail at once, so the third rule was taken. Its one miss at fast is a table written at ring
scale 1.058 and searched on a ring 2 % slower, where band 0 reaches 16N at N = 16 only 0.07 count
inside its Vlo end (255.93). It stood in signoff/pending (key drift_failures) until the fits
moved with the filter of failure note 115, since when no drifted case misses.


103. Flow bench clearing its run folder
=======================================

The first flow bench cleared every log in its run folder before the flow started, and so also
removed command.log, which signoff opens there for the command's output. The flow and the
timing ran to their end, and ``signoff sim`` then stopped on the missing file. The bench now
removes only the files that it writes itself.


104. Tuning tails out of headroom at the low vcc and high vdd crossing
======================================================================

A first flat V2I took its tail mirror (the diode under Rs's follower and both tails) at
96 um / 2 um for flicker. At the slow corner with vdd at 1.26 V the diode's Vsg left the
follower only about 0.1 V, so n sat 78 mV under vdd and s times vdd rose by 6.2 % from 1.14 to
1.26 V (v2i bench at slow with vdd at both limits, schematic, branch tuning). At 160 um / 1 um
n stays within 29 mV of vdd there and the rise is 2.9 %, against 2.7 % for the first build.


105. Tail mirror pole under 150 MHz at 0.6 um inputs
====================================================

Mirror inputs of 12 um / 0.6 um into 72 um / 0.6 um outputs at 164 uA put the tune mirror's
pole at 193 MHz at tt and 142 MHz at slow (a .noise and .ac deck of the bias, V2I and mirror
with the tails held at 0.6 V, schematic). At 0.55 um it is 160 MHz at slow, and at 0.5 um
198 MHz.


106. Long tail mirror does not fit the ring stage
=================================================

The tune and latch tail devices lie under each stage's HBTs, 3 um fingers in a 3 um strip. At
0.55 um the 72 um tune tail needs 6 um fingers, which makes the stage 26.1 um tall against the
23.7 um pitch of the two bank rows beside it. The inputs were therefore kept at 0.3 um and the
first build's density (6 um / 0.3 um into the unchanged 36 um and 12 um outputs), which leaves
the outputs' footprint and every ring node as drawn. Referred at the mirror gates, the inputs'
share of the frequency noise is about 1.5 times the 0.55 um design's in amplitude. A longer
mirror needs the tails drawn outside the stages, with the tail nodes routed to them.


107. Bias-line corners lowered by resistance
============================================

The V2I's two bias-line filters were taken toward 300 kHz by raising their resistors (to 250
kohm on the tail gate line and 470 kohm on the replica line), with hv PMOS switches that short
them while a settle input is high (bias bench with the ring's tail read through the V2I, tt,
schematic, branch tuning). With the wells on vcc the replica line's switch had too little
overdrive, and the line had not settled 50 ns after the ramp. With the wells on the switch's
own terminal, the gate line sat 2 mV from its mirror diode through 250 kohm (about 8 nA of
shunt and device leakage), so the bypassed and filtered states differed by 1.2 % of the tail.
The change was not kept. A lower corner needs more capacitance on the lines (about 10 pF each)
or much less leakage, and the bypass needs a settle output from the logic.


108. A flat V2I moved the comb off its settings
===============================================

The flat V2I of the tuning branch (no PTAT or Vbe/R steering, Rs in rppd, four times the
current) holds the tune-to-latch ratio at 1.000 from -40 to 125 C, but the CI corners pair ss
with 125 C and ff with -40 C, where the steering had held the ring. A fixed code then ran
about 8 % slower at slow and 4 % faster at fast. 2.8 GHz fell in no band at slow (band 15 at
Vhi 2.638 GHz, setting margin -96.9 %) and 1.6 GHz in none at fast (-5.6 %), and the model bench
stopped at both corners (bands and model benches on the extracted ring, branch tuning). The
tuning path that landed keeps the steering and scales every current of the tails and the
steering by four, with the flat ratio's tail mirrors, which leaves the comb where it was
(setting margin 31.5, 31.9 and 16.2 %, overlap 31.5, 29.4 and 27.0 %, guard 12.4, 0.15 and
0.57 % at tt, slow and fast). The flat V2I stays on that branch for the comb's re-size over the
crossings.


109. Monitor bench operating point lost under KLU
=================================================

The monitor deck at tt, band 0, was tried with ``.option klu`` to cut its CPU time, as the loop
bench does. The operating point failed at once ("Timestep too small; initial timepoint" in the
bias core's HBT, every source current NaN) after 12.5 CPU-seconds, while the default solver
found it and ran the 347 ns in 335 CPU-seconds. The monitor bench keeps the default solver.


110. Input pair and replica under one name
==========================================

The first V2I named its input pair XMA and XMB and its replica devices XMa and XMb. SPICE reads
names without case, so the jitter estimate's rules for the reference (xmb, xma) took the pair's
devices too, and its table split the pair's and the replica's noise between the rows V2I
reference and V2I pair and Rdeg (1.28 and 1.31 ps at tt). The scaled V2I names the pair XMinl and
XMint (commit b688508), and the reference then reads 0.02 ps.


111. Tuning path still settling when the self-test begins
=========================================================

The bias wait of 10 reference cycles was sized on the bias cell alone, which comes within 0.1 %
of its steady output 23 to 33 ns after the supply ramp. The ring's tails come from the bias
through the V2I's filtered bias lines (12.5 kohm and 4 pF each, two in cascade on the reference
path), and a start-up deck of the bias, the V2I and the ring's tail mirror on the ramp
(``make tail-start``, schematic) reads the tune-to-latch ratio within 0.1 % only 346 to 805 ns
after the ramp. When the first self-test window opens, 150 ns after reset, the ratio is still
up to 4.8 % off at slow and 125 C and 1.26 % at fast and -40 C. The common part of the error
(the tail 5.8 to 19.3 % off) moves the ring little, because the pins' gains nearly cancel. No
fix is in yet: the filter resistors need a bypass from reset until the bias is ready, driven by
the logic, as design review V-1 asks. A longer bias wait would cover it, but a divide write in
the bias wait would then lock more than 3 us after the write. Listed in signoff/pending (key
tail_start).


112. vco bench runs too short at slow and cold
==============================================

At slow_cold band 0 at Vlo runs at about 1.07 GHz, so the eleventh rising crossing after 4 ns
fell after the bench's 14 ns stop. The measure of tb failed, the logarithm of the frequency
made from it gave an ngspice error, and the run gave no figure (``make crossings`` at commit
0767a38, extracted ring). Each run now measures its first period, and a run whose 10.5 periods
from the first crossing end after 14 ns is repeated until 1 ns past that point. At the slowest
CI setting, band 0 at Vlo at slow (1.242 GHz), the periods end by about 13.3 ns, so no CI run is
repeated. The vco bench at tt gave every measure of the earlier deck digit for digit, with the
one new figure tpair (``signoff sim`` at tt with both decks, extracted ring). At slow_cold it
now reads a gain spread of 14.01 % and a Vce of 1.359 V (commit 3122dca).


113. Bias bench voided at ss_bcs and 125 C
==========================================

At ss devices with bcs resistors and capacitors, wcs HBTs and 125 C, ngspice's first attempt at
the bias bench's operating point stopped on an overflow ("8.27155e+282, 2 out of range for ^"),
the HBT self-heating then received NaN, and gmin stepping found the point. The run went on and
its log reads 55.50 uA and 27.58 ns, but the sign-off voids any run with an ngspice error, so
bias_current and bias_ready have no figure at that crossing (``make crossings`` at commits
0767a38 and 3122dca, schematic). The runs at -40 and 27 C and the other crossings hold both
rows. The bench is left as it is, because a start point that steers the first attempt (a
nodeset on the bias core) would change the operating-point search at the CI corners too. The
crossing stands open in signoff/pending (key crossing_bias) until the bench or the simulator
options give it a clean start.


114. Monitor run stopped in the ring's start-up kick
====================================================

In the clean-clone run of commit 5199821 the monitor bench's band 8 run at fast stopped 0.19 ns
in, during the ring's start-up kick, with "Timestep too small" in a ring HBT at the 7.66 ps step
cap, and the bench failed. The run had passed on the first tuning path. The bands bench and the
fit meet the same stop at the fast corner and repeat such a run once at 5 ps. The monitor
bench now does the same: a run that stops on a timestep failure before 1 ns, with no waveform,
is repeated once at 5 ps or 5/7 of its cap, whichever is less, its first run's time counts, and
any other failure or a second stop fails the bench. It prints stopped_runs, and a run's failure
only when the run is not repeated, because the sign-off counts any printed error line. Rerun at
fast (``signoff sim`` at commit 6e77161), band 8 ran at 5 ps and the bench read 0.169 count.


115. Filter reset and sharing short at slow silicon and -40 C
=============================================================

At ss devices with wcs passives, vdd 1.14 V, vcc 2.375 V and -40 C (the crossing slow_cold),
the model bench fitted on the extracted ring read 2.34 dB of peaking against 1.5 dB and a
latency of 2.656 periods, and a whole-loop run on transistors there, reported with the fault
and not repeated here, still rang 30 periods after its release. The mssf bench there read
68.9 % sharing within phi2, an update of 0.412 at code 4 and 29.4 % of the last sample left on
the master after its reset (commit 3e7285e, with the fit's ring estimate and run lengths for
that crossing). At mid-rail neither half of a reset
or sharing pair had overdrive there: at vdd/2, 1 um of lv NMOS with its gate at vdd reads 101
kohm and 1 um of lv PMOS in a well at vdd 231 kohm, against 18 and 29 kohm at ss and 125 C
(an ngspice operating point of one device with 1 mV across it at each corner, on the kit's
corner models, run once and not kept as a bench).
The CI corners never showed it, and the model had not been run at a crossing.

The reset and sharing PMOS (Mrp, Mmp, Mp2) now sit in n-wells tied to Vmid. With no
source-to-well bias the same PMOS reads 36 kohm at slow_cold (the same deck). With the wells alone, their
zero-bias junctions on vmaster and the lower memory moved R1 C1 by +1.5 % and K at slow by
-1.3 %, and one case of the lock-time sweep at slow (a write midway in the self-test to N = 28
at ring scale 1.081) took a window more, 3.12 us against 3 us. C1 is therefore 13.4 um square
instead of 13.6, which brings R1 C1, Kpd and the update back within 0.4 % of their earlier
values at tt, slow and fast. At slow_cold the mssf bench now reads 78.9 % sharing, an update
of 0.456 and 17.5 % memory, and the model bench 1.14 dB of peaking and 2.30 periods of
latency (``signoff sim`` at commits dd45293 and abca608).

Four other sizings were run and not kept. Each ran the mssf bench's own share, update, curve
and ripple decks on an edited copy of the filter netlist at slow_cold and tt, and the first
also the model bench at slow_cold (``signoff sim``, commit 3e7285e otherwise):

* Each PMOS well tied to its own switch's source side (Mp2's to vmaster): 80.3 % sharing,
  18.6 % memory, 1.00 dB at slow_cold, but the sharing switch's charge moved the lock offset
  at tt from -8.9 to -21.6 mV, and the well's junction on vmaster raised R1 C1 by 7 %.
* Wells at Vmid with both PMOS doubled: 84.7 % sharing and 13.0 % memory, but a lock offset
  of +34.1 mV at tt.
* Wells at Vmid with the reset PMOS doubled and the sharing PMOS at 49 um: 12.9 % memory and
  a lock offset of 0.1 mV, but the reset's charge lifted the sampled curve by 33 mV at tt.
* Wells at Vmid with both pairs 1.5 times wider, NMOS and PMOS together: 85.7 % sharing,
  12.4 % memory, 0.496 update at slow_cold and -9.4 mV at tt, but R1 C1 at tt rose from 19.1
  to 21.3 ns, lowering K at every corner where loop_gain_low already misses.

The first, second and fourth are three recorded attempts at the sharing row at slow_cold; the
best reads 85.7 %, against 95 %, and the row stands in signoff/pending (key crossing_mssf). With
only vdd/2, 0.57 V, between a gate at a rail and a channel at mid-rail, a wider gate brings its
conductance and its charge up together, so a switch that completes in the 0.29 ns phi2 of
slow_cold without moving the lock offset needs its gate driven past the rails.

The trim map regenerated on the first fix's fits (with C1 unchanged) read 1.59 dB at slow_cold
and a search failure at slow and was not kept either. On the kept filter's fits the generator
gives a map with a second gain bin, which holds the same rows but tolerates 8.8 % of gain error
and took the logic's setup slack at slow from 0.44 to 0.02 ns (flow bench at commit 2c9b714),
so the map of commit c4902d8 is kept (datasheet 6.3). On the kept filter's fits at fast two
ring runs of bands 0 and 6 stopped in the start-up kick and were repeated at 5 ps, and the mix
of caps inside one band read their top K as 0.341 and 0.333 against 0.329 and 0.323 at one
cap. The fit now runs every point of a band with a repeated run at that band's finest cap.
