# Control logic

The control logic starts the loop, picks the band, watches lock and restarts the loop when it goes
wrong. It runs on ref_clk from the reference buffer, so it keeps running when the line does not.
After reset it holds the preset for 16 cycles and then searches the bands with vcntl still at the
preset. Each band is settled for 8 cycles and its sampled pattern is classed as short (q1 to q5 all
low), in window, or long (any of q1 to q4 high). The search starts in band 1, steps towards the
window and stops in it, or at the slower of two bands that straddle it. When band 0 is still long
or band 3 still short, it keeps that band and sets search_failed. The preset is then released, and
the analog decode arms the detector on the next falling edge of phase 0.

The lock pattern (q1 to q4 low, q5 to q8 high) held for 32 cycles sets locked, in both modes. Four
cycles away from it after lock set loss_of_lock, which stays set until reset or a commanded restart.
The sequence restarts (preset, search, release) when lock does not come within 256 cycles of the
release, when it does not come back within 256 cycles of a loss of lock, and when the watchdog
reports a line fault. When the third restart in a row fails as well, search_failed is set and the
sequencer stops with the preset released and the band kept. A write of the control register that
changes override_disable, either way, starts the sequence afresh, because a conventional loop armed
far from lock pumps the wrong way. A write that sets restart does the same, and both clear locked,
loss_of_lock and search_failed. While band_override_enable is set the search is skipped, or cut
short, since it has no band to choose.

The watchdog never reads q, because a stopped line leaves the latches holding the lock pattern.
Phase 0 and phase 9 each clock a 3-bit Gray counter, and both counts are brought into ref_clk
through two flops on its falling edge, half a cycle away from phase 0 in lock. A Gray count read
while it changes gives either the old or the new value, so at most one count is lost at any phase.
Fewer than 12 counts of either phase in 16 cycles is a line fault. The window only runs while the
preset is released and no flag holds, because over is the stall's own recovery and a slow band in
stall is a normal step of the search.

## Modules

| Module | Contents |
|---|---|
| shudlx_logic | top level: input registers for q, over and under, the control register, the status bus |
| sequencer | preset, band search, lock and loss of lock, timeouts and restarts |
| watchdog | Gray counters on phase 0 and phase 9, synchronizers, the 16-cycle window |
| gray_counter | 3-bit Gray counter |
| reset_synchronizer | reset for the ref_clk domain, asserted at once and released on a clock edge |

## Ports of shudlx_logic

| Port | Direction | Width | Connection |
|---|---|---|---|
| ref_clk | in | 1 | ref_clk of the reference buffer |
| reset_n | in | 1 | asynchronous reset, active low |
| phase0_clock | in | 1 | output of phase 0's clock buffer (clk in the top level) |
| phase9_clock | in | 1 | output of phase 9's dummy buffer (dummy9 in the top level) |
| q | in | 9 (q[9:1]) | sample latches, q9 is not decoded |
| over, under | in | 1 each | flags of the analog decode |
| write_enable | in | 1 | writes write_data to the control register on the rising edge of ref_clk |
| write_data | in | 5 | control register bits below |
| band | out | 2 | band[0] to band0, band[1] to band1 of the line and the pump |
| preset | out | 1 | preset of the loop filter and the decode, asserted by reset without a clock |
| override_enable | out | 1 | override_enable of the decode, the inverse of override_disable |
| control | out | 4 | read back of control bits 3 to 0 |
| status | out | 10 | status bits below |

The Gray counters are clocked from the clock buffer of phase 0 and the dummy buffer of phase 9
rather than from the timing taps, so phase 0 and phase 9 keep equal loads.

## Registers

| Register | Bit | Name | Meaning |
|---|---|---|---|
| control | 0 | override_disable | 1 runs the loop as a conventional DLL; a change restarts the sequence |
| control | 1 | band_override_enable | 1 drives band_override to the line instead of the search's band |
| control | 3:2 | band_override | band used while band_override_enable is set |
| control | 4 | restart | write 1 to restart the sequence; it reads as 0 and is not stored |
| status | 0 | locked | lock pattern held for 32 cycles |
| status | 1 | loss_of_lock | lock was lost since the last reset or commanded restart |
| status | 2 | search_failed | the search ended out of reach, or three restarts failed |
| status | 4:3 | band | band driven to the line |
| status | 5 | over | over flag, as sampled |
| status | 6 | under | under flag, as sampled |
| status | 9:7 | state | 0 preset, 1 search, 2 acquire, 3 locked, 4 lost, 5 failed |

## Verification

The logic bench (benches/logic.py) runs the cocotb scenarios in benches/logic/ with Icarus, closed
around the phase-domain model one reference cycle at a time. Each cycle the bench gives the model
the band, preset and override_enable that the logic drives, then drives q (one cycle later, after
the phase 0 edge that sampled it), over, under and the number of phase 0 and phase 9 edges that the
model passed. A missing reference pulse also drops that ref_clk edge. Scenarios that need a line
the nominal blocks cannot give build their own blocks from them. Every scenario also checks that
locked rose only after 32 cycles of the lock pattern and loss_of_lock only after four away from it.

| Scenario | What it must do |
|---|---|
| lock_320, lock_400, lock_500 | lock from reset in the band the model's search chooses, with no restart |
| search_cannot_succeed | a line too fast in every band at 320 MHz: band 3 kept, search_failed, three restarts 256 cycles apart, then stop |
| search_cannot_succeed_slow_line | the same with a line too slow at 500 MHz, band 0 kept |
| pattern_two_periods | band 1 at 2T reads 00110011, which is long, so the search steps to band 0 and locks (R7) |
| missing_pulses | four missing reference pulses in lock: flags never both set, lock back without a restart (R3) |
| override_off_from_preset | override_disable written during the first preset: no flag, lock as a conventional DLL |
| band_override | a forced band is driven, reported and locks, and the search's band comes back when it is released. The restart bit then restarts at once, and a band forced during the search releases the preset |
| override_written_with_flag_and_locked | override_disable written while over holds, and cleared while locked: preset at once, search, lock (L8) |
| long_healthy_lock | 10000 cycles in lock with constant q: no restart, no loss of lock (W1) |
| phase9_on_sampling_edge | 488 MHz, phase 9 within 3 ps of the synchronizers' edge with seeded jitter and random settling of the changing bits: no restart (L6) |
| stalled_line | a line that passes one phase 9 edge in five while q1 to q8 read the lock pattern: a line fault within 36 cycles of every release, never locked (L2, W1) |
| loss_without_recovery | the reference steps from 500 to 350 MHz, out of the band's reach: loss_of_lock, a restart 256 cycles later, lock in the new band (L8) |

The reset test (benches/logic/reset_test.sv) asserts reset with the clocks stopped, then runs the
clocks with every input at a defined value, and counts every output bit that is X or Z at any
check. The bench prints failures (failed checks of all scenarios), scenarios (scenarios run to
their end) and unknown_outputs. A scenario that stops before its end, a missing or unreadable
result and a compile error make the bench fail instead.
