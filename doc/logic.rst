Logic
=====

The logic is not built yet. This page holds the rules that it must follow beyond the register map and sequence of the plan, and each rule stands as a row in signoff/pending until the logic and its bench exist.

Frequency monitor
-----------------

The divided clock runs a 10-bit Gray counter, which the reference domain reads through a two-flop synchroniser. The monitor does not subtract two readings taken 1024 reference cycles apart, because a locked count of 1024 wraps to 0 and a stopped divided clock also reads 0. It adds the counter's per-cycle difference into a 12-bit signed accumulator in the reference domain, so that 1024 cycles read +1024 in lock and 0 with the clock stopped, an error of −1024. A missing lagging edge at the TDC counts as out of range. Either condition for four cycles sets loss_of_lock.

The logic bench has a case that stops the divided clock while the loop is locked and expects loss_of_lock within the monitor's window and locked cleared.

Lock thresholds
---------------

The logic sees TDC codes, not picoseconds, and the tap delay runs from about 19 ps at the fast corner to about 60 ps at the slow corner. The acquisition and track thresholds are therefore given in codes, chosen from the fast corner's tap delay and the largest static error that each mode can carry. In pass-through the pump's offsets are not divided by A, and in amplify mode the static phase error may reach the specification's 120 ps at the amplifier input. The track test is judged about the code's running mean over 64 cycles, so that a static error within the specification does not hold the loop out of lock.

The model runs acquisition at the fast corner with the full, undivided pump offset.

Bandwidth trim over temperature
-------------------------------

The trim runs once and the pump code then stays fixed while the die heats or cools. The bias derives both the pump unit current and the trim-tap current from a fraction of vdd across res_high_po, so the gain count measures Kvco against a span that does not move with temperature. The model trims at one end of the temperature range and measures the bandwidth at the other, in both directions.
