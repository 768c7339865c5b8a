# Results

## Liberty characterisation

The committed Liberty in `lib/` was written by `opxtalk all` at commit 797e966. The run made 975 ngspice runs in
6.0 minutes on 8 cores (37.5 minutes of one core). Each table starts on the architecture's grid. Where bilinear
interpolation at the centre of a table interval missed the arc bound, max(5%, 2 ps), both axes were split there and
the new points were run, up to two levels. The table below gives the final grids and the worst centre interpolation
error of each, as a share of the arc bound.

| corner | cell | grid (slews by loads) | worst centre error | where |
| --- | --- | --- | --- | --- |
| typ_1p2V_3p3V_25C | sg13g2_IOPadOut16mA | 7 by 8 | 25% | fall_transition at 0.15 ns, 3.5 pF |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | 10 by 11 | 55% | cell_rise at 0.625 ns, 0.0275 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadOut16mA | 7 by 8 | 28% | rise_transition at 0.035 ns, 0.35 pF |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | 9 by 11 | 62% | cell_rise at 0.75 ns, 0.0875 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadOut16mA | 7 by 8 | 23% | fall_transition at 0.6 ns, 3.5 pF |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | 10 by 12 | 92% | cell_rise at 0.35 ns, 0.002 pF |

The output pad's grid needed no split at any corner. The input pad's rising delay passes through zero as the input
slew grows, because the pad switches near 0.59 V at the typical corner while the delay is measured from half of iovdd. Near zero the bound is the
2 ps floor, so its tables were split once at every corner.
