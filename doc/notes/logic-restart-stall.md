# Restart during precharge, and a divider stalled before lock

The design review found two faults in the sequencer's restarts (RV-23), and the logic bench's new
cases showed both on the RTL before the fix
(`python3 tests/logic/run_bench.py build/logic_pre --only 'reference_gap|restart_in_precharge|divider_'`
at commit `b644319`).

A restart written to CTRL during precharge was taken, although "Start-up logic and registers"
(section Modes and restarts) says that it is ignored. Precharge was among the states that accept a
restart, so the sequencer went to the handover and on to the band search. In `restart_in_precharge`,
with the restart written 8 cycles into precharge, `ldo_pre` was high for 19 cycles instead of 128.
Precharge now takes no restart from any source, as bias up already did.

The lock detector acted on a stalled divider only through loss of lock, which needs lock first.
A stall before lock left the loop in track with the PFD holding UP, and with auto-relock off a
stall after lock did the same once lock was lost. In `divider_stalled_no_relock` and
`divider_stalled_before_lock` the pump stayed enabled through the stall, and in the second case
STATUS showed nothing. In `divider_overspeed_before_lock` the plant's divider stops above 650 MHz,
and a 30-cycle stall 100 cycles after the close pushed the ring past it. The held UP kept it there,
no restart came within two windows, and the loop never locked. The plant's divider can now stop
above a set top speed for this case.

The lock detector now raises `stalled` at the end of a whole window without an FB edge, locked or
not, and holds it until the next edge. With auto-relock the sequencer restarts calibration. Without
it the pump enable stays low while `stalled` holds. Both set STATUS loss of lock.

After the fix (`make logic` at commit `ca52d0d`, 36 cases, no failed check) precharge ran its 128
cycles in `restart_in_precharge` and the loop locked at the emulated band and code. The pump was
gated 500 cycles into the stall after lock and 412 cycles into the stall before lock, and vctrl
held still over the 300 cycles checked after that. The overspeed stall restarted calibration
after 412 cycles, and the loop locked at band 4 and code 16, as the emulation gives for N = 10.
