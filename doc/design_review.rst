Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through the plan by hand from the kit's model cards and simulated nothing. The first
table holds the faults of that review (DR-1 to DR-14). The second holds the cases of a second
reading of the plan (R2-1 to R2-4). "Not built yet" means that the part that would carry the fix
or the test does not exist, and the case stands in ``signoff/pending``.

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
     - Ring bench prints every band's V_MID frequency. The model bench emulates calibration at
       every N (row ``calibration_every_n``), and the short deck ``band_steps`` holds the band
       steps to 10 to 28% (rows ``band_step_min``, ``band_step_max``, with the fault
       ``band_decoder_swap``). The logic bench starts up at N = 10, 14 and 20 on each corner's
       table.
   * - DR-2
     - serious
     - The range rows had 1.5 to 2% margin at the window ends, and the MIM corner alone lifts the
       slowest band by about 7.6% at ff.
     - Range budget carries the MIM corner, with 10% margin at the window ends.
     - Ring bench at tt, ss and ff (rows ``range_low``, ``range_high``), each frequency taken
       after the regulator has settled. Crossings not run yet on this bench.
   * - DR-3
     - serious
     - A standard-Vt ring PMOS runs near threshold at the window bottom, so the gain is 2 to 3.5
       times the plan's.
     - Ring PMOS is ``pfet_01v8_lvt``. The pump LSB is set from the measured gain.
     - Ring bench prints the gain at V_MID per band. Supply bench (row ``supply_step``) at tt, ss
       and ff, and once at the crossings.
   * - DR-4
     - serious
     - The planned gain contradicted the band span, putting the ff code past the 5-bit DAC, and the
       plan said both clamp and fail.
     - Gain from the ring bench. One rule: clamp to 1..31 and flag.
     - Model bench prints the code for every N and corner, and the logic bench has a case whose
       code clamps.
   * - DR-5
     - serious
     - The preset charged C1 through the filter resistor, so the gain count started 2 to 9% short.
     - Preset switches on both vctrl and C1's top plate, ladder Thevenin 1 kohm or less, 64
       settling cycles.
     - ``preset_settle`` bench prints the vctrl error at the start of each count.
   * - DR-6
     - serious
     - Latch-based output gates hang with the PLL clock stopped, and calibration let the ring's
       clock out.
     - Output on the reference until lock, the PLL-side enable clears at once when the ring is
       disabled, and the level shifter output is low in power-down.
     - ``outdrv_stop`` bench with the PLL clock stopped high and stopped low. Logic cases for
       power-down, bypass and power-down during the hand-over.
   * - DR-7
     - serious
     - A starved error amplifier pulls the pass gate low, so vreg rises as vctrl falls.
     - ``nfet_01v8_lvt`` input pair and a weak pull-up on the pass gate. The reference watchdog
       belongs to the logic.
     - ``ldo_sweep`` bench (vctrl 0 to 1.5 V). Logic cases with the reference lost, with and
       without auto-relock (row ``logic_watchdog``, fault ``watchdog_wrong_clock``). The
       transistor run with the reference gated off is not built yet.
   * - DR-8
     - serious
     - With RC 35% high at ss, C1/C2 = 40 left 52.5 degrees of phase margin.
     - C1/C2 = 60 with the vctrl node capacitance counted in C2.
     - Model bench measures the vctrl node's capacitance into C2 and prints the margin of a loop
       crossing at 3.25 MHz (row ``phase_margin_at_limit``).
   * - DR-9
     - moderate
     - A standard-Vt error-amplifier pair leaves its tail in triode at the window bottom when
       cold.
     - ``nfet_01v8_lvt`` input pair.
     - ``ldo_sweep`` prints the gain at V_MID. The cold ss sweep is not run yet.
   * - DR-10
     - moderate
     - The trim budget left out count quantisation and the gain curvature away from V_MID.
     - Gain count centred on the tap nearest the estimated lock point.
     - Model bench prints the bandwidth at each N's lock point. Logic cases with a small GAIN put
       the estimate at the outer taps, and their band and code agree with the emulation.
   * - DR-11
     - moderate
     - A loop run started at V_MID carries the slow settling tail into the static phase error.
     - The settling run starts from the preset tap nearest the predicted lock voltage with a 1 ns
       phase error and runs 320 reference cycles after closing. Lock needs the last two 50-cycle
       means within 2 ps.
     - Loop bench prints both means and prints the phase error, spur and power only when locked
       (``doc/runs/loop-bench.md``).
   * - DR-12
     - moderate
     - The loop command repeated every block run in series, 24 to 39 minutes a corner.
     - The loop bench measures only what the settling run needs (no noise, ISF or other
       temperature), then runs the settling run and ten transistor cycles.
     - Loop bench prints each simulation's wall time and time points; the README gives each
       bench's time at each corner.
   * - DR-13
     - moderate
     - The power budget booked the ring at vreg and left out the pass device's drop.
     - Ring booked at VDD.
     - Loop bench measures the power drawn from its one supply source.
   * - DR-14
     - moderate
     - The supply step was taken only at V_MID, where the pass device has the most headroom.
     - Step also at the window top in the fastest band.
     - Supply bench steps VDD at both points and prints the worst settled shift.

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
     - The model will calibrate at each temperature end and run at the other, with the same
       bandwidth, margin and window limits (described in the model's notes).
     - Model bench rows ``bandwidth_low_drift``, ``bandwidth_high_drift``,
       ``phase_margin_drift`` and ``lock_window_drift``, calibrating at one temperature and
       running at the other, both ways (RV-1).
   * - R2-2
     - serious
     - No bench ran the transistor divider at any ratio but 10, so a decode slip would pass every
       row.
     - A transistor bench of the divide-by-two and counter at every M from 5 to 10 at the top
       ring frequency.
     - ``divider_ratio`` bench.
   * - R2-3
     - moderate
     - A write to DIV, BAND or CODE while locked had no defined effect.
     - Such writes take effect only at a restart, after the output has moved to the reference,
       and clear lock (register rules in the logic's notes).
     - Logic cases ``div_written_locked``, ``div_written_calibrating`` and ``overrides``.
   * - R2-4
     - moderate
     - The bandwidth rows assumed the intended preset step, because no bench measured it.
     - The model bench will feed the measured tap and step voltages to the emulated calibration.
     - ``preset_settle`` prints the measured step and taps, and the model bench feeds the measured
       taps and steps of its corner to the emulated calibration.

Review of the first loop
------------------------

The first loop, every block as first-cut transistors and locked at tt, was reviewed by reading its
netlists and benches and by short single-block runs at the corners and crossings. Every figure
below is from the schematic unless it says model.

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
       kelvin), so I_cp R K_vco stays flat, and the step keeps its ratio to I_LSB R.
     - ``pump_reference`` bench, rows ``pump_reference_track`` (5% or less) and
       ``pump_reference_step_ratio`` (2% or less), with the fault ``bias_reference_no_ptat``.
       Model bench rows ``bandwidth_low_drift``, ``bandwidth_high_drift``,
       ``phase_margin_drift`` and ``lock_window_drift`` (calibrated at one temperature, run at
       the other).
   * - RV-2
     - serious
     - The UP path reached node a through two inversions and DN reached node b through three, so
       b switched 24 to 46 ps late and the balance drifted with corner.
     - Three stages on each path (a NAND with the enable and two inverters on the up side, a
       transmission gate, the NAND and an inverter on the down side), then the balancing
       capacitor trimmed to 1.6 x 1.6 um.
     - ``pump`` bench prints the a-to-b crossing difference (3.1, 7.3 and -4.1 ps at tt, ss and
       ff) and the zero-charge skew; row ``pump_balance`` (19 ps), with the balancing-capacitor
       fault.
   * - RV-3
     - serious
     - The regulator's lag zero at 2 MHz lay inside the 2.5 MHz loop, and with the ring off the
       regulator had 20 degrees of margin at ff -40 C.
     - Lag zero moved to about 25 MHz (RZ 1.9 kohm, CZ 3.2 pF) with a larger first-stage current
       and a fixed minimum load, so the regulator's bandwidth is 73 to 137 MHz.
     - ``ldo_ac`` bench, rows ``regulator_margin_ring_on``, ``_ring_off``, ``_precharge`` (45
       degrees or more) and ``regulator_phase_3m25`` (-5 degrees or better). The model uses the
       measured response.
   * - RV-4
     - serious
     - Supply rejection fell to 18 to 35 dB from 1 to 50 MHz.
     - The recompensated regulator gives about -55, -38 and -28 dB at 1, 10 and 50 MHz at tt.
     - ``supply`` bench prints the rejection beside the settled step (row ``supply_step``).
   * - RV-5
     - serious
     - The ring gain was 2.27 GHz/V at tt, and the trimmed code 11 at tt and about 6 at ff hot.
     - A poly resistor in each stage's output lowers the gain by about a fifth (1.59 GHz/V at
       919 MHz at tt), and the pump LSB is 0.83 uA. The ring PMOS stays at L 0.4 um because
       twice minimum misses ``range_high`` at ss (``doc/notes/ring-gain.md``).
     - Ring bench prints the gain per band; model bench prints the code for every N.
   * - RV-6
     - serious
     - The loop bench took about 40 minutes at tt and did not finish at ff, the ring bench 9
       minutes alone, and CI 62 minutes on 8 cores.
     - The loop bench is two runs, a settling run with a behavioural oscillator and dividers and
       ten reference cycles of the whole transistor loop. The ring bench holds were cut after the
       regulator repair.
     - Each bench's CPU time in the README, from the clean-clone run. The whole-transistor runs
       are the make target ``lock-whole``, recorded in ``doc/runs/``.
   * - RV-7
     - moderate
     - The pump's mismatch was centred at code 16 only, and its lvt source leaked 55 nA in
       reverse when held off at ff 125 C 1.71 V.
     - Regular-Vt sources, with the up source 2% wider. The mismatch stays within -5.2% to +2.5%
       over codes 6 to 31 and the window, and the reverse leak is 0.36 nA (0.09 mV over 10 us).
     - Scratch runs over codes at five corners. The transistor watchdog run is not built yet.
   * - RV-8
     - moderate
     - The PFD's reset overlap reached 249 ps at ss -40 C.
     - Wider NOR pull-ups, reset discharge and clear devices: 214 ps at ss -40 C, 135 ps at ff -40
       C.
     - Scratch runs at the crossings. The drawn PFD's ``pfd_reset`` row is not built yet.
   * - RV-9
     - moderate
     - The spur came from rising edges only, the phase error's threshold followed the run's
       extremes, and mutated measurement code passed every test.
     - Spur from both edges of the output, thresholds at half of each signal's supply.
     - Unit tests that fail on each listed mutation (``tests/test_measure.py``,
       ``tests/test_loop_figures.py``), except falling output edges taken for the period, which
       give the same period by construction.
   * - RV-10
     - moderate
     - Near lock the skew sat at -26 ps and then jumped 14 ps.
     - The pump's charge against skew was swept in 2 ps steps through zero: it is monotonic and
       straight within 1 ps at tt, ss and ff with ``reltol=1e-5``, while the default tolerance
       gives steps of 0.1 to 0.4 fC. The step was the simulator's.
     - ``pump`` bench runs at ``reltol=1e-5``. The loop bench's settling run approaches lock from
       both sides (row ``spe_sides``).
   * - RV-11
     - moderate
     - Tried as a new user would, ``make lock`` died at 60 minutes and the README named two
       targets.
     - ``make lock`` runs the split loop bench at tt with progress, the README names every target,
       the packages have minimum versions, and one interpreter is used throughout.
     - The README's commands in the clean-clone run.
   * - RV-12
     - moderate
     - The pump needed 150 to 180 ns after enable, with the up current 70 ns ahead.
     - The pump's bias runs whenever the bias cell does, and the enable gates only the switches:
       both currents reach 95% within 0.07 to 0.23 ns.
     - Scratch enable runs at tt, ss and ff (``doc/notes/cp-enable.md``).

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
       9-count acceptance, so calibration fails there (``loop-ss-calibration.md``).
     - The band search keeps a band when the tap estimate puts its lock point within half a tap
       step of the taps (with GAIN = 29, counts 50 to 89), in the RTL and the emulation alike.
       Band 0 at ss locks at 1.039 V, inside the window; it starts from tap 4, 42 mV below, so
       the settling is slow there (``ss-top-band`` in ``signoff/pending``).
     - Model bench row ``calibration_every_n`` (0 at ss), logic case ``startup_ss_n20``, the
       loop bench at ss (locked, 5.97 ps, -36.9 dBc) and ``tests/test_calibration.py``.
   * - C-2
     - serious
     - The PFD runs before the pump is enabled, so at the closing edge it can hold the state of
       the opposite phase error. In the settling run at tt it read a 1 ns lag as a 19 ns lead, and
       the loop slipped a cycle after closing (``loop-pfd-start-state.md``).
     - The bench now places the first reference edge ahead of the first feedback edge. Clearing
       the PFD until the closing edge is not built yet.
     - Loop bench settling runs from both sides (row ``spe_sides``) and ``model_agreement``.
   * - C-3
     - moderate
     - The logic bench's agreement case waited for calibration to finish, so a calibration that
       the emulation also fails read as a disagreement.
     - The case now waits for the done or failed flag that the emulation predicts, and compares
       band and code only after a success.
     - Logic case ``agreement_ss``.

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
       at ss (``pfd-layout-reset-wiring.md``).
     - Columns 1.4 um apart, a 2.0 um channel, and the generator's metal 1 kept only on strips
       that a wire reaches: 24.6 fF of wiring and 138 um2.
     - Row ``pfd_reset`` on the extracted cells: 154.5, 195.9 and 128.3 ps at tt, ss and ff.
       At ss and -40 C, outside CI, the extracted PFD gave 222 ps (pump on its schematic).
   * - L-2
     - moderate
     - The extraction puts about 10 fF on each pump source node where the schematic assumed 2 fF,
       and the bypass of vbp and vbn moves the balance: with 1.8 pF MIM bypasses the drawn pump
       netted 0.42 fC a cycle at ff against the 0.5 fC row (``cp-layout-charge.md``).
     - UP and DN halves mirrored about the sources, with a and b at 10.2 and 10.9 fF; the MOS
       bypass devices became 20 x 20 um MIM capacitors over the transistors, about 0.8 pF each.
     - Row ``cp_charge`` on the extracted cell: 0.208, 0.173 and 0.262 fC at tt, ss and ff; the
       pump and loop benches of ``signoff/pll.toml`` now simulate the extracted pump.
   * - L-3
     - minor
     - Magic's transistor generator draws a gate contact bar at both ends; on an L 0.15 gate the
       unused bar's metal 1 is under the minimum area, 69 errors in the pump
       (``cp-layout-gate-bars.md``).
     - Every gate bar of a device shorter than L 0.5 gets a metal 1 pad.
     - DRC of both cells in Magic's full rules and the kit's KLayout deck: no violation.
