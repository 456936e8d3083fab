biequad_trim datasheet
======================

biequad_trim is a trimmed 400 MHz channel filter: a differential coupled-resonator bandpass made of
two floating class-AB gyrator-C active inductors in IHP SG13G2 (sg13_lv devices, 1.2 V). The centre
and Q codes are static pins, set in production by the trim program (``python3 -m trim``) from the
AC response.

All figures on this page come from the schematic netlists (transistors with junction areas and
estimated wire loads). No figure comes from an extracted layout yet, because the core is not drawn,
and none from the model, which is not built yet. Each table names the run that made it.

Operation
---------

The input transconductor drives resonator A, a pair of 11 fF cap_cmim couples A to resonator B, and
source followers drive the 200 fF loads. The centre DAC sets every resonator current through
mirrors (52 base units plus 63 coded units of 0.5 uA at 10 uA reference). The Q DAC takes the
centre DAC output plus a fixed 15 uA from the bias as its reference (16 base units plus 31 coded
units) and feeds a cross-coupled pair that cancels part of each resonator's loss.

The trim measures the response from 250 to 600 MHz in 0.5 MHz steps. It sets the centre code by
successive approximation at Q code 14, then the highest Q code with a centre dip of at most 0.05 dB
and a bandwidth of at least 17 MHz, then re-checks the centre and moves by as many codes as the
measured slope predicts. The trimmed gain must lie within 0 to 5 dB.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - vdd, vss
     - supply, 1.08 to 1.32 V
   * - inp, inn
     - input from a 100 ohm differential source, AC-coupled inside
   * - outp, outn
     - source-follower outputs for 200 fF per side
   * - f0 to f5
     - centre code (f5 most significant), static CMOS levels
   * - q0 to q4
     - Q code (q4 most significant), static CMOS levels

Results from the schematic
--------------------------

Nominal sample, one run per corner with ``signoff sim signoff/biequad_trim.toml BENCH --corner C
--samples 0`` on this revision:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 0 C
     - Limit
     - Status
   * - Centre after trim (MHz)
     - trim
     - 398.98
     - 400.66
     - 401.21
     - 400 +-1.5 %
     - met
   * - Centre error (%)
     - trim
     - 0.26
     - 0.16
     - 0.30
     - 1.5
     - met
   * - -3 dB bandwidth after trim (MHz)
     - trim
     - 21.21
     - 22.03
     - 20.38
     - 16 to 24
     - met
   * - Gain after trim (dB)
     - trim
     - 2.72
     - 2.05
     - 4.33
     - 0 to 5 (trim window)
     - met
   * - Codes (centre, Q)
     - trim
     - 27, 27
     - 57, 12
     - 6, 31
     -
     -
   * - AC measurements per trim
     - trim
     - 13
     - 12
     - 13
     - 14 (stretch)
     - met
   * - Centre drift, codes held (%)
     - drift
     - 4.09
     - 4.35
     - not measured
     - 4
     - missed

The whole sign-off run (``bash .ci/run`` in a clean clone, which runs ``signoff run
signoff/biequad_trim.toml``; 1037 s on 8 cores) gave the figures below. Its table is written to
``build/signoff/biequad_trim/spec/table.md``, and ``signoff/pending`` lists every row that is not met
with its best figure and reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - Result
     - Status
   * - function_tt, function
     - trim
     - pass = 1
     - 1 at tt, ss and ff (nominal sample)
     - met
   * - power
     - power
     - 4 mW or less at tt
     - 3.45 mW (2.87 mA at 1.2 V)
     - met
   * - startup
     - startup
     - 0.95 to 1.05
     - 1.000 at tt, ss and ff
     - met
   * - trim_count (stretch)
     - trim
     - 14 or fewer
     - 12 to 13
     - met
   * - stability
     - step
     - 0.5 or less
     - 0.0007 (ff), 0.006 (tt), 36 (ss, 0 C)
     - missed
   * - stability_slow
     - step
     - 0.5 or less, every sample
     - 0.0017 to 122, 20 of 40 over (ss at 0 C)
     - missed
   * - fc_trimmed, bw_trimmed, yield_slow
     - trim
     - 1.5 %, 16 to 24 MHz, 90 %
     - 30 to 39 of 60 runs (26 of 40 for yield) end with a refused response
     - not measured
   * - fc_drift
     - drift
     - 4 % or less
     - 4.09 % (tt), 4.35 % (ss), ff refused at its first measurement
     - not measured
   * - dynamic_range
     - dr
     - 38 dB or more
     - 20.5 to 22.4 dB (tt: 21.3 dB, -34.8 dBV per tone, 1117 uV rms noise, A/B swing 1.29)
     - missed
   * - dynamic_range_hot
     - dr
     - 38 dB or more at 70 C
     - ss not met, ff refused at its first measurement
     - not measured
   * - model_fc
     - model
     - 2 % or less
     - no model yet
     - not measured

The planted fault ``startup_open`` (start-up drain left open, ``tests/faults/startup_open.patch``)
is caught by ``spec:startup`` in the same run. The two-tone run leaves the resonator nodes within
0.01 mV of their quiet levels (``node_shift_mv``).

Block figures
-------------

``make ai-bench`` runs one resonator with ideal DAC currents at tt. Port 1 carries about 0.27 pF
and port 2 about 0.31 pF, against a budget of 0.45 to 0.55 pF, because the transconductor length
was cut to 0.5 um to keep its excess phase small (see the design failures). The unloaded resonator
reads Q near 7 at Q code 0 at every centre code, within the budget of 12 or less.

.. figure:: response_tt.png

   Response at tt after trim, with the Q code swept at the trimmed centre code (``make plots``,
   schematic).

Sources not yet available
-------------------------

The extracted core and the Verilog-A model have no results yet. They are listed in
``signoff/pending`` as ``core`` and ``biequad_trim:spec:model_fc``.
