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
       nearest band wins, accepted within half the largest step plus two counts.
     - Ring bench prints every band's V_MID frequency. The emulated calibration (model bench) and
       the logic cases are not built yet.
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
     - Ring bench prints the gain at V_MID per band. Supply bench not built yet.
   * - DR-4
     - serious
     - The planned gain contradicted the band span, putting the ff code past the 5-bit DAC, and the
       plan said both clamp and fail.
     - Gain from the ring bench. One rule: clamp to 1..31 and flag.
     - Loop bench prints the code it computes from the measured gain and pump current. Model
       bench not built yet.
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
     - ``outdrv_stop`` bench with the PLL clock stopped high and stopped low. Logic case not built
       yet.
   * - DR-7
     - serious
     - A starved error amplifier pulls the pass gate low, so vreg rises as vctrl falls.
     - ``nfet_01v8_lvt`` input pair and a weak pull-up on the pass gate. The reference watchdog
       belongs to the logic.
     - ``ldo_sweep`` bench (vctrl 0 to 1.5 V). Watchdog case and the gated-reference run not built
       yet.
   * - DR-8
     - serious
     - With RC 35% high at ss, C1/C2 = 40 left 52.5 degrees of phase margin.
     - C1/C2 = 60 with the vctrl node capacitance counted in C2.
     - Model bench not built yet.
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
     - Model bench and logic case not built yet.
   * - DR-11
     - moderate
     - A loop run started at V_MID carries the slow settling tail into the static phase error.
     - Loop run starts 20 mV from the predicted lock voltage with a 2 ns phase error. Lock needs
       the last two 50-cycle means within 2 ps. The behavioural loop (``make behavioural``) still
       drifted 3.2 ps between those means after 4 us, because the tail's time constant is R C1
       (0.5 us), so the run is 5 us after the pump is enabled.
     - Loop bench prints both means (``spe_ps``, ``spe_before_ps``) and prints the phase
       error, spur and power only when locked. At tt the means were 10.2 and 10.7 ps. At ss the
       slow tail is longer (R and C1 high) and the run had not settled after 5 us, so
       ``lock_corners`` stays open.
   * - DR-12
     - moderate
     - The loop command repeated every block run in series, 24 to 39 minutes a corner.
     - The loop bench runs only the ring table, the pump current and the loop, with
       ``minutes = 60``.
     - Loop bench prints its wall time and time-point count: 2200 s and 315,110 points for the
       whole-loop simulation at tt (5.8 us simulated), about 40 minutes for the bench.
   * - DR-13
     - moderate
     - The power budget booked the ring at vreg and left out the pass device's drop.
     - Ring booked at VDD.
     - Loop bench measures the power drawn from its one supply source.
   * - DR-14
     - moderate
     - The supply step was taken only at V_MID, where the pass device has the most headroom.
     - Step also at the window top in the fastest band.
     - Supply bench not built yet.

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
     - Not built yet (model).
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
     - Not built yet (logic).
   * - R2-4
     - moderate
     - The bandwidth rows assumed the intended preset step, because no bench measured it.
     - The model bench will feed the measured tap and step voltages to the emulated calibration.
     - ``preset_settle`` prints the measured step and taps. Model bench not built yet.
