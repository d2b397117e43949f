# Model filter-mode offset

The row model_offset holds the real-number model's filter-mode offset at the reset code (code 32,
logic in reset) within 0.1 mV of the transistors', both read at the input pins through phi1. The
model takes two charges a cycle on the summing node from the model bench: QCYCLE, the net charge a
cycle with the pin sampling, and QHOLD, what the opening phi2 gates leave on sum through phi1. This
note records how those charges are read and what each attempt gave.

Every figure below comes from `signoff sim signoff/cunis.toml model` with the extracted core and
the schematic network, clock generator and comparator, and every run folder is under build/ of the
model worktree.

## Attempt 1: network alone, sum and out tied through 100 Ohm

This is the bench of commit 7e74127. benches/model_clock.sp simulated the clock generator and the
network alone, with sum and out tied through 100 Ohm to copies of the vref pin, and read QCYCLE and
QHOLD as the charge through the sum tie. The kick on out was the out tie's charge through the
clock-high half, turned into a mean at the output through gm and the feedback factor.

We reran it unchanged (rusage lines added to its block and clock decks) in build/orig, run folder
build/orig/build/base. It gives the figures of the last CI:

| Corner | Model (mV) | Transistors (mV) | Error (mV) | QCYCLE (fC) | QHOLD (fC) |
|---|---|---|---|---|---|
| tt | +0.654 | +0.555 | +0.098 | -0.028 | -2.432 |
| ss_hot | +0.754 | +0.680 | +0.074 | -0.069 | -2.407 |
| ss_cold | +0.429 | +0.412 | +0.018 | -0.136 | -2.074 |
| ff_cold | +0.239 | +0.074 | +0.166 | +0.243 | -2.106 |
| fs_hot | +1.197 | +1.150 | +0.047 | +0.069 | -1.728 |

It misses at ff_cold because the charge that the opening gates split between sum and the top
plates depends on the impedance on each side during the edges. A 100 Ohm tie to a stiff source is
not the summing node of the channel, which during a sub-ns edge is held only by its capacitors
(C2 in series with the output load, and CP), and the OTA reacts only over several ns.

## Attempt 2: the core closes the loop

benches/model_clock.sp now simulates cunis_analog in filter mode at code 32 (trim pins static,
cal_en, out_rst and comp_clk low), with the fixture's source impedances on vin and vref and its
1 pF on vout. The core closes the loop, so every edge sees the channel's own impedances. There is
no tie to read a current from, so the charges are booked from node voltages instead.

Through phi1 the island is sum alone, and its charge, C2 (sum - out) + CP_HOLD (sum - vref),
holds whatever the OTA does. The deck reads it in two holds, A before and B after one integrating
phase, and reads sum and out just before phi2 opens. With the model's own bookkeeping (C1, C3 and
the top plates leave with sum - vref and sum - out, then QHOLD stays, then QCYCLE - QHOLD comes in
as phi2 closes), tools/model_bench.py (island_charges) takes:

- QHOLD = hold B less what the model keeps on sum as phi2 opens, C2 (sum - out) + CP_HOLD (sum - vref).
- QCYCLE = hold B less hold A, plus (C1 + CP_INTEGRATE - CP_HOLD) (sum - vref) + C3 (sum - out) at the end of phi2.

C1, C2 and C3 come from the netlist's units, and CP_HOLD and CP_INTEGRATE from the block bench's
AC readings, so no wire-load estimate of cunis_scnet is assumed. The same deck gives the pins' mean
through the clock-high half of hold B, and the kick directly, as the output's mean there less its
value as phi1 ends. The tie resistance, which only calibration mode needs, moved to the block bench
(the DC current with cal_en high while sum is held 1 mV either side of the OTA's balance).

The deck probes only ports of cunis_scnet (sum, out and the phase lines, as nets of cunis_analog),
so it runs unchanged on an extracted network.

To keep the CPU time down, the run starts in phi1 from the operating point, so hold A is the island
as the operating point leaves it and the run needs only two clock edges (121 ns). A step limit of
1 ns replaced 20 ps. Both were checked at ss_hot by hand against a 202 ns run with three edges and a
20 ps limit: the model's offset moved by 0.001 mV (0.6688 against 0.6678 mV) and QCYCLE by 0.0015 fC.
At tt, holds one and two periods later gave the same charges to 0.001 fC.

Run folder build/att2 (commit 80c9dac):

| Corner | Model (mV) | Transistors (mV) | Error (mV) | QCYCLE (fC) | QHOLD (fC) | Kick (mV) |
|---|---|---|---|---|---|---|
| tt | +0.535 | +0.555 | -0.020 | +0.035 | -2.343 | +0.081 |
| ss_hot | +0.669 | +0.680 | -0.011 | -0.034 | -2.363 | +0.150 |
| ss_cold | +0.391 | +0.412 | -0.021 | -0.130 | -2.061 | -0.062 |
| ff_cold | +0.077 | +0.074 | +0.003 | +0.325 | -1.863 | +0.039 |
| fs_hot | +1.150 | +1.150 | -0.0002 | +0.072 | -1.688 | +0.571 |

The transistors' figures are those of attempt 1 to the last digit, since benches/model_offset.sp
did not change. At ff_cold QCYCLE rose from 0.243 to 0.325 fC and QHOLD fell in size from 2.106 to
1.863 fC, and the kick read from the waveform is 0.039 mV where the formula of attempt 1 gave
0.083 mV.

With the estimated wire loads of cunis_scnet removed (cw_c1_top, cw_c3_top, cw_sum, cw_cal_en_b
and cw_out_rst_b, in a copy of the project), ff_cold reads -0.001 mV (model +0.075 mV, transistors
+0.077 mV, run folder build/nowire/build/nowire_ff_cold).

Attempt 2 holds at every corner, so no third attempt was made.

### What the row now covers

The charges are read on the same core, network and clock generator as the transistors' offset, and
through the model's own bookkeeping, so they are right by construction for the channel at code 32.
What is left for the row to catch is the model's OTA (PRETRIM and the gain against the loop's
summing node at the end of phi2), its settling and the two pin readings. A fault in the network's
charge now moves both sides alike and no longer shows here. It still shows in offset.unseen_mv and
in the offset rows of the channel.

## CPU time

Analysis time from each deck's rusage line, in seconds, summed over the five corners, with other
runs sharing the machine. The gain and model_offset decks did not change, and their spread shows
how much the load moves these figures.

| Deck | Attempt 1 (build/orig/build/base) | Attempt 2 (build/att2_final, 733e27c) |
|---|---|---|
| blocks | 105 | 132 |
| clock | 146 | 123 |
| gain deck | 1,031 | 998 |
| model_offset | 726 | 723 |
| all | 2,008 | 1,976 |

The two decks that changed were also run side by side at ff_cold (build/ab_old, build/ab_new).
The clock deck fell from 35.7 to 28.2 s. The block deck rose from 21.1 to 30.4 s, although its
two added operating points cost only about 4 s: with the network's cal_en on a source of its own
instead of ground, the first operating point takes five gmin steppings where it took three. Reading
the tie in the transconductance operating points (commit e19483c) removed the two added
operating points, but not the slower start (26.7 to 27.4 s against 14.8 s for the old deck, run
folder build/att2_tie). So at ff_cold the bench is about 3 s (1%) over attempt 1, which the
five-corner sums above cannot resolve. The block deck's start is the place to look.

The clock deck of attempt 1 simulated only the clock generator and the network, but for 480 ns at
a 20 ps step limit. The new one simulates the whole analog channel for 121 ns with two edges.
