Corner crossings
================

The locked corners pair slow transistors with worst-case passives at 1.08 V and fast transistors
with best-case passives at 1.32 V, both at 0 C. The specification's ranges (1.08 to 1.32 V, 0 to
70 C) also allow other combinations, and the corners do not count as closed until each block's
shortest bench has run once at these crossings. The runs are made outside CI.

.. note::

   The results below were made on revision 516c183, an earlier state of the second cut (L = 0.62 um,
   fingers of 0.7 and 2.1 um, core simulated from its schematic). The resonator has changed since
   then, and ``make crossings`` has not been run again on the present revision, so these figures
   do not describe it. The item stays open in ``signoff/pending``.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors, capacitors, HBT
     - Supply
     - Temperature
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - 0 C
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 70 C
   * - ss_bcs
     - ss
     - bcs
     - 1.2 V
     - 27 C
   * - ff_wcs
     - ff
     - wcs
     - 1.2 V
     - 27 C

Running the crossings
---------------------

To build the netlists and run every bench at every crossing, type::

    make crossings

The script (``benches/crossings.py``) writes one model header per crossing in the form that
``signoff`` gives its own runs (the kit's corner libraries, ``.option seed=1``, ``.temp`` and
``.param vdd``) and an ngspice start-up file with one thread. It then runs the benches below on
two processes. Each bench's output is kept in ``build/crossings/CROSSING/BENCH.log`` and the
summary in ``build/crossings/summary.txt``. One line is printed per bench and crossing, with its
figures and its result. The command exits non-zero when a bench could not run. A missed limit is
printed as ``fail`` and does not change the exit status.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - What runs
     - Judged against
   * - startup
     - ``benches/startup.sp`` with the crossing's header and the cells in front
     - iref_ratio within 0.95 to 1.05
   * - ai
     - ``benches/ai_bench.py``, one ai with ideal DAC currents and the macro's loads
     - nothing (printed)
   * - cm_loop
     - ``benches/cm_loop.py``, the common-mode loop of resonator A port 1 in the macro
     - phase margin at least 60 deg, crossover at most 1 MHz
   * - trim
     - ``python3 -m trim`` at the crossing's supply
     - pass (centre within 1.5 %, bandwidth 16 to 24 MHz)

The trim also refuses a trimmed response whose peak gain leaves its 0 to 5 dB window. The script
counts that refusal as a miss, because the search has run to its end, and any other non-zero exit
of the trim as a run that could not complete.

Results
-------

The figures come from the schematic netlists (transistors with junction areas and estimated wire
loads) of revision 516c183, nominal sample, made by ``make crossings`` on 2026-12-23. The run
reported the revision as modified, because changes to the trim program and the ai bench were not
committed yet, and those uncommitted versions ran. The ai
figures are the centre frequency at centre codes 0, 32 and 63 (Q code 0) and 1/Q at centre code
32 and Q codes 0, 16 and 31.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Result
   * - ss_cold
     - startup
     - iref_ratio 1.0000
     - pass
   * - ss_cold
     - ai
     - f0 341.0, 430.5, 499.5 MHz; 1/Q 0.124, 0.045, -0.003; nodes at 0.556 V (port 1) and
       0.559 V (port 2)
     - printed
   * - ss_cold
     - cm_loop
     - margin 123.8 deg, crossover 0.574 MHz, loop gain 17.9 dB at 1 Hz
     - pass
   * - ss_cold
     - trim
     - fc 399.72 MHz (0.07 %), bw 17.36 MHz, codes 49 and 24, 12 measurements
     - pass
   * - ff_hot_low
     - startup
     - iref_ratio 1.0000
     - pass
   * - ff_hot_low
     - ai
     - f0 308.0, 385.0, 444.5 MHz; 1/Q 0.180, 0.097, 0.047; nodes at 0.542 V and 0.545 V
     - printed
   * - ff_hot_low
     - cm_loop
     - margin 125.5 deg, crossover 0.523 MHz, loop gain 11.3 dB at 1 Hz
     - pass
   * - ff_hot_low
     - trim
     - refused: trimmed peak gain -0.21 dB; last measurement at codes 12 and 30 gave fc
       400.59 MHz, bw 17.26 MHz
     - fail
   * - ss_bcs
     - startup
     - iref_ratio 1.0000
     - pass
   * - ss_bcs
     - ai
     - f0 333.0, 418.0, 484.5 MHz; 1/Q 0.156, 0.075, 0.027; nodes at 0.608 V and 0.611 V
     - printed
   * - ss_bcs
     - cm_loop
     - margin 121.6 deg, crossover 1.218 MHz, loop gain 18.0 dB at 1 Hz
     - fail
   * - ss_bcs
     - trim
     - fc 400.76 MHz (0.19 %), bw 17.16 MHz, codes 14 and 27, 12 measurements
     - pass
   * - ff_wcs
     - startup
     - iref_ratio 1.0000
     - pass
   * - ff_wcs
     - ai
     - f0 339.5, 424.5, 490.5 MHz; 1/Q 0.118, 0.035, -0.014; nodes at 0.598 V and 0.600 V
     - printed
   * - ff_wcs
     - cm_loop
     - margin 122.2 deg, crossover 0.648 MHz, loop gain 18.6 dB at 1 Hz
     - pass
   * - ff_wcs
     - trim
     - fc 400.96 MHz (0.24 %), bw 17.32 MHz, codes 35 and 19, 12 measurements
     - pass

Every bench ran at every crossing. Two runs missed a limit.

Misses
------

**Common-mode loop crossover at ss_bcs (1.218 MHz).** The loop crosses unity where its gain is
nearly flat. Up to 3 MHz the loop gain at the ff corner follows, within 7 %, a gain of about 9
with a pole near 0.1 MHz (the node's DC conductance against the AC-coupled self and cross pairs),
a zero near 0.8 MHz (where those pairs take over the common mode) and a pole near 2 MHz (the gate
bias of the NMOS halves, 250 kohm of rhigh against the cap_cmim coupling capacitor and the gates).
The crossover therefore follows the rhigh and cap_cmim corners. With bcs passives it reaches
1.218 MHz here and 1.30 MHz at the locked ff corner (``signoff sim signoff/biequad_trim.toml
cm_loop --corner ff``), while ff_hot_low passes at 0.523 MHz only because its loop gain is about
7 dB lower. The wcs cases reach 0.57 to 0.65 MHz. The phase margin stays above 119 deg
everywhere. Not fixed yet.

**Trim refused at ff_hot_low.** The search ran to its end at codes 12 and 30 with the centre
0.15 % off and a 17.26 MHz bandwidth, and the trimmed peak gain of -0.21 dB fell under the trim's
0 dB floor. The trimmed Q code is one under the top of its range, and the ai bench gives this
crossing the highest raw loss of the four (1/Q = 0.180 at the Q base). The cause of the low gain
has not been isolated by a run. Not fixed yet.

Figures worth watching
----------------------

The ai bench judges nothing, but its figures at the crossings leave the resonator budgets in
three places:

- At Q code 31 the lone resonator shows negative loss at ss_cold (1/Q = -0.003) and ff_wcs
  (-0.014), at every centre code, so it would grow without the coupled load of the macro. The
  macro's stability at the highest Q code is judged by the step bench at the slow corner.
- At the Q base, 1/Q reaches 0.180 at ff_hot_low and 0.156 at ss_bcs, over the 1/8 of the raw
  loss budget.
- The common-mode loop at ff_hot_low holds the node within 22 mV of vdd/2, but with 11.3 dB of
  loop gain against about 18 dB at the other crossings.
