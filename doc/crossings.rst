Corner crossings
================

The locked corners pair slow transistors with worst-case passives at 1.08 V and fast transistors
with best-case passives at 1.32 V, both at 0 C. The specification's ranges (1.08 to 1.32 V, 0 to
70 C) also allow other combinations, and the corners do not count as closed until each block's
shortest bench has run once at these crossings. The runs are made outside CI.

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
     - ``benches/startup.sp`` with the crossing's header and the schematic cells in front
     - iref_ratio within 0.95 to 1.05
   * - ai
     - ``benches/ai_bench.py``, one ai (schematic, 100 fF of wiring per node) with ideal DAC
       currents and the macro's loads
     - nothing (printed)
   * - cm_loop
     - ``benches/cm_loop.py``, the common-mode loop of resonator A port 1 in the macro, schematic
       core
     - phase margin at least 60 deg, crossover at most 1 MHz
   * - trim
     - ``python3 -m trim`` at the crossing's supply, on the extracted core
     - pass (centre within 1.5 %, bandwidth 16 to 24 MHz)

The trim also refuses a trimmed response whose peak gain leaves its -1 to 4.8 dB window. The script
counts that refusal as a miss, because the search has run to its end, and any other non-zero exit
of the trim as a run that could not complete.

Results
-------

The figures come from ``make crossings`` on 2026-12-23 at revision b508cd3 with the changes to
the Makefile and ``benches/crossings.py`` that let the trim use the extracted core (committed
with this page), nominal sample. The trim runs on the extracted core, the other benches on the
schematic. The ai figures are the centre frequency at centre codes 0, 32 and 63 (Q code 16) and
1/Q at centre code 32 and Q codes 0, 16 and 31. The schematic ai reads about 16 % higher in
centre and lower in loss than the extracted core (see the datasheet), so its negative 1/Q at
Q code 31 does not hold for the drawn core.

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
     - f0 387.5, 472.5, 538.0 MHz; 1/Q 0.057, 0.007, -0.025; nodes at 0.565 V (vdd/2 is 0.540 V)
     - printed
   * - ss_cold
     - cm_loop
     - margin 109.2 deg, crossover 0.415 MHz, loop gain 18.9 dB at 1 Hz
     - pass
   * - ss_cold
     - trim
     - fc 400.26 MHz (0.07 %), bw 21.21 MHz, codes 60 and 23, 12 measurements
     - pass
   * - ff_hot_low
     - startup
     - iref_ratio 1.0000
     - pass
   * - ff_hot_low
     - ai
     - f0 354.5, 430.5, 489.0 MHz; 1/Q 0.112, 0.057, 0.025; nodes at 0.551 V
     - printed
   * - ff_hot_low
     - cm_loop
     - margin 125.2 deg, crossover 0.236 MHz, loop gain 6.8 dB at 1 Hz
     - pass
   * - ff_hot_low
     - trim
     - refused: trimmed peak gain -8.11 dB; last measurement at codes 10 and 31 gave fc
       398.93 MHz, bw 22.79 MHz
     - fail
   * - ss_bcs
     - startup
     - iref_ratio 1.0000
     - pass
   * - ss_bcs
     - ai
     - f0 376.0, 457.5, 521.0 MHz; 1/Q 0.086, 0.034, 0.003; nodes at 0.616 V
     - printed
   * - ss_bcs
     - cm_loop
     - margin 108.3 deg, crossover 0.872 MHz, loop gain 18.5 dB at 1 Hz
     - pass
   * - ss_bcs
     - trim
     - refused: trimmed peak gain -2.09 dB; last measurement at codes 18 and 31 gave fc
       400.46 MHz, bw 19.90 MHz
     - fail
   * - ff_wcs
     - startup
     - iref_ratio 1.0000
     - pass
   * - ff_wcs
     - ai
     - f0 392.0, 476.5, 542.5 MHz; 1/Q 0.045, -0.010, -0.042; nodes at 0.604 V
     - printed
   * - ff_wcs
     - cm_loop
     - margin 108.2 deg, crossover 0.457 MHz, loop gain 19.3 dB at 1 Hz
     - pass
   * - ff_wcs
     - trim
     - fc 400.09 MHz (0.02 %), bw 20.76 MHz, codes 36 and 15, 10 measurements
     - pass

Every bench ran at every crossing. Two runs missed a limit.

Misses
------

**Trim refused at ff_hot_low and ss_bcs.** Both searches ran to Q code 31 with the centre within
0.3 % and the bandwidth within 16 to 24 MHz, but the pair was still under-coupled, so the trimmed
gain (-8.1 and -2.1 dB) fell under the trim's -1 dB floor. Both crossings have more loss at the
Q base than tt (the ai bench's 1/Q at Q code 0 is 0.112 and 0.086 against 0.063), and hot the
drain conductance grows with the constant-gm bias current while the Q cross pairs' gm does not.
This is the same shortfall as the rows ``yield_slow`` and ``dynamic_range_hot`` at 70 C, and it
stays listed there. Not fixed yet.

**Node level at ss_cold.** The ai bench puts the nodes 25 mV above vdd/2 at ss_cold, inside the
50 mV budget. The common-mode loop gain falls to 6.8 dB at ff_hot_low, where the nodes still sit
within 11 mV of vdd/2.
