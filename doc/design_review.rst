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
     - The window is judged once, on the trimmed response only. It is 5 dB wide, so a factor of
       2 either way always leaves it.
     - ``tests/test_trim_gain.py`` (a factor of 2 at every level in the window)

Review of the first cut
-----------------------

The first transistor-level cut was run at the typical corner (its own benches, a large-signal
conductance run on one resonator, a DC sweep of one gyrator pair and two-tone runs at three tone
spacings) and the changed plan was read again by hand. The faults found are listed below. The
resonator of the second cut was built from these fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The common-mode sink is diode-like, so the nodes sit one VGS above ground (0.33 V at tt).
       The gyrator NMOS is then near its triode edge, and the pair's a3/a1 is -0.14 /V^2 against
       -0.04 /V^2 at 0.6 V.
     - high
     - A slow loop per port (``cm_amp``) holds the node DC level at vdd/2 within 50 mV.
     - ``make ai-bench`` (node levels); rows ``cm_loop_margin`` and ``cm_loop_crossover``; the
       step bench's node window
   * - 18
     - Per node at f0 the sink takes 78 uS, the gate-bias resistors 28 uS and the sense pair 13 uS
       against a gm near 750 uS. The raw Q in the macro is about 3, and the Q cell cancels about
       90 % of the loss.
     - high
     - The loss comes from self and cross pairs fed like the gyrator, and the bias resistors are
       rhigh. Drains, resistors and excess phase must move 1/Q by 1/60 or less.
     - ``make ai-bench`` (conductance of every element at f0); rows ``stability`` and
       ``yield_slow``
   * - 19
     - The NMOS-only Q pair's large-signal conductance moves from -221 to -152 to -224 uS between
       20 and 300 mV, against a net loss of about 30 uS.
     - high
     - The Q DAC feeds class-AB cross pairs of the gyrator's kind, whose odd terms cancel against
       the self pairs.
     - ``make ai-bench`` (ring-down: 1/Q against amplitude); row ``dynamic_range``
   * - 20
     - IM3 reaches -40 dBc at about 18 mV per tone, independent of the tone spacing and about
       5 dB above what the gyrator pair's own a3/a1 predicts.
     - high
     - Nodes at vdd/2 and a loss and Q structure whose odd terms cancel. The ai bench names the
       remaining terms before sizes change.
     - rows ``dynamic_range`` and ``dynamic_range_hot``; ``make ai-bench``
   * - 21
     - The gain window referred to critical coupling during the search refused 10 of 20 healthy
       mismatch samples at tt.
     - high
     - Gain is judged only on the trimmed response, in a window narrower than 6 dB.
     - rows ``fc_trimmed``, ``bw_trimmed`` and ``yield_slow``; ``tests/test_trim_gain.py``
   * - 22
     - Peak minus the level at the geometric centre reads a response tilted by A/B detuning as
       over-coupled.
     - medium
     - Ripple is the depth of a local minimum between two local maxima.
     - ``tests/test_trim_response.py`` (B detuned by 0.8 % with 1.4 times A's loss, both ways)
   * - 23
     - At ff the 600 MHz end of the sweep lies only 18 dB under the peak, so the trim is refused
       at its first measurement.
     - high
     - The sweep runs from 200 to 800 MHz.
     - rows ``function`` and ``fc_trimmed`` at ff; ``dynamic_range_hot`` at ff and 70 C
   * - 24
     - The re-check measured the codes of the last Q measurement again.
     - low
     - A pair of codes already measured is taken from the session's record.
     - row ``trim_count``; ``tests/test_trim_search.py`` (exact counts)
   * - 25
     - With the codes held, the centre drifts 4.09 % (tt) and 4.35 % (ss), about 1.5 % per 10 %
       of supply, through PMOS sources whose drain voltage follows the supply.
     - medium
     - Not fixed yet. The resonator's PMOS sources are neither cascoded nor long, because their
       gates set the node capacitance at L = 0.5 um. The row reads 4.20 to 4.37 % on the drawn
       core and stays open.
     - row ``fc_drift``
   * - 26
     - A capacitively sensed NMOS sink needs a sense capacitor near 0.2 pF per side and several
       times the gyrator current to reach 1.3 gm, and its drain alone takes 8.6 % of gm.
     - high
     - Self and cross pairs of the gyrator's kind give the common-mode conductance.
     - rows ``cm_loop_margin`` and ``stability``
   * - 27
     - A fixed loss resistor stops tracking gm once the trim has moved gm to 400 MHz, so the
       window of 1/Q at Q code 31 cannot hold at both ends of the centre code.
     - high
     - Loss and cancellation both come from copies of the centre DAC output.
     - ``make ai-bench`` (1/Q at centre codes 0, 32 and 63); row ``stability_slow``
   * - 28
     - The IM3 budget left out that the four transconductors of a resonator add in phase (IM3
       about 1.5 Q (a3/a1) A^2).
     - high
     - The gyrator pair's a3/a1 is held at 0.016 /V^2 or less at the trimmed codes.
     - ``make ai-bench`` (a3/a1 and the centre shift against amplitude); row ``dynamic_range``
   * - 29
     - A slow loop that drives a node pinned by the fast path crosses over near the coupling
       corner with almost no margin.
     - medium
     - The loop sets the gate bias of the self and cross NMOS, crosses over under 1 MHz with at
       least 60 degrees and is measured by voltage and current injection.
     - rows ``cm_loop_margin`` and ``cm_loop_crossover``
   * - 30
     - The gm and current rows still belonged to a 0.5 pF node, where a 1 pF node needs 5 mW.
     - medium
     - The node is the smallest that meets the noise within 4 mW, and C12 is 0.035 of it.
     - rows ``power`` and ``dynamic_range``

Review of the second cut
------------------------

The second cut with its drawn core was run again in a clean clone and read as a review, with the
loss ledger of the ai bench over ten seeds at tt and at ss, 0 and 70 C, and what-if copies of the
schematic that only tested ideas. The revised plan was then read by hand once more. Findings 40 to
46 come from that reading, and their fixes were dropped or not built, as the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The self and cross pairs draw 1.4 times the gyrator's current, give 56 % of the output noise
       and most of the loss rise at amplitude, and their self-over-cross excess spreads 1/Q with a
       sigma of 0.009 over ten seeds (loss ledger, tt), so samples ring on at Q code 31 and under-
       coupled samples are refused.
     - high
     - The pairs stay. The self and cross NMOS, whose mismatch carried 87 % of the variance of 1/Q,
       are 0.54u/1u fingers with 3.3 times the gate area, and the ledger's sigma is the measure.
     - ``make ai-ledger``; rows ``stability_slow`` and ``fc_trimmed``
   * - 32
     - Each resonator had its own masters, and a 1 mV gate offset moved its centre by 0.16 to 0.33
       %. With only the NMOS masters joined, A and B stayed 1.09 % apart (sigma), and one sample
       was refused on its gain at every corner.
     - high
     - One cell, ai_bias, holds the masters of both resonators and is drawn once between them.
     - rows ``ab_mismatch_samples`` (core), ``fc_trimmed`` and ``bw_trimmed``; A/B difference in
       ``make ai-ledger``
   * - 33
     - The gyrator PMOS's excess phase is a negative conductance of about 50 uS per node, as large
       as the net loss, and it moves with process and temperature.
     - medium
     - It is a line of the loss ledger with its sigma and temperature change.
     - ``make ai-ledger`` at ss, 0 and 70 C; row ``yield_slow``
   * - 34
     - Under the constant-gm bias the loss rose with temperature faster than the Q pairs' gm: 1/Q
       rose 0.036 from 0 to 70 C at ss, and every sample ended under-coupled at 70 C.
     - high
     - The ledger traced two thirds of the rise to PMOS drains near triode, because the common-mode
       amplifier's input pair was in triode hot and the port levels rose. Its loads are widened,
       and a fifth of the reference resistor is rsil, so the current rises less hot. A Q reference
       with its own temperature slope is not built.
     - rows ``yield_slow`` and ``dynamic_range_hot``; ``make ai-ledger`` at ss, 0 and 70 C
   * - 35
     - Every gyrator gate is AC-coupled, so nothing holds a port's DC difference, and single nodes
       sit up to 48 mV from their port's mean (ledger, tt).
     - medium
     - A DC hold per node from a mirrored current was planned. It is not built: a port 2 offset
       moved by 21 to 27 mV moves 1/Q by 0.0002 or less at tt and ss, against a sigma of 0.008 to
       0.009, and every node lies within 34.3 mV of its port's mean (Design failures, section
       "Port offsets do not set the spread of 1/Q").
     - node levels in ``make ai-ledger``; the step bench's latch window
   * - 36
     - With the codes held the centre moved -2.8 % and +4.0 % over the supply at tt: the reference
       moved 2.5 %, and the copies' drains followed vdd/2 while the diode masters' did not.
     - high
     - The gyrator masters' drains are held at vref by a slow loop each, and both loops are shown
       stable. The reference's mirrors are not cascoded: what-ifs showed the remaining supply term
       in the resonator, not in the reference.
     - row ``fc_drift``; rows ``master_loop_n_margin`` and ``master_loop_p_margin``
   * - 37
     - The trimmed passband carries about 1 dB of tilt with a hump at its upper edge, and the upper
       IM3 product stands about 6 dB above the lower one.
     - medium
     - The trim prints the trimmed tilt (``tilt_db``), so that it is measured at every corner and
       sample. Equal losses on both modes are not yet designed in.
     - trim bench figure ``tilt_db``; the dr bench prints both products
   * - 38
     - The trim's gain window held no margin against the healthy spread of trimmed gain.
     - medium
     - The window is set from the measured spread of the sign-off runs, with 0.5 dB each side, and
       stays under 6 dB.
     - rows ``fc_trimmed``, ``bw_trimmed`` and ``yield_slow``; ``tests/test_trim_gain.py``
   * - 39
     - A note of this project said that the kit's mismatch acts in any netlist. It acts only where
       the header loads the mismatch sections, so a seeded block bench gave one figure for every
       seed.
     - medium
     - The ledger writes its own header with the corner's mismatch sections.
     - ``make ai-ledger`` prints a different figure for each seed
   * - 40
     - Shared-source resistors on each transconductor, to lower the gyrator's common-mode gm, leave
       the shared node carrying the sum current at the tone difference and at 2 f0, about 20 dB of
       IM3.
     - high
     - Dropped. The self and cross pairs keep the common mode.
     - not built
   * - 41
     - The same resistors drop 0.1 to 0.2 V at slow's trimmed codes and leave no headroom at 1.08
       V.
     - high
     - Dropped with the previous finding.
     - not built
   * - 42
     - A self device biased from its own node has no mirrored current: it follows vdd/2 - Vt over
       the supply and starves the cross device that the common-mode loop sets.
     - high
     - Any DC hold takes its current from a mirror, with its gate low-passed well below f0/100.
     - no DC hold is built (finding 35)
   * - 43
     - A window at Q code 31 of plus and minus three sigma needs six sigma of room, not three.
     - high
     - The budget is written as a sum: six sigma plus the spread of the mean over corners,
       temperatures and centre codes within 0.035.
     - ``make ai-ledger``; row ``stability_slow``
   * - 44
     - The step bench compared ringing in two 30 ns windows, shorter than one period of a 14 MHz
       common-mode oscillation, so a sustained common-mode ring could read a ratio of 0.61.
     - medium
     - The step bench judges the common mode of every port and the stored energy of both
       resonators, in windows two periods of 14 MHz long placed after settling.
     - rows ``stability`` and ``stability_slow``
   * - 45
     - Gates merged across each port (a capacitive common-mode sense) put the whole sense capacitor
       on each node and lost the resonance below 300 MHz.
     - medium
     - Dropped.
     - not built
   * - 46
     - An ideal noiseless common-mode conductance gave about 34 dB of dynamic range at 2.6 mW. A
       real one needs a conductance above the gyrator gm from devices of about its current and
       noise, so 38 dB is out of reach at 4 mW.
     - high
     - The dynamic range rows are marked out of reach with three recorded attempts and stay printed
       with their best figure.
     - rows ``dynamic_range`` and ``dynamic_range_hot``

Review of the third cut
-----------------------

The third cut's landing was run again in a clean clone and the trim log of every sample was read,
with the macro's supply current split by block at tt. Findings 47 to 56 come from that reading and
from one more reading of the revised plan. Findings 50 to 52 are fixed by a Q reference that
follows the loss, which is not in the macro: the replica loop drawn for it (``q_track``) regulates,
but its read-out's offset is far over its budget (Design failures, section "Replica loop for the Q
reference"), so the window sum stays on the pending list. The
stability rows are met meanwhile by a smaller Q span, which moves the mean of 1/Q at Q code 31 and
not its tracking (Design failures, section "Step at Q code 31 rang on at centre code 0").

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The dynamic range rows listed their three attempts as sentences where the out-of-reach
       entry must name record files, so the rows could not run as written.
     - medium
     - The rows name the three records in ``doc/records/dynamic_range/``.
     - rows ``dynamic_range`` and ``dynamic_range_hot``, unmet and out of reach
   * - 48
     - At ss, 1.08 V and 70 C, 8 of 20 samples were refused on their peak gain (-1.2 to -4.9 dB)
       while their centre lay within 0.1 % of 400 MHz and their bandwidth at 21.4 to 22.5 MHz.
       They were under-coupled at Q code 31, which lowers the peak by 20 log((1 + r^2)/2) and
       widens the band by only 1 to 8 %.
     - high
     - The trim fits the trimmed response to a symmetric coupled pair and judges the gain referred
       to critical coupling. An under-coupled response at the highest Q code is accepted where its
       centre, bandwidth and referred gain meet their limits.
     - ``tests/test_trim_gain.py`` (pairs at r = 1.0 to 2.0, scaled by 2 and by 1/2, tilted and
       capacitive pairs), ``test_held_out_under_coupled_plants``; row ``yield_slow``
   * - 49
     - The Q window was written against critical coupling, which is stricter than the
       bandwidth row: an under-coupled pair up to r = 1.8 still meets it where the critical
       bandwidth is 21 MHz or less.
     - high
     - The window at Q code 31 runs from the stability edge (0.0023 f0/f for the step bench's
       0.5 over 120 ns) to r = 1.8, about 0.060, written as a sum of five sigma, the tracking
       spread and the A/B load difference.
     - rows ``stability_slow``, ``bw_trimmed`` and ``yield_slow``
   * - 50
     - The Q span does not track the loss. At ss and 1.08 V the step at Q code 31 rings on in 5 of
       20 samples at 0 C while 8 of 20 trims end under-coupled at 70 C, and at ff the nominal
       sample grows at 1.32 V, 0 C and centre code 0. The loss is mostly drain conductance, which
       follows the current, the drain voltage and the temperature, while the Q reference is a
       copy of the centre current plus a fixed current.
     - high
     - The Q pairs' gm follows the loss through a replica loop in ai_bias. Drawn as ``q_track``,
       which regulates but is not in the macro (finding 52); the Q DAC's reference has 42
       fingers, which meets the stability rows without tracking (Design failures, section "Step
       at Q code 31 rang on at centre code 0").
     - rows ``stability``, ``stability_slow`` and ``yield_slow``; ``make q-track-bench``
   * - 51
     - A Q current proportional to the centre current still leaves 1/Q at Q code 31 about 0.02
       higher at the codes where ss trims than at code 0, since the Q pairs' gm goes as the square
       root of their current.
     - high
     - The fix acts on the Q pairs' gm, not their current, and the code spread is a line of the
       window sum (not built yet).
     - ``make ai-ledger`` at centre codes 0 and 63
   * - 52
     - A drain conductance read as two currents 0.1 V apart is about 1.7 % of the replica current,
       so 1 mV of offset between the replicas moves it by a third.
     - medium
     - The read-out is sized so that its offset moves the Q span by under 5 %. Not met: ``q_track``
       with seven-finger read-outs and a 0.36 V drain step reads a held-ratio sigma of 34 to 40 %
       over twenty seeds at tt, and 5 % needs about 2.7 mA per read-out device (Design failures,
       section "Replica loop for the Q reference").
     - ``make q-track-bench``, sigma of the held ratio
   * - 53
     - The centre range ran out at both ends: two ff samples trimmed at code 0 (0.62 and 0.75 %
       off) and one ss sample at 70 C at code 63 (2.2 % low).
     - medium
     - The centre DAC's base and unit put code 0 3 % below 400 MHz at ff, 1.32 V, 0 C and code 63
       3 % above it at ss, 1.08 V, 70 C. The trim prints the largest step it visited
       (``step_max_pct``), and the error sum carries half of it.
     - rows ``range_low`` and ``range_high``; ``test_largest_step_finds_a_jump``
   * - 54
     - The trimmed peak gain followed the trimmed centre current (0.4 to 5.1 dB at ff, -0.8 to
       2.3 dB at ss), since gm_in took a constant-gm current while the gyrator gm it drives is set
       by the centre code. ff sample 12 was refused at 5.09 dB.
     - high
     - gm_in takes a copy of the centre DAC output into devices of the gyrator's kind and density,
       so the passband gain is a ratio of like transconductances.
     - row ``bw_trimmed``; the referred gain over the trim rows
   * - 55
     - A stand-in for the output buffer on A that draws no current cannot present a follower's
       negative input conductance, so A would be 0.005 to 0.011 lossier in 1/Q than B.
     - medium
     - Dropped. The stand-in keeps its current and its copy of the output load.
     - ``make ai-ledger`` (A/B load difference); row ``ab_mismatch_samples`` of the core
   * - 56
     - An under-coupled sample swings A about r times B, so the dynamic range bench's A/B swing
       budget of 20 % holds only near critical coupling.
     - low
     - The budget applies to the nominal sample's trim.
     - ``dr`` (``swing_ratio_ab``, nominal sample)
   * - 57
     - At 1.32 V, 0 C, four of 13 tt and ss samples oscillate at codes 0/31; held codes
       collapse most tt and ss passbands to one peak.
     - medium
     - None until Q tracks its loss.
     - no row; runs outside CI
