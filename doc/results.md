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

## Driver model

The driver tables in `models/` were written at commit 23957a0. `opxtalk characterise --arc c2p_pad` first ran the c2p
to pad arc of the six driver pads at the three corners again, because the build folder of the run above was gone.
Its decks are those of that run, so its 2,124 transients (the grids and interval centres) reproduced the committed
Liberty's grids and worst centre errors. They took 65 minutes of wall time on 6 to 8 cores, while other runs shared
the machine. `opxtalk drivers --corner CORNER` then measured the crossings' resolution (54 runs at a 2.5 ps step),
swept the output characteristics, fitted the tables and played every midpoint back. That took 1.5 to 4 minutes a
corner.

Each table point is fitted exactly from the three crossings where their shape allows it. The shape ratio
(t90 - t50) / (t50 - t10) of a ramp through R into C is 0.950 at least and 2.74 at most, and between 0.950 and 1 two
resistances give the same ratio. The 16 and 30 mA pads have ratios from 0.83 to 1 at middle loads, and the 4 mA
pad falling into 0.1 pF at the fast corner has one below 1 too. At those points the crossings cannot tell R_sw, and
the DC chord of the switching device stands in. t_0 and t_r are then
fitted with R_sw held so that the model keeps the run's 50% crossing and its 10 to 90% time. The residual after a
10% move of R_sw was nowhere below the resolution, so the shape alone decided where the chord stood in.

| corner | resolution, 5 ps against 2.5 ps | least residual of a fitted point after a 10% move | points with the DC chord | worst miss of a held fit at 10% or 90% |
| --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 0.10 to 0.16 ps | 1.7 ps | 247 of 800 | 215 ps, 27% of the 10 to 90% time |
| fast_1p32V_3p6V_m40C | 0.10 to 0.20 ps | 1.3 ps | 232 of 728 | 159 ps, 27% of the 10 to 90% time |
| slow_1p08V_3p0V_125C | 0.16 to 0.28 ps | 4.8 ps | 254 of 800 | 322 ps, 28% of the 10 to 90% time |

The worst held fits are those of the 30 mA pads falling into 10 pF. Their 50% crossing and slew are exact, but the
shape of their edge is not that of a ramp through R.

| pad | edge | corner | t_0 (ns) | t_r (ns) | R_sw (ohm) | DC chord at |
| --- | --- | --- | --- | --- | --- | --- |
| Out4mA | rise | typ | -1.93 to 1.92 | 0.183 to 11.8 | 342 to 1009 | nowhere |
| Out4mA | fall | typ | -1.96 to 0.719 | 0.248 to 12.2 | 299 to 652 | nowhere |
| Out16mA | rise | typ | 0.562 to 2.17 | 0.223 to 3.01 | 86.8 to 528 | every slew at 0.2, 0.5 and 1 pF |
| Out16mA | fall | typ | 0.23 to 0.854 | 0.46 to 3.15 | 71.4 to 1464 | every slew at 0.5, 1 and 2 pF |
| Out30mA | rise | typ | 1.04 to 2.44 | 0.278 to 2.66 | 46.9 to 62.2 | every slew from 0.1 to 5 pF |
| Out30mA | fall | typ | 0.507 to 1.11 | 0.761 to 2.98 | 37.9 to 3047 | every slew at 2, 5 and 10 pF |
| InOut4mA | rise | typ | -1.88 to 0.929 | 0.19 to 11.8 | 342 to 1087 | nowhere |
| InOut4mA | fall | typ | -1.86 to 1.03 | 0.197 to 12.2 | 300 to 761 | nowhere |
| InOut16mA | rise | typ | 0.62 to 1.18 | 0.233 to 3.01 | 86.9 to 568 | every slew at 0.2, 0.5 and 1 pF |
| InOut16mA | fall | typ | 0.328 to 1.17 | 0.427 to 3.14 | 72.9 to 1352 | every slew at 0.5, 1 and 2 pF |
| InOut30mA | rise | typ | 1.1 to 1.45 | 0.289 to 2.66 | 46.9 to 62.2 | every slew from 0.1 to 5 pF |
| InOut30mA | fall | typ | 0.611 to 1.44 | 0.723 to 2.95 | 38.2 to 2934 | every slew at 2, 5 and 10 pF, and at 1 pF but for 0.8 ns |
| Out4mA | rise | fast | -1.36 to 1.4 | 0.13 to 8.18 | 239 to 681 | nowhere |
| Out4mA | fall | fast | -1.5 to 0.415 | 0.19 to 8.86 | 209 to 322 | every slew at 0.1 pF |
| Out16mA | rise | fast | 0.406 to 1.58 | 0.154 to 2.1 | 60.8 to 374 | every slew at 0.2, 0.5 and 1 pF |
| Out16mA | fall | fast | 0.0463 to 0.5 | 0.35 to 2.29 | 47 to 1088 | every slew at 0.5, 1 and 2 pF |
| Out30mA | rise | fast | 0.764 to 1.78 | 0.199 to 1.89 | 32.8 to 43.4 | every slew from 0.1 to 5 pF |
| Out30mA | fall | fast | left out | | | every slew at 1, 2, 5 and 10 pF |
| InOut4mA | rise | fast | -1.32 to 0.606 | 0.135 to 8.18 | 239 to 740 | nowhere |
| InOut4mA | fall | fast | -1.44 to 0.658 | 0.13 to 8.87 | 209 to 490 | nowhere |
| InOut16mA | rise | fast | 0.444 to 0.793 | 0.16 to 2.1 | 60.8 to 412 | every slew at 0.2, 0.5 and 1 pF |
| InOut16mA | fall | fast | 0.107 to 0.747 | 0.317 to 2.28 | 48.3 to 1021 | every slew at 0.5, 1 and 2 pF |
| InOut30mA | rise | fast | 0.802 to 0.992 | 0.206 to 1.9 | 32.8 to 43.4 | every slew from 0.1 to 5 pF |
| InOut30mA | fall | fast | 0.3 to 0.932 | 0.546 to 2.18 | 25.6 to 2186 | every slew at 1, 2, 5 and 10 pF |
| Out4mA | rise | slow | -2.71 to 2.68 | 0.297 to 18.1 | 530 to 1593 | nowhere |
| Out4mA | fall | slow | -2.58 to 1.53 | 0.403 to 18.7 | 479 to 1119 | nowhere |
| Out16mA | rise | slow | 1.1 to 3.05 | 0.413 to 4.61 | 134 to 180 | every slew from 0.1 to 1 pF |
| Out16mA | fall | slow | 0.868 to 1.77 | 0.691 to 4.79 | 119 to 2073 | every slew at 0.5, 1 and 2 pF |
| Out30mA | rise | slow | 1.8 to 3.38 | 0.435 to 4.04 | 72.5 to 95.9 | every slew from 0.1 to 2 pF |
| Out30mA | fall | slow | 1.31 to 2.17 | 1.11 to 4.45 | 62.8 to 4455 | every slew at 2, 5 and 10 pF |
| InOut4mA | rise | slow | -2.62 to 1.7 | 0.307 to 18.1 | 530 to 1703 | nowhere |
| InOut4mA | fall | slow | -2.43 to 1.99 | 0.331 to 18.7 | 479 to 1284 | nowhere |
| InOut16mA | rise | slow | 1.19 to 2.07 | 0.435 to 4.62 | 135 to 180 | every slew from 0.1 to 1 pF |
| InOut16mA | fall | slow | 1.02 to 2.23 | 0.643 to 4.78 | 121 to 1901 | every slew at 0.5, 1 and 2 pF, and at 0.2 pF but for 0.8 and 1.6 ns |
| InOut30mA | rise | slow | 1.9 to 2.39 | 0.452 to 4.04 | 72.5 to 95.9 | every slew from 0.1 to 2 pF |
| InOut30mA | fall | slow | 1.47 to 2.65 | 1.05 to 4.41 | 63.1 to 4279 | every slew at 1, 2, 5 and 10 pF |

t_0 is negative at the large loads of the 4 mA pads, because the slow Thevenin ramp of a current-limited edge must
start before c2p crosses vdd/2 to meet the crossings. The largest R_sw of each table lies at 0.1 pF. There the edge
into a small load follows the pad's pre-driver, and the fit reads its rounding as R C, so a 30 mA pad falls with a
fitted 3 kOhm where its chord is 60 ohm. Where the chord takes over at the next load, R_sw steps by up to 971%
(sg13g2_IOPadInOut16mA falling at the slow corner, 1884 ohm at 0.1 pF against 176 ohm at 0.2 pF).
`test_r_sw_does_not_jump_at_a_switch_over` holds every step to the 10% that the sensitivity moves R_sw by, and it
stands as a listed miss in `signoff/pending` (opxtalk-spec:drivers:switch_over). The delays meet their bound across
the step, as the table below shows, but the resistance that a switching victim on a local line presents there is
in doubt until the xtalk bench judges it.

### Playback at the midpoints

`opxtalk drivers` played the subcircuit with interpolated parameters against the transistor pad at the centre of
every grid interval, 308 midpoints a corner with both edges, and wrote only the pads and edges that met the bound.
The figures are the worst 50% delay error of each pad and edge as a share of max(5%, 2 ps).

| pad | edge | typ | fast | slow |
| --- | --- | --- | --- | --- |
| Out4mA | rise | 13.5% | 12.6% | 12.5% |
| Out4mA | fall | 12.6% | 10.4% | 10.1% |
| Out16mA | rise | 17.3% | 18.2% | 5.1% |
| Out16mA | fall | 71.7% | 87.3% | 47.9% |
| Out30mA | rise | 12.7% | 13.7% | 6.6% |
| Out30mA | fall | 75.9% | 104.2%, left out | 57.7% |
| InOut4mA | rise | 13.9% | 12.9% | 12.5% |
| InOut4mA | fall | 13.1% | 13.3% | 11.1% |
| InOut16mA | rise | 17.2% | 18.6% | 7.9% |
| InOut16mA | fall | 56.0% | 71.3% | 38.8% |
| InOut30mA | rise | 14.6% | 15.9% | 8.2% |
| InOut30mA | fall | 79.4% | 93.8% | 60.1% |

sg13g2_IOPadOut30mA falling at the fast corner misses at 0.035 ns and 0.75 pF, 916.1 ps against 870.8 ps, between
the R_sw of 403 ohm fitted at 0.5 pF and the 43 ohm chord at 1 pF. It is left out of the fast corner's model files
and stands in `signoff/pending` with that figure. Every miss of more than half the bound is on a falling edge of a
16 or 30 mA pad between 0.2 and 2 pF, either at a switch-over to the chord or between fitted points whose R_sw
changes by up to a factor of 2.7.

The drivers bench of `signoff/opxtalk.toml` runs 13 of these midpoints at each corner: four of sg13g2_IOPadOut4mA,
five of sg13g2_IOPadOut16mA including three at 15 pF, and four of sg13g2_IOPadInOut30mA. On two cores it took 70 s
at the typical corner with fresh transistor runs. The fault "driver resistance taken from the wrong edge" reads
R_sw from the other edge's table. `.ci/run` on a clean clone at commit 23957a0 printed the figures below, the clean
ones from signoff's spec check and the others from its fault run. That CI run took 1,703 s on two cores, of which
the spec check with its three benches took 424 s and the fault 234 s.

| corner | clean, share of the bound | with the fault | where the fault is worst |
| --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 37.7% | 350.9% | sg13g2_IOPadInOut30mA fall at 0.035 ns, 0.15 pF |
| fast_1p32V_3p6V_m40C | 45.2% | 419.2% | sg13g2_IOPadInOut30mA fall at 0.035 ns, 0.15 pF |
| slow_1p08V_3p0V_125C | 28.8% | 277.4% | sg13g2_IOPadInOut30mA rise at 0.035 ns, 0.15 pF |

At the 16 mA pad's 15 pF points alone the fault reaches 97%, 107% and 65% of the bound at the three corners, a
shift of about 5% of the delay, so it is the small loads, where the two edges' fitted R_sw differ most, that catch
it everywhere.

## Output characteristic and R_hold

`opxtalk drivers` sweeps the pad pin of each driver pad from 0 to iovdd in 10 mV steps, held low and held high, and
writes every fifth point to `models/characteristics_CORNER.csv`. The drive current counts positive toward the held
rail. R_hold at a depth is the chord from the held rail to that depth, read from the committed 50 mV curve, and
R_switch is the chord to half swing that stands in for R_sw. All 36 curves rise strictly with depth over the whole
swing. The in/out pad and the output pad of the same drive agree within 0.05 ohm, so one row stands for both.

| drive | held | corner | R_hold at 0.2 V (ohm) | at 0.4 V | at 0.58 V | R_switch |
| --- | --- | --- | --- | --- | --- | --- |
| 4 mA | low | typ | 222.5 | 238.8 | 259.3 | 451.1 |
| 4 mA | high | typ | 275.1 | 289.6 | 305.8 | 466.8 |
| 16 mA | low | typ | 55.6 | 59.7 | 64.8 | 112.8 |
| 16 mA | high | typ | 68.8 | 72.4 | 76.4 | 116.7 |
| 30 mA | low | typ | 29.7 | 31.8 | 34.6 | 60.2 |
| 30 mA | high | typ | 36.7 | 38.6 | 40.8 | 62.2 |
| 4 mA | low | fast | 152.8 | 162.8 | 175.7 | 321.6 |
| 4 mA | high | fast | 191.7 | 200.9 | 210.8 | 325.4 |
| 16 mA | low | fast | 38.2 | 40.7 | 43.9 | 80.4 |
| 16 mA | high | fast | 47.9 | 50.2 | 52.7 | 81.3 |
| 30 mA | low | fast | 20.4 | 21.7 | 23.4 | 42.9 |
| 30 mA | high | fast | 25.6 | 26.8 | 28.1 | 43.4 |
| 4 mA | low | slow | 362.5 | 392.6 | 428.8 | 703.8 |
| 4 mA | high | slow | 433.4 | 456.7 | 484.0 | 719.4 |
| 16 mA | low | slow | 90.6 | 98.1 | 107.2 | 175.9 |
| 16 mA | high | slow | 108.4 | 114.2 | 121.0 | 179.8 |
| 30 mA | low | slow | 48.3 | 52.3 | 57.2 | 93.8 |
| 30 mA | high | slow | 57.8 | 60.9 | 64.5 | 95.9 |

The second simulation holds each pad against a resistor to the other rail, sized so that R_hold at 0.4 V predicts a
depth of exactly 0.4 V. The operating point of the transistor pad lay within 0.013% of that depth for every pad,
state and corner, against the 2% allowed. Held high, the chord to V_IH is still 2.39 times the chord at 0.4 V for
the 4 and 16 mA pads (`tests/test_hold_chord.py`), which is why R_hold follows the glitch's depth.

The fitted R_sw and R_switch differ. At 20 pF the 4 mA pad's fitted R_sw is 342 ohm rising at the typical corner,
against an R_switch of 467 ohm, because the fit describes the whole edge while the chord ends at half swing.

## Receiver model

`opxtalk receivers` at commit 23957a0 measured the receiver model of the input pad and of the in/out pads with
c2p_en and c2p low. C_L is the Liberty's own charge over swing at the pad pin, from the first grid point of the pad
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

`python3 -m opxtalk.benchmark` at commit b4bb6ea solves the five cases of each CI point and runs the same network in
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

`tests/test_models_on_lines.py` at commit 557ed86 runs the five cases of every CI point at input slews of 0.2 and 2.5 ns on the
committed driver, characteristic and receiver models of each corner, with the receiver's lumped C_L. Every case
solves at the slow corner. At the typical and fast corners the same-direction case puts the switching pads' C_eff
below 0.1 pF, where the driver tables begin, because the coupling then carries almost no current and the line's
resistance hides part of its ground capacitance. The least C_eff was 0.080 pF at the typical corner and 0.069 pF at
the fast one, over 10 and 20 cases. One opposite case at the fast corner did not settle (point 5 at 2.5 ns), because
the victim pad's first 50% crossing jumps from an early to a late one as its load moves. These cases stand in
`signoff/pending`.
