# Results

## Liberty characterisation

The committed Liberty in `lib/` was written by `opxtalk all` at commit 178efec. The run made 1,145 ngspice runs in
7.6 minutes on 8 cores (46 minutes of one core), while a few other ngspice runs shared the machine. Each table
starts on the architecture's grid, whose c2p slews now reach 2.5 ns and whose p2c loads reach 0.25 pF. Where bilinear
interpolation at the centre of a table interval missed the arc bound, max(5%, 2 ps), both axes were split there and
the new points were run, up to two levels. The table below gives the final grids and the worst centre interpolation
error of each, as a share of the arc bound.

| corner | cell | grid (slews by loads) | worst centre error | where |
| --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | sg13g2_IOPadOut16mA | 8 by 8 | 25% | fall_transition at 0.15 ns, 3.5 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | 10 by 12 | 87% | cell_rise at 1.5 ns, 0.175 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadOut16mA | 8 by 8 | 28% | rise_transition at 0.035 ns, 0.35 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | 10 by 13 | 48% | cell_rise at 0.275 ns, 0.0275 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadOut16mA | 8 by 8 | 23% | fall_transition at 2.05 ns, 3.5 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | 10 by 14 | 92% | cell_rise at 0.35 ns, 0.002 pF |

The output pad's grid needed no split at any corner. The input pad's rising delay passes through zero as the input
slew grows, because the pad switches well below half of iovdd while the delay is measured from half of iovdd. Near
zero the bound is the 2 ps floor, so its tables were split at every corner.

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

## Pad pin capacitance against an AC run

signoff compares a pin capacitance with its own transient only within a factor of 1.35, so
`tests/test_capacitance.py` simulates the pad pin of sg13g2_IOPadIn a second way. One ngspice run holds the pad at
DC levels 2 mV apart from 0 V to iovdd, runs `ac` at 1 kHz at each, and averages the small-signal capacitance over
the swing. The Liberty's figure is charge over swing from the characterisation transient, the mean of rise and
fall. The test requires agreement within 5% at every corner. The figures below are from its run on the Liberty of the
run above.

| corner | AC average (fF) | Liberty (fF) | difference |
| --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | 111.480 | 111.460 | 0.018% |
| fast_1p32V_3p6V_m40C | 107.561 | 107.538 | 0.022% |
| slow_1p08V_3p0V_125C | 115.522 | 115.505 | 0.015% |

The capacitance peaks at about twice its plateau near the input stage's switching point, at 0.589 V at the typical
corner. A run at 1 mV steps moved the typical average by 1e-6 of its value.

## Comparison with the kit's tables

The kitref bench interpolates our delay and slew tables at every grid point of the kit's own sg13g2_io tables of
the same corner and takes the relative error against the kit's value. The figures below were printed by
`python3 -m opxtalk.kitref --corner CORNER` at commit a06bf60, on the Liberty of the run above. Each corner compares
336 entries in 8 tables, and no kit point lies outside our grids. The locked row kit_median allows a median of 25%.

| corner | median error |
| --- | --- |
| typ_1p2V_3p3V_25C | 5.8% |
| fast_1p32V_3p6V_m40C | 6.2% |
| slow_1p08V_3p0V_125C | 5.2% |

Every table of ours lies below the kit's at its median point, so the median error of each table equals its median
shortfall. The output pad's delays are 6 to 9% below the kit's and its slews 2 to 4% below. We characterise the plain
netlist without layout parasitics. If the kit's tables were made with them, ours would be faster in this way, but
we have not checked how the kit's tables were made.

| corner | cell | table | median | worst | where |
| --- | --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | sg13g2_IOPadOut16mA | cell_rise | 6.5% | 10.6% | 0.02 ns, 1 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadOut16mA | cell_fall | 9.1% | 13.3% | 0.02 ns, 1 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadOut16mA | rise_transition | 3.1% | 8.1% | 1.26 ns, 1 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadOut16mA | fall_transition | 2.4% | 5.0% | 0.02 ns, 1 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | cell_rise | 68.2% | 1053% | 3.5 ns, 0.024 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | cell_fall | 1.6% | 4.0% | 0.12 ns, 0.144 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | rise_transition | 4.3% | 10.7% | 0.12 ns, 0.024 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | fall_transition | 6.4% | 8.0% | 3.5 ns, 0.024 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadOut16mA | cell_rise | 6.3% | 10.2% | 0.02 ns, 1 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadOut16mA | cell_fall | 9.3% | 14.1% | 0.02 ns, 1 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadOut16mA | rise_transition | 3.8% | 8.0% | 0.33 ns, 1 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadOut16mA | fall_transition | 2.8% | 6.3% | 2.5 ns, 1 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | cell_rise | 150.1% | 2036% | 3.5 ns, 0.024 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | cell_fall | 2.2% | 4.0% | 0.12 ns, 0.24 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | rise_transition | 5.2% | 10.8% | 0.12 ns, 0.024 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | fall_transition | 6.9% | 7.3% | 0.6 ns, 0.024 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadOut16mA | cell_rise | 7.2% | 11.2% | 0.02 ns, 1 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadOut16mA | cell_fall | 9.0% | 12.3% | 0.02 ns, 1 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadOut16mA | rise_transition | 2.5% | 8.3% | 2.5 ns, 1 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadOut16mA | fall_transition | 2.0% | 4.4% | 2.5 ns, 1 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | cell_rise | 23.8% | 525% | 3.5 ns, 0.024 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | cell_fall | 1.9% | 4.2% | 0.12 ns, 0.024 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | rise_transition | 3.9% | 9.9% | 0.24 ns, 0.024 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | fall_transition | 5.8% | 7.1% | 3.5 ns, 0.024 pF |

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
signoff's arcs check simulates them again. This one table holds the worst entry at every corner and 42 of the 336
entries of a corner. Without it the medians would be 5.2%, 5.7% and 5.0% at the typical, fast and slow corners.
