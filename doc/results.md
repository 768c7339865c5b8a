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
time constant of 5 kOhm and the pad's load, and it never crosses 90%, so the transition is taken from its slope.
Both disable figures therefore include the termination's time constant with the load. At large loads the delay is
mostly that time constant rather than the driver's turn-off, and the transition describes the termination alone.

OpenSTA takes the disable transition as the slew of the pad's driver, so its slew check can report a released in/out
pad above max_transition at loads where the pad's own edges stay well inside it. OpenSTA 3.1.0 on the committed
Liberty, with one sg13g2_IOPadInOut4mA, 0.1 ns on c2p and c2p_en and 1 pF on the pad, reports such a violation at
every corner. The pad's load vertex keeps the slew of its port, so the pad to p2c arc is not disturbed.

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
level that the function and three_state give. The figures below were printed at commit b04dfa3
on the Liberty of the run above.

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
the same corner and takes the relative error against the kit's value. The figures below were printed
at commit b04dfa3, on the Liberty of the run above. Each corner compares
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

## Driver model

The driver tables in `models/` were first written by `opxtalk drivers --corner CORNER` at commit d1a30d8. The build
folder of the Liberty run was gone, so `opxtalk characterise --arc c2p_pad --levels 0` first ran the c2p to pad arc
of the six driver pads at the three corners again, 2,124 transients over the grids and the interval centres. Its
decks are those of the Liberty run. It took 62 minutes of wall time on six cores. `opxtalk drivers` then swept the
output characteristics again, fitted the tables and played every midpoint back, in 4 to 6 minutes a corner on two
cores, since the transistor runs of the midpoints were already there.

The tables begin below the Liberty grid, because a short line's effective capacitance falls under 0.1 pF. Besides
the Liberty's loads they hold the driver-only loads 0.01, 0.02 and 0.05 pF (`DRIVER_ONLY_LOADS` in
`opxtalk/pads/driver.py`) at every slew of the grid. `opxtalk drivers` and `opxtalk sample` run these points themselves
with the Liberty's c2p to pad deck and `measure_point`, in the Liberty's own run folders, and the Liberty and its
c2p tables do not change. The fit is the same at every load. That is 24 transients a pad and corner, 432 for the
six driver pads at the three corners, which took 12 to 72 s a pad on four workers. With the transistor runs of the
126 new midpoints a corner, `opxtalk drivers --corner CORNER` took 437 to 467 s a corner on four workers. The rows
of the Liberty's loads and the characteristics came out unchanged to the last digit. CI runs the 16 mA pad's 24
points afresh in `opxtalk sample` on every landing, which took 72 s on one core.

R_sw of each pad and edge is the chord of the switching device from its rail to a depth of V_IL of the receiving
pads, read from the committed output characteristic (0.5842 V at the typical corner, 0.6077 V at the fast and
0.5562 V at the slow). The output pad and the in/out pad of the same drive share the chord within 0.05 ohm.

| drive | edge | typ (ohm) | fast (ohm) | slow (ohm) |
| --- | --- | --- | --- | --- |
| 4 mA | rise | 306.2 | 212.4 | 480.0 |
| 4 mA | fall | 259.8 | 177.9 | 423.5 |
| 16 mA | rise | 76.55 | 53.11 | 120.0 |
| 16 mA | fall | 64.94 | 44.48 | 105.9 |
| 30 mA | rise | 40.83 | 28.33 | 64.00 |
| 30 mA | fall | 34.64 | 23.73 | 56.47 |

The pull-up's chord is 15 to 18% above the pull-down's. With R_sw held, t_0 and t_r are fitted at each grid point so
that the model keeps the Liberty run's 50% crossing and its 10 to 90% time into the lumped load. The chord was fast
enough for the edge at every grid point of every pad and corner, so the crossings stand in nowhere, and no table
changes the source of its R_sw. The held fit leaves its miss at the 10% and 90% crossings. On the Liberty's loads
that miss is at most 12.2% of the edge's 10 to 90% time (sg13g2_IOPadInOut4mA rising into 0.2 pF at the typical
corner). At the driver-only loads it reaches 18.2%, a miss of 25.9 ps on a 142 ps edge (sg13g2_IOPadOut4mA rising at
0.02 ns into 0.01 pF at the fast corner). The largest in time are 872 ps, 647 ps and 1,259 ps at the three corners,
all at 20 pF and 4.5 to 5.1% of the edge's 10 to 90% time.

| pad | corner | t_0 rise (ns) | t_r rise (ns) | t_0 fall (ns) | t_r fall (ns) |
| --- | --- | --- | --- | --- | --- |
| Out4mA | typ | -3.12 to 1.89 | 0.262 to 14.6 | -2.97 to 0.733 | 0.244 to 15.0 |
| Out16mA | typ | 0.227 to 2.17 | 0.208 to 3.81 | -0.0275 to 0.848 | 0.607 to 3.87 |
| Out30mA | typ | 0.785 to 2.41 | 0.238 to 3.32 | 0.367 to 0.948 | 1.14 to 3.43 |
| InOut4mA | typ | -3.08 to 0.899 | 0.285 to 14.6 | -2.87 to 1.04 | 0.218 to 15.0 |
| InOut16mA | typ | 0.283 to 1.17 | 0.226 to 3.82 | 0.067 to 1.16 | 0.553 to 3.87 |
| InOut30mA | typ | 0.842 to 1.41 | 0.248 to 3.32 | 0.463 to 1.26 | 1.08 to 3.42 |
| Out4mA | fast | -2.24 to 1.38 | 0.178 to 10.3 | -2.23 to 0.425 | 0.164 to 10.9 |
| Out16mA | fast | 0.160 to 1.58 | 0.141 to 2.69 | -0.134 to 0.499 | 0.458 to 2.82 |
| Out30mA | fast | 0.579 to 1.77 | 0.173 to 2.38 | 0.150 to 0.566 | 0.856 to 2.51 |
| InOut4mA | fast | -2.21 to 0.586 | 0.195 to 10.3 | -2.17 to 0.661 | 0.137 to 11.0 |
| InOut16mA | fast | 0.197 to 0.791 | 0.153 to 2.70 | -0.0763 to 0.739 | 0.407 to 2.82 |
| InOut30mA | fast | 0.617 to 0.976 | 0.179 to 2.38 | 0.208 to 0.808 | 0.802 to 2.50 |
| Out4mA | slow | -4.44 to 2.64 | 0.420 to 22.1 | -4.14 to 1.56 | 0.406 to 22.7 |
| Out16mA | slow | 0.614 to 3.05 | 0.338 to 5.76 | 0.459 to 1.76 | 0.885 to 5.87 |
| Out30mA | slow | 1.42 to 3.38 | 0.375 to 4.99 | 1.06 to 1.92 | 1.66 to 5.20 |
| InOut4mA | slow | -4.37 to 1.66 | 0.451 to 22.1 | -3.99 to 2.01 | 0.374 to 22.7 |
| InOut16mA | slow | 0.703 to 2.06 | 0.364 to 5.77 | 0.605 to 2.22 | 0.805 to 5.87 |
| InOut30mA | slow | 1.51 to 2.40 | 0.392 to 4.99 | 1.21 to 2.38 | 1.57 to 5.18 |

t_0 is negative at the large loads of the 4 mA pads, because the slow Thevenin ramp must start before c2p crosses
vdd/2 to meet the run's 50% crossing. A grid point's subcircuit in `models/drivers_CORNER.sp` therefore takes the
time of that crossing as its parameter.

Before this, all three parameters were solved from the crossings wherever their shape allowed. Into small loads the
edge follows the pre-driver, and that fit read its rounding as R C, with R_sw up to 3 kohm where the chord is 35 to
470 ohm. It met the bound at lumped midpoints but put a 10 mm line's far end up to 405 ps late (design review row
33). Its midpoint errors reached 104.2% of the bound, and sg13g2_IOPadOut30mA falling at the fast corner was left
out. With the chord, every pad and edge is in the model at every corner.

### Playback at the midpoints

`opxtalk drivers` played the library's `opxtalk_thevenin` with interpolated parameters against the transistor pad
at the centre of every grid interval, 434 midpoints a corner with both edges, and wrote only the pads and edges that
met the bound. The drivers bench with `--every` at each corner then played the written files again and gave the
same figures, 16.83%, 17.77% and 14.86% of the bound at the typical, fast and slow corners. The table gives the
worst 50% delay error of each pad and edge as a share of max(5%, 2 ps), over every midpoint and over the 21
midpoints below 0.1 pF.

| pad | edge | typ | fast | slow | typ, below 0.1 pF | fast, below 0.1 pF | slow, below 0.1 pF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Out4mA | rise | 4.1% | 6.8% | 2.6% | 3.5% | 6.4% | 1.7% |
| Out4mA | fall | 3.5% | 4.2% | 2.5% | 3.4% | 4.0% | 2.4% |
| Out16mA | rise | 8.7% | 10.8% | 7.5% | 2.4% | 4.6% | 1.5% |
| Out16mA | fall | 6.9% | 8.5% | 4.7% | 2.1% | 2.2% | 1.7% |
| Out30mA | rise | 15.2% | 15.7% | 13.4% | 1.8% | 3.8% | 1.3% |
| Out30mA | fall | 6.7% | 7.3% | 5.6% | 1.6% | 1.5% | 1.4% |
| InOut4mA | rise | 6.9% | 7.7% | 5.8% | 6.5% | 7.2% | 5.2% |
| InOut4mA | fall | 7.4% | 6.8% | 5.1% | 7.4% | 6.8% | 5.1% |
| InOut16mA | rise | 11.0% | 12.6% | 9.4% | 5.0% | 5.0% | 4.2% |
| InOut16mA | fall | 8.5% | 9.2% | 6.0% | 5.6% | 4.8% | 4.1% |
| InOut30mA | rise | 16.8% | 17.8% | 14.9% | 4.0% | 3.9% | 3.4% |
| InOut30mA | fall | 8.5% | 8.3% | 7.0% | 4.5% | 3.5% | 3.4% |

The worst midpoint of every corner is sg13g2_IOPadInOut30mA rising at 1.2 ns and 3.5 pF. Below 0.1 pF the worst is
sg13g2_IOPadInOut4mA falling at 1.2 ns and 0.035 pF at the typical corner, where the model crosses 50% 3.8 ps before
the transistor pad. Over the three corners the model is early at 602 of the 756 comparisons below 0.1 pF, by at most
5.2 ps, and late at the others by at most 1.7 ps. Only the falling edge of sg13g2_IOPadInOut4mA has its worst
midpoint below 0.1 pF, which raised its figure from 7.2%, 6.6% and 4.9%.

The drivers bench of `signoff/opxtalk.toml` runs 15 of these midpoints at each corner. Three pads of different
strength (sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA and sg13g2_IOPadInOut30mA) each take three midpoints in their
largest load interval, at 15 or 25 pF, where R_sw C sets the delay, one at a small load of the Liberty grid and one
below it, at 0.075, 0.035 and 0.015 pF. The library's own subcircuit of each pad's first grid point, now 0.02 ns and
0.01 pF, is played too, and it meets the transistor pad's 50% crossing within 0.01 ps. The bench first requires the
library to be the one that its table gives, so a damaged or stale `.sp` fails before any run.

The three midpoints below 0.1 pF leave the bench's worst figure unchanged at every corner and reach at most 3.6% of
the bound (sg13g2_IOPadOut4mA rising at 0.3 ns and 0.075 pF, fast corner). Their nine transistor runs took 51 s on
one core, which CI pays on every landing.

The fault "driver resistance taken from the wrong edge" reads R_sw from the other edge's table in the one function
that returns it. The figures below are the bench's sample on the committed files, clean and with the planted patch, as
`signoff run signoff/opxtalk.toml --only faults` at commit 07aca7e printed them. The bench's check of the library
compares the two files with each other and not through that function, so the fault reaches the playback.

| corner | clean, share of the bound | with the fault | where the fault is worst |
| --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 6.6% | 143.1% | sg13g2_IOPadOut4mA fall at 0.035 ns, 15 pF |
| fast_1p32V_3p6V_m40C | 7.1% | 154.9% | sg13g2_IOPadOut4mA fall at 0.035 ns, 15 pF |
| slow_1p08V_3p0V_125C | 6.0% | 105.6% | sg13g2_IOPadOut4mA fall at 0.035 ns, 15 pF |

The 4 mA pad's 15 pF points catch the fault at every corner. The 16 mA pad's fall at 15 pF reaches 103.9%, 117.3% and
71.4% of the bound, and the 30 mA in/out pad's 25 pF points stay below it. The small loads, which caught the fault
at up to 419% of the bound with the crossing-fitted R_sw, now show at most 31% with it, because the two edges' chords
differ by only 15 to 18%. The solver's unit test with R_rise and R_fall ten to one apart is the fault's second
[[fault]] entry.

## Output characteristic and R_hold

`opxtalk drivers` sweeps the pad pin of each driver pad from 0 to iovdd in 10 mV steps, held low and held high, and
writes every fifth point to `models/characteristics_CORNER.csv`. The drive current counts positive toward the held
rail. R_hold at a depth is the chord from the held rail to that depth, read from the committed 50 mV curve, and R_sw
of the driver model is the same chord at a depth of V_IL. All 36 curves rise strictly with depth over the whole
swing. The in/out pad and the output pad of the same drive agree within 0.05 ohm, so one row stands for both.

| drive | held | corner | R_hold at 0.2 V (ohm) | at 0.4 V | at 0.58 V |
| --- | --- | --- | --- | --- | --- |
| 4 mA | low | typ | 222.5 | 238.8 | 259.3 |
| 4 mA | high | typ | 275.1 | 289.6 | 305.8 |
| 16 mA | low | typ | 55.6 | 59.7 | 64.8 |
| 16 mA | high | typ | 68.8 | 72.4 | 76.4 |
| 30 mA | low | typ | 29.7 | 31.8 | 34.6 |
| 30 mA | high | typ | 36.7 | 38.6 | 40.8 |
| 4 mA | low | fast | 152.8 | 162.8 | 175.7 |
| 4 mA | high | fast | 191.7 | 200.9 | 210.8 |
| 16 mA | low | fast | 38.2 | 40.7 | 43.9 |
| 16 mA | high | fast | 47.9 | 50.2 | 52.7 |
| 30 mA | low | fast | 20.4 | 21.7 | 23.4 |
| 30 mA | high | fast | 25.6 | 26.8 | 28.1 |
| 4 mA | low | slow | 362.5 | 392.6 | 428.8 |
| 4 mA | high | slow | 433.4 | 456.7 | 484.0 |
| 16 mA | low | slow | 90.6 | 98.1 | 107.2 |
| 16 mA | high | slow | 108.4 | 114.2 | 121.0 |
| 30 mA | low | slow | 48.3 | 52.3 | 57.2 |
| 30 mA | high | slow | 57.8 | 60.9 | 64.5 |

The second simulation holds each pad against a resistor to the other rail, sized so that R_hold at 0.4 V predicts a
depth of exactly 0.4 V. The operating point of the transistor pad lay within 0.013% of that depth for every pad,
state and corner, against the 2% allowed. Held high, the chord to V_IH is still 2.39 times the chord at 0.4 V for
the 4 and 16 mA pads (`tests/test_hold_chord.py`), which is why R_hold follows the glitch's depth.

## Receiver model

`opxtalk receivers` at commit 49892a2 measured the receiver model of the input pad and of the in/out pads with
c2p_en and c2p low. Its thresholds and C_L are those of the earlier run at commit 23957a0 to the last digit. C_L is the Liberty's own charge over swing at the pad pin, from the first grid point of the pad
to p2c arc. The thresholds come from a DC sweep of the pad, 10 mV steps to find the switching point and 0.1 mV
steps within 0.1 V of it, up and then down. The four receivers share one input stage, and their thresholds agree
within 1 uV at each corner. The transfer has no hysteresis, since the two directions agree within 0.01 uV.

| corner | V_IL (V) | V_M (V) | V_IH (V) | V_M of a 100 V/s ramp, rising and falling (V) |
| --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 0.584229 | 0.588714 | 0.593352 | 0.588734, 0.588694 |
| fast_1p32V_3p6V_m40C | 0.607672 | 0.613668 | 0.619829 | 0.613673, 0.613664 |
| slow_1p08V_3p0V_125C | 0.556229 | 0.560555 | 0.564984 | 0.560588, 0.560523 |

The slow ramp is the second simulation of V_M, within 33 uV against the 10 mV allowed. C_L below is the mean of rise
and fall, which differ by at most 0.06 fF.

| cell | typ (fF) | fast (fF) | slow (fF) |
| --- | --- | --- | --- |
| sg13g2_IOPadIn | 111.46 | 107.54 | 115.50 |
| sg13g2_IOPadInOut4mA | 128.07 | 123.36 | 133.13 |
| sg13g2_IOPadInOut16mA | 177.89 | 170.84 | 186.02 |
| sg13g2_IOPadInOut30mA | 236.02 | 226.24 | 247.73 |

The idle driver of an in/out pad adds its junctions to the pad pin, so the in/out pads load the line with 15%, 60%
and 112% more than the input pad. The architecture quotes V_IL = 0.580 V and V_IH = 0.600 V from a probe with
10 mV steps. The resolved band is 9.1 mV wide at the typical corner, and the glitch criterion uses the model's V_IL.

### The receiver's pi

Most of the pin's capacitance lies behind a resistance inside the pad, so a fast far-end edge sees less than C_L.
One AC run a receiver and corner sweeps the pin from 10 MHz to 10 GHz at 40 points a decade at each bias level of
the capacitance check, and the admittance is averaged over the swing. The pi is fitted to it over the whole band,
with C_near + C_far held at C_L. At the typical corner the averaged pin reads 111.0 fF at 10 MHz and 74.8 fF at
1 GHz for the input pad. The fit's error is the worst difference of the pi's capacitance Im(Y)/omega from the AC
run's up to 3 GHz, which lies at the top of that range.

| cell | corner | C_near (fF) | R_in (ohm) | C_far (fF) | fit's worst error to 3 GHz |
| --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadIn | typ | 12.00 | 1165.5 | 99.46 | 6.12% |
| sg13g2_IOPadInOut4mA | typ | 27.79 | 1144.2 | 100.27 | 4.27% |
| sg13g2_IOPadInOut16mA | typ | 73.18 | 1076.3 | 104.71 | 2.57% |
| sg13g2_IOPadInOut30mA | typ | 125.94 | 1035.3 | 110.08 | 2.17% |
| sg13g2_IOPadIn | fast | 12.47 | 1150.1 | 95.06 | 5.72% |
| sg13g2_IOPadInOut4mA | fast | 27.59 | 1130.4 | 95.77 | 4.07% |
| sg13g2_IOPadInOut16mA | fast | 70.71 | 1055.0 | 100.13 | 2.46% |
| sg13g2_IOPadInOut30mA | fast | 120.50 | 1003.5 | 105.73 | 2.15% |
| sg13g2_IOPadIn | slow | 11.66 | 1183.0 | 103.84 | 6.63% |
| sg13g2_IOPadInOut4mA | slow | 28.33 | 1160.1 | 104.80 | 4.52% |
| sg13g2_IOPadInOut16mA | slow | 76.78 | 1102.3 | 109.24 | 2.61% |
| sg13g2_IOPadInOut30mA | slow | 133.50 | 1074.7 | 114.23 | 2.23% |

The far part and its resistance are nearly the same in every receiver. The idle driver of an in/out pad adds its
junctions at the pin, so C_near grows with the drive.

The receivers bench (code of commit fff1151 on these files) is the pi's second
simulation. An ngspice AC run of the pi gives its capacitance at 1 GHz against the pad pin's own AC run there,
averaged over the swing. Then sg13g2_IOPadOut16mA (for the input pad) or the same in/out pad drives a 1 mm line of
the local workload, with the coupling grounded, into the pi and into the transistor receiving pad, and the far
end's 50% delays of both edges are compared within 2 ps or a tenth of the delay bound, whichever is larger.

| corner | worst capacitance error at 1 GHz | worst delay error, share of its tolerance | worst delay case |
| --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 2.96% (sg13g2_IOPadIn) | 39.9% | sg13g2_IOPadInOut4mA fall, 1.89 ps early |
| fast_1p32V_3p6V_m40C | 3.11% (sg13g2_IOPadIn) | 57.1% | sg13g2_IOPadInOut4mA fall, 1.59 ps early |
| slow_1p08V_3p0V_125C | 2.79% (sg13g2_IOPadIn) | 37.6% | sg13g2_IOPadInOut30mA rise, 4.75 ps late |

In place of the pi, the lumped C_L is 21 to 49% off at 1 GHz and reaches the far end 12 to 32 ps late, 160 to 606%
of the tolerance. A factor of two in R_in, or C_near and C_far swapped, fails the capacitance check for the input
pad and the 4 and 16 mA in/out pads at the typical corner. The 30 mA in/out pad's C_near and C_far are too close for
that. A halved R_in there is 14.6% off at 1 GHz, which its 1 mm line catches at 163% of the tolerance, and a swap is
4.9% off and 2.5 ps early, which neither check catches. Both stand in `signoff/pending`.

## Crosstalk solver

The figures of the first two parts below come from the solver's tests, `tests/test_rc_step.py` and
`tests/test_denominator.py`, at commit d8d70e2. They use driver and receiver parameters of the tests' own, not the
pad models, so they judge the method alone.

### RC step response against the second paper's Table 2

The single line is solved as the even mode of the pair, both lines stepped alike at k = 1, on the local line of
1 mm without inductance, driver resistance or load. Its far end is compared with each row of Table 2 at t/RC from
0.05 to 3. The bound is 0.002 of V_0 from 0.2 RC on.

| row of Table 2 | worst difference from 0.2 RC (V_0) | at t/RC | verdict |
| --- | --- | --- | --- |
| series solution over the line's modes | 0.00120 | 0.26 | within the bound |
| Sakurai's model | 0.00114 | 0.26 | within the bound |
| Brown's two-port model | 0.0594 | 0.20 | listed miss |
| simple lumped model | 0.273 | 0.78 | listed miss |
| diffusion model | 0.416 | 1.15 | listed miss |

The solver's 50% point lies at 0.37867 RC, 0.035% below the bound's 0.3788 RC, and the series solution's lies at
0.37875 RC. Before 0.2 RC the fourth-order truncation is worst, 0.0033 V_0 off the series at 0.14 RC. Sakurai's
model is the first two terms of the series, so it agrees with the solver as closely as the series does. Brown's
coefficients are not the series', the lumped model has one pole where the line has many, and the diffusion row is
the response of a semi-infinite line, so these three rows stay in `signoff/pending` with their figures.

### Denominator and poles

The per-mode determinant agrees with an exact evaluation in rational arithmetic on all eight CI points, with and
without the coupling capacitance times 1000, within 1.1e-15 relative on every coefficient. Formed as T1 T4 - T2 T3
in double precision, its s^8 coefficient at point 6 with the factor came out 5.1e-21 against the exact 3.4e-21,
beside terms of 2.2e-5, and the solver refuses such a coefficient. With the factor every CI point still gives a
finite glitch, 1.55 to 1.64 V. Every pole lies in the left half plane on the 54 lines of the table grid and the
eight CI points, for nine driver pairs and twelve receivers from a lumped one to R_in = 2 kohm with C_far the whole
of C_L, 6,696 cases in all. With the receiver's admittance expanded as a series instead, the 1 mm line at k = 1
with 80 ohm drivers has poles at +1.54e10 and +1.34e10 1/s.

### Solver against ngspice on the same linear network

The solver benchmark at commit b4bb6ea solves the five cases of each CI point and runs the same network in
ngspice, a 64-segment ladder of each line with the same Thevenin drivers and receiver pis, one run at a time on one
core of this 8-core machine. The drivers are the benchmark's own (R_sw and R_hold of 300 and 260 ohm for the 4 mA
pads, 80 and 65 ohm for 16 mA, 45 and 38 ohm for 30 mA, t_0 = 0.6 ns, t_r = 0.4 ns), and the receiver pi is
30 fF, 1.5 kohm and 81.5 fF. ngspice runs to the end of the solver's search window at a largest step of 4 ps.

| point | line | largest delay difference (ps) | push-out difference (ps) | largest glitch difference (mV) |
| --- | --- | --- | --- | --- |
| 1 | local, 0.5 mm | -0.001 | +0.001 | -0.025 |
| 2 | local, 1 mm | -0.033 | -0.012 | -0.650 |
| 3 | local, 2 mm | +0.291 | +0.314 | +0.275 |
| 4 | long, 5 mm | -3.038 | -3.684 | +7.922 |
| 5 | long, 10 mm | +12.346 (+0.535%) | -15.186 | +7.707 |
| 6 | long, 20 mm | -35.895 (-0.180%) | -70.696 | +2.959 |
| 7 | long, 10 mm, skew 0.5 | -7.175 | -12.013 | +6.154 |
| 8 | local, 1 mm, skew -0.5 | +0.038 | +0.001 | -0.107 |

Differences are the solver's figure less ngspice's. On the local lines the two agree within 0.3 ps. On the long lines
the solver's quiet delay comes out late and its opposite delay early, so the push-out takes both errors, at most
1.8% of the push-out (point 4) and within its bound at every point. The ladder itself accounts for little of this,
because 128 segments on point 6 moved ngspice's delays by at most 0.75 ps, its push-out by 0.42 ps and its glitch
by 0.07 mV. Halving the step to 2 ps, in a run at commit ed680a3, moved no ngspice delay by more than 0.005 ps and
no glitch by more than 0.17 mV. The glitch is ngspice's largest sample, so on the short lines its difference is of
the size of the step's own effect.

The solver took 73 to 104 ms for the five cases of a point, most of it on the 4,000-point search grid. At the 4 ps
step ngspice took 0.59 s (point 1) to 44 s (point 6), 6 to 603 times as long. At a 40 ps step, which moved ngspice's
delays by at most 0.55 ps and its glitches by at most 1.5 mV, it took 0.20 to 3.8 s, 2 to 39 times as long.

### The solver on the committed models

`tests/test_models_on_lines.py` runs the five cases of every CI point at input slews of 0.2 and 2.5 ns on the
committed driver, characteristic and receiver models of each corner, with the receiver's pi. Every case solves and
settles at every corner since the driver tables reach 0.01 pF. Before that, at commit b7ec01e, 26, 36 and 6 cases of
80 at the typical, fast and slow corners put a switching pad's C_eff below the tables' 0.1 pF. With both pads
switching the same way the coupling carries almost no current, and the line's resistance and the pi's R_in hide part
of the ground capacitance, so the same-direction case gives the least C_eff. A run of the solver over the sample at
0.2 ns at commit cee43bb gave the figures below. No C_eff of the sample is held at the tables' least load.

| corner | least C_eff without skew | least C_eff |
| --- | --- | --- |
| typ_1p2V_3p3V_25C | 0.0545 pF (point 2, same direction) | 0.0534 pF (point 7, the lagging aggressor) |
| fast_1p32V_3p6V_m40C | 0.0447 pF (point 2, same direction) | 0.0413 pF (point 7, the lagging aggressor) |
| slow_1p08V_3p0V_125C | 0.0697 pF (point 2, same direction) | 0.0697 pF (point 2, same direction) |

At point 7 the aggressor lags the victim by half the victim's ramp, and with both switching the same way the victim
pulls it towards 50% before the aggressor's own edge starts. The charge is counted from the start of each pad's own
edge, so the lagging pad's C_eff stays well within the tables. Counted from time zero it had fallen to 0.014 to
0.016 pF on the committed models and to about 0.5 fF on the solver tests' own tables, which end at 0.05 pF.

Each held pad's R_hold is the chord at the pad's own excursion. The far end of a long line moves much further than
the pad that holds it, and the chord at the far end's depth was too weak. In a run of the solver alone on the
typical corner's committed models, at point 5 (10 mm, k = 2, the 4 mA in/out pad held low) the far end moved
1.18 V and the pad 0.30 V, and R_hold came out 357 ohm at the far end's depth against 230 ohm at the pad's own.

## Transistor playback of the CI sample

The xtalk bench solves the eight points of the CI sample on the committed models at a c2p input slew of 0.1 ns and
plays each point's five cases back in ngspice. Both lines are ladders of 64 uniform segments, the transistor driver
pads sit at the near ends with c2p inputs as the solver's, and the receiving pads sit at the far ends. Each run's
window covers the whole c2p ramp, the later pad's edge and eight Elmore constants of the line. A far end that still
moves by more than 5 mV over the window's last tenth is run again with the window doubled, at most twice, and then
fails. The largest step is 8 ps on the local lines and 100 ps on the long ones. The figures below were printed by
`python3 -m opxtalk.benches.xtalk --corner CORNER` at commit cee43bb.

| corner | delay (% of bound) | push-out (% of bound) | glitch (mV) | points kept | points dropped |
| --- | --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 27.7 | 19.12 | 70.06 | 4 | 1, 3, 4, 8 |
| fast_1p32V_3p6V_m40C | 30.76 | 69.79 | 59.89 | 6 | 2, 8 |
| slow_1p08V_3p0V_125C | 32.67 | 46.28 | 19.7 | 4 | 2, 3, 4, 8 |

The locked rows xtalk_delay, xtalk_push_out, xtalk_glitch and xtalk_points pass at every corner on the points that
remain. Each dropped point stands in `signoff/pending` with its errors, as its pad pair's table on that workload at
that corner. The table below gives every point, with the worst delay of its three switching cases and the worst
glitch of its two held cases.

| point | pads, line | corner | delay (% of bound) | push-out (% of bound) | glitch (mV) | table |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | Out4mA, local 0.5 mm | typ | 26.5 | 108.9 | 8.9 | dropped |
| 1 | | fast | 27.8 | 5.9 | 14.3 | kept |
| 1 | | slow | 21.2 | 20.3 | 3.6 | kept |
| 2 | Out16mA, local 1 mm | typ | 6.1 | 17.7 | 70.1 | kept |
| 2 | | fast | 16.2 | 22.4 | 106.2 | dropped |
| 2 | | slow | 7.4 | 219.6 | 38.6 | dropped |
| 3 | InOut30mA, local 2 mm | typ | 37.8 | 336.0 | 33.3 | dropped |
| 3 | | fast | 16.3 | 69.8 | 31.9 | kept |
| 3 | | slow | 19.2 | 333.4 | 34.6 | dropped |
| 4 | Out30mA, long 5 mm | typ | 35.3 | 157.9 | 57.7 | dropped |
| 4 | | fast | 17.7 | 7.0 | 59.9 | kept |
| 4 | | slow | 44.4 | 501.4 | 55.2 | dropped |
| 5 | InOut4mA, long 10 mm | typ | 23.6 | 19.1 | 12.1 | kept |
| 5 | | fast | 21.8 | 14.4 | 9.3 | kept |
| 5 | | slow | 32.7 | 46.3 | 19.7 | kept |
| 6 | InOut16mA, long 20 mm | typ | 14.6 | 15.7 | 1.1 | kept |
| 6 | | fast | 15.7 | 14.5 | 0.8 | kept |
| 6 | | slow | 12.6 | 15.9 | 1.8 | kept |
| 7 | Out16mA, long 10 mm, skew 0.5 | typ | 27.7 | 0.9 | 15.1 | kept |
| 7 | | fast | 30.8 | 1.8 | 16.7 | kept |
| 7 | | slow | 18.1 | 2.6 | 16.7 | kept |
| 8 | InOut4mA, local 1 mm, skew -0.5 | typ | 29.9 | 400.1 | 33.9 | dropped |
| 8 | | fast | 24.2 | 206.5 | 39.7 | dropped |
| 8 | | slow | 32.4 | 316.6 | 26.5 | dropped |

No delay error reaches half of its bound. The push-out errors over half the bound are those of point 1 at the typical
corner, point 2 at the slow corner, point 3 at all three corners, point 4 at the typical and slow corners and point 8
at all three. The glitch errors over 50 mV are those of point 2 at the typical and fast corners and of point 4 at all
three, each on the victim held low. Ten of the 24 points and corners miss a bound, nine on the push-out and one, point
2 at the fast corner, on the glitch. These are the misses that the single-ramp driver was expected to leave, and the
decomposition below places them in the driver model.

Counted from time zero, the C_eff loop had given the rising victim of point 2 at the fast corner 0.59 pF against its
falling aggressor's 0.22 pF, and a push-out of 114 ps. With the charge counted from the start of each pad's own edge,
the victim takes 0.32 pF and the solver's push-out is 67.03 ps against the transistor pads' 66.30 ps.

### Windows and the cache

Before commit 7d913e0 the window counted only the half of the c2p ramp after the crossing. The 16 and 30 mA pads on
the local line then failed as "window too short" at c2p slews of 1.1 ns and above, and a run that stopped on ngspice's
step budget was measured and cached as it stood. With the whole c2p ramp counted, every case of both pads at 1.1 ns
and at 2.5 ns settles in its first window (`test_local_line_plays_back_at_large_input_slews`). At the bench's 0.1 ns
the window grows by 0.125 ns. The bench run by signoff in CI on a clean clone of 6b0626b printed the same four
figures at every corner as the table above, which the same bench at e55aba1 printed too. Its point lines agreed to
the printed digit, with two exceptions that the longer windows cause by moving ngspice's time points. At the
typical corner two playback delays of point 4 moved by 0.01 and 0.02 ps, which moved its push-out error from 157.9%
to 158.0% of the bound. At the fast corner two held offsets moved by 0.1 mV.

### Where the error comes from

The same bench with `--kind driver-models` puts the solver's own settled Thevenin sources and R_hold in place of the
driver pads, and with `--kind receiver-pis` it keeps the transistor driver pads and puts the receivers' pis in place
of the receiving pads. Against the first, the solver's error is its own and the receiver model's, and against the
second it is its own and the driver model's. The figures below are the worst over all eight points, none dropped,
from the same commit.

| corner | far ends in ngspice | delay (% of bound) | push-out (% of bound) | glitch (mV) |
| --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | transistor pads | 37.8 | 400.1 | 70.1 |
| | solver's drivers, transistor receiving pads | 22.5 | 58.94 | 9.737 |
| | transistor driver pads, receivers' pis | 42.3 | 407.8 | 70.23 |
| fast_1p32V_3p6V_m40C | transistor pads | 30.8 | 206.5 | 106.2 |
| | solver's drivers, transistor receiving pads | 22.97 | 77.01 | 17.41 |
| | transistor driver pads, receivers' pis | 34.34 | 219.8 | 107.1 |
| slow_1p08V_3p0V_125C | transistor pads | 44.4 | 501.4 | 55.2 |
| | solver's drivers, transistor receiving pads | 21.68 | 32.64 | 7.079 |
| | transistor driver pads, receivers' pis | 45.24 | 503.2 | 54.42 |

With the solver's own sources in ngspice every figure of every point is within its bound, so the solver and the
receivers' pis are not the cause of the misses. With the transistor driver pads the errors are those of the full
playback, so nearly all of each miss lies in the driver model. On a short line the victim's push-out depends on how
its saturated output stage gives way to the neighbour's current, which a single resistance behind a ramp does not
follow.

### Glitch timing

The bench compares the glitch's leading and trailing half-height crossings with the playback's at every point, and
the peak time on the long lines of points 5 and 6, each against a tenth of the playback's width at half height. The
figures below are the worst of the two held cases, in percent of that allowance. They are reported and drop no
table, because a single ramp cannot place a glitch in time on a short line.

| point | half-height crossings, typ | fast | slow | peak, typ | fast | slow |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 200 | 207 | 177 | | | |
| 2 | 145 | 120 | 191 | | | |
| 3 | 65 | 47 | 122 | | | |
| 4 | 66 | 60 | 112 | | | |
| 5 | 9 | 8 | 15 | 18 | 13 | 28 |
| 6 | 2 | 2 | 3 | 3 | 4 | 3 |
| 7 | 19 | 20 | 22 | | | |
| 8 | 144 | 135 | 133 | | | |

The long lines of points 5 to 7 place the glitch within 28% of the allowance. On the local lines and the 5 mm line of
point 4 the crossings miss it by up to 2.07 times, most of all the solver's early leading crossing of the held-high
glitch, as the design review's row 16 predicts for a ramp.

### Playback step and segments

The step of each workload is the largest at which every delay, push-out and glitch of the sample stays within a
tenth of its bound of a run at half the step. We measured all eight points at the three corners. The table gives the
worst share of that tenth over each workload's points.

| workload | step against half of it | typ | fast | slow |
| --- | --- | --- | --- | --- |
| local | 64 ps against 32 ps | 3.9% | 1.0% | 9.6% |
| local | 32 ps against 16 ps | 4.8% | 1.6% | 132.0% (point 1, push-out) |
| local | 16 ps against 8 ps | 4.6% | 2.5% | 125.1% (point 1, push-out) |
| local | 8 ps against 4 ps | 11.0% | 2.6% | 37.4% |
| long | 50 ps against 25 ps | 2.8% | 1.2% | 7.1% |
| long | 100 ps against 50 ps | 4.3% | 5.7% | 1.2% |

The local runs at 64 ps and 32 ps agree only because neither step binds through the edge, where ngspice's own error
control sets the time points. Point 1's push-out at the slow corner is 35.12, 34.86, 34.61 and 34.55 ps at 32, 16, 8
and 4 ps, so the local step is 8 ps. The long step is 100 ps. `tests/test_playback_step.py` keeps the comparison on
point 1 at the slow corner, where the coarser local steps fail, and on point 7 at the fast corner, the long point of
least margin. A playback run takes 6.6 to
7.1 s of one core on the local lines on average (1.3 to 1.8 s for point 1, 11.5 to 13.4 s for the 2 mm line of
point 3) and 6.0 to 8.4 s on the long lines (14.6 s for the 20 mm line of point 6 at the typical corner). The 120
runs of the bench take about 14 core-minutes.

On point 6, the 20 mm line, 128 segments against 64 moved no delay by more than 0.004% and no glitch by more than
0.08 mV (`test_segments_hold_on_the_longest_line`).

### Planted faults

Each fault that patches the solver reruns the bench on the transistor runs in `build/cache`. With the aggressor's
edges swapped, each held victim's glitch appears on the wrong side of its rail. With the coupling capacitance taken
1000 times too large, the solver's glitch approaches the charge-sharing limit and several delay cases are refused.
The figures below were printed at commit cee43bb with each patch applied to a copy.

| fault | typ_1p2V_3p3V_25C | fast_1p32V_3p6V_m40C | slow_1p08V_3p0V_125C |
| --- | --- | --- | --- |
| aggressor edges swapped, glitch error | 1171 mV | 1286 mV | 1043 mV |
| coupling capacitance off by 1000, glitch error | 1351 mV | no figure, point 1's held-low case refused (other points up to 1384.7 mV) | 1817 mV |

The row xtalk_glitch fails in every case, at the fast corner for want of a value.
