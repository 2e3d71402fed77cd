# Recount after a trip through the divider

The logic bench case lock_lost_in_run (Icarus, logic_nominal parameters, lock_cycles 512) opens the
sampling loop with a 0.1 % offset after the trim search. The count through the divider tripped, sel
returned to 0, and the recount through cmldiv2 passed its 1 µs window, so the loss of lock was reported
as a divider fault and the loop was never restarted.

A 0.1 % offset moves the cnt edges by only 1 ns per µs, and the difference detector needs 8 to 16 ns to
trip, so a 1 µs recount cannot see it. The recount in the run state now lasts lock_cycles, the same time
that qualifies lock, so it rejects any offset that lock qualification rejects. The case now uses a 0.5 %
offset so that it trips within its shortened 4 µs recount.

The 1 µs count through cmldiv2 after each failing trim code keeps its short window to hold the search
near 20 µs. A slow slip during the search is caught later by the recount in the run state.
