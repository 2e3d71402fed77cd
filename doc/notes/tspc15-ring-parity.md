# tspc15: a self-correcting divide-by-3, then divide-by-5

## What failed

The first divide-by-15 was a twisted ring of 8 TSPC flip-flops, all clocked at the full rate, with
one inverter in the ring. Besides its 15-state cycle it held cycles of 3 and 5 states and three
other 15-state cycles, so a miscount (seen at ss_hot when rst was released early) stayed until the
next reset. It held 84 MOS devices, drew most of the 2.6 mW of divmux and tspc15 at tt, and it met
the 4.5 GHz goal at ss_hot with no margin.

## Cause

Every TSPC flip-flop inverts, and a gate merged into its input stage is a NAND or a NOR, so a ring
of such stages alone has no odd cycle. The ring needed an inverter, and its length made the
unused states many.

## Design

The divider is now a divide-by-3 at the full rate followed by a divide-by-5 clocked at a third of
the rate. Each is as short as its count allows, and every unused state of each leads into its
cycle in one clock.

| Stage | Next state | Cycle | Unused states and their next state |
|---|---|---|---|
| divide-by-3 (fast0 fast1) | fast0 = NAND(fast0, fast1), fast1 = fast0 | 10, 11, 01 | 00 to 10 |
| divide-by-5 (count0 count1 count2) | count0 = NAND(count1, count2), count1 = NAND(count0, not count2), count2 = count1 | 100, 101, 111, 010, 110 | 000 and 001 to 111, 011 to 010 |

The NANDs are merged into the input stage of their flip-flop. fast1 takes fast0 through one
inverter, which is the one non-inverting path of the divide-by-3, so every path between two
full-rate flip-flops holds exactly one gate. The divide-by-5 is clocked by an inverter from fast1,
which keeps the clock load off the full-rate loop. count1 rises once in each cycle, and out is count1
through one inverter. rst holds count2 low, which parks the divide-by-5 at 100 while the
divide-by-3 runs on. The block holds 61 MOS devices.

## Results

The fbdiv block testbench (schematic) starts the divider alone from each of the 17 wrong states,
set by `.ic` on the five state nodes with rst low, at 4.5 GHz with 25 ps edges through 50 Ohm. From
one output cycle after the start (16 clock cycles) on, it requires two whole output periods of
exactly 15 clock cycles. It also raises the clock from 4.5 GHz in 0.5 GHz steps up to 6 GHz until
a period is miscounted.

| Corner | Highest clock divided | Wrong states recovered | Source |
|---|---|---|---|
| tt | 6 GHz or more (the highest step) | 17 of 17 | schematic, fbdiv block testbench |
| ss_hot | 4.5 GHz (5 GHz fails) | 17 of 17 | schematic, fbdiv block testbench |
| slow-cold | 5 GHz (5.5 GHz fails) | 17 of 17 | schematic, fbdiv block testbench |

The goal of 4.5 GHz at ss_hot is met without a step of margin. With an earlier rule that counted from
the first output edge, one wrong state at slow-cold (divide-by-3 at 00, divide-by-5 at 110) failed:
its first edge came after 5 clock cycles and the period after it was not 15. That lies inside the
first output cycle, which the rule above leaves out.
