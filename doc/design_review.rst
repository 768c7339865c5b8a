Design review
=============

The first review of the plan found eight cases, and a second review added three. Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers it. A part that does not exist yet is
marked "not built yet", and its key in ``signoff/pending`` names the part that will cover the case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Sources written as V_0/s plus a ramp start the line uncharged, so a 10 mm victim's delay is 20% short at
       k = 1 and a victim held high reports its own start-up as a glitch.
     - serious
     - The network starts at its DC point, and only the ramp term is transformed.
     - not built yet (``opxtalk-spec:solver:xsim``)
   * - 2
     - One RC driver model over 0.1 to 20 pF misses the 50% crossing by up to 21% and can give right-half-plane
       poles.
     - serious
     - Thevenin parameters per slew and load, taken at the line's effective capacitance. The characterisation
       already records the 10%, 50% and 90% crossings of every grid point for that fit.
     - ``build/lib/CORNER/CELL.crossings.csv``; the fit and the drivers bench are not built yet
       (``opxtalk-spec:drivers:model``)
   * - 3
     - A quiet victim modelled with the switching resistance overstates the glitch of CI point 5 by 0.128 V.
     - serious
     - R_hold per pad, state and corner for every quiet line.
     - not built yet (``opxtalk-spec:drivers:model``)
   * - 4
     - A mutual conductance of 1 mS/mm ties the lines together at DC, so critical k has no bracket.
     - serious
     - g_m,ref = 1 uS/mm, static offset reported, critical k evaluated at k = 0 first.
     - not built yet (``opxtalk-spec:sweep:critical_k``)
   * - 5
     - The pads' two edges are nearly balanced, so the wrong-edge fault cannot fail the xtalk delay row.
     - serious
     - One R_sw function, and the fault must fail the drivers row and a ten-to-one unit test.
     - not built yet (``opxtalk-spec:fault:wrong_edge_resistance``)
   * - 6
     - The RC step bound from 0.1 RC fails on the fourth-order truncation, and the diffusion row is a
       semi-infinite line.
     - moderate
     - Bound from 0.2 RC plus the 50% point, and missed rows listed with their figures.
     - not built yet (``opxtalk-spec:solver:rc_step``)
   * - 7
     - Playback at a 5 ps step takes 27 s a run, which puts the faults far over the CI budget.
     - serious
     - Playback at 100 ps with a cache keyed by deck, netlist and ngspice version.
     - not built yet (``opxtalk-spec:playback:xtalk``)
   * - 8
     - The full characterisation was sized with an Out cell's 56 runs for every cell.
     - moderate
     - The run count was restated. The first two cells and three corners took the time given in the closing
       note of the work that built them.
     - ``opxtalk all``
   * - 9
     - Push-out has no bound of its own, so a zero, halved or reversed push-out passes the delay rows.
     - serious
     - An xtalk row must compare the written push-out with playback, relative to the push-out with a floor in ps.
     - not built yet (``opxtalk-spec:playback:push_out``)
   * - 10
     - The crosstalk accuracy rows are not in the locked limits file, so a row in ``signoff/opxtalk.toml`` could
       be widened or left out and still pass.
     - serious
     - No bound is widened. The rows must be added to the locked file by its owner at the specification's figures.
     - open (``opxtalk-spec:lock:accuracy_rows``)
   * - 11
     - R_hold of a victim held high is a chord from iovdd to V_IH, over 2.7 V where the pull-up is saturated. It is
       2.38 times the chord at a 0.4 V glitch for both the 4 mA and the 16 mA pad, while the held-low chords to V_IL
       and to 0.4 V differ by 9%.
     - serious
     - R_hold held high must be the chord at the depth of the glitch.
     - ``tests/test_hold_chord.py`` (a DC sweep at the typical corner); the driver model is not built yet
       (``opxtalk-spec:drivers:hold_high``)
