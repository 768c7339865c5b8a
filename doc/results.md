# Results

## Liberty characterisation

The committed Liberty in `lib/` holds the seven cells of the architecture at the three corners. It was written by
`opxtalk all` at commit b04dfa3, which merged results that `opxtalk characterise` had made at commits c24588c to
b04dfa3. The decks did not change between those commits, and each point's results are kept with its decks, so a
later run reused every point that an earlier one had finished. The four invocations of `opxtalk characterise` made
8,478 transient runs and 78 DC operating points in 3.3 hours of wall time on 6 to 7 cores (about 23 core-hours),
while a few test runs shared the machine. That is well over the architecture's estimate of under an hour on eight
cores, because the enable arc takes two runs a point and the disable runs wait for the termination's time constant. Each table starts on
the architecture's grid, with the loads of the two 30 mA pads extended to 30 pF where the kit's tables of the output
pad end. Where bilinear interpolation at the centre of a table interval missed the arc bound, max(5%, 2 ps), both
axes were split there and the new points were run, up to two levels. No table still missed after that, so no cell,
arc or corner was left out. The table below gives the final grids (typical, fast and slow corner) and the worst
centre interpolation error of each arc as a share of the arc bound.

| cell | arc | grid (slews by loads) | typ | fast | slow |
| --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadOut4mA | c2p to pad | 8 by 8 | 9% | 11% | 9% |
| sg13g2_IOPadOut16mA | c2p to pad | 8 by 8 | 25% | 28% | 23% |
| sg13g2_IOPadOut30mA | c2p to pad | 8 by 9 | 26% | 34% | 21% |
| sg13g2_IOPadInOut4mA | c2p to pad | 8 by 8 | 8% | 9% | 8% |
| sg13g2_IOPadInOut4mA | enable | 8 by 8 | 8% | 9% | 8% |
| sg13g2_IOPadInOut4mA | disable | 8 by 8 | 9% | 11% | 7% |
| sg13g2_IOPadInOut4mA | pad to p2c | 10 by 12, 13, 14 | 87% | 48% | 92% |
| sg13g2_IOPadInOut16mA | c2p to pad | 8 by 8 | 23% | 25% | 21% |
| sg13g2_IOPadInOut16mA | enable | 8 by 8 | 14% | 17% | 12% |
| sg13g2_IOPadInOut16mA | disable | 8 by 8 | 5% | 5% | 4% |
| sg13g2_IOPadInOut16mA | pad to p2c | 10 by 12, 13, 14 | 87% | 48% | 92% |
| sg13g2_IOPadInOut30mA | c2p to pad | 8 by 9 | 25% | 33% | 21% |
| sg13g2_IOPadInOut30mA | enable | 8 by 9 | 20% | 24% | 17% |
| sg13g2_IOPadInOut30mA | disable | 8 by 9 | 4% | 4% | 4% |
| sg13g2_IOPadInOut30mA | pad to p2c | 10 by 12, 13, 14 | 87% | 48% | 92% |
| sg13g2_IOPadIn | pad to p2c | 10 by 12, 13, 14 | 87% | 48% | 92% |

Only the pad to p2c tables were split. The receiving pad's rising delay passes through zero as the input slew grows,
because the pad switches well below half of iovdd while the delay is measured from half of iovdd. Near zero the
bound is the 2 ps floor. The in/out pads receive through the same input stage as sg13g2_IOPadIn, and their pad to
p2c tables agree with it within 6% of the arc bound (0.12 ps).

## Three-state tables of the in/out pads

An in/out pad drives its pad while c2p_en is high and receives while it is low. The c2p to pad tables are measured
with c2p_en held high, and the pad to p2c tables with c2p_en and c2p held low, so the pad pin's capacitance in the
Liberty is that of the receiver with the driver off. Following OpenSTA's reading of Liberty, the rise tables of a
three-state arc hold the Z to 1 and 0 to Z transitions and the fall tables Z to 0 and 1 to Z.

| arc | timing_type, sense | measurement |
| --- | --- | --- |
| c2p_en to pad, enable | three_state_enable, positive_unate | from c2p_en crossing vdd/2 to the pad crossing iovdd/2 into the grid load. Each level has its own run, which starts the pad at the other rail by `.ic` with c2p already at the level. The slew is the pad's 10 to 90% time. |
| c2p_en to pad, disable | three_state_disable, negative_unate | the pad is terminated by 5 kOhm to iovdd/2 beside the grid load. The delay runs from c2p_en crossing vdd/2 to the pad moving by 10% of iovdd from its level when the edge began. The transition is 0.8 iovdd over the pad's slope at that point, the 10 to 90% time of a ramp that moves as fast. |

A disabled pad floats, so it never crosses a threshold of its own accord, and some load must move it before a
release can be seen. We chose a termination to the middle of the swing so that both releases, from 1 and from 0,
are measured in one run against the same resistor. With the driver on, the termination moves the pad from its rail
by less than 5% of the swing for the weakest pad, and each run checks that bound. A released pad then moves with the
time constant of 5 kOhm and the pad's load, and it never crosses 90%, so the transition is taken from its slope. Note
that both disable figures therefore grow with the load, and that the transition mostly describes the termination.
STA should take them as the time at which the pad stops driving, not as a slew that the pad produces.

The internal power of the enable arc is written so that a timer, which looks both events of a kind up by the
output's rise or fall, gets the right energy over a whole enable and release. rise_power holds the mean of the
energies of the Z to 1 and 0 to Z events and fall_power that of Z to 0 and 1 to Z, each from the enable runs,
without the termination.

## The in/out pads' arcs that signoff does not simulate

signoff's arcs check simulates the c2p to pad arcs of the in/out pads, but not their three-state arcs nor their pad
to p2c arcs, and its logic check cannot pull an in/out pad's own capacitance to a rail within its step. The inout
bench checks these parts instead, at every corner. For the enable, disable and pad to p2c arcs of each in/out pad it
runs one point inside the middle interval of the written table, 0.4 of the way along the slews and 0.6 along the
loads, and compares each of the arc's four tables there with the run. It also holds each pad in its eight states of
c2p_en, c2p and a 100 kOhm pull to either rail at DC, and requires pad and p2c to lie within 10% of the swing of the
level that the function and three_state give. The figures below are from `python3 -m opxtalk.inout --corner CORNER`
at commit b04dfa3 on the Liberty of the run above.

| corner | worst error, share of the arc bound | where | logic states missed |
| --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 19.2% | sg13g2_IOPadInOut16mA pad to p2c cell_rise at 0.85 ns, 0.018 pF (0.6 ps off) | 0 of 24 |
| fast_1p32V_3p6V_m40C | 20.7% | sg13g2_IOPadInOut30mA enable rise_transition at 0.28 ns, 3.8 pF (6.8 ps off) | 0 of 24 |
| slow_1p08V_3p0V_125C | 30.2% | sg13g2_IOPadInOut4mA pad to p2c cell_rise at 1.1 ns, 0.0245 pF (0.6 ps off) | 0 of 24 |

Both of the project's own rows in `signoff/opxtalk.toml`, inout_arcs and inout_logic, judge these figures. signoff's
logic items of the in/out pads' pad pin stand in `signoff/pending` as `tool:` rows, because its pull of about
34 kOhm for 8.5 ns, sized from a 2 fF load, moved the pads of 0.13 to 0.24 pF only to between 2.34 and 2.77 V at the
typical corner.

## Pad pin capacitance against an AC run

signoff compares a pin capacitance with its own transient only within a factor of 1.35, and it measures no pad pin
of an in/out pad at all. `tests/test_capacitance.py` therefore simulates the pad pin of each receiving pad a second
way, with the pins that the pad to p2c arc holds (c2p_en and c2p low on an in/out pad) held the same. One ngspice run
holds the pad at DC levels from 0 V to iovdd, 2 mV apart for the input pad and 10 mV apart for the in/out pads, runs
`ac` at 1 kHz at each, and averages the small-signal capacitance over the swing. The Liberty's figure is charge over
swing from the characterisation transient, the mean of rise and fall. The test requires agreement within 5% at every
corner. The figures below are from the same measurement on the Liberty of the run above.

| corner | cell | AC average (fF) | Liberty (fF) | difference |
| --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | 111.480 | 111.460 | +0.018% |
| typ_1p2V_3p3V_25C | sg13g2_IOPadInOut4mA | 128.017 | 128.067 | -0.039% |
| typ_1p2V_3p3V_25C | sg13g2_IOPadInOut16mA | 177.842 | 177.892 | -0.028% |
| typ_1p2V_3p3V_25C | sg13g2_IOPadInOut30mA | 235.971 | 236.021 | -0.021% |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | 107.561 | 107.538 | +0.022% |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadInOut4mA | 123.406 | 123.363 | +0.035% |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadInOut16mA | 170.886 | 170.843 | +0.025% |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadInOut30mA | 226.280 | 226.236 | +0.019% |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | 115.522 | 115.505 | +0.015% |
| slow_1p08V_3p0V_125C | sg13g2_IOPadInOut4mA | 133.105 | 133.132 | -0.020% |
| slow_1p08V_3p0V_125C | sg13g2_IOPadInOut16mA | 185.991 | 186.020 | -0.016% |
| slow_1p08V_3p0V_125C | sg13g2_IOPadInOut30mA | 247.692 | 247.731 | -0.016% |

The capacitance peaks near the input stage's switching point, at 0.59 V at the typical corner, at 1.5 to 1.9 times
its average. A run of the input pad at 1 mV steps moved its typical average by 1e-6 of its value, and 10 mV steps
moved the in/out pads' typical averages by at most 0.06% against 2 mV steps.

## Comparison with the kit's tables

The kitref bench interpolates our delay and slew tables at every grid point of the kit's own sg13g2_io tables of
the same corner and takes the relative error against the kit's value. The figures below were printed by
`python3 -m opxtalk.kitref --corner CORNER` at commit b04dfa3, on the Liberty of the run above. Each corner compares
2,184 entries in 52 tables of the seven cells, and no kit point lies outside our grids. The three_state_disable
tables are left out, because the kit's do not vary with load and repeat each delay as its transition, so they follow
another definition than ours. The locked row kit_median allows a median of 25%.

| cell | typ | fast | slow |
| --- | --- | --- | --- |
| sg13g2_IOPadOut4mA | 4.0% | 4.0% | 4.5% |
| sg13g2_IOPadOut16mA | 5.7% | 6.1% | 5.9% |
| sg13g2_IOPadOut30mA | 5.7% | 5.7% | 5.8% |
| sg13g2_IOPadInOut4mA | 5.4% | 6.0% | 5.2% |
| sg13g2_IOPadInOut16mA | 6.4% | 6.7% | 6.7% |
| sg13g2_IOPadInOut30mA | 6.8% | 7.1% | 7.1% |
| sg13g2_IOPadIn | 6.0% | 6.5% | 5.1% |
| all seven cells | 6.0% | 6.3% | 6.1% |

Every cell of ours lies below the kit's at its median entry, so each cell's median error equals its median
shortfall. The enable tables lie furthest below, 6.4 to 8.9% at the median of each cell and corner, and the in/out
pads' c2p to pad tables lie below the output pads' of the same drive. We characterise the plain netlist without
layout parasitics. If the kit's tables were made with them, ours would be faster in this way, but we have not
checked how the kit's tables were made. The worst entry of every corner is the receiving pads' cell_rise at 3.5 ns
and 0.024 pF, which the next section explains.

### The input pad's rising delay

The input pad's cell_rise is the one table that disagrees. At the typical corner and 0.024 pF, the kit gives
0.083 ns at every input slew from 0.12 to 3.5 ns, while ours falls from +0.073 ns to -0.791 ns. Our cell_fall over
the same slews grows from 0.432 to 2.226 ns and agrees with the kit's within 1.6% at the median, so the two
libraries measure the same pad in the same way on the falling edge.

The sign follows from where the pad switches. Both delays are measured from the pad crossing half of iovdd
(1.65 V) to p2c crossing half of vdd. The input stage switches when the pad passes its switching point V_M, which
lies near 0.6 V. A rising ramp passes V_M before it reaches 1.65 V, so p2c can rise before the delay's reference
point and the delay turns negative once the ramp is slow enough. A falling ramp passes V_M after 1.65 V, so the same
offset adds to the falling delay. A ramp that takes a slew s from 10 to 90% moves through (1.65 - V_M) / 3.3 of its
swing in that offset, a time of (1.65 - V_M) / 3.3 x s / 0.8.

Our own tables bear this out. From 0.12 to 3.5 ns the rising delay falls by 0.864 ns and the falling delay grows by
1.794 ns. A delay inside the pad that grows alike on both edges cancels in half their difference, 1.329 ns, which is
the threshold offset over 3.38 ns of added slew. That gives (1.65 - V_M) / 3.3 = 0.314 and V_M = 0.61 V. A rising
delay that does not move with the input slew, as in the kit's table, cannot be measured from the 50% point of a
ramp on a pad that switches at 0.61 V. Liberty allows a negative delay, so our tables keep the measured sign, and
signoff's arcs check simulates them again. This table of the input pad and the same table of the three in/out
pads, which receive through the same stage, hold the worst entry at every corner and 168 of the 2,184 entries of a
corner. Without them the medians would be 5.7%, 6.1% and 5.8% at the typical, fast and slow corners.
