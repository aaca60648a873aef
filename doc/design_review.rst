=====================================
Tulip-Span plan review
=====================================

1. Plan before design work
==========================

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
     - Loop and trim map sized in z by the fitted model. The gain window and the control
       limits were set again after the first transistor loop (P-1 to P-3).
     - Model bench rows bandwidth_low, bandwidth_high and peaking, and model_agreement from
       the loop bench, met in the clean-clone run of commit 080d9fe (bandwidth 5.11 to
       8.76 MHz, peaking at most 0.57 dB, model error at most 1.95 %).
   * - DR-2
     - With R1 C1 = 2.6 ns the sampled master slope changes 3:1 over the lock range, giving
       fc from 2.2 to 10.3 MHz.
     - high
     - Kpd within 10 % over 0.15 pi to 0.85 pi, trim uses the predicted lock point as well as
       the band span. The R1 C1 of 8 to 12 ns first chosen gave way to the reset master of
       P-1.
     - MSSF bench (Kpd at three lock points, every corner), project row kpd_flatness.
   * - DR-3
     - The band search rounds down. A third of targets land outside the chosen band, and a
       final window wide enough to accept them also accepts a target outside every band, so
       the loop closes on a rail and never locks.
     - high
     - A step clears its bit only above 16N + N/2, the chosen band must hold the target
       inside its table range less two counts, and a lock timeout of four windows sets
       search_fail.
     - Logic bench cases with band 10 two counts either side of the step limit, a target
       outside every band (row search_failure_reported) and a lock timeout. Model bench row
       lock_time.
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
     - Model bench row lock_time, from the Verilated logic around the fitted model. Stands in
       signoff/pending until a sign-off run records it.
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
     - Faults search_compare_inverted (logic_failures), v2i_degeneration_halved
       (bandwidth_high) and band_elements_swapped (band_overlap). The layout fault waits for
       the drawn vco cell (pending key fault_bank_contact).
   * - DR-8
     - A pair driven by a follower on the same rail sees about 2 Vbe less its swing. At
       -40 C a 300 mV swing leaves 1.6 V across a conducting HBT.
     - medium
     - Ring swing of 0.4 V or more with a current density to suit, every conducting HBT
       below 1.6 V at -40 C and 2.625 V, divider and buffer included.
     - vco, cml_div2 and out_buffer benches (vce_max_v), project rows vce_vco, vce_divider
       and vce_buffer at every corner.
   * - DR-9
     - Tail-current flicker noise is direct frequency modulation with a gain of about 600.
     - low
     - RC filter on the tail mirror, tail noise listed as its own source.
     - Jitter row with its noise-by-source table. Not built yet (model), listed in
       signoff/pending.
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
     - Logic bench warm_ring cases. The table is written at start-up, the ring is then made
       5 % slower, and every setting must find its band and lock. A further check requires
       that at least one setting fails on the unscaled limits.

2. First transistor loop
========================

The first transistor landing (13 cells and the whole loop at three corners) was read as a
design, from its netlists, benches, measurements and loop waveforms. One filter run at tt and
a z-domain calculation backed the first finding. The plan was corrected in its loop,
frequency plan, dynamics and bench sections. Figures in the Fix and Covered by columns name
their run, and notes are those of the Design failures document. The findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - At tt and trim code 0 the slave took 0.34 of an open-loop step in a period, against a
       capacitor ratio of 0.86. Sharing reached 0.735 in the 0.30 ns phi2, and the master
       (R1 C1 of 12 to 14 ns over a 9.3 ns phi1) kept about half its last value. With
       K = 0.31 the poles sat at 0.82 to 0.88, and the loop still rang after 0.5 us.
     - high
     - The master and node m are reset to Vmid before phi1, which left 3.9, 4.3 and 2.6 % of
       the last sample at tt, slow and fast (mssf bench, note 44). A wide sampling switch
       and a seven-element thermometer slave bank set the update, measured at every code.
       The trim map is generated from the model fitted at tt, slow and fast.
     - mssf bench rows sharing and update_mid, confirmed at three corners (commit d244d8c).
       Model rows bandwidth_low, bandwidth_high and peaking, and the loop bench lock rows,
       all met at every corner in the sign-off run of commit e04cf78.
   * - L-2
     - The ring gain fell from 0.15 to 0.11 per volt across band 8, and Kpd spread by 13 %
       at tt and 28 % at slow. With the corners, K spread well past the 1.3 that the comb
       and the bandwidth limits leave.
     - high
     - The V2I steers one degenerated pair between the tune and latch tails, flat to 0.3 %
       from Vlo to Vhi (v2i bench, tt), and the ring gain within a band to about 7 %
       (vco bench, band 0, tt and slow, note 36). A switched charge resistor flattens the
       sampled curve, and Kpd spreads 6.0 % at slow (mssf bench, note 45).
     - Rows tuning_flatness, vco_gain_spread and kpd_flatness at every corner. The spread
       of K over bands is left open (P-2).
   * - L-3
     - The whole transistor loop took 2758 to 3170 CPU-seconds a corner (sign-off run at
       commit 9a0af48), over 30 minutes, because all 500 ns ran at the 1.8 ps cap. Its
       stand-ins carried tt constants at every corner.
     - high
     - The loop bench runs the two-run scheme, with the stand-in ring and dividers fitted at
       its own corner (benches/fit.sh). The whole run stays as the loop_whole bench
       (make loop-whole), outside CI.
     - cpu_s and the CPU time of each run, printed by the loop bench: 4041, 4259 and 4985
       CPU-seconds and 49, 51 and 62 minutes of wall time at tt, slow and fast under the full
       load of the sign-off run of commit 1036bb4, most of it the locked run at 1.8 ps. The
       transistor runs now all start from the warm-up at its 7 ps cap, side by side (failure
       note 64); the sign-off run of commit e04cf78 printed 3755, 3744 and 4547 CPU-seconds
       and 42, 40 and 50 minutes of wall time. That is still over the 30 minutes a corner,
       and stands in signoff/pending (key loop_cpu_time).
   * - L-4
     - Kv was the secant from 0.4 to 0.6 vdd, which left the vctrl preset 18 mV off (about
       1950 ppm). The lock phase came from the plain XOR average, 0.2 ns off the sampled
       detector, so the start error was 0.03 or 0.07 of a period. The run had no settling
       test, and the spur used the secant gain.
     - medium
     - Lock point and band gain from a quadratic through the three fitted points nearest the
       target, lock phase from the measured sampled curve, and a settling test (fb phase
       within 0.5 ps over 8 periods). Each transistor run takes its preset at its own step
       cap (note 51).
     - Loop bench figures start_error_ui, settled_ns and preset_error_mv.
   * - L-5
     - The 45 band switches were sg13_lv_nmos, while the cap_cmim banks are to be switched
       by sg13_hv MOS. No overvoltage was found, so this is a conformance fault.
     - medium
     - sg13_hv_nmos switches that tie both capacitors of an element to vss, driven by a
       ratioed decoder at vcc (note 40). The comb was re-sized. An off switch's drain floated
       and crept under the ring swing (notes 58 and 60), so a keeper holds it at vcc while
       the element is off; with the loop deck's kick on the ring the lock row is met at slow
       (note 65).
     - Bands bench rows setting_in_band, band_overlap and band_overlap_mismatch, the last
       met under five seeds (commit 7dfdf0f).
   * - L-6
     - The bands bench measured from 1.6 ns after the kick over floor(2.3 ns / T) periods,
       one period at band 0 at tt and slow. The worst setting margin, 3.5 % of a band at
       fast, is 0.35 % of the frequency.
     - medium
     - Runs of 8 ns or more at 50 steps a cycle, 10 periods measured from 4 ns, and halves
       that must agree within 0.2 %. They agree to 0.05 % at band 0 (note 39). A run stopped
       in the start kick is repeated once at a 5 ps cap (note 41).
     - Bands bench, which prints halves_pct, fewest_periods and retried_runs.
   * - L-7
     - 290 mV of swing a cycle with 20 mV of common-mode drift read 309.7 mV, and cycles
       alternating between 280 and 300 mV read 300 mV. Both passed output_swing, which had
       26 mV of margin at slow.
     - medium
     - Swing taken peak to peak within each period, the smallest over cycles and both sides.
     - Measurement unit tests with drift and with alternating amplitude, each on either side.
   * - L-8
     - Three waveform tests read .dat files that .gitignore hides, so in a clean clone they
       passed only because the file could not be opened. With the backwards-time check
       removed or the field-count check loosened, all 53 tests still passed.
     - medium
     - The cases are committed in tests/cases/meas, each test matches its expected error
       text, and a short row and time going backwards are also tested in memory.
     - Unit tests (make test). Each waveform check was removed in turn on a clean clone of
       commit 1036bb4 and meas_tests rebuilt: without the number check 4 tests fail
       (garbled_number_in_case_fails among them), without the time order check 3 fail
       (time_going_backwards_in_case_fails among them), and without the field count check
       the test binary stops on a segmentation fault (exit 139).
   * - L-9
     - pll_core added 5 fF on xo, phi1, phi1b, phi2, phi2b, d2p, d2n and clk2, which their
       blocks already load, and vctrl and vmaster carried 15 fF each from three files. The
       slave was about 10 fF heavier than intended.
     - low
     - pll_core no longer loads xo, the phase lines, vctrl or vmaster, and since commit
       e78c678 neither d2p, d2n nor clk2, which cml_div2 and cml2cmos load at their
       outputs.
     - mssf bench and the loop runs.
   * - L-10
     - The datasheet said the loop locks at every corner while the lock rows were unmet at
       tt and slow, gave 10 ps a period of phase drift where 61.5 ppm is 0.62 ps, and called
       the swap bench fitted at each corner. Some figures named no run, and make crossings
       passed while doing nothing.
     - low
     - make crossings fails with a message while the crossing benches are not built. The
       datasheet was rewritten for the rebuilt blocks, the logic and the model (commit
       1ff045a), and its closed-loop section gives the loop bench's figures with their run.
     - Reading the datasheet at the next review.
   * - L-11
     - make check on a clean clone on a second 8-core machine ended SIGNOFF FAIL after 85.6
       minutes. The bands bench hit its 10 minutes at every corner and sample (about 4.7
       CPU-seconds a simulated ns under full load), and the loop bench its 75 minutes.
       The margins had been below 1.2.
     - high
     - Every bench prints cpu_s, and ring runs that read only a frequency use 50 steps a
       cycle or a 7 ps cap. The same decks ran at up to 1.8 times the CPU time of the
       fastest machine seen (clean-clone runs of commits 1036bb4 and 1cddcb3, and the loop
       bench at fast on commit 6109366), and the landing before this one timed out in CI at
       7200 s while its faults were running. Since then the loop bench starts every
       transistor run from the warm-up at its 7 ps cap and runs them side by side (failure
       note 64), the ring decks stop direct operating-point iteration at 100 (about 4
       CPU-seconds a run), the ring points of the bands bench and the fits run in two
       sessions side by side, the model bench's fits are niced, and the longest benches are
       listed first (note 66). Time limits: loop 300
       minutes, bands and model 90, mssf 15, logic 5, reset 2, and the 30-minute default
       for deck benches, each at least twice the largest cpu_s printed on the slowest
       machine (1cddcb3: bands 1705 s, model 1678 s, decks 479 s, mssf 264 s).
     - The clean-clone run of commit e04cf78: sign-off stage 4027 s, largest cpu_s loop
       4547 s, bands 1328 s, model 1173 s, decks 338 s, mssf 162 s, each under half its
       limit.

3. Revised plan
===============

The plan as corrected after the first transistor loop was given, with the requirements, to a
reviewer who had no part in it. Each finding was worked with numbers in z and on the comb,
and the plan was corrected again. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - At tt with a 9.3 ns phi1, R1 C1 = 8 ns weights the fb edges so that Kpd is 0.80 of
       its mid value at 0.15 pi and 1.24 at 0.85 pi, a spread of 1.55. At 13 ns it is 0.87
       and 1.14, the 13 % seen at the first landing.
     - high
     - Master reset to Vmid before phi1. It charges through Ra and a switched Rb and
       discharges through Ra (14 and 25 ns at tt by design), which cancels the weighting.
       Vlo and Vhi come from the measured curve, at 0.395 and 0.605 vdd to suit the slow
       corner (note 50).
     - mssf bench, row kpd_flatness at every corner, met at three corners (commit d244d8c).
       Kpd still spreads 1.3 over the corners (0.303 to 0.396 vdd/pi, note 50), which the
       K budget carries.
   * - P-2
     - Kpd scales with vdd while s is a resistor ratio, so the supply alone moves K by
       1.105. With Kpd and s each allowed 10 % about mid, K spreads 1.65 within one band at
       one temperature, against 1.31 for the window, and the trim moves only the update.
     - high
     - The V2I reference current is vdd over an rsil resistor, so s scales as 1/vdd. Kpd and
       the ring gain within a band are each held within 10 %. The model prints K over every
       band and every lock point that the band check accepts.
     - Model bench rows loop_gain_low and loop_gain_high. This is only partly met. s falls
       about 12 % from band 0 to band 15, so K at band 15 of the slow corner lies under 0.23
       (pending key ring_gain_window).
   * - P-3
     - At 2 periods of latency and K = 0.32, an update of 0.60 gives 10.1 MHz and 0.50 gives
       1.76 dB. Only 0.54 to 0.57 meets both, narrower than a trim step of about 0.057. At 1
       period and K = 0.2 the bandwidth falls as the update rises, so the trim's direction
       depends on the latency. One count of a 15-count band span is 7 % of gain error.
     - high
     - K is held under 0.30 and the latency under 1.7 periods by rows, with the tuning path
       fitted at each corner as a dead time and a lag (note 35). The trim map, generated
       from the model fitted at tt, slow and fast, gives code 4 at every gain and tolerates
       a gain error of 50 % or more.
     - Model bench rows loop_latency, bandwidth_low, bandwidth_high and peaking, which stand
       in signoff/pending until a sign-off run records them.
   * - P-4
     - With W = 0.0858 and the ring 1.25 times faster at fast, band 0 starts at 1.605 GHz,
       so 1.6 GHz lies in no band, and the two-count search guard needs W of 0.107 there.
     - high
     - A zero-sum temperature term on the V2I tails brought the band 8 centre to 0.89 and
       1.15 of tt (bands bench, slow and fast, note 37), and the comb was re-sized. This is
       only partly met. Steps reach 5.9 % at fast against 5.7 %, and band 15 at slow ends
       1.7 % above 2.8 GHz where 2.45 % is needed (pending key comb_guard).
     - Bands bench rows setting_in_band, band_overlap and band_overlap_mismatch. At the
       crossings where heat no longer pairs with slow passives, ``make crossings`` at commit
       3122dca misses them (pending key crossing_bands).
   * - P-5
     - The only phase step in CI was the settling run's, with ring and dividers fitted to
       the benches the model uses, so the agreement row compared the model with itself. An
       inverted loop started 0.03 ps from balance grows to only 2.5 to 7 ps in 25 cycles,
       inside the TIE limit, and 25 locked cycles took 20 to 22.5 minutes.
     - high
     - Two 10-cycle step runs on transistors at a 7 ps cap from one restart state, with ref
       0.02 of a period later and earlier. Half their difference is the step response for
       the sign check and the model comparison (note 52). A 26-cycle locked run from the same
       state at the same cap runs beside them and gives the 20-cycle rows; the plan's 1.8 ps
       in the measured cycles was checked against 3.5 ps (note 64) and stands open in
       signoff/pending (key locked_step) for the plan's review.
     - Loop bench figures step_count_ok, step_correction_sign and model_error_pct (row
       model_agreement): 1.43, 1.05 and 2.58 % at tt, slow and fast against 20 % (sign-off run
       of commit e04cf78).

4. Drawn ring
=============

The first extraction of the drawn vco cell was read against the schematic's estimated wire
loads and the comb. Each finding below names its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D-1
     - The follower outputs of a stage ran on adjacent Metal3 tracks over the whole column,
       7.5 fF apart, so each carried 17 to 20 fF against an estimate of 2 fF. The top bands
       narrowed to 6.4 % and the fast overlap fell to 20.1 % (failure note 68).
     - high
     - Tracks at a 1.6 um pitch, 0.3 um wide, with partners three tracks apart: 13.5 to 14.6
       fF an output, 2.7 fF to its partner.
     - Extracted netlist of signoff/vco.toml and the bands bench on it (note 67).
   * - D-2
     - The extracted ring runs at 0.83 to 0.92 of the schematic, so the comb sized on the
       estimated wire loads would miss 2.8 GHz at the slow corner once the ring is returned to
       the benches.
     - high
     - Cross capacitor of 13.5 fF, found on the extracted ring at three corners in a worktree
       (note 67) and in the design since commit 5b6085f.
     - The band rows on the extracted ring, since commit 6aa3702 with the comb re-sized on
       it (elements 21.7 to 10.1 fF, cross capacitor 13.0 fF, failure note 88).
   * - D-3
     - The extracted netlist costs about 34 % more CPU per ring run, and the landing before took
       6160 s of CI's 7200 (failure note 69).
     - high
     - Since commit 6aa3702 every bench simulates the extracted ring, and the clean-clone run
       of commit 080d9fe took 3226 s. The stand-in of D-6 is gone.
     - Section 10.1 of the datasheet; the loop bench's wall time stays open in
       signoff/pending (key loop_cpu_time).
   * - D-4
     - The schematic's Vce row (vce_vco) reads band 15 only. On the drawn ring the largest Vce
       is at band 0 and Vhi: 1.582 V at fast against 1.555 V at band 15, 18 mV under the
       limit.
     - medium
     - The drawn ring's bench (benches/vco_drawn.sh) reads band 0 at Vhi as well as band 15
       at Vlo and Vhi.
     - Row ring_vce of signoff/vco.toml at every corner.
   * - D-5
     - The output followers tap the buses of stages 2 and 3 only, which puts 2.2 fF more on
       their ring nodes than on stage 1's. The schematic has the same asymmetry in the
       followers' base load.
     - low
     - None yet. A dummy tap on stage 1's buses would balance the wire.
     - Extracted netlist of signoff/vco.toml.
   * - D-6
     - The estimated wire loads sat on MOS devices with the kit's pre_layout=1, which adds
       overlap and fringe capacitance for wiring not yet drawn, so the bank's switches carried
       their wiring twice. Without any wiring capacitance the extracted devices ran band 15 at
       Vhi 12.5 % faster than the schematic's (failure note 70).
     - high
     - The benches' ring (spice/vco_estimated.sp) takes pre_layout=0 and the drawn cell's
       extracted capacitance, lumped: 0.980 to 0.990 of the extracted ring at bands 0, 8 and
       15 (tt, hand-made ring deck).
     - Closed with the stand-in: the benches simulate the extraction itself (commit 6aa3702).
   * - D-7
     - The extraction splits the tail mirrors' 12 and 4 fingers into devices with their own
       junctions, where the drawn diffusion is shared. That raised band 15 by 1.0 % and band 0
       by 0.4 % against the drawn multi-finger devices (tt, hand-made ring deck).
     - low
     - None: the stand-in keeps the drawn multi-finger devices, so up to 1 % of its distance
       from the extracted ring is the extraction's and not the stand-in's.
     - Closed with the stand-in (commit 6aa3702).
   * - D-8
     - The extraction, and so the stand-in, gives the wires' nominal capacitance at every
       corner. With the kit's capacitor corner on the wires as well (1.1 at slow), band 15 at
       the slow corner spans 2.588 to 2.756 GHz and the search fails at 2.8 GHz (failure note
       70).
     - high
     - None yet: the comb would need more range at the top, which the bottom at the fast
       corner (band 0 at 1.547 GHz against 1.6) has little of to give.
     - Open in signoff/pending (key wire_corner).

5. Loop at every corner, logic and drawn ring
=============================================

The landings that met the lock rows at every corner and drew the ring were read as a design,
from the netlists, benches, RTL, model, layout script and GDS, and from a clean-clone sign-off
run of the landed main. A filter deck with two slices, a ring deck at band 0 at fast, a sweep of
ring scale through the Verilated logic and the model fitted at tt, and the bands bench at four
crossings of the specification's ranges backed the findings. The plan was corrected in its
frequency plan, logic, bench and layout sections. Rows still open carry their key of
signoff/pending. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - Model fitted at tt, ring 5 % slow, start from reset at N = 28. The search ends on
       band 14, whose scaled Vlo of 446.4 fails the two-count guard at 448, while band 13
       holds 448 by 7 counts. 69, 372 and 795 of 2001 ring scales failed a covered setting
       at tt, slow and fast. The model's search used exact counts and did not show it.
     - high
     - When the chosen band fails its range check, the neighbour on the target's side is
       checked once with the same scaling. If both fail, the band that holds the target
       with the larger margin is taken, and a band holds the target when its stored range
       widened by one count does (commits 47197b4 and 190c506). The model's search counts
       as the logic does (commit a7f843b).
     - Logic bench ring-scale sweep, 0.90 to 1.10 in steps of 0.005, on the bench comb and on
       a narrow comb of 7.1 % bands: 28 of 533 narrow-comb cases without lock on the old
       logic, none on the new. Model sweep of 201 scales at each corner, row
       sweep_search_failures: 0 at tt, slow and fast (model, RTL at commit 190c506).
   * - R-2
     - At tt and the first closure after reset, trim 0 to 4 switched 229 fF of idle slave
       to vss on the edge that released the hold, and pulled vctrl from 0.600 to 0.2225 V in
       a two-slice filter deck. The model had no charge step at a trim change.
     - high
     - The trim is applied under the forced hold and the loop is released two reference
       periods later (sequencer state 8, trim, commit 47197b4). The model carries the
       slave's charge step at a trim change (commit a7f843b).
     - Logic bench trim-order case over five trim changes, and the model's lock time. The
       MSSF bench's trim_step row (vctrl step over trim changes under the hold and the
       release, at most 12 mV): 6.18, 7.26 and 8.15 mV at tt, slow and fast after the hold
       switches and idle ties of commit bbd3e5b (schematic, failure note 83).
   * - R-3
     - The drawn ring draws 7.4 mA from vcc at tt and 9.9 mA at fast. All of it passes one
       Via1 (18 to 25 times the kit's rating), each stage reaches the Metal2 spine through
       one Via1, and each stage's 0.705 um vss strap carries 3 to 4 mA.
     - high
     - None yet. Via arrays, straps and spines are to be sized for half the rating at the
       fast corner's currents.
     - Open, issue not yet taken.
   * - R-4
     - At fast, band 0 at Vlo runs at 1.547 GHz on the stand-in and 1.567 GHz on the
       extracted ring, 2.06 % under 1.6 GHz where the guard needs 2.78 %. standin_agreement
       does not read that point.
     - high
     - Every bench simulates the extracted ring, and the comb was re-sized on it (failure
       note 88). Band 0 at fast now starts 3.39 % under 1.6 GHz and band 15 at slow ends
       3.13 % over 2.8 GHz (bands bench in the clean-clone run of commit 080d9fe).
     - Project row comb_guard on the bands bench at every corner, 0.60 % over the guard at
       fast and 0.68 % at slow.
   * - R-5
     - With the kit's capacitor corner on 27 to 30 fF of wire a ring node (1.1 at slow),
       band 15 at slow tops out at 2.756 GHz, so 2.8 GHz lies in no band.
     - high
     - None yet. Less wire on the ring nodes, a smaller cross capacitor, a smaller corner
       shift or a wider band are the levers. ``make wire-corner`` measures the case on the
       extracted ring: 2.8 GHz lies in no band at slow, and at fast an overlap of 23.6 %
       falls under 25 % (datasheet, section 5).
     - Open in signoff/pending (key wire_corner).
   * - R-6
     - At fast and band 0 the half-band secants give a gain spread of 5.5 %, while the local
       slopes at Vlo and Vhi (0.325 and 0.291 per V) spread 11.1 %. The band 15 figures of
       the datasheet are about twice too low, and the V2I flatness row uses the same secants.
     - medium
     - Local slopes from the three-point quadratic, at band 0 and band 15, in the vco and v2i
       benches (commit 8a8313c, failure note 86).
     - Row tuning_flatness, met, and row vco_gain_spread, which reads 13.1 to 16.9 % on the
       extracted ring and stands in signoff/pending.
   * - R-7
     - A divide write 50 reference periods after reset was held until the self-test ended and
       locked 26.9 us after the write. The lock time came from 13 cases on the nominal fit,
       while a ring-scale sweep at tt reached 2.57 us.
     - medium
     - A divide write during the bias wait or the self-test is a divide change, and the
       self-test gives way to the search (commit 47197b4). The lock time is the worst over a
       ring-scale sweep with writes in the bias wait and the self-test (commits a7f843b and
       3b8852e).
     - Row lock_time and rows sweep_cases and sweep_search_failures: 5025 cases a corner,
       lock_us 2.92, 2.92 and 2.60 at tt, slow and fast (model, RTL at commit 190c506).
       Logic bench writes in the bias wait (2.21 us) and the self-test (2.49 us).
   * - R-8
     - A sampled loop compared with itself at 0.75 and 1.25 times its K, or at 2.3 periods of
       latency, stayed inside the 20 % of model_agreement.
     - medium
     - K and latency are fitted to the transistor step response (fit_loop_step) and compared
       with the model's at the lock point, from the loop's own band fitted at Vlo, Vmid and
       Vhi (commits 07ce453 and 35cc6d2).
     - Rows loop_gain_agreement (within 10 %) and loop_latency_agreement (within 0.15 of a
       period) of the loop bench, with unit tests of the fit. In the clean-clone run of
       commit 7a2ebea the K error is 3.70, 1.89 and 0.99 % and the latency error -0.154,
       -0.209 and -0.118 of a period at tt, slow and fast (schematic), so the latency row is
       open in signoff/pending (key loop_latency_agreement).
   * - R-9
     - CI took 6160 to 6701 s of its 7200 s before the extracted ring, the jitter estimate,
       the monitor bench and the flow were added. The model fit ran band 15 at Vhi at fast
       with about 36 steps a cycle.
     - high
     - Partly. The bands bench measures five periods from 3 ns at a step cap from each
       corner's comb, the model fit caps each ring run at 50 steps a cycle or more, the loop
       bench fits only its band, the warm-up and settling runs are cut to 100 ns and set to 410 ns,
       and the second circuit fault runs on the bias bench. The extracted ring is not in the
       benches.
     - Bands bench at fast 656.3 to 287.2 CPU-seconds (commits 33bfaab and b21d24c), model fit
       at fast 610 to 496 (commit 9ddd1df), loop bench at fast 2351 CPU-seconds (commit
       e906830), all schematic. The clean-clone CI run of commit 7a2ebea took 2752 s against
       6160 to 6701 s for the landings before. Open in signoff/pending (keys loop_cpu_time and
       layout).
   * - R-10
     - The plan's 1.8 ps cap for the 20 measured periods would make the fast locked run alone
       about 41 minutes. A rerun at 3.5 ps gave the 7 ps figures within 0.9 ppm, 0.04 ps and
       0.3 dB.
     - not rated
     - None yet. CI is to keep the 7 ps cap, with a recorded rerun of the last 20 periods at
       1.8 ps at each corner.
     - Open in signoff/pending (key locked_step).
   * - R-11
     - At four crossings of the specification's ranges the comb misses 2.8 GHz at slow and
       cold and 1.6 GHz at fast and hot, and with slow devices on fast passives. The CI
       corners pair ss with heat and ff with cold, which cancels the ring's temperature
       coefficient.
     - high
     - None yet. The plan was corrected again over the crossings (section 7).
     - ``make crossings`` (commit 3122dca, bands bench on the extracted ring): setting margin
       -127.9 % at fast and hot and -61.5 % with ss devices on bcs passives, guard -1.17 % at
       slow and cold, overlap 21.1 % with ff devices on wcs passives. Open in
       signoff/pending (key crossing_bands).

The minor findings of the same reading are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 24 30

   * - Finding
     - Fix
     - Covered by
   * - The counter ratio row checks P = 7 alone, though the bench prints P = 4 to 6.
     - None yet.
     - Open, issue not yet taken.
   * - The ring's Vce row of the main configuration reads band 15 only, while band 0 at fast
       reaches 1.585 V.
     - None yet.
     - Open, issue not yet taken.
   * - The V2I bench drives 0.37 and 0.63 vdd as its control limits, against ctrl_ref's taps
       at 0.395 and 0.605 vdd.
     - None yet.
     - Open, issue not yet taken.
   * - vmid carries the master's reset charge, about 7.7 mV at Vlo and Vhi, which lowers the
       ring gain by about 6 % and is in neither the model nor the band table.
     - None yet.
     - Open, issue not yet taken.
   * - The layout fault drops a whole via stack, where the usual slip is a stack that stops
       one metal short. layout/vco.py derives the decoder twice and keeps three sets of
       drawing helpers and layer tables.
     - None yet.
     - Open, issue not yet taken.
   * - The follower outputs of one pair differ by 1.1 fF of wire.
     - None yet.
     - Open, issue not yet taken.
   * - The README's first command ended in a make error while pending rows were open, and
       printed the per-setting table only to a log.
     - make dynamics prints the per-setting table, the sweep's lock times and the missed
       rows, and exits 0 once the model bench has run to its end (commit 4e4b715).
     - make dynamics.
   * - The whole transistor run placed the first fb edge about 0.55 of a period off at fast,
       so the loop pulled in over 300 ns and did not settle.
     - The first ref edge is placed before a real fb edge of an open run that follows the
       loop run up to it (commit d48de6d).
     - Whole run at tt, slow and fast on a copy of main at commit 0309c07: start errors of
       0.046, 0.052 and 0.039 of a period, settled at 269, 260 and 240 ns, lock error 0.16,
       0.31 and 0.65 ppm (schematic, datasheet section 7.3).

6. Plan after R-1 to R-10
=========================

The corrected plan was read once more against the specification and the findings above, and
its sequences, comb and budgets were worked by hand. The plan was corrected again in its
frequency plan, dynamics, logic and bench sections. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q-1
     - A divide write early in the self-test with the target one band off, and both limits
       of the chosen band and its neighbour counted live, comes to 3.55 us against 3 us.
     - high
     - Only the limit on the target's side is counted live, in a 16-cycle window, for the
       chosen band and then the neighbour's facing limit (commits 47197b4 and 27a54e1).
     - Logic bench start-up write cases, and row lock_time over the model sweep with writes
       early and midway in the self-test (model, RTL at commit 190c506).
   * - Q-2
     - With a fast-over-slow shift of 1.376 and the wire corner, the comb at its best spans
       2.551 against the 2.579 that the guards need.
     - high
     - None yet. The shift target of 1.33 was itself dropped after S-1.
     - Open in signoff/pending (key wire_corner).
   * - Q-3
     - At N = 16 at the bottom of the comb, the legal overlap less a count of rounding on
       each limit and two guards leaves a gap of about 1.1 counts where both bands fail
       though 256 lies inside both.
     - high
     - The band with the larger margin is taken when both fail, and a band holds the target
       within its stored range widened by one count (commits 47197b4 and 190c506).
     - Logic bench cases at the narrowest legal overlap at N = 16 and gaps of one count
       (closes and locks) and three counts (fails at once), and the ring-scale sweeps.
   * - Q-4
     - The loop bench cannot finish within 25 minutes of wall time at fast once the step and
       locked runs cost 4.2 to 4.6 CPU-seconds a nanosecond.
     - low
     - Partly. The warm-up and settling runs were cut (R-9). The loop bench at fast took
       1253 s of wall time at commit e906830, not under the load of a sign-off run.
     - Open in signoff/pending (key loop_cpu_time).
   * - Q-5
     - A divide write during the 1 us bias wait was left out of the lock time.
     - low
     - The write counts from itself, and the bias wait is cut from 100 to 10 reference
       periods (commit 47197b4). Row bias_ready bounds the bias cell's settling at 50 ns,
       half the wait (commit 5db9b00).
     - Logic bench write in the bias wait, row bias_ready on the bias bench: ready_ns 22.9 to
       33.2 ns over the three corners at -40, 27 and 125 C (schematic).
   * - Q-6
     - The comb's guard depends on the setting: 2.78 % at 1.6 GHz, 2.45 % at 2.8 GHz.
     - low
     - None yet.
     - Open in signoff/pending (key comb_guard).

7. Comb over the crossings
==========================

The plan as changed for R-11 was read against the specification, the ring, bias, V2I and
control-reference netlists and the crossing table, and the comb was worked by calculation. The
plan was corrected in its loop and frequency plan sections. No part of the design carries these
fixes yet. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - Slow devices on fast passives at 125 C against slow and cold give a shift of 1.58.
       The passives alone move band 0 by about 1.35, so a ring flat over temperature still
       shifts about 1.5 with the wire corner and supply.
     - high
     - None yet. The comb is to absorb a shift of about 1.5, judged by the bands bench at
       the crossings.
     - Open in signoff/pending (key crossing_bands).
   * - S-2
     - The V2I's PTAT and Vbe/R steering moves the tune-to-latch ratio at Vmid from 0.385
       cold to 0.208 hot, 1.7 times its control span, and makes the ring 13 to 14 % faster
       hot. Rs in rsil spreads s by 1.65.
     - high
     - None yet. No PTAT or Vbe/R steering, and Rs in rppd.
     - Open, issue not yet taken.
   * - S-3
     - A usable range of 0.9 pi brings fb edges within 0.25 ns of the ref edge, beside phi2
       and the reset.
     - high
     - None yet. 0.1 pi to 0.9 pi with W = 0.40 K, and kpd_flatness over the same range.
     - Open, issue not yet taken.
   * - S-4
     - ff devices on wcs passives at -40 C read 21.9 % overlap, because cap_cmim scales the
       bank and not the HBT junctions.
     - high
     - None yet. Steps sized at tt for 25 % overlap at that crossing.
     - Open in signoff/pending (key crossing_bands, 21.1 % at that crossing).
   * - S-5
     - With an I R swing, the 1.585 V at band 0 and fast becomes about 1.72 V with rppd 10 %
       high, and the swing falls under 0.4 V at fast and hot with low supply.
     - medium
     - None yet. Swing set as vdd times an rppd ratio, about 0.50 V.
     - Open, issue not yet taken.

8. Checked and found sound
==========================

The reviewers of the plan recomputed these and found no fault: the power of about 41 mW,
N = 4P with 50 % duty, counts of 16N at 6.25 MHz resolution, the monitor carry clock under
160 MHz, control taps that track vdd as the XOR output does, spur and TIE from 4 mV of ripple,
kT/C under 0.3 ps, acquisition from half a band step, the register map in a 6-bit address and
a self-test of about 11 us.

9. Dead, stuck and drifted combs
================================

The repaired band search was driven through the Verilated RTL and the logic bench's plant with
dead, stuck and drifted combs that the logic bench did not hold, and a same-value divide write
in lock. The findings on the logic are listed below. T-1 to T-5 of the same reading concern the
jitter estimate and are kept with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-6
     - Band 8 dead: the coverage flag read 1, because it asked only whether some stored range
       held each setting. N = 16 and 20 then ended on band 8 with search_fail, though bands 2
       and 6 hold them.
     - high
     - coverage_ok also needs every band to span a positive range and to read at least three
       counts above the band below (commit 4777a6b).
     - Logic bench cases dead_band8_coverage_flag, dead_band8_p4, dead_band8_p5 and
       stuck_band1_coverage_flag.
   * - T-7
     - Band 13 dead at N = 28: the scale of the dead measured band was zero, every scaled
       term zero, and the pass test held, so the loop closed on band 13 until the lock timeout.
     - high
     - A zero count, a zero scale or an empty span fails a band, in the logic and in the
       model's check (commit 4777a6b).
     - Logic bench cases dead_band13_from_reset and dead_band13_write_in_bias_wait: the loop
       never closes on band 13.
   * - T-8
     - Narrowest overlap at N = 16, ring about 1.5 % faster than at the self-test: both bands
       missed their guards and both held 256, but "holds" was judged on the chosen band's
       stored range and the neighbour's scaled one, so search_fail was set.
     - high
     - Both bands are judged the same way, and the larger margin is taken among the bands
       that hold. A band holds the target when its scaled range or its stored range, each
       widened by one count, does. The model's search does the same (commits 4777a6b and
       33ba4d0). The scaled range alone, as the review proposed, failed the model sweep at fast
       (failure note 102).
     - Logic bench cases ``overlap_drift_-1.50_pct_lock`` to ``overlap_drift_+1.50_pct_lock`` (lock,
       search_fail on the old logic at +1.25 and +1.5 %). Model unit case
       band_check_judges_holding_on_the_scaled_range. The model bench's drifted-table sweep,
       row drift_failures (commits fd9477d and 33ba4d0): none at tt and slow, 1 at fast until
       the filter and fit changes of failure note 115, none at any corner since. The logic before the repair misses 21 drifted
       cases at slow and 41 at fast on the same fits.
   * - T-9
     - Narrow comb at scale 1.0226, band 1 stuck at band 0's frequency, N = 16 written in the
       bias wait: the check read the chosen band after the neighbour's live count had moved
       it, and closed the loop on band 1.
     - high
     - The first band is latched when the check starts (commit 4777a6b).
     - Logic bench case stuck_band1_p4_lock: closes and locks on band 2.
   * - T-10
     - DIVIDE = 3 written again in lock at N = 28 opened the loop for 114 periods.
     - medium
     - A divide write starts the search only when the value changes or the loop is not
       locked (commit 4777a6b).
     - Logic bench case same_divide_rewrite_keeps_lock.

The minor findings on the logic are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 24 30

   * - Finding
     - Fix
     - Covered by
   * - A self-test start written during the bias wait was dropped, and after a divide write
       in the bias wait no self-test ran at all.
     - Both leave the self-test to run once the search has locked or failed (commit 4777a6b).
     - Logic bench cases selftest_start_in_bias_wait_kept and
       write_in_bias_wait_coverage_after_selftest.
   * - trim_override was read when the check ended, so a CONTROL write during a search changed
       that search's trim.
     - The overrides are latched when the search starts (commit 4777a6b).
     - Logic bench case trim_override_at_next_search.
   * - The lock-time margin is thin: a sweep finer than the bench's (steps of 0.0005, every
       setting) found 2.94 us on the narrow comb at scale 0.952, N = 28 written in the bias
       wait, where the bench prints 2.85 us.
     - None yet.
     - Open, issue not yet taken.


10. Extracted loop and jitter estimate
======================================

The same reading checked the jitter estimate by small .noise decks put through the model's own
formulas, and worked the tuning path's redesign by calculation (V-1 to V-5). The findings on the
estimate and the tuning path are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - Each tuning pin feeds its mirror diode through the pin resistor, but the estimate read
       every device as a pin voltage over the pin's impedance (8.83 kohm at tt, against 2.97
       kohm at the gate), so the mirror inputs came out 5.5 to 12.7 times low in power.
     - high
     - Tuning-path devices are read at the mirror gates, each referred to its pin through the
       transimpedance from pin to gate (commit 4833474).
     - Model unit case diode_read_at_its_gate. The loop bench's estimate at every corner
       (datasheet 7.4, mirror inputs 9.20, 9.29 and 8.36 ps before the tuning path changed).
   * - T-2
     - The uncounted devices were projected from their worst share of pin voltage over 1 kHz
       to 1 GHz, which has no bearing on jitter.
     - medium
     - Each source's share is its share of the frequency noise from 10 kHz to 50 MHz, and the
       estimate fails if a device of the IP is in no source or in two (commit 4833474).
     - Model unit cases share_of_frequency_not_of_pin_voltage and devices_in_one_source_each.
       The loop bench prints unassigned_devices and stops above 0.
   * - T-3
     - The ring's devices were referred to one kicked node, which weighs stages 2 and 3 by
       0.1 and less.
     - medium
     - Each ring and bank device is read at its own stage's load or follower node, and both
       kinds of node are kicked (commits 4833474 and 26f0599).
     - Model unit case three_stages_each_at_its_own_node. The loop bench's two kicked runs
       (isf_a, 24 kicks, and isf_e, 40 kicks).
   * - T-4
     - The filter's .noise with every switch closed counted the small capacitances behind the
       switches, about 5.7 times the held samples in power.
     - low
     - kT/C of the capacitance held when phi1 and phi2 open, read from an AC run of the
       filter cell with each switch closed, counted as one master error a period (commit
       5605e97).
     - Model unit case charge_sharing_samples. The filter row of the jitter table (0.81, 0.90
       and 0.69 ps at tt, slow and fast).
   * - T-5
     - Counted in full, the estimate read 11.67, 12.46 and 10.00 ps at tt, slow and fast, four
       fifths of it from the tuning path.
     - high
     - The tuning path runs at four times the pin current (pins near 164 uA) with 1:6 and 1:2
       tail mirrors of matched fingers and 1.46 kohm pin resistors, and the V2I's tails and
       temperature steering are scaled with it (commit c3bde81). The temperature-flat V2I
       moved the comb off its settings at the CI corners and waits for the comb's re-size
       over the crossings (failure note 108).
     - The jitter row, met at 6.52, 7.76 and 5.19 ps at tt, slow and fast
       (``make jitter`` at commit c4902d8, datasheet 7.4), against the plan's 5 ps not yet.
       The model's latency, bandwidth and peaking rows moved away from their limits (datasheet
       6.2).

The findings on the plan as changed for T-5 stand as listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Finding
     - State
   * - V-1
     - A filtered tail settles after the self-test has begun, unless its filter is bypassed
       until the bias is ready.
     - The bias-line filters keep their 3.2 MHz corners and no bypass. Lowering them by
       resistance left a 1.2 % error between the bypassed and filtered states (failure note
       107). The start-up bench (tail_start) shows that even these corners leave the tuning
       ratio up to 4.8 % off when the first self-test window opens, and within 0.1 % only 346
       to 805 ns after the ramp (failure note 111). Open.
   * - V-2
     - A fixed part of the tail from the bias cell makes K follow vdd.
     - The whole tail still comes from the V2I. ``make tuning-sweep`` prints the V2I's ratio
       slope times vdd at 1.14 and 1.26 V, which rises 1.0 to 2.7 %, and the ratio at -40, 27
       and 125 C (datasheet 4.3). The ring's own s times vdd from the vco bench is not printed
       yet.
   * - V-3
     - Filtering does not reach the tuning path's share, and the reference, the filter
       resistors, the mirror inputs and the outputs must be their own rows.
     - The jitter table gives each as its own row (datasheet 7.4). The bias cell now leads at
       slow (4.53 ps), ahead of the mirror inputs (3.53 ps).
   * - V-4
     - A slower mirror adds loop delay, so the pole must stay at 150 MHz or more at slow.
     - The mirror inputs stay at 0.3 um with four times the width and current, so by their
       transconductance over the gate capacitance the pole is about 3.6 times that of the first
       build (worked, not simulated). The 0.55 um design that reached 160 MHz at slow did not
       fit the drawn stage (failure notes 105 and 106). The model's latency fell at every
       corner.
   * - V-5
     - The scaled tuning path is the better repair.
     - Built with its currents and mirror ratios, with the first build's gate density
       instead of the larger gate area, and without the lower filter corners.
