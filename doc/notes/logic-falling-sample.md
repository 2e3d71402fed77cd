# Falling-edge sample of cnt out of line

In the first logic bench run (normal cold start, Icarus, logic_nominal parameters) every band window
read fast, the search ended at band 0, and the helper could not lock, so the logic restarted five times.

cnt is sampled on both edges of clk125. The falling-edge sample passed through one flop fewer than the
rising-edge samples, so it was compared with rising samples taken half a cycle and a whole cycle before
it. An edge that fell in the second half of a cycle was then seen twice, and the windows counted about
twice the true frequency.

The falling-edge sample now passes through a third flop, so it lies between the two rising samples that
it is compared with. An edge is taken from the rising samples alone, and the falling sample only says
in which half of the cycle it fell. After the fix the same case ends in band 7 and locks.
