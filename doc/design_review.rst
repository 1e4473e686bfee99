Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through the plan by hand from the kit's model cards and simulated nothing, so the
figures in the first table's failing cases are hand estimates. The first table holds the faults of
that review (DR-1 to DR-14). The second holds the cases of a second reading of the plan (R2-1 to
R2-4).

The last column names the bench, row, fault, logic case or record that covers each case, and every
figure in it names its run and says whether it comes from the schematic, an extracted layout or
the model. Most figures come from the clean-clone run of ``.ci/run`` at commit 2c96da3, which the
run at 3a67503 repeated to the last digit, and from the short benches at the two temperature
crossings (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V) run at commit a4132b3 and recorded in
"Crossings". Notes, records and attempts are cited by their titles. "Not built yet" means that the
part that would carry the fix or the test does not exist. A case that is not met or not built is
open and names its key in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Case
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - DR-1
     - serious
     - A band accepted only within 10% of the target made calibration fail at ss (N = 20) and
       ff (N = 10), because the band steps were 10 to 25%.
     - Seven equal-ratio steps of about 21% from graded MIM units, thermometer decoded. The
       nearest band wins, and it is kept when its lock-point estimate lies within half a tap
       step of the preset taps (first within half the largest step plus two counts, which
       failed at ss, case C-1).
     - Ring bench prints every band's V_MID frequency. The short deck ``band_steps`` holds the
       band steps to 10 to 28% (rows ``band_step_min`` and ``band_step_max``, with the fault
       ``band_decoder_swap``). It gave 20.9 to 22.6%, 21.6 to 23.8% and 18.7 to 20.4% at tt,
       ss and ff (clean-clone run at 2c96da3, schematic). The model bench emulates calibration
       at every N, and row ``calibration_every_n`` found no failure at any corner (same run,
       model). The logic bench starts up at N = 10, 14 and 20 on each corner's table. At ss and
       -40 C the largest step is 32.2% and misses the row (crossing runs at a4132b3,
       schematic), which is open as ``ring-band-steps``. The model and logic benches have not
       run at the crossings.
   * - DR-2
     - serious
     - The range rows had 1.5 to 2% margin at the window ends, and the MIM corner alone lifts the
       slowest band by about 7.6% at ff.
     - Range budget carries the MIM corner, with 10% margin at the window ends.
     - Ring bench rows ``range_low`` and ``range_high``, each frequency taken after the
       regulator has settled (row ``ring_settled``). The range was 172.3 to 1451 MHz at tt,
       136.7 to 1127 MHz at ss and 230.9 to 1835 MHz at ff (clean-clone run at 2c96da3,
       schematic), so the narrowest margin is 12.7% at the top of the range at ss. The ring
       bench ran at both crossings and gave 96.6 to 1412.8 MHz at ss and -40 C and 258.5 to
       1399.9 MHz at ff, 125 C and 1.71 V (crossing runs at a4132b3, schematic).
   * - DR-3
     - serious
     - A standard-Vt ring PMOS runs near threshold at the window bottom, so the gain is 2 to 3.5
       times the plan's.
     - Ring PMOS is ``pfet_01v8_lvt``. The pump LSB is set from the measured gain.
     - Ring bench prints the gain of every band at V_MID. Row ``supply_step`` of the supply bench
       gave 0.015, 0.035 and 0.005% at tt, ss and ff (clean-clone run at 2c96da3, schematic)
       and 0.009 and 0.021% at the two crossings (crossing runs at a4132b3, schematic). Over
       the corners and crossings the relative gain of the bands in use spans 1.30 to 2.52 per
       volt (note "Ring gain too high for the pump code range", ring bench, schematic), which
       is open as ``ring-gain-spread``.
   * - DR-4
     - serious
     - The planned gain contradicted the band span, putting the ff code past the 5-bit DAC, and the
       plan said both clamp and fail.
     - Gain from the ring bench. One rule: clamp to 1..31 and flag.
     - Model bench prints the band and code for every N. The trimmed codes were 15 to 21 at tt,
       13 to 21 at ss and 18 to 22 at ff (clean-clone run at 2c96da3, model). The logic case
       ``code_clamps`` runs a flat ring table whose code clamps at 31 with the flag set, as the
       emulation does.
   * - DR-5
     - serious
     - The preset charged C1 through the filter resistor, so the gain count started 2 to 9% short.
     - Preset switches on both vctrl and C1's top plate, ladder Thevenin 1 kohm or less, 64
       settling cycles.
     - Row ``preset_settled`` of the ``preset_settle`` bench holds the vctrl error at the start
       of each count to 1 mV. It gave 0.002, 0.089 and 0.003 mV at tt, ss and ff (clean-clone
       run at 2c96da3, schematic) and 0.33 and 0.001 mV at the two crossings (crossing runs at
       a4132b3, schematic).
   * - DR-6
     - serious
     - Latch-based output gates hang with the PLL clock stopped, and calibration let the ring's
       clock out.
     - Output on the reference until lock, the PLL-side enable clears at once when the ring is
       disabled, and the level shifter output is low in power-down.
     - ``outdrv_stop`` bench with the PLL clock stopped high and stopped low (rows
       ``outdrv_stop_high``, ``outdrv_stop_low`` and ``outdrv_no_runt``). OUT carried REF after
       2 reference cycles with the clock stopped high and 1 with it stopped low at every corner,
       and its shortest pulse was 0.98, 0.96 and 1.00 of a half period at tt, ss and ff
       (clean-clone run at 2c96da3, schematic). The crossings gave the same cycles and 0.98 and
       0.97 (crossing runs at a4132b3, schematic). Logic cases ``power_down``, ``bypass`` and
       ``power_down_in_handover``. With the PLL side's second flop (RV-23) the bench gave the
       same cycles and 0.99, 0.96 and 0.99 at tt, ss and ff (bench runs at 6187444,
       schematic).
   * - DR-7
     - serious
     - A starved error amplifier pulls the pass gate low, so vreg rises as vctrl falls.
     - ``nfet_01v8_lvt`` input pair and a weak pull-up on the pass gate. The reference watchdog
       belongs to the logic.
     - ``ldo_sweep`` bench (vctrl 0 to 1.5 V, row ``regulator_monotonic``). vreg never fell at
       tt, ss or ff (clean-clone run at 2c96da3, schematic) or at the crossings (crossing runs
       at a4132b3, schematic). Logic cases with the reference lost, with and without
       auto-relock (row ``logic_watchdog``, 0 failed checks in the clean-clone run at 2c96da3,
       RTL), and the fault ``watchdog_wrong_clock``, which gave 10 failed checks in the same
       run. The transistor run with the reference gated off (``make watchdog-cosim``, the RTL
       watchdog through ``d_cosim`` on the whole core, ff 125 C 1.71 V, record "Watchdog run on
       transistors") first failed: the held DN slowed FB to a 542 ns period within four edges,
       the watchdog never saw its 19 FB edges, and vctrl fell 0.6 to 0.9 V. The watchdog now
       also gates the pump one FB period after a missing reference edge (note "Watchdog too slow
       to hold vctrl"), and in the same run the pump was off 26.9 ns after the first missing
       edge and vctrl ended 17.3 mV low. With the present RTL (9c5e0b6) the pump was off 47.2,
       44.8 and 46.6 ns after the reference stopped low at tt, ss and ff 125 C 1.71 V, and vctrl
       ended 8.5, 8.9 and 17.0 mV low. With the reference back after 160 ns at tt (0cabcfc) the
       pump was on again 33.4 ns after the return and the loop relocked 1.68 us after it. What
       has not run is in ``watchdog-cases``.
   * - DR-8
     - serious
     - With RC 35% high at ss, C1/C2 = 40 left 52.5 degrees of phase margin.
     - C1/C2 = 60 with the vctrl node capacitance counted in C2.
     - Model bench takes C2 from the admittance of the vctrl node with everything that loads it,
       and row ``phase_margin_at_limit`` gives the margin of a loop crossing at 3.25 MHz. It
       was 61.9, 59.7 and 62.5 degrees at tt, ss and ff (clean-clone run at 2c96da3, model,
       pump extracted).
   * - DR-9
     - moderate
     - A standard-Vt error-amplifier pair leaves its tail in triode at the window bottom when
       cold.
     - ``nfet_01v8_lvt`` input pair.
     - ``ldo_sweep`` prints the gain at V_MID at every corner. The cold ss sweep ran with the
       crossings at ss, -40 C and 1.71 V (crossing runs at a4132b3, schematic). vreg never fell
       there, and the gain at V_MID was 1.202, read from that run's log because the record
       lists rows only. No row holds the gain, and the tail's headroom (Vds over Vdsat) is not
       printed.
   * - DR-10
     - moderate
     - The trim budget left out count quantisation and the gain curvature away from V_MID.
     - Gain count centred on the tap nearest the estimated lock point.
     - Model bench prints the bandwidth at each N's lock point. Rows ``bandwidth_low`` and
       ``bandwidth_high`` gave 2.40 to 2.57, 2.39 to 2.55 and 2.44 to 2.53 MHz at tt, ss and
       ff (clean-clone run at 2c96da3, model, pump extracted). The logic cases
       ``agreement_tt``, ``_ss`` and ``_ff`` run GAIN 3 and 6, which put the estimate at the
       outer taps, and ``gain_curvature`` runs a ring whose gain varies by more than 15% across
       the window. In each, band and code agree with the emulation. Gain-count differences of
       22 to 29 counts move the code by 3.5 to 4.5% a count, against 2% in the budget
       (``gain-count-resolution``, open).
   * - DR-11
     - moderate
     - A loop run started at V_MID carries the slow settling tail into the static phase error.
     - The settling run starts from the preset tap nearest the predicted lock voltage with a 1 ns
       phase error and runs 320 reference cycles after closing. Lock needs the last two 50-cycle
       means within 2 ps.
     - Loop bench prints both means. It prints the phase error only when the settling run is
       locked, and the spur and power only when the transistor run is locked as well (record
       "Loop bench runs"). The settling run met the lock rule 3.76, 6.00 and 3.56 us after
       closing at tt, ss and ff (same record, section "Extracted front end", PFD and pump
       extracted). At ss it starts 42 mV below the lock point and meets the rule 0.64 us before
       its end in the clean-clone run at c89f14d (``ss-top-band``, open). The whole loop on transistors over the same 320 cycles
       locked at tt, ss and ff with -3.05, -17.71 and +11.29 ps at commit c89f14d, within 4 ps
       of the settling runs of that commit (record "Whole-transistor loop runs", PFD and pump
       extracted); before the FB edge, the PFD and the FB copy changed it had settled 23 ps
       from the settling run at ss.
   * - DR-12
     - moderate
     - The loop command repeated every block run in series, 24 to 39 minutes a corner.
     - The loop bench measures only what the settling run needs (no noise, ISF or other
       temperature), then runs the settling run and ten transistor cycles.
     - Loop bench prints each simulation's wall time and time points. The README gives each
       bench's wall time at each corner under CI's own load, and the loop bench took 1659, 1534
       and 1858 s at tt, ss and ff (clean-clone run at 3a67503, PFD and pump extracted). The
       loop and model benches of a corner have since shared one measurement of the blocks (note
       "CI time: what was cut and why", section "The flow bench, and the blocks measured
       once"), and no clean-clone run has timed them that way.
   * - DR-13
     - moderate
     - The power budget booked the ring at vreg and left out the pass device's drop.
     - Ring booked at VDD.
     - Loop bench measures the power drawn from its one supply source in the transistor run.
       Row ``power`` gave 5.37 mW at tt, and the bench 4.98 and 5.90 mW at ss and ff
       (clean-clone run at 2c96da3, PFD and pump extracted). The regulator draws about 1 mA of
       its own at tt, over the budget's 0.5 mW line for regulator and bias (``ldo-quiescent``,
       open).
   * - DR-14
     - moderate
     - The supply step was taken only at V_MID, where the pass device has the most headroom.
     - Step also at the window top in the fastest band.
     - Supply bench steps VDD in band 3 at V_MID and in band 0 at 1.15 V and prints the worst
       settled shift as row ``supply_step`` (figures under DR-3).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Case
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - R2-1
     - serious
     - Calibrated cold and run hot, the bias current rises 1.7 times while the code stays, so the
       bandwidth reaches about 3.8 MHz and the lock point can leave the window.
     - The pump and preset currents track the ring's gain over temperature (RV-1). The model
       bench calibrates at each temperature end and runs at the other, with the same bandwidth,
       margin and window limits ("Phase-domain model", section "Temperature cases").
     - Model bench rows ``bandwidth_low_drift``, ``bandwidth_high_drift``,
       ``phase_margin_drift`` and ``lock_window_drift``, both ways. The bandwidth stayed within
       2.39 to 2.66, 2.06 to 2.94 and 2.38 to 2.68 MHz and the margin at 64.7, 62.2 and 64.5
       degrees or more at tt, ss and ff (clean-clone run at 2c96da3, model, pump extracted). At ff,
       calibrated at -40 C and run at 125 C, the lock voltage then left the window by 16.4 mV
       at N = 16. The band search now keeps the band where it stops, so every lock point that a
       band reaching the target gives sits at or below V_MID, and the model meets
       ``lock_window_drift`` at every corner (attempts record "lock_window_drift", attempt 3).
   * - R2-2
     - serious
     - No bench ran the transistor divider at any ratio but 10, so a decode slip would pass every
       row.
     - A transistor bench of the divide-by-two and counter at every M from 5 to 10 at the top
       ring frequency.
     - ``divider_ratio`` bench at 1.6 GHz, row ``divider_every_ratio`` at tt, ss and ff and row
       ``divider_every_ratio_cold`` at ss and -40 C. The deck counts an M whose FB has fewer
       than two edges as wrong. At ss and -40 C the counter first gave no FB edge at all
       (crossing runs at a4132b3, schematic). With its keepers moved, every ratio was exactly
       2M at tt, ss, ff and both crossings (note "divcnt: stuck at ss and -40 C" and attempts
       record "divider_every_ratio at ss and -40 C", ``signoff sim`` runs, schematic). The cold
       row has not yet run in a clean-clone run. Band 0 reaches 1835 MHz at ff, above the
       bench's 1.6 GHz, so the row ``divider_every_ratio_top`` runs the same bench at 1.95 GHz
       at ff (``signoff sim`` runs at 1.95 GHz gave every ratio right at tt, ss and ff, and at
       ff with a 5 ps time step, schematic), and CI.
   * - R2-3
     - moderate
     - A write to DIV, BAND or CODE while locked had no defined effect.
     - Such writes take effect only at a restart, after the output has moved to the reference,
       and clear lock ("Start-up logic and registers", sections "Modes and restarts" and
       "Registers").
     - Logic cases ``div_written_locked``, ``div_written_calibrating`` and ``overrides``. The
       logic bench ran 28 cases with no failed check (clean-clone run at 2c96da3, RTL).
   * - R2-4
     - moderate
     - The bandwidth rows assumed the intended preset step, because no bench measured it.
     - The model bench feeds the measured tap and step voltages of its corner to the emulated
       calibration.
     - ``preset_settle`` prints the measured step and taps. The model and loop benches measure
       the taps and steps of their corner and feed them to the emulated calibration. Ten
       mismatch samples at tt spread the step over I_LSB R by 4.2% (one sigma), above the 3%
       matching budget (``step-ratio-mismatch``, open).

Review of the first loop
------------------------

The first loop, every block as first-cut transistors and locked at tt, was reviewed by reading its
netlists and benches and by short single-block runs at the corners and crossings. The figures in
the failing cases come from those runs on the schematic. Figures in the other columns name their
run and source.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Case
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - RV-1
     - serious
     - The pump's unit current followed the beta multiplier, so I_cp R rose 1.81 times from -40
       to 125 C at ss, and a loop calibrated cold ran at about 4.5 MHz hot.
     - The pump and preset-step currents come from one reference in the bias cell, a blend of a
       beta-multiplier copy (0.9) and VDD/6 across five copies of the filter resistor (0.1). Its
       I_cp R rises with temperature by the inverse of the ring gain's fall (about 0.3% per
       kelvin), so I_cp R K_vco stays flat, and the step keeps its ratio to I_LSB R (note
       "Flat pump current times resistor left the loop gain falling with temperature").
     - ``pump_reference`` bench, rows ``pump_reference_track`` (5% or less) and
       ``pump_reference_step_ratio`` (2% or less). They gave 0.64, 2.25 and 3.09% and 1.16,
       1.11 and 1.42% at tt, ss and ff (clean-clone run at 2c96da3, schematic), and the fault
       ``bias_reference_no_ptat`` gave 25.7 to 26.7% in the same run. At the crossings the
       tracking was 2.21 and 2.65%, and the step ratio moved 1.15% at ss and -40 C and 2.55% at
       ff, 125 C and 1.71 V, which misses (crossing runs at a4132b3, schematic,
       ``step-ratio-ff-low-supply``, open). Model bench rows of R2-1 (calibrated at one
       temperature, run at the other).
   * - RV-2
     - serious
     - The UP path reached node a through two inversions and DN reached node b through three, so
       b switched 24 to 46 ps late and the balance drifted with corner.
     - Three stages on each path (a NAND with the enable and two inverters on the up side, a
       transmission gate, the NAND and an inverter on the down side), then the balancing
       capacitor trimmed to 1.6 x 1.6 um (note "Pump source-node edges").
     - ``pump`` bench prints the a-to-b crossing difference and the zero-charge skew. The
       difference at turn-on was 3.1, 7.3 and -4.1 ps at tt, ss and ff (note "Pump source-node
       edges", schematic). Row ``pump_balance`` (19 ps) gave 5.97, 13.2 and 7.35 ps (clean-clone
       run at 2c96da3, PFD and pump extracted) and 11.1 and 5.5 ps at the crossings (crossing
       runs at a4132b3, PFD and pump extracted). The balancing-capacitor fault gave 15.2 to
       22.0 ps in the clean-clone run at 2c96da3, so it failed the row only narrowly; it is now
       caught by ``pump_source_lag`` and ``pump_balance`` together (RV-17). The drawn pump's ``cp_charge`` row is under L-2.
   * - RV-3
     - serious
     - The regulator's lag zero at 2 MHz lay inside the 2.5 MHz loop, and with the ring off the
       regulator had 20 degrees of margin at ff -40 C.
     - Lag zero moved to about 25 MHz (RZ 1.9 kohm, CZ 3.2 pF) with a larger first-stage current
       and a fixed minimum load, so the regulator's bandwidth is 73 to 137 MHz (note "ldo: lag
       zero inside the PLL loop", ``ldo_ac``, schematic).
     - ``ldo_ac`` bench, rows ``regulator_margin_ring_on``, ``_ring_off``, ``_precharge`` (45
       degrees or more) and ``regulator_phase_3m25`` (-5 degrees or better). The lowest margin
       was 47.9 degrees (ff, ring off), and the phase was -0.94, -1.41 and -0.66 degrees at tt,
       ss and ff (clean-clone run at 2c96da3, schematic). At the crossings every margin was
       50.7 degrees or more and the phase -1.17 and -1.21 degrees (crossing runs at a4132b3,
       schematic). The model uses the measured response.
   * - RV-4
     - serious
     - Supply rejection fell to 18 to 35 dB from 1 to 50 MHz.
     - The recompensated regulator gives about -55, -38 and -28 dB at 1, 10 and 50 MHz at tt
       (supply bench, clean-clone run at 2c96da3, schematic).
     - ``supply`` bench prints the rejection at 1, 10 and 50 MHz beside the settled step (row
       ``supply_step``). At ss and -40 C it gave -57.6, -36.2 and -27.9 dB (crossing runs at
       a4132b3, schematic, read from the run's log). No row holds the rejection. At ff, 125 C
       and 1.71 V the first stage's offset leaves 40 dB of DC rejection at the window top
       (``ldo-offset-hot``, open).
   * - RV-5
     - serious
     - The ring gain was 2.27 GHz/V at tt, and the trimmed code 11 at tt and about 6 at ff hot.
     - A poly resistor in each stage's output lowers the gain by about a fifth (1.59 GHz/V at
       919 MHz at tt, ring bench, schematic). The ring PMOS stays at L 0.4 um because twice
       minimum misses ``range_high`` at ss (note "Ring gain too high for the pump code range").
       The pump LSB is 0.83 uA (``pump_reference`` at tt, schematic, note "Flat pump current
       times resistor left the loop gain falling with temperature").
     - Ring bench prints the gain per band, and the model bench the code for every N. The codes
       were 15 to 21 at tt, 13 to 21 at ss and 18 to 22 at ff (clean-clone run at 2c96da3,
       model), inside 12 to 26. The pump bench runs at the code that calibration
       picks for N = 20 at each corner (RV-24), the relative gain spans 1.30 to 2.52 per volt over corners and
       crossings (``ring-gain-spread``, open), and the ring PMOS length stands as
       ``ring-flicker-length`` (open).
   * - RV-6
     - serious
     - The loop bench took about 40 minutes at tt and did not finish at ff, the ring bench 9
       minutes alone, and CI 62 minutes on 8 cores.
     - The loop bench is two runs, a settling run with a behavioural oscillator and dividers and
       ten reference cycles of the whole transistor loop. The ring bench holds were cut after the
       regulator repair.
     - The README gives each bench's wall time at each corner. The clean-clone run at c89f14d,
       every bench measuring its own blocks, took 1906 s on 8 cores and 156.3 CPU-minutes in
       all; the run at 7b8fe60 took 2819 s and 227.8 CPU-minutes on a slower machine
       (``ci-budget-margin``, open; ``model-bench-time``, open). The whole-transistor runs are the make target ``lock-whole``,
       recorded in "Whole-transistor loop runs" (tt, ss and ff).
   * - RV-7
     - moderate
     - The pump's mismatch was centred at code 16 only, and its lvt source leaked 55 nA in
       reverse when held off at ff 125 C 1.71 V.
     - Regular-Vt sources, with the up source 2% wider. The mismatch stays within -5.2% to +2.5%
       over codes 6 to 31 and the window, and the reverse leak is 0.36 nA (0.09 mV over 10 us)
       (note "Pump output leakage and current match over the codes", scratch runs, schematic).
     - Scratch runs over codes at five corners (note "Pump output leakage and current match
       over the codes", schematic). The pump bench runs at codes 16, 21 and 19 at tt, ss and
       ff (RV-24). In the transistor watchdog run at ff 125 C 1.71 V, vctrl held within 0.03 mV/us
       over 1.35 us after the pump was disabled (record "Watchdog run on transistors").
   * - RV-8
     - moderate
     - The PFD's reset overlap reached 249 ps at ss -40 C.
     - Wider NOR pull-ups, reset discharge and clear devices: 214 ps at ss -40 C, 135 ps at ff -40
       C (note "PFD reset overlap at the slow cold crossing", schematic).
     - Row ``pfd_reset`` of ``signoff/pfdcp.toml`` on the extracted PFD and pump gave 154.5,
       195.9 and 128.3 ps at tt, ss and ff (clean-clone run at 2c96da3, extraction). The
       crossing runs do not include ``pfd_reset``. At ss and -40 C the only figure is 222 ps
       for the extracted PFD with the pump on its schematic (note "PFD reset overlap after
       extraction"), and no row holds that point.
   * - RV-9
     - moderate
     - The spur came from rising edges only, the phase error's threshold followed the run's
       extremes, and mutated measurement code passed every test.
     - Spur from both edges of the output, thresholds at half of each signal's supply.
     - Unit tests that fail on each listed mutation (``tests/test_measure.py``,
       ``tests/test_loop_figures.py``), except falling output edges taken for the period, which
       give the same period by construction (note "Loop measurements read from the wrong edges
       and levels").
   * - RV-10
     - moderate
     - Near lock the skew sat at -26 ps and then jumped 14 ps.
     - The pump's charge against skew was swept in 2 ps steps through zero: it is monotonic and
       straight within 1 ps at tt, ss and ff with ``reltol=1e-5``, while the default tolerance
       gives steps of 0.1 to 0.4 fC. The step was the simulator's (note "Steps in the charge
       against skew", schematic).
     - ``pump`` bench runs at ``reltol=1e-5``. The loop bench's settling runs approach lock from
       both sides (row ``spe_sides``), and their settled skews differed by 0.06, 0.19 and
       0.00 ps at tt, ss and ff (clean-clone run at 2c96da3, PFD and pump extracted).
   * - RV-11
     - moderate
     - Tried as a new user would, ``make lock`` died at 60 minutes and the README named two
       targets.
     - ``make lock`` runs the split loop bench at tt with progress, the README names every target,
       the packages have minimum versions, and one interpreter is used throughout.
     - The clean-clone runs at 2c96da3 and 3a67503 ran the README's test command (``make
       check`` through ``.ci/run``) with an empty HOME. The README's lock plot is from the loop
       bench at tt in the clean-clone run at 9b35e4d. No record shows the README's other
       targets run in a clean clone.
   * - RV-12
     - moderate
     - The pump needed 150 to 180 ns after enable, with the up current 70 ns ahead.
     - The pump's bias runs whenever the bias cell does, and the enable gates only the switches:
       both currents reach 95% within 0.07 to 0.23 ns.
     - Scratch enable runs at tt, ss and ff (note "Slow pump enable", schematic). No bench or row
       repeats them.

Found while closing the corners
-------------------------------

These cases were met while the loop, the model and the logic were first run together at every
corner. Each has a note in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Case
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - C-1
     - serious
     - At ss the preset ladder, which hangs from VDD, puts the middle tap at 0.905 V, where the
       fastest band runs at about 830 MHz. The band search counts 52 of 64 for N = 20, beyond its
       9-count acceptance, so calibration fails there (note "No calibration at ss for N = 20").
     - The band search keeps a band when the tap estimate puts its lock point within half a tap
       step of the taps (with GAIN = 29, counts 50 to 89), in the RTL and the emulation alike.
       Band 0 at ss locks at 1.039 V, inside the window. It starts from tap 4, 42 mV below, so
       the settling is slow there (``ss-top-band``, open).
     - Model bench row ``calibration_every_n`` (0 at ss), logic case ``startup_ss_n20`` and
       ``tests/test_calibration.py``. The loop bench at ss locked with 12.3 ps and -36.9 dBc
       and met the lock rule 6.00 us after closing (clean-clone run at 2c96da3, PFD and pump
       extracted).
   * - C-2
     - serious
     - The PFD runs before the pump is enabled, so at the closing edge it can hold the state of
       the opposite phase error. In the settling run at tt it read a 1 ns lag as a 19 ns lead, and
       the loop slipped a cycle after closing (note "PFD started in the wrong state in the
       settling run").
     - The settling run places the first reference edge ahead of the first feedback edge.
       Clearing the PFD until the closing edge is not built yet (``pfd-state-at-close``, open).
     - Loop bench settling runs from both sides (row ``spe_sides``, figures under RV-10). Row
       ``model_agreement`` stays open at 40.1, 30.0 and 38.1% against 20% at tt, ss and ff
       (clean-clone run at 2c96da3, PFD and pump extracted, attempts record
       "model_agreement").
   * - C-3
     - moderate
     - The logic bench's agreement case waited for calibration to finish, so a calibration that
       the emulation also fails read as a disagreement.
     - The case now waits for the done or failed flag that the emulation predicts, and compares
       band and code only after a success.
     - Logic cases ``agreement_tt``, ``agreement_ss`` and ``agreement_ff``, with no failed check
       in the clean-clone run at 2c96da3 (RTL).

Found while drawing the front end
---------------------------------

The PFD and the pump were drawn in Magic (``layout/pfd.tcl``, ``layout/cp.tcl``) and signed off
on their own in ``signoff/pfdcp.toml``. Each case has a note in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Case
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - L-1
     - moderate
     - The first PFD layout carried 29 fF of wiring, most of it on the reset loop's nodes, each
       driven by a small device. The overlap rose by about a third over the schematic, to 217 ps
       at ss (note "PFD reset overlap after extraction").
     - Columns 1.4 um apart, a 2.0 um channel, and the generator's metal 1 kept only on strips
       that a wire reaches: 24.6 fF of wiring and 138 um2.
     - Row ``pfd_reset`` on the extracted cells gave 154.5, 195.9 and 128.3 ps at tt, ss and ff
       (clean-clone run at 2c96da3, extraction). At ss and -40 C, outside CI, the extracted PFD
       gave 222 ps with the pump on its schematic (same note).
   * - L-2
     - moderate
     - The extraction puts about 10 fF on each pump source node where the schematic assumed 2 fF,
       and the bypass of vbp and vbn moves the balance: with 1.8 pF MIM bypasses the drawn pump
       netted 0.42 fC a cycle at ff against the 0.5 fC row (note "Drawn pump charge").
     - UP and DN halves mirrored about the sources, with a and b at 10.2 and 10.9 fF. The MOS
       bypass devices became 20 x 20 um MIM capacitors over the transistors, about 0.8 pF each.
     - Row ``cp_charge`` on the extracted cell gave 0.208, 0.173 and 0.262 fC at tt, ss and ff
       (clean-clone run at 2c96da3, extraction). The pump, model and loop benches of
       ``signoff/pll.toml`` simulate the extracted pump.
   * - L-3
     - minor
     - Magic's transistor generator draws a gate contact bar at both ends. On an L 0.15 gate the
       unused bar's metal 1 is under the minimum area, 69 errors in the pump (note "Unused gate
       contacts on short gates").
     - Every gate bar of a device shorter than L 0.5 gets a metal 1 pad.
     - DRC of both cells in Magic's full rules and the kit's KLayout deck found no violation,
       and netgen matched both cells (clean-clone run at 2c96da3). The fault
       ``cp_layout_output_drain`` failed the LVS of cp in the same run.

Review of the corners, the logic and the drawn front end
--------------------------------------------------------

The landing with lock at every corner, the logic, the model, the drawn front end and the flow
was reviewed by reading and by single runs (RV-13 to RV-24); DS-1 was found later, while the
datasheet's pin table was written. The loop bench, the pump bench, the PFD and the block decks
were rebuilt for it. Figures here name their runs; "CI" is the clean-clone run of ``.ci/run``
that the README quotes. Every finding here has a fix or an open row.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Case
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - RV-13
     - serious
     - The model was judged on a settling run that is mostly a frequency step, with no charge
       for the closing edge, against an oscillator fitted to the model's own table.
     - The transistor run holds the whole core locked, then delays the reference by 300 ps, and
       the model predicts the skew from the state measured at the step. The settling run's
       comparison is a printed diagnostic, scored from the edge after the closing cycle
       (attempts record "model_agreement").
     - Row ``model_agreement`` on the transistor step: 2.63, 6.00 and 1.88% at tt, ss and ff in
       the clean-clone run at c89f14d (PFD and pump extracted), and in every CI run.
       Tests of the step measurement in ``tests/test_loop_figures.py``.
   * - RV-14
     - serious
     - The spur was taken from ten cycles still correcting a 50 ps start.
     - The transistor run starts at the settling run's skew and the held core's voltage, with
       the pump already running, and takes spur and power from a six-cycle stretch that is
       refused when it moves (a skew 2 ps from its mean, or a 2 ps trend).
     - Rows ``spur`` and ``power`` from the stretch: -71.49, -69.41 and -62.32 dBc and 5.01,
       4.98 and 5.84 mW at tt, ss and ff in the clean-clone run at c89f14d, and CI. A unit test
       refuses a drifting stretch and one with a 2.5 ps outlier.
   * - RV-15
     - serious
     - FB was an ideal 100 ps ramp in the pump bench and the settling run.
     - Both drive FB through a copy of divcnt's output stage (``benches/fb_stage.inc``). It
       showed the logic's clock input slowing the PFD's FB edge to 190 ps at tt, so divcnt now
       gives the logic its own buffered copy, FBL (note "FB edge at the PFD slowed by the
       logic's clock input"). REF keeps a stated 80 ps edge behind 50 ohm, and the difference of
       the two edges still spreads the zero-charge skew over the corners (``ref-fb-edge-match``,
       open).
     - Pump bench at e8cb09d: zero-charge skew 2.14, 18.83 and 15.98 ps at tt, ss and ff. The
       transistor stretch settled -0.8, +0.1 and +1.4 ps from the settling run's skew in the
       clean-clone run at c89f14d (doc/runs/loop-bench.md), and the whole loop over 320 cycles
       2.5, 1.2 and 3.9 ps from it (``make lock-whole`` at c89f14d, doc/runs/lock-whole.md).
   * - RV-16
     - serious
     - The ring table did not reproduce (740.1 against 721.7 MHz at 0.75 V, tt).
     - The rerun lacked signoff's start-up file (``ngbehavior=hsa``), which alone gives the
       2.5%. Every block deck now runs one thread, starts the bias from its own start-up with a
       nodeset at its settled point, checks that point within 1 mV, and fails without the
       simulator mode (note "Block decks that did not reproduce").
     - ``tests/test_block_decks.py`` runs a ring group twice (identical to the last digit). The
       loop bench prints the held core beside the table: +0.75, +0.56 and +0.40% and gains
       0.7 to 0.9% below the table's at tt, ss and ff (clean-clone run at c89f14d).
   * - RV-17
     - serious
     - ``pump_balance`` did not measure the technique, and the balancing-capacitor fault had
       3 ps of margin at ff only.
     - A row on the source nodes' common lag at the zero-charge skew, ``pump_source_lag``
       (5 ps), with CB swept against it and kept at 1.6 x 1.6 um (note "Pump source-node lag").
       The fault has an entry for each of the two pump rows.
     - Pump bench at e8cb09d: lag 1.13, 1.44 and 1.95 ps. With the fault: lag 6.72 and
       13.09 ps at tt and ss, zero-charge skew 23.70 and 32.78 ps at tt and ff (scratch runs of
       the patched tree). The lag limit is a judgement (``pump-source-lag-limit``, open).
   * - RV-18
     - serious
     - The watchdog's fast check compares a live count on FB's falling edge.
     - The comparison reads the falling-edge sample and the one before it, both registers, and
       ``ref_missed`` takes it on the next rising edge, so the gate comes when it did. The plant
       gives FB its real high time of one counter clock and leads its edges by the routed delays
       into the watchdog's samples (``make delays`` from the flow's crossing reports), and the SDC
       times FB with its real waveform. A count on
       REF's falling edge, which also moves the sample away from the count's step, gated a
       reference stopped low one counter clock later than the reference-loss cases allow and was
       not taken (note "Watchdog's fast check on a live count").
     - Logic cases ``hold_lock`` at N = 16, 18 and 20 with each table (``make logic``). With the
       slow corner's routed delays written into scratch copies of the RTL, all six at tt and ss
       failed before the repair (13 misses) and none after, and the reference-loss cases gated
       28.6 ns after the missing edge in both. ``make flow`` met. With the leads of ``make flow``
       at 501e586 in the plant, ``make logic`` ran 45 cases with no failed check and no gate in
       any 300 held cycles. Where the sample is taken stays
       open (``watchdog-sample-point``).
   * - RV-19
     - serious
     - A short reference gap during a count corrupts calibration without a flag.
     - A gap detector on FB flags five FB cycles in a row without a REF edge, one more than FB
       can run between two REF edges at 3.67 times REF with a late synchroniser. The flag
       crosses to REF with an acknowledge. During a band or gain count, or in the 8 cycles
       after it, the sequencer repeats that count from its settle and sets STATUS reference
       lost. A gap of up to 4 or 5 missing edges in a gain count is still not seen (logic
       document, section Reference gaps during calibration).
     - Logic cases ``reference_gap_band_count``, ``_sourced_count``, ``_sunk_count`` and
       ``_sunk_count_end`` at N = 20 on the tt table. On the RTL before the fix (cases at
       b644319) they ended at band 1 with code 19, code 13, code 26 and code 19, each with
       STATUS 0x03. At ca52d0d each repeated the count, ended at band 0 and code 16 as the
       emulation does, and set reference lost (``make logic``, 36 cases, no failed check).
       The short gaps in a gain count are open (``calibration-short-gap``).
   * - RV-20
     - serious
     - Benches shared block figures through ``build/blocks``; no fault moved a model row;
       README targets failed on a fresh clone.
     - The shared record is gone: the loop and model benches each measure their blocks in
       their own run folder, each block measurement an ngspice deck of ``benches/blocks/``.
       Every README command builds what it uses. The fault ``lpf_c1_units`` (C1 with 2 units
       instead of 22) fails ``phase_margin_at_limit``, a row that the model computes from the
       filter, latency and regulator measured by the short margin bench.
     - CI, with the fault at tt, ss and ff. Every README command ran in a fresh clone with an
       empty HOME (README, "Running it"); the runs in folders with capitals found ngspice
       lowercasing three kinds of path (notes "Node file lost in a folder with capitals" and
       "Co-simulation image lost in a folder with capitals").
   * - RV-21
     - serious
     - CI took 217.8 CPU-minutes, and beside other jobs its model and loop benches ran past
       their limits.
     - Bench limits raised to 100 minutes (loop) and 45 (model). The loop bench's second
       settling run now runs beside the first and the transistor runs.
     - CI's wall and CPU time per bench in the README. The clean-clone run at c89f14d took 1906 s
       and 156.3 CPU-minutes; the run at 7b8fe60, beside one other job on a machine that then ran
       the same deck about 30% slower, took 2819 s and 227.8 CPU-minutes, so the budget is open
       (``ci-budget-margin``).
   * - RV-22
     - moderate
     - UP rose 8.6 ps before DN and fell 8.2 ps after it.
     - The pump's DN input loads the PFD more than UP, and the reset NOR's stack order gave only
       one output its Miller charge. The NOR's pull-up is now two stacks in opposite order, and
       each output drives through three inverters (note "UP and DN edges of the PFD").
     - Row ``pfd_edges`` of ``signoff/pfdcp.toml``: 1.85, 2.32 and 1.51 ps at tt, ss and ff
       (sign-off run at d087843, extraction), and CI.
   * - RV-23
     - moderate
     - Precharge restart, one-flop output select, divider stall and the divider's top speed.
     - Restarts are ignored during bias up and precharge, as the logic document says. A lock
       window without an FB edge, before or after lock, sets STATUS loss of lock and gates the
       pump until FB runs, or restarts calibration with auto-relock. The divider's top speed is
       the row ``divider_every_ratio_top`` (1.95 GHz at ff). The output select's PLL side
       samples its request through a synchroniser flop before the enable flop, both cleared with
       the ring, so a sample has a whole PLL period to settle (note "outdrv: two flops on the
       PLL side of the output select").
     - Logic cases ``restart_in_precharge``, ``divider_stalled_no_relock``,
       ``divider_stalled_before_lock`` and ``divider_overspeed_before_lock``. On the RTL before
       the fix (cases at b644319) precharge ended after 19 cycles in a handover, the pump stayed
       on through both stalls with auto-relock off, and the overspeed stall before lock never
       restarted. At ca52d0d precharge ran 128 cycles, the pump was gated 500 and 412 cycles
       into the stalls, and the overspeed stall restarted after 412 cycles and relocked
       (``make logic``). CI for the divider row. ``outdrv_stop`` rows met at tt, ss and ff, and
       ``make outdrv-handover`` (clock running at 1 GHz and 500 MHz) handed over to the PLL
       clock within the REF cycle in which SEL rose and back to REF in one cycle, with no pulse
       below 0.95 of a half period (bench runs at 6187444, schematic).
   * - RV-24
     - moderate
     - Records did not match their runs; the mismatch row ran at code 18 everywhere.
     - The pump bench runs at the code that calibration picks for N = 20 at each corner (16, 21
       and 19), checked against the emulation by ``tests/test_pump_codes.py``. README, datasheet,
       records and pending quote CI's run; each pending item names its run or says that none is
       kept; the two xfail tests are pending items; the divider's top-frequency check is the row
       ``divider_every_ratio_top``; records say what was run, not who ran it.
     - CI. The README, datasheet and pending items were read against the clean-clone run that
       they name; the older records were read only where they quote a figure that moved.
   * - DS-1
     - moderate
     - The datasheet gave REF no edge rate; a slower edge moves the static phase error late.
     - The pin table asks for 80 ps or less; the phase-error and zero-charge skew rows name
       that edge.
     - Datasheet only; no run.
