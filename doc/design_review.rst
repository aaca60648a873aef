=====================================
Tulip-Span plan review
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had the requirements and the plan
only. Each finding below was a failing case worked through by hand. The table gives the fix
that the design carries and the test or run that covers it. Where that test belongs to work
that is not built yet, the row says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A held control voltage adds one reference period of delay. At the fast corner and the
       highest-gain band (fc = 7.4 MHz) the closed-loop bandwidth in z is 12.5 to 14 MHz,
       above the 10 MHz limit, and a continuous-time trim map runs the wrong way.
     - high
     - Loop and trim map sized in z. fc held at 3.9 to 5.1 MHz over bands, corners and lock
       points, control range widened to 0.15 to 0.85 vdd.
     - Model rows bandwidth_low, bandwidth_high and peaking, and model_agreement. Not built
       yet: the model is the next piece of work.
   * - DR-2
     - With R1 C1 = 2.6 ns the sampled master slope changes 3:1 over the lock range, giving
       fc from 2.2 to 10.3 MHz.
     - high
     - R1 C1 between 8 and 12 ns, Kpd within 10 % over 0.15 pi to 0.85 pi, trim uses the
       predicted lock point as well as the band span.
     - MSSF bench (Kpd at three lock points, every corner), project row kpd_flatness.
   * - DR-3
     - The band search rounds down. A third of targets land outside the chosen band, and a
       final window wide enough to accept them also accepts a target outside every band, so
       the loop closes on a rail and never locks.
     - high
     - A step clears its bit only above 16N + N/2, the chosen band must hold the target
       inside its table range less two counts, and a lock timeout of four windows sets
       search_fail.
     - Logic bench with targets across a band boundary and outside every band, row
       search_failure_reported, model lock_time. Not built yet (logic).
   * - DR-4
     - A PTAT tail current moves the tuning gain as 1/T, a spread of 1.71 against 1.3, and
       leaves 2.8 GHz without a band at the slow, cold crossing.
     - high
     - Temperature-flat bias (PTAT plus Vbe/R over rppd) for the ring tails and the V2I
       offset, so the gain is a resistor ratio. Bank sized with wire loads.
     - Bias bench at -40, 27 and 125 C (project row bias_current), bands bench at three
       corners and under mismatch. Crossing runs outside CI not yet recorded.
   * - DR-5
     - Lock detection was left out of the lock time, which reaches 3.0 to 3.1 us.
     - medium
     - 16-cycle counts for the first three search steps, lock windows aligned to loop
       closure, lock time taken to the locked bit (2.2 us budget).
     - Model row lock_time. Not built yet (logic and model).
   * - DR-6
     - 1.0 us of transistor loop at 1.8 ps steps takes 22 to 51 min a corner, and the
       fallback keeps too few cycles on transistors for the 20-cycle rows.
     - high
     - Phase error of 0.05 period and a run of 0.5 us. CPU time recorded at each corner,
       and any fallback keeps 25 or more cycles on transistors.
     - Loop bench, which prints its own CPU time (cpu_s) at each corner.
   * - DR-7
     - Swapping two adjacent band elements still overlaps by more than 25 %, so that planted
       fault passes. Fault reruns at every corner add 80 CPU-minutes.
     - medium
     - The planted fault swaps the smallest and largest elements, and each fault names its
       row.
     - The four fault entries. Not built yet, and listed in signoff/pending.
   * - DR-8
     - A pair driven by a follower on the same rail sees about 2 Vbe less its swing. At
       -40 C a 300 mV swing leaves 1.6 V across a conducting HBT.
     - medium
     - Ring swing of 0.4 V or more with a current density to suit, every conducting HBT
       below 1.6 V at -40 C and 2.625 V, divider and buffer included.
     - vco, cml_div2 and out_buffer benches (vce_max_v), project rows vce_vco, vce_div and
       vce_buffer at every corner.
   * - DR-9
     - Tail-current flicker noise is direct frequency modulation with a gain of about 600.
     - low
     - RC filter on the tail mirror, tail noise listed as its own source.
     - Jitter row with its noise-by-source table. Not built yet (model).
   * - R2-1
     - The band table is written by the self-test at start-up temperature only. After a die
       that started at -40 C warms and the ring slows by 5 %, a search for 2.4 GHz picks
       band 9 correctly but checks it against stale limits (386 counts plus two against a
       target of 384), sets search_fail and leaves the loop open. Relock and the trim's
       predicted lock point fail the same way.
     - high
     - Before the range check and the trim, the logic scales the stored limits of the
       chosen band by the live Vmid count of the search divided by the mean of that band's
       stored limits.
     - Logic bench case with the table written at one temperature and the search run after
       a 5 % shift. Not built yet (logic), listed in signoff/pending.

2. Checked and found sound
==========================

The reviewers recomputed these and found no fault: the power of about 41 mW, N = 4P with 50 %
duty, counts of 16N at 6.25 MHz resolution, the monitor carry clock under 160 MHz, control taps
that track vdd as the XOR output does, spur and TIE from 4 mV of ripple, kT/C under 0.3 ps,
acquisition from half a band step, the register map in a 6-bit address and a self-test of
about 11 us.
