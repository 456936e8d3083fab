biequad_trim datasheet
======================

biequad_trim is a trimmed 400 MHz channel filter: a differential coupled-resonator bandpass made of
two floating class-AB gyrator-C active inductors in IHP SG13G2 (sg13_lv devices, 1.2 V). The centre
and Q codes are static pins, set in production by the trim program (``python3 -m trim``) from the
AC response.

Every figure on this page names the run that made it and its source: the extracted core (the two
resonators and C12 as drawn by ``layout/core.tcl`` and extracted by Magic, C only, with the other
blocks as schematic netlists) or the schematic. No figure comes from the Verilog-A model, which is
not built yet.

Operation
---------

The input transconductor drives resonator A, a pair of 16 fF cap_cmim couples A to resonator B,
and source followers drive the 200 fF loads. Each resonator node carries the gyrator's class-AB
pair (NMOS and PMOS with split gates coupled through cap_cmim), a self pair and a cross pair of the
same kind, which give the common-mode conductance and the loss, and a Q cross pair fed from the Q
DAC. A slow loop per port (``cm_amp``) holds the node DC level at vdd/2 through the gate bias of
the self and cross NMOS. Every gm device of the resonator is built from one unit finger (NMOS
0.33 um, PMOS 1.41 um, L = 0.5 um), so the masters and copies scale by finger count.

The centre DAC sets every resonator current through mirrors: 63 base units plus 63 coded units of
0.5 uA at its 10 uA reference. The Q DAC takes the centre DAC output plus a fixed 15 uA from the
bias as its reference (4 base units plus 31 coded units).

Ports
-----

.. list-table::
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

Trimming
--------

You trim the macro with ``python3 -m trim --header H --netlist N --vdd V`` (``make trim`` at the
typical corner). The program measures the response from 200 to 800 MHz in 1 MHz steps and checks
every response against the sweep it asked for, with both ends at least 20 dB under the peak. It
sets the centre code by successive approximation at Q code 14, then the highest Q code whose
passband ripple (the deepest local minimum between two local maxima) is at most 0.05 dB and whose
bandwidth is at least 17 MHz, then re-checks the centre and moves by as many codes as the measured
slope predicts. A pair of codes is measured once, so a trim takes 10 to 12 AC measurements. The
trimmed response must have a peak gain within -1 to 4.8 dB, so that a response scaled by 2 is
refused. A refused trim exits non-zero with its reason.

Note that capacitive coupling tilts the response up by about 0.4 dB over the passband, which hides
a ripple of 0.05 dB. On this macro the Q search therefore usually stops on the 17 MHz bandwidth
floor, slightly over-coupled (``doc/response_tt.png``).

Results from the extracted core
-------------------------------

The sign-off run of ``.ci/run`` in a clean clone (revision eb31565, ``signoff run signoff/biequad_trim.toml``,
2677 s on 8 cores for the whole of ``.ci/run``) gave the figures below. Its table is written to
``build/signoff/biequad_trim/spec/table.md``, and ``signoff/pending`` lists every row that is not
met, with its best figure and reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Condition
     - Minimum
     - Typical (tt)
     - Maximum
     - Limit
     - Status
   * - function_tt, function
     - trim
     - nominal sample, each corner
     - pass
     - pass
     - pass
     - pass = 1
     - met
   * - fc_trimmed
     - trim
     - 1.2 V, 27 C, 20 samples per corner
     - 0.004 %
     - 0.05 to 0.23 %
     - 0.88 %
     - 1.5 %
     - missed: 15 of 60 samples refused on gain
   * - bw_trimmed
     - trim
     - each corner, 20 samples
     - 17.0 MHz
     - 17.3 to 22.1 MHz
     - 22.9 MHz
     - 16 to 24 MHz
     - missed: 13 of 60 samples refused on gain
   * - yield_slow
     - trim
     - ss, 1.08 V, 0 and 70 C, 20 samples
     - 0 % (70 C)
     -
     - 50 % (0 C)
     - 90 %
     - missed
   * - fc_drift
     - drift
     - codes from 1.2 V, 27 C
     - 4.20 % (tt)
     - 4.20 %
     - 4.37 % (ff)
     - 4 %
     - missed
   * - stability
     - step
     - nominal sample, each corner
     - 0.11 (tt)
     - 0.11
     - 0.32 (ff)
     - 0.5
     - met
   * - stability_slow
     - step
     - ss, 1.08 V, 0 and 70 C, 20 samples
     - 0.002
     -
     - 1.16 (0 C)
     - 0.5
     - missed: 4 of 40
   * - dynamic_range
     - dr
     - nominal sample, each corner
     - 24.1 dB (ff)
     - 25.1 dB
     - 25.6 dB (ss)
     - 38 dB
     - missed
   * - dynamic_range_hot
     - dr
     - ss and ff at 70 C
     - 24.4 dB (ff)
     -
     - 24.4 dB
     - 38 dB
     - missed: ss refused on gain
   * - power
     - power
     - tt, after trim
     -
     - 3.63 mW
     -
     - 4 mW
     - met
   * - trim_count (stretch)
     - trim
     - tt
     - 11
     - 12
     - 12
     - 14
     - met
   * - model_fc
     - model
     -
     -
     -
     -
     - 2 %
     - not built

At tt the dynamic-range bench reads 1.13 mV rms of noise between the trimmed -3 dB edges and IM3
of -40 dBc at -30.8 dBV (29 mV) per tone at the output. The gain of the trimmed samples lies
within -0.9 to 4.2 dB. At ss, 1.08 V and 0 C, four samples need a centre code beyond 63 and end
2.0 to 6.2 % low. The planted fault ``startup_open`` is caught by
``spec:startup`` in the same run.

The drawn core passes its own configuration (``signoff run signoff/core.toml``): zero DRC errors,
an LVS match, extraction, and a centre difference between resonators A and B of 0.02 % at the
currents of centre code 32 (``core_ab`` bench, max 0.5 %). The planted fault ``c12_half`` (one C12
drawn at half its width, ``tests/faults/c12_half.patch``) is caught by LVS. The core measures
617.5 x 332.4 um.

.. figure:: response_tt.png

   Response at tt after trim, with the Q code swept at the trimmed centre code (``make plots``,
   extracted core).

.. figure:: core_layout.png

   The drawn core, resonator A on the left (``make layout-plot``).

Results from the schematic
--------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - ss
     - ff
     - Limit
     - Status
   * - startup
     - startup
     - 1.000
     - 1.000
     - 1.000
     - 0.95 to 1.05
     - met
   * - cm_loop_margin
     - cm_loop
     - 108.3 deg
     - 109.3 deg
     - 106.5 deg
     - 60 deg or more
     - met
   * - cm_loop_crossover
     - cm_loop
     - 0.61 MHz
     - 0.42 MHz
     - 0.91 MHz
     - under 1 MHz
     - met

These come from the same sign-off run. The common-mode loop is broken inside the ai subcircuit,
so its bench runs on the schematic core.

Block figures
-------------

``make ai-bench`` runs one resonator at tt with ideal DAC currents and the loads it carries in the
macro (input transconductor, buffer with 200 fF per side, C12 to AC ground). On the schematic it
adds 100 fF of wiring per node, and with ``--extracted`` it repeats the centre, 1/Q and ring-down
on resonator A of the extracted core, with B's ports at AC ground. The schematic reads higher in
centre and lower in loss than the extraction, because the extraction also loads every gate net
(7 to 23 fF), which divides the gate swing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 100 fF wiring
     - Extracted core
   * - Centre at centre codes 0, 32, 63 (Q code 16)
     - 380.5, 463.0, 527.5 MHz
     - 332.5, 406.0, 463.5 MHz
   * - 1/Q at Q code 0 and 31 (centre code 32)
     - 0.063, -0.022
     - 0.098, 0.018
   * - 1/Q at Q code 31, centre codes 0 and 63
     - -0.024, -0.018
     - 0.017, 0.022
   * - Ring-down at Q code 8: centre shift and 1/Q change at 100 mV
     - -148 kHz, +0.0005
     - -192 kHz, +0.0025
   * - Same at 300 mV
     - -537 kHz, +0.0123
     - -865 kHz, +0.0157
   * - Node capacitance, port 1 and port 2
     - 421 fF, 375 fF
     - not measured
   * - Gyrator pair a3/a1 (DC sweep, gate volts)
     - -0.047 /V^2
     - not measured

The node levels sit at 0.609 V at tt (vdd/2 = 0.600 V). Resonator current with its loads is
1.42 mA at centre code 32.

Sources not yet available
-------------------------

The Verilog-A model has no results yet. It is listed in ``signoff/pending`` as
``biequad_trim:spec:model_fc``, with the fault ``dac_bits_swapped`` that comes with it.
