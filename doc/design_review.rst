Design review
=============

The plan of the macro was reviewed before any design work. The reviewers were given only the
specification and the plan, worked concrete cases through it by hand and reported only faults
they could show. The plan was fixed for each finding. A second reading of the plan later found
four more cases, also by hand. The table below keeps every finding with its severity, its fix and
the test or run that covers it. Each named run exists in this project: a sign-off row, a unit test
or a make target.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input transconductor sinks about 60 uA per side from resonator A, fed from the
       common-mode cells. At centre code 0 the cell keeps only a fifth of its current, its gm
       drops below the transconductor's and both resonators latch.
     - high
     - Every NMOS sink at a resonator node, the input transconductor and its dummy included, has a
       matched PMOS source, so the common-mode cell settles only the difference.
     - rows ``stability`` and ``stability_slow`` (step bench at centre codes 0 and 63, which also
       fails on a node whose DC level leaves its window)
   * - 2
     - The Q cell current came from the Q DAC alone, while the loss it cancels follows the
       resonator current. At centre code 0 the leftover loss goes negative and the step grows at
       the slow corner.
     - high
     - The Q DAC reference is a copy of the centre DAC output (plus a fixed part from the bias),
       the coupling corner lies at f0/100, and Q at code 31 is budgeted at centre codes 0 and 63.
     - ``stability_slow``; ``make ai-bench`` lists Q at Q codes 0 and 31 at centre codes 0 and 63
   * - 3
     - One per-code slope of L taken at code 32 predicts the centre 2.5 % high at codes 16 and 48,
       which every trim visits, so the model misses its 2 % row.
     - high
     - The model takes 1/L linear in the code, fitted at codes 0, 32 and 63, and is checked at the
       visited codes.
     - row ``model_fc`` (pending: the model is not built yet)
   * - 4
     - With k = 0.032 the 20 MHz bandwidth needs kQ = 0.59, so A swings 1.7 times B, cuts off its
       pair on the two-tone peaks and sets the dynamic range below 38 dB.
     - high
     - k near 0.035, so that critical coupling gives 20 MHz, and the trim sets Q for the flattest
       response.
     - rows ``bw_trimmed`` and ``dynamic_range`` (the dr bench prints ``swing_ratio_ab``)
   * - 5
     - The PMOS half of gm follows the PMOS mobility, whose temperature exponent differs from the
       NMOS one, so the centre moves about 1.7 % at 70 C.
     - medium
     - The drift budget takes the kit's exponents (2 % for temperature, 3 % combined), with a
       PMOS replica bias as the remedy where the drift bench shows more.
     - row ``fc_drift`` (drift bench)
   * - 6
     - A diode-plus-cross common-mode cell cannot reach 1.3 times the gm of a class-AB pair that
       shares one current, and its gates would add 0.7 to 1.5 times Cnode.
     - high
     - The common-mode cell senses through an rppd pair bypassed by small cap_cmim and drives an
       NMOS at each node from the midpoint, with its own PMOS supply.
     - supply step in ``stability``; ``make ai-bench`` prints the node capacitance of each port
   * - 7
     - The diode-plus-cross cell rectifies the signal, so the nodes sag by 26 to 55 mV at a
       150 mV peak and follow the 4 MHz envelope.
     - medium
     - The common-mode device's gate sees only the sensed common mode.
     - dr bench (``node_shift_mv``, the node DC levels during the two-tone run)
   * - 8
     - A sweep cut at 450 MHz still holds both crossings and passed every refusal rule, and a
       response scaled by 2 passed because the -3 dB extraction ignores scale.
     - medium
     - The trim checks the grid it asked for, both sweep ends 20 dB under the peak, and the gain
       window.
     - unit tests in ``tests/test_trim_response.py`` and ``tests/test_trim_gain.py``
   * - 9
     - The resonance budget did not close: a pair at fT = 2 f0 gives only half of Cnode, and a
       1.6:1 centre range needs a 1.6:1 overdrive span.
     - high
     - Cnode itemised per node, length chosen for gm/(2 pi f0), and a centre range of 0.85 to
       1.18 f0.
     - rows ``fc_trimmed`` and ``yield_slow``; ``make ai-bench`` lists the centre at codes 0, 32
       and 63
   * - 10
     - At a Cnode of 0.8 pF the common-mode cells take the macro to 4.2 mW after trim.
     - medium
     - Cnode is capped at 0.55 pF and the common-mode cells have their own current budget.
     - row ``power``
   * - 11
     - The residual differential conductance of the diode-plus-cross cell is as wide as the whole
       Q(31) window, so code 31 oscillates in about 15 % of 20-sample runs.
     - high
     - The new common-mode cell has no differential conductance to mismatch, and the Q DAC span
       keeps the leftover loss at code 31 at least 4 sigma above zero.
     - ``stability_slow`` with 20 samples
   * - 12
     - CI time was underestimated, the dr run took about 7.5 minutes and the trim 15 measurements.
     - medium
     - Both step codes in one run, two two-tone levels, and the nearer centre code taken from the
       measured slope.
     - the time that ``.ci/run`` prints; row ``trim_count``
   * - 13
     - Dynamic range is run only at 0 C, while the overdrive at constant gm grows by 1.74 from 0 to
       70 C, so the saturation margin and the noise are worst hot and never measured.
     - medium
     - A project row runs the dr bench at 70 C in the slow and fast corners as well.
     - row ``dynamic_range_hot`` of ``signoff/biequad_trim.toml``
   * - 14
     - The Q pair's gm does not follow the output-conductance loss over temperature, so the Q
       range budgeted at 0 C misses at 70 C (Q near 15 where critical coupling needs 29).
     - high
     - The Q cell runs in strong inversion from a reference that follows the centre current, and
       code 31 is judged at 0 and 70 C together.
     - rows ``stability_slow`` and ``yield_slow`` (slow corner at 0 and 70 C)
   * - 15
     - The trim took the highest Q code with a dip of up to 0.5 dB, about kQ = 1.41, which raises
       the in-band noise by 2 dB and lets A swing 0.75 of B.
     - medium
     - The trim takes the highest Q code with a dip of at most 0.05 dB (kQ up to about 1.1).
     - ``tests/test_trim_search.py`` (the Q rule) and the dr bench at the trimmed codes
   * - 16
     - A 0 to 5 dB gain window on every measurement refuses the healthy low-Q responses of the
       search, and a wider window would pass a response scaled by 2.
     - medium
     - The 0 to 5 dB window holds only at the trimmed codes. During the search the gain is
       referred to critical coupling through the measured shape.
     - ``tests/test_trim_gain.py`` (factor of 2 during the search and at the end)
