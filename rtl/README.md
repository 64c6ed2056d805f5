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

The logic also drives the two controls of the duty pump. duty_zero sets vduty to its zero-skew
level, duty_release lets the duty pump run, and with both low vduty is held. Reset asserts duty_zero
without a clock, and it stays high until the duty loop is first released. duty_release rises on the
edge after locked is set. It falls on the edge that samples a flag, on the loss of lock and on every
restart (a commanded one, a write of override_disable, a timeout or a line fault), so a short upset
holds the duty correction rather than losing it. After a hold, duty_release waits until the lock
pattern has filled 32 samples again, as locked did, and rises without a restart. For example, four
missing reference pulses set under a few cycles later, which drops duty_release. The loop then loses
lock, and duty_release comes back the cycle after locked rises again, with vduty where the hold
found it. Setting duty_disable drops duty_release and raises duty_zero on the edge of the write.
Clearing it hands duty_zero back to the release, which comes on the edge of that write if the loop
is locked and the lock pattern holds. A write that changes only duty_disable is not a restart,
because the main loop does not depend on the duty loop.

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
| sequencer | preset, band search, lock and loss of lock, timeouts and restarts, duty_release and duty_zero |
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
| write_data | in | 6 | control register bits below |
| band | out | 2 | band[0] to band0, band[1] to band1 of the line and the pump |
| preset | out | 1 | preset of the loop filter and the decode, asserted by reset without a clock |
| override_enable | out | 1 | override_enable of the decode, the inverse of override_disable |
| duty_release | out | 1 | duty_release of the duty pump, low holds vduty |
| duty_zero | out | 1 | duty_zero of the duty pump, asserted by reset without a clock |
| control | out | 6 | read back of the control register, bit 4 (restart) reads 0 |
| status | out | 11 | status bits below |

The Gray counters are clocked from the clock buffer of phase 0 and the dummy buffer of phase 9
rather than from the timing taps, so phase 0 and phase 9 keep equal loads.

## Registers

| Register | Bit | Name | Meaning |
|---|---|---|---|
| control | 0 | override_disable | 1 runs the loop as a conventional DLL; a change restarts the sequence |
| control | 1 | band_override_enable | 1 drives band_override to the line instead of the search's band |
| control | 3:2 | band_override | band used while band_override_enable is set |
| control | 4 | restart | write 1 to restart the sequence; it reads as 0 and is not stored |
| control | 5 | duty_disable | 1 holds the duty loop at zero skew; a change is not a restart |
| status | 0 | locked | lock pattern held for 32 cycles |
| status | 1 | loss_of_lock | lock was lost since the last reset or commanded restart |
| status | 2 | search_failed | the search ended out of reach, or three restarts failed |
| status | 4:3 | band | band driven to the line |
| status | 5 | over | over flag, as sampled |
| status | 6 | under | under flag, as sampled |
| status | 9:7 | state | 0 preset, 1 search, 2 acquire, 3 locked, 4 lost, 5 failed |
| status | 10 | duty_release | the duty loop is released |

## Timing constraints

The logic goes through the stock ASAP7 flow of OpenROAD-flow-scripts (flow/config.mk, read by
`make flow`), synthesised at the slow corner and repaired at the slow and fast corners. Its
constraints are flow/shudlx_logic.sdc, in ps and fF as the ASAP7 Liberty takes them. Port delays
count from the mean clock arrival at the registers once the tree is built (at_mean_arrival of the
sign-off tool's SDC helper), so the budgets below are those of the analog blocks and the host, and
the logic's own tree is not charged to them. The flow reads the constraints again after clock tree
synthesis (flow/post_cts.tcl) and repairs timing against them there.

| Constraint | Value | Reason |
|---|---|---|
| ref_clk, phase0_clock, phase9_clock | 2000 ps | the fastest reference, 500 MHz; phase 0 and phase 9 run at the reference rate and clock only the Gray counters |
| Clock uncertainty | 20 ps | jitter of the reference and the line, which is a few ps |
| q<9:1>, input delay | 1200 ps max, 50 ps min | the sample latches load q on the rising edge of phase 0's clock, at most 723 ps after ref_clk (band 3 at its window bottom), with room for a latch that resolves slowly; the earliest q edge, 132 ps after ref_clk (band 0 at ff), less the logic's clock tree |
| over, under, input delay | 1800 ps max, 50 ps min | the decode's flag registers load on the falling edge of phase 0's clock, at most 752 ps after half a period with the reference at 50% duty |
| write_enable, write_data, input delay | 1000 ps max, 50 ps min | a host register interface on ref_clk gets half a cycle |
| band, preset, override_enable, duty_release, duty_zero, output delay | 1000 ps max, 0 min | settled half a cycle after the registers' clock, ahead of the falling edge of phase 0's clock on which the detectors arm, which comes at least 139 ps after half a period (more than the logic's clock tree takes) |
| control, status, output delay | 1000 ps max, 0 min | the host reads them with half a cycle to spare |
| Output loads | 50 fF on band, 20 fF on preset, 10 fF on duty_zero, 5 fF on the rest | 358 transistor fins on each band bit, 145 on preset and 50 on duty_zero in the top level, at about 0.1 fF a fin (the library's INVx1), with the wire along the line |
| Input drive | BUFx2 | |
| reset_n | set_max_delay 1000 ps, no hold check | it clears every register at once and is released with no regard to any clock; the bound keeps the release within half a cycle of every register |
| Gray count crossings (phase0_clock and phase9_clock to ref_clk) | set_max_delay 500 ps with -ignore_clock_latency, no hold check | a Gray count read while it changes gives the old or the new count as long as its bits arrive within one count (2 ns) of each other, and a quarter cycle keeps them well inside that |

The analog delays above were measured on the transistor top level at tt, ss and ff, at the longest
and the shortest stage delay (note "Logic port timing", `make port_timing`).

The watchdog's synchronizers run on the falling edge of ref_clk, so the paths from them into the
rising-edge registers have half a cycle and are timed as they are. The logic's setup slack at the
slow corner is set instead by over and under, which duty_release and duty_zero take in the cycle
they arrive, so that the duty pump is held on the edge that samples a flag.

The flow bench (benches/flow.py) runs the whole flow to the routed layout and its extracted
parasitics, then times it in one OpenROAD session for each corner (flow/judge.tcl), with only that
corner's Liberty loaded, the constraints above read afresh and a derate of 0.95 early and 1.05 late
on cells and nets. It prints the route violations, the worst setup and hold slack of the two
corners (and each corner's own), the check_setup lines, the slew, capacitance and fanout violations
and the cell count. A flow stage that fails, a missing report, an unread line or any check_setup
warning makes the bench fail.

## Verification

The logic bench (benches/logic.py) runs the cocotb scenarios in benches/logic/ with Icarus, closed
around the phase-domain model one reference cycle at a time. Each cycle the bench gives the model
the band, preset, override_enable, duty_release and duty_zero that the logic drives, then drives q
(one cycle later, after the phase 0 edge that sampled it), over, under and the number of phase 0 and
phase 9 edges that the model passed. The model runs the duty loop together with the main loop. A
missing reference pulse also drops that ref_clk edge. Scenarios that need a line the nominal blocks
cannot give build their own blocks from them, and the duty scenarios give the line a duty error of
2% of its delay (50 ps at 400 MHz), so that vduty has a correction to make and to hold. Every
scenario also checks that locked rose only after 32 cycles of the lock pattern and loss_of_lock only
after four away from it. It checks duty_release and duty_zero against the rules above in every cycle
as well, from the logic's own outputs and the q it acted on.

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
| duty_release_after_lock | duty_zero and vduty at its zero level from reset, duty_release one cycle after locked, D_fall brought to T |
| duty_hold_loss_of_lock | the line delay steps to 1.45T, long of the window and short of over: duty_release falls with the loss of lock, vduty is held until the relock, then released again with no restart (M11) |
| duty_hold_missing_pulses | four missing reference pulses after the duty loop has settled: duty_release falls on the flag, vduty is held, released again after the relock with no restart (M9, M11) |
| duty_hold_line_fault | the line stalls in lock with q still at the lock pattern: duty_release falls with the watchdog's restart, and vduty is held, not zeroed, through the restarts that follow |
| duty_hold_flag_in_lock | the bench drives over and two samples away from the lock pattern, too short to lose lock: duty_release is held until the lock pattern fills 32 samples again |
| duty_disable_while_locked | duty_disable set in lock: duty_zero rises and duty_release falls on the edge of the write, vduty returns to its zero level, and locked and the sequencer state stay unchanged. Cleared again: released on the edge of the write with no restart |

The reset test (benches/logic/reset_test.sv) asserts reset with the clocks stopped, then runs the
clocks with every input at a defined value, and counts every output bit that is X or Z at any
check. The bench prints failures (failed checks of all scenarios), scenarios (scenarios run to
their end) and unknown_outputs. A scenario that stops before its end, a missing or unreadable
result and a compile error make the bench fail instead.
