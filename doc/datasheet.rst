biequad_trim datasheet
======================

biequad_trim is a trimmed 400 MHz channel filter, a hard macro in IHP SG13G2 on the 1.2 V sg13_lv
devices. It is a differential second-order coupled-resonator bandpass made of two fully
differential floating class-AB gyrator-C active inductors (``ai``), with an input transconductor,
a source-follower output buffer, a constant-gm bias on rppd and two current DACs. The centre and Q
codes are static pins, and you set them in production with the trim program (``python3 -m trim``)
from the AC response.

The resonator core (both resonators and the two C12) is drawn and extracted, C only. Every figure
on this page names its source, which is the extracted core, the schematic or the Verilog-A model of
``ai``.

Operation
---------

The input transconductor drives resonator A, a pair of 16 fF cap_cmim couples A to resonator B,
and source followers drive the 200 fF loads. Each resonator node carries the gyrator's class-AB
pair (NMOS and PMOS with split gates coupled through cap_cmim), a self pair and a cross pair of the
same kind, which give the common-mode conductance and the loss, and a Q cross pair fed from the Q
DAC. A slow loop per port (``cm_amp``) holds the node DC level at vdd/2 through the gate bias of
the self and cross NMOS. Every gm device of the resonator is built from one unit finger (NMOS
0.33 um, PMOS 1.41 um, L = 0.5 um), so the masters and copies scale by finger count.

The centre DAC sets every resonator current through mirrors: 38 base units plus 63 coded units of
0.769 uA at its 10 uA reference, 29.5 to 78.4 uA. Its output feeds the NMOS master of the bias cell
``ai_bias``, which holds the masters of both resonators, drawn once on the axis between them, so that
the mismatch of the masters moves A and B alike and the centre code takes it out. A slow loop holds
the drain of the NMOS master at vref, and another the drain of the PMOS master's NMOS copy, so
that the masters run at the drain voltage of their copies in the resonators and the copies'
current does not follow the supply through their drain conductance. Two more outputs of the centre
DAC, each 6/20 of its current, bias the input transconductor and its dummy on B. Their input
devices are fingers of the gyrator's own kind at its current per finger, so the passband gain is a
ratio of like transconductances and does not follow the centre code. The Q DAC takes a copy of the
centre DAC output plus a fixed 15 uA from the bias as its reference (4 base units plus 31 coded
units, each 1/32 of the reference), and both its outputs feed the shared Q master. About 7 % of the
bias reference's degeneration is rsil. Its temperature coefficient sets the reference's slope so
that, with the codes held, the cold and hot centre at 1.08 V lie about equally far from the trimmed
one at ss, where the core's own supply term is largest. A higher centre code raises the centre
frequency. Near 400 MHz one code moves it by 0.37 to 1.31 % of 400 MHz, the range of the largest
step per code between neighbouring codes that each trim's centre search measured (``step_max_pct``
over the 163 trims of the sign-off run of 47a59a5, extracted core). A higher Q code raises the
resonator Q and narrows the passband.

Ports
-----

The subcircuit is ``biequad_trim vdd vss inp inn outp outn f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential input from a 100 ohm source, AC-coupled inside
   * - outp, outn
     - output
     - source followers near mid-supply, for 200 fF per side
   * - f0 to f5
     - input
     - centre code, static CMOS levels
   * - q0 to q4
     - input
     - Q code, static CMOS levels

.. list-table::
   :header-rows: 1

   * - Code pins
     - Weight
     - Range
   * - f0, f1, f2, f3, f4, f5
     - 1, 2, 4, 8, 16, 32 units of the centre DAC
     - centre code 0 to 63
   * - q0, q1, q2, q3, q4
     - 1, 2, 4, 8, 16 units of the Q DAC
     - Q code 0 to 31

Trimming
--------

You trim the macro with ``python3 -m trim --header H --netlist N --vdd V``, or with ``make trim``
at the typical corner, which draws and extracts the core where needed and trims the macro with the
extracted core.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Use
   * - ``--header``
     - ``$SIGNOFF_HEADER``
     - deck header with the model lines of the corner
   * - ``--netlist``
     - ``$SIGNOFF_NETLIST``
     - netlist of the cells
   * - ``--fixture``
     - ``benches/ac_fixture.sp``
     - AC fixture around the macro
   * - ``--workdir``
     - ``$SIGNOFF_DIR``
     - folder for the deck and one response file per measurement
   * - ``--vdd``
     - ``$SIGNOFF_VDD``, else 1.2
     - supply in V, which is also the high level of every code pin
   * - ``--ripple-db``
     - 0.05
     - largest passband ripple of the Q rule in dB

The program keeps one ngspice session and measures the response from 200 to 800 MHz in 1 MHz
steps. It first sets the centre code by successive approximation at Q code 14 and takes the nearer
of the two codes that bracket 400 MHz. It then sets the highest Q code, again by successive
approximation, whose passband ripple is at most 0.05 dB and whose bandwidth is at least 17 MHz.
The ripple is the deepest local minimum between two local maxima of the passband. Finally it
re-checks the centre at the chosen codes and moves the centre code by as many codes as the measured
slope predicts, keeping the move only if it lands closer to 400 MHz. A pair of codes is measured
once, so a trim takes 10 to 12 AC measurements. Each measurement is printed as it is made, and the
trim ends with these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``fc_mhz``, ``fc_err_pct``
     - centre (geometric mean of the -3 dB edges) and its error from 400 MHz
   * - ``bw_mhz``
     - -3 dB bandwidth
   * - ``gain_db``
     - peak gain of the trimmed response
   * - ``r``
     - 1/(kQ) of the symmetric coupled pair fitted to the trimmed response, above 1 where it is
       under-coupled
   * - ``referred_gain_db``
     - gain referred to critical coupling, ``gain_db`` plus 20 log((1 + r^2)/2) where r is 1 or
       more, plus 20 log r where r is under 1
   * - ``step_max_pct``
     - largest centre step per code between neighbouring codes that the centre search visited, in
       percent of 400 MHz
   * - ``tilt_db``
     - passband tilt, the level at the upper -1 dB edge minus the level at the lower one, where the
       edges are those of a maximally flat pair with the same -3 dB crossings (0.357 bandwidths
       either side of their midpoint)
   * - ``code_f``, ``code_q``
     - trimmed codes
   * - ``measurements``
     - AC measurements taken
   * - ``pass``
     - 1 if the centre is within 1.5 % and the bandwidth within 16 to 24 MHz, else 0

A trim that finishes exits 0, even with ``pass = 0``. A trim that is refused exits 1 and prints
``trim failed:`` with its reason on stderr. The dr, power and drift benches start from a trim, and
where that trim is refused or misses the centre or bandwidth limit they exit 1 with one line on
stderr (for example ``dr failed: trim at code_f=28 code_q=25 missed its limits: centre 458.00 MHz
is 14.50 % from 400 MHz, over 1.5 %``) and measure nothing. The refusals are:

.. list-table::
   :header-rows: 1

   * - Refusal
     - Cause
   * - trimmed gain
     - referred gain of the trimmed response outside -3.05 to 1.2 dB, a window narrower than 6 dB,
       so that a response scaled by 2 either way is refused
   * - pair fit
     - a trimmed response that no symmetric coupled pair describes (fewer than 7 samples within 8 dB
       of the peak, or a fit with no real solution, such as a single resonance)
   * - sweep
     - a response that is not exactly the 601 points from 200 to 800 MHz asked for
   * - response
     - a missing or unreadable response file, a magnitude that is not finite and positive, an end of
       the sweep less than 20 dB under the peak, or no -3 dB crossing on one side of the peak
   * - simulator
     - an ngspice error line, an analysis that makes no new plot or runs at another temperature than
       set, or a code source that does not read back its value
   * - set-up
     - a missing header, netlist or fixture, no work folder, or a work folder whose path holds white
       space

The gain is judged once, on the trimmed response, and never during the search. An under-coupled
pair loses peak gain as 20 log((1 + r^2)/2) while its band widens only by a few percent, so the
peak alone would refuse healthy responses that stay under-coupled at Q code 31 and accept some
that are scaled by 2. The trim therefore fits the passband (the samples within 8 dB of the peak)
to a symmetric coupled pair, prints ``r`` and the referred gain in a ``pair fit:`` line, and then
judges the referred gain. On the extracted core the fit reads r of 0.70 to 1.27, below 1 even where
the samples show no ripple, because the two modes of the pair see unequal losses, which fills the
dip. The referred gain is still a measure of scale that does not follow the coupling: refitting
the 11 responses of one trim at tt gave -1.00 to -0.22 dB over Q codes 14 to 28, while the peak
moved from -4.2 to 4.8 dB. The window holds the referred gain of every trim of the trim rows on the
extracted core (-2.54 to 0.66 dB over tt, ss and ff, 20 samples each, and ss at 0 and 70 C, in the
``signoff sim`` trim runs of revision f091833) with 0.5 dB each side.

Note that the coupling tilts the passband up towards its high edge (about 1 dB at tt, see the
trimmed response below), so a dip shallower than the tilt shows no local minimum and reads as no
ripple. In the runs behind the plots, the Q search at every corner stopped on the ripple rule. The
bandwidth floor refused a Q trial in only 21 of the 109 trims that finished in the sign-off run,
all of them mismatch samples.

The nominal trims of the sign-off run of ``.ci/run`` in a clean clone of revision 47a59a5
(extracted core) were as below. Of the 163 trims of that run, 161 meet the centre, bandwidth and
gain limits; the other two (ss, 1.08 V, 70 C) trim to 24.0 and 24.4 MHz, over the bandwidth
limit, and the yield row holds there with 18 of 20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (centre/Q)
     - Centre
     - Bandwidth
     - Peak gain
     - r
     - Referred gain
     - Measurements
   * - tt, 1.2 V, 27 C
     - 22/31
     - 399.59 MHz
     - 19.85 MHz
     - 0.52 dB
     - 0.83
     - -1.11 dB
     - 11
   * - ss, 1.08 V, 0 C
     - 40/31
     - 399.07 MHz
     - 21.07 MHz
     - 0.73 dB
     - 0.75
     - -1.72 dB
     - 11
   * - ff, 1.32 V, 0 C
     - 12/26
     - 401.81 MHz
     - 18.11 MHz
     - 2.74 dB
     - 0.74
     - 0.09 dB
     - 12

The bandwidth limit of 16 to 24 MHz holds for a trim made at the supply and temperature of use.
The drift row covers the centre alone: with the codes of the nominal sample's trim at 1.2 V and
27 C held over 0 to 70 C and 1.08 to 1.32 V, its centre moves by 2.87 % (tt), 3.41 % (ss) and
3.08 % (ff) at most (sign-off run of 47a59a5, extracted core). The passband is not held. With the
codes held from 1.2 V and 27 C, the passband of many tt and ss parts collapses at 1.32 V and 0 C
to a single peak a few MHz wide, well above the trimmed gain:

.. list-table:: Passband at 1.32 V and 0 C with each part's codes held from its own trim at 1.2 V and 27 C
   :header-rows: 1

   * - Corner
     - Parts
     - Collapsed to one peak
     - Width
   * - tt
     - nominal and seeds 1 to 20
     - 13 of 21
     - 0.85 to 3.9 MHz (nominal 2.47 MHz), about 10 to 24 dB above the trimmed gain
   * - ss, worst-case passives
     - nominal and seeds 1 to 20
     - 19 of 21
     - 1.7 to 4.1 MHz
   * - ff, best-case passives
     - nominal and seeds 1 to 4
     - none
     - 16.3 to 18.9 MHz

At 1.32 V and 27 C the tt parts keep 16.2 to 20.0 MHz, and no held part has a pole pair in the
right half plane. Some ss mismatch samples drift beyond 4 %, which the nominal samples of the
drift row do not show. With each sample's own trim at 1.2 V and 27 C held over 0 to 70 C and 1.08
to 1.32 V, ss seeds 1 to 4 drift by 3.96, 6.23, 4.40 and 4.52 % (seed 2 falls to 376.3 MHz at
1.08 V and 70 C), tt seeds 1 to 4 by 2.37 to 3.26 % and ff seeds 1 to 4 by 1.69 to 3.43 %. These
held-code figures come from AC runs made outside CI on the extracted core of revision f62825b,
driven from a 100 ohm differential source (50 ohm per side) and loaded with 200 fF per output.

Verilog-A model of ai
---------------------

``model/ai.va`` models one resonator between its ports p and n (``make model`` compiles it with
openvaf to ``build/model/ai.osdi``). Across the port it places an inductor L in series with Rs,
shunted by a conductance G, a cubic conductance and a white noise current. Each side carries the
node capacitance Cnode to vss, a common-mode conductance holds the mean node level at ``level``
without any differential current, and the DAC pins ibf and ibq end in a conductance. The codes are
instance parameters. Each of 1/L, Rs, Cnode and G follows the same law, where X stands for the
element:

``X = (X0 + X_f code_f) (1 + X_q (code_q - code_q_ref))``

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Set by
   * - ``code_f``, ``code_q``
     - centre code (0 to 63) and Q code (0 to 31), per instance
     - the netlist
   * - ``code_q_ref``
     - reference Q code, 16
     - the fit
   * - ``inv_l0``, ``inv_l_f``, ``inv_l_q``
     - 1/L in /H
     - the fit
   * - ``rs0``, ``rs_f``, ``rs_q``
     - series resistance of the inductor in ohm
     - the fit
   * - ``cnode0``, ``cnode_f``, ``cnode_q``
     - node capacitance of each side to vss in F
     - the fit
   * - ``g0``, ``g_f``, ``g_q``
     - shunt conductance across the port in S, negative where the Q pairs cancel loss
     - the fit
   * - ``g3``
     - cubic conductance in A/V^3, current ``g3 v^3`` across the port
     - the ring-down
   * - ``noise_in_sq``
     - noise current density across the port in A^2/Hz
     - the noise analysis
   * - ``level``
     - node DC level in V
     - the fit
   * - ``gcm``, ``gpin``
     - common-mode and DAC pin conductances, 1 mS and 0.1 mS
     - fixed

``benches/model.py`` fits the parameters at each corner on resonator A of the extracted core, driven
through the macro's own bias and DAC instances with resonator B's ports held at AC ground. A 1 A AC
current between the ports from 250 to 600 MHz (351 points) gives the port admittance. The current
into the holds gives the coupling of the drawn core (C12 and its wiring), which is taken off,
because the model filter adds the coupling itself. A linear least-squares fit of
``Y = sC + G + 1/(sL + Rs)`` gives the four elements at each fit point:

.. list-table::
   :header-rows: 1

   * - Fit points
     - Gives
   * - centre codes 0, 32 and 63 at Q code 16
     - ``X0`` and ``X_f``, a straight line over the centre code
   * - Q codes 0 and 31 at centre code 32
     - ``X_q``, the slope over the Q code relative to the value at codes 32/16
   * - codes of the transistor trim, noise analysis from 390 to 410 MHz
     - ``noise_in_sq``, the mean input-referred density
   * - codes of the transistor trim, ring-down from a current kick
     - ``g3``, from the change of 1/Q between 100 and 200 mV
   * - every fit point, operating point
     - ``level``, the mean node level

The bench then builds the model filter, which is the macro with both resonators from the model, the
C12 of ``spice/core.spice`` and the measured wiring coupling beside it, and with the DACs left out
(their outputs are not read by the model). The input transconductor, the buffer and the bias stay
transistors. It runs the transistor trim on the extracted core, simulates every pair of codes that
the trim measured on the model filter in the trim's AC fixture, and prints the largest centre
difference as ``fc_err_max_pct``. The centres by code are written to ``centres.csv``.

Results with the Q reference at 42 fingers
------------------------------------------

In this revision the Q DAC's reference has 42 fingers in place of 32, and the trim's gain window is
-3.05 to 1.2 dB. With 42 fingers Q code 31 no longer runs past the loss at centre code 0 in any of
ten seeds at the five points of the loss ledger (tt at 1.2 V and 27 C, ss at 1.08 V and 0 and
70 C, ff at 1.32 V and 0 C and at 1.2 V and 27 C). tt and ss at 1.32 V were not in the ledger, and
at 1.32 V and 0 C some tt and ss mismatch samples oscillate at Q code 31 with centre code 0 (after
the table). These rows come from the sign-off run of ``.ci/run`` in a clean clone of revision
47a59a5 with an empty HOME (3659 s on 8 cores), which ended biequad_trim ``SIGNOFF OPEN`` with
every failure on the pending list and core ``SIGNOFF PASS`` (DRC, LVS, extraction, both rows and
the c12_half fault). The macro rows simulate the extraction of the drawn core, and the loop rows
the schematic. The sections after this one keep the earlier figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - function_tt, function
     - trim passes, nominal
     - pass at tt, ss and ff (0.10, 0.23, 0.45 %)
     - met
   * - fc_trimmed
     - 1.5 % or less, 60 samples at 1.2 V, 27 C
     - 0.004 to 0.489 %
     - met
   * - bw_trimmed
     - 16 to 24 MHz, 60 samples, each trimmed at its corner's supply and temperature
     - 17.2 to 22.4 MHz
     - met
   * - yield_slow
     - 90 % at ss, 1.08 V, 0 and 70 C
     - 20 of 20 at 0 C, 18 of 20 at 70 C (24.0 and 24.4 MHz)
     - met, with no margin at 70 C
   * - fc_drift
     - 4 % or less, nominal sample, codes held from 1.2 V and 27 C
     - 2.87 % (tt), 3.41 % (ss), 3.08 % (ff)
     - met
   * - stability
     - 0.5 or less, nominal
     - 0.056 (tt), 0.060 (ss), 0.193 (ff)
     - met
   * - stability_slow
     - 0.5 or less, 40 samples
     - 0.028 to 0.440 (largest at ss, 0 C)
     - met
   * - startup
     - 0.95 to 1.05
     - 1.000 at tt, ss and ff
     - met
   * - power
     - 4 mW or less at tt
     - 3.533 mW
     - met
   * - dynamic_range
     - 38 dB or more
     - 25.16 (tt), 25.03 (ss), 25.38 dB (ff); noise 1.03 to 1.17 mV rms
     - out of reach
   * - dynamic_range_hot
     - 38 dB or more at 70 C
     - 25.31 (ss), 26.03 dB (ff)
     - out of reach
   * - model_fc
     - 2 % or less
     - 0.62 (tt), 1.40 (ss), 0.99 % (ff)
     - met
   * - range_low (project row)
     - code 0 at -3 % or lower, ff, 1.32 V, 0 C, 20 samples
     - -19.43 to -3.64 %
     - met
   * - range_high (project row)
     - code 63 at +3 % or higher, ss, 1.08 V, 70 C, 20 samples
     - +1.85 to +13.59 %, 3 under
     - missed
   * - trim_count (stretch)
     - 14 or fewer
     - 11 to 12
     - met
   * - ab_mismatch, ab_mismatch_samples (core)
     - 0.5 % nominal, 0.9 % over 20 samples
     - 0.030 %, 0.866 %
     - met

The loops, on the schematic: common mode 108.7 to 111.3 degrees with crossover 0.38 to 0.81 MHz,
NMOS master 86.4 to 89.4 degrees, PMOS master 81.9 to 102.6 degrees, at tt, ss and ff. Over the
163 trims of that run the referred gain spans -2.54 to 0.66 dB, the fitted r 0.72 to 1.65, the
passband tilt (``tilt_db``) -0.04 to 1.19 dB and the largest centre step visited
(``step_max_pct``) 0.37 to 1.31 %; centre codes 3 to 57 and Q codes 20 to 31 were used. In the dr
runs the input transconductor's own IM3 lies at -69.7 to -71.7 dBc at the nominal corners' last
level against -42.2 to -43.5 dBc at the output, so the resonators set the linearity.

The bw_trimmed row holds for a trim made at the supply and temperature of use, and the fc_drift
row gives the nominal samples. With the codes held from 1.2 V and 27 C, the passband of many tt
and ss parts collapses at 1.32 V and 0 C, and some ss mismatch samples drift beyond 4 % (see
Trimming above).

At 1.32 V and 0 C some tt and ss mismatch samples oscillate at Q code 31 with centre code 0. Of
the 13 tt parts (nominal and seeds 1 to 12), seeds 3, 7, 11 and 12 have a pole pair in the right
half plane: the phase rises by 162 to 171 degrees through the peak, where a decaying pair falls by
about 180. At ss with worst-case passives the same four seeds do. There a 20 mV differential step
with a 100 ps edge grows from the 100 to 150 ns window to the 550 to 600 ns window by 28 times for
seed 7 (85 mV and still rising), 7.7 times for seed 12 and 3.1 times for seed 3, while seed 2
decays (0.25 late over early). ff at 1.32 V and 0 C, and ss at 1.08 V and at 1.2 V and 0 C, show
no such pair, and at ss and 1.08 V, 0 and 70 C, every sample's step decays, as the specification's
stability row asks. These figures come from AC and transient runs made outside CI on the
extracted core of revision f62825b, driven from a 100 ohm differential source and loaded with
200 fF per output.

Results with the referred-gain trim
-----------------------------------

In revision 10b5fce the trim judges the gain referred to critical coupling, the input transconductor
takes copies of the centre DAC current, the centre DAC spans 29.5 to 78.4 uA, and about 7 % of the
bias reference's degeneration is rsil. These rows come from the sign-off run of ``.ci/run`` in a
clean clone of revision 10b5fce with an empty HOME (3151 s on 8 cores), which ended biequad_trim
``SIGNOFF OPEN`` with every failure on the pending list and core ``SIGNOFF PASS`` (DRC, LVS,
extraction, both rows and the c12_half fault). The macro rows simulate the extraction of the drawn
core, and the loop rows the schematic. The section after this one keeps the third cut's figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - function_tt, function
     - trim passes, nominal
     - pass at tt, ss and ff (0.12, 0.24, 0.47 %)
     - met
   * - fc_trimmed
     - 1.5 % or less, 60 samples at 1.2 V, 27 C
     - 0.017 to 0.482 %
     - met
   * - bw_trimmed
     - 16 to 24 MHz, 60 samples
     - 17.2 to 21.9 MHz
     - met
   * - yield_slow
     - 90 % at ss, 1.08 V, 0 and 70 C
     - 20 of 20 at 0 C, 20 of 20 at 70 C
     - met
   * - fc_drift
     - 4 % or less
     - 2.87 % (tt), 3.41 % (ss), 3.08 % (ff)
     - met
   * - stability
     - 0.5 or less, nominal
     - 0.40 (tt), 0.32 (ss), 1.86 (ff, centre code 0)
     - missed at ff
   * - stability_slow
     - 0.5 or less, 40 samples
     - 0.033 to 4.32, 7 over (ss, 0 C)
     - missed
   * - startup
     - 0.95 to 1.05
     - 1.000 at tt, ss and ff
     - met
   * - power
     - 4 mW or less at tt
     - 3.543 mW
     - met
   * - dynamic_range
     - 38 dB or more
     - 24.42 (tt), 24.89 (ss), 26.01 dB (ff); noise 1.04 to 1.14 mV rms
     - out of reach
   * - dynamic_range_hot
     - 38 dB or more at 70 C
     - 23.29 (ss), 23.58 dB (ff)
     - out of reach
   * - model_fc
     - 2 % or less
     - 0.19 to 1.31 %
     - met
   * - range_low (project row)
     - code 0 at -3 % or lower, ff, 1.32 V, 0 C, 20 samples
     - -19.54 to -3.74 %
     - met
   * - range_high (project row)
     - code 63 at +3 % or higher, ss, 1.08 V, 70 C, 20 samples
     - +1.72 to +13.44 %, 3 under
     - missed
   * - trim_count (stretch)
     - 14 or fewer
     - 11 to 12
     - met
   * - ab_mismatch, ab_mismatch_samples (core)
     - 0.5 % nominal, 0.9 % over 20 samples
     - 0.030 %, 0.866 %
     - met

The loops, on the schematic: common mode 108.6 to 111.3 degrees with crossover 0.38 to 0.81 MHz,
NMOS master 86.4 to 89.4 degrees, PMOS master 81.9 to 102.6 degrees, at tt, ss and ff. Over every
trim of that run the referred gain spans -2.42 to 0.64 dB, the fitted r 0.70 to 1.27, the passband
tilt (``tilt_db``) -0.04 to 1.29 dB and the largest centre step visited (``step_max_pct``) 0.37 to
1.31 %. In the dr runs the input transconductor's own IM3, taken from its channel current, lies at
-68.1 to -73.0 dBc against -42.1 to -43.6 dBc at the output, so the resonators set the linearity.

Results of the third cut
------------------------

The third cut shares one bias cell between the resonators and holds the masters' drains at vref.
These rows come from the sign-off run of ``.ci/run`` in a clean clone of revision f5db4f4 with an
empty HOME (3197 s on 8 cores). The macro rows simulate the extraction of the drawn core, and the
loop rows the schematic. Its verdict for biequad_trim was ``SIGNOFF FAIL``, because the pending list
of that revision did not yet name the stability and drift rows; the list now names every row that
failed, with the same figures. The core configuration passed (DRC, LVS of 239 devices, extraction,
both rows and the c12_half fault). The sections after this one keep the figures of the second cut.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - function_tt, function
     - trim passes, nominal
     - pass at tt, ss and ff (0.08, 0.14, 0.19 %)
     - met
   * - fc_trimmed
     - 1.5 % or less, 60 samples at 1.2 V, 27 C
     - 0 to 0.297 %
     - met
   * - bw_trimmed
     - 16 to 24 MHz, 60 samples
     - 17.0 to 22.3 MHz in 59, ff sample 12 refused on its gain (5.09 dB)
     - missed
   * - yield_slow
     - 90 % at ss, 1.08 V, 0 and 70 C
     - 20 of 20 at 0 C, 11 of 20 at 70 C (77.5 %)
     - missed
   * - fc_drift
     - 4 % or less
     - 2.85 % (tt), 4.24 % (ss), 2.58 % (ff)
     - missed at ss
   * - stability
     - 0.5 or less, nominal
     - 0.29 (tt), 0.26 (ss), 1.49 (ff, centre code 0)
     - missed at ff
   * - stability_slow
     - 0.5 or less, 40 samples
     - 0.034 to 1.56, 5 over (ss, 0 C)
     - missed
   * - startup
     - 0.95 to 1.05
     - 1.000 at tt, ss and ff
     - met
   * - power
     - 4 mW or less at tt
     - 3.588 mW
     - met
   * - dynamic_range
     - 38 dB or more
     - 24.55 (tt), 24.95 (ss), 24.91 dB (ff); noise 1.05 to 1.17 mV rms
     - out of reach
   * - dynamic_range_hot
     - 38 dB or more at 70 C
     - 23.03 (ss), 23.52 dB (ff)
     - out of reach
   * - model_fc
     - 2 % or less
     - 0.17 to 0.80 %
     - met
   * - trim_count (stretch)
     - 14 or fewer
     - 11
     - met
   * - ab_mismatch, ab_mismatch_samples (core)
     - 0.5 % nominal, 0.9 % over 20 samples
     - 0.030 %, 0.866 %
     - met

The loops, on the schematic: common mode 108.5 to 111.1 degrees with crossover 0.38 to 0.81 MHz,
NMOS master 86.6 to 89.4 degrees, PMOS master 81.9 to 100.7 degrees, at tt, ss and ff. Over every
trim of that run the trimmed gain spans -4.9 to 5.1 dB and the passband tilt (``tilt_db``) -0.03 to
1.53 dB.

Results from the extracted core, second cut
-------------------------------------------

These rows come from the sign-off run of ``.ci/run`` in a clean clone of revision 30f13eb, which
ran ``signoff run signoff/biequad_trim.toml`` and ``signoff run signoff/core.toml``. Its verdict was
``SIGNOFF OPEN`` for biequad_trim, with every failure on the pending list. The macro rows simulate the
extraction of the drawn core with the other blocks as schematic netlists. Rows with samples give
the minimum and maximum over every sample at every corner, and the typical column gives the tt
samples. Samples whose trim was refused give no value to the row, so for them the status gives the
best figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Minimum
     - Typical (tt)
     - Maximum
     - Limit
     - Status
   * - function_tt
     - trim, nominal sample
     -
     - 1
     -
     - 1
     - met
   * - function
     - trim, nominal sample, each corner
     - 1
     - 1
     - 1
     - 1
     - met
   * - fc_trimmed
     - trim at 1.2 V and 27 C, 20 samples per corner
     - 0.006 % (ff)
     - 0.034 to 0.274 %
     - 0.910 % (ss)
     - 1.5 % or less
     - not met: every trimmed sample is within 0.91 %, but 4 of 60 are refused on their gain
   * - bw_trimmed
     - trim, 20 samples per corner
     - 17.05 MHz (ff)
     - 18.18 to 20.95 MHz
     - 22.57 MHz (ss)
     - 16 to 24 MHz
     - not met: every trimmed sample is within 17.05 to 22.57 MHz, but 3 of 60 (seed 12 at each
       corner) are refused on their gain
   * - yield_slow
     - trim, ss at 1.08 V, 0 and 70 C, 20 samples each
     - 0 % (70 C)
     -
     - 75 % (0 C)
     - 90 % or more
     - not met: 15 of 40 samples pass
   * - fc_drift
     - drift, codes from the trim at 1.2 V and 27 C
     - 4.20 % (tt)
     - 4.20 %
     - 4.37 % (ff)
     - 4 % or less
     - not met
   * - stability
     - step, nominal sample, each corner
     - 0.106 (tt)
     - 0.106
     - 0.319 (ff)
     - 0.5 or less
     - met
   * - stability_slow
     - step, ss at 1.08 V, 0 and 70 C, 20 samples each
     - 0.0025 (70 C)
     -
     - 0.977 (0 C)
     - 0.5 or less
     - not met: 3 of 40 samples over
   * - startup
     - startup, reference after a supply ramp, each corner
     - 1.000
     - 1.000
     - 1.000
     - 0.95 to 1.05
     - met
   * - dynamic_range
     - dr, nominal sample, each corner
     - 24.08 dB (ff)
     - 25.10 dB
     - 25.60 dB (ss)
     - 38 dB or more
     - not met, out of reach at 4 mW (see below)
   * - dynamic_range_stretch (stretch)
     - dr, same runs
     - 24.08 dB (ff)
     - 25.10 dB
     - 25.60 dB (ss)
     - 43 dB or more
     - not met (stretch)
   * - dynamic_range_hot
     - dr, ss and ff at 70 C
     - 24.42 dB (ff)
     -
     - 24.42 dB (ff)
     - 38 dB or more
     - not met: ss refused on its gain (-4.24 dB)
   * - power
     - power, after trim
     -
     - 3.63 mW
     -
     - 4 mW or less
     - met
   * - trim_count (stretch)
     - trim, nominal sample, each corner
     - 11 (ff)
     - 12
     - 12 (tt, ss)
     - 14 or fewer
     - met (stretch)
   * - ab_mismatch
     - core_ab, ``signoff/core.toml``, each corner
     - 0.0275 % (ss)
     - 0.0278 %
     - 0.0288 % (ff)
     - 0.5 % or less
     - met

Every trim of the sign-off run that finished has a gain within -0.68 to 4.76 dB. Seed 12 is refused at
every corner: its Q search stops on the ripple rule with a passband of 25 to 28 MHz, the response
of resonators A and B detuned by mismatch (2.8 % at tt), which one centre code cannot mend. Seed 14
at ff and 27 C reaches Q code 31 under-coupled. At ss and 70 C every sample ends under-coupled at Q
code 30 or 31 with a gain of -1.6 to -7.1 dB and is refused. At ss and 0 C, four samples that pass
the gain window need a centre code beyond 63 and end 2.0 to 6.3 % low. Before the two centre DAC
outputs were joined (revision eb31565), 15 of the 60 samples of fc_trimmed were refused, most of
them detuned in the same way.

With the codes held from 1.2 V and 27 C, the centre at tt moves by -2.76 % at 1.08 V and +3.95 % at
1.32 V (27 C), and by +4.20 % at 1.32 V and 70 C, the largest shift. At tt the dynamic-range bench
reads 1.13 mV rms of noise between the trimmed -3 dB edges (391.0 to 410.8 MHz) and -40 dBc IM3 at
-30.8 dBV per tone at the output (tones at 398 and 402 MHz). At ff both input levels of the bench
give more than -40 dBc, so its level at -40 dBc is extrapolated from them.

The stability rows come from the step bench. It applies a 10 mV differential step through 100 ohm
and a 20 mV supply step at Q code 31, at centre codes 0 and 63 in one ngspice run, and compares the
ringing in a late window (150 to 292 ns) with that in an early one (30 to 172 ns). Each window is
two periods of a 14 MHz common-mode ring long, and a cubic fit is taken out of it first, which
removes the DC levels and the slow settling of the common-mode loop. The bench judges the stored
energy of both resonators (the differential voltage of all four ports) and the common-mode voltage
of each port, and the largest ratio counts. A common-mode ring under 10 uV rms in the early window
is judged against 10 uV. A resonator node whose level in the late window lies outside 0.15 to
0.8 V is a latch and reads 100. The stability figures in the table above were read
by the earlier form of the bench, which compared the output's peak-to-peak ringing in 30 to 60 ns
with that in 150 to 180 ns.

The core configuration passes on its own: zero DRC violations, an LVS match of 222 devices and
10 ports, and an extraction with 3795 fF of wiring. The core measures 617.5 x 332.4 um. The planted
fault ``c12_half`` (one C12 drawn at half its area) is caught by LVS, the planted fault
``startup_open`` by the startup row of the macro, and the planted fault ``dac_bits_swapped`` (the
8 and 16 unit groups of the centre DAC on each other's bit) by the model row, at 3.7 to 5.2 %.

Results from the schematic, second cut
--------------------------------------

The common-mode loop is broken inside the ``ai`` subcircuit, so its bench runs on the schematic
core. Its rows come from the same sign-off run, nominal sample at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Minimum
     - Typical (tt)
     - Maximum
     - Limit
     - Status
   * - cm_loop_margin
     - cm_loop, resonator A port 1, codes 32/16
     - 106.5 deg (ff)
     - 108.3 deg
     - 109.3 deg (ss)
     - 60 deg or more
     - met
   * - cm_loop_crossover
     - cm_loop, same runs
     - 0.42 MHz (ss)
     - 0.61 MHz
     - 0.91 MHz (ff)
     - 1 MHz or less
     - met

The loop gain at 1 Hz is 18.9 to 20.3 dB.

Results from the model
----------------------

The model row comes from the sign-off run of revision 30f13eb (nominal sample at each corner), and
the fitted parameters from the model bench runs
``signoff sim signoff/biequad_trim.toml model --corner C -j 1 --out build/records/model_C`` of the
same tree, which give the same ``model_fc`` figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Minimum
     - Typical (tt)
     - Maximum
     - Limit
     - Status
   * - model_fc
     - model, every pair of codes the trim visits, each corner
     - 0.098 % (ss)
     - 0.342 %
     - 0.342 % (tt)
     - 2 % or less
     - met

The fitted parameters at the reference codes (centre code 32, Q code 16), and the noise and cubic
loss at the codes of the transistor trim (28/25 at tt, 60/23 at ss, 7/21 at ff), are:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - L
     - 662.3 nH
     - 889.0 nH
     - 525.1 nH
   * - Rs
     - 132.3 ohm
     - 144.5 ohm
     - 114.2 ohm
   * - Q of L and Rs at 400 MHz
     - 12.6
     - 15.5
     - 11.6
   * - Cnode, each side
     - 409.2 fF
     - 407.8 fF
     - 408.3 fF
   * - G
     - -21.74 uS
     - -18.61 uS
     - -28.39 uS
   * - 1/L step per centre code
     - 1.024 %
     - 1.067 %
     - 1.013 %
   * - Coupling of the drawn core, each side
     - 17.24 fF
     - 18.78 fF
     - 15.70 fF
   * - of which the C12 device
     - 15.87 fF
     - 17.41 fF
     - 14.33 fF
   * - Port noise current, at the trimmed codes
     - 7.94 pA/rtHz
     - 7.45 pA/rtHz
     - 7.57 pA/rtHz
   * - g3, at the trimmed codes
     - +120.2 uA/V^3
     - +146.8 uA/V^3
     - +85.0 uA/V^3
   * - level
     - 0.609 V
     - 0.557 V
     - 0.661 V
   * - Largest fit residual
     - 0.16 %
     - 0.08 %
     - 0.26 %
   * - Pairs of codes compared
     - 12
     - 12
     - 11
   * - Largest centre difference
     - 0.342 %
     - 0.098 %
     - 0.184 %

Over the pairs of codes compared, the model's centre lies within -0.34 to +0.05 % of the
transistors', and its bandwidth within -0.69 to +0.41 MHz of theirs.

What was not run
----------------

- The model row covers the nominal sample only, with no mismatch samples. The yield record runs
  the model over mismatch, but no row judges it.
- The common-mode loop rows were run on the schematic core only, nominal sample.
- The dynamic range is out of reach at 4 mW: three attempts (first cut, second cut, cascoded self
  and cross NMOS) and a scaling run give about 3 dB per doubling of the resonator, so 38 dB needs
  about 50 mW (see the design failures).
- The yield record has not been written: its one run over 1000 model samples per corner was
  stopped by the kernel for lack of memory after 100 samples per corner (92, 68 and 98 of them
  passed at tt, ss and ff), and the rerun with the fix was not made.
- The trim, dr and step runs behind the plots predate the joined centre DAC outputs, as said
  below.

Long records on the model
-------------------------

``make records`` runs the model bench at tt, ss and ff into ``build/records`` and then writes three
records from the fitted models, which are too long for CI. Each record names the command that made
it and keeps the sections that failed.

.. list-table::
   :header-rows: 1

   * - Record
     - Contents
   * - `Centre over the codes <records/codes.rst>`_
     - the model's centre at every centre code at the Q code of its own trim, against the
       transistors' centre where the transistor trim measured that pair of codes
   * - Trim yield over model samples (``make record-yield``, not written yet)
     - the share of 1000 model samples per corner that trim within the centre and bandwidth limits,
       drawn with the mean and covariance of the port fits of both resonators on 20 transistor
       mismatch samples
   * - `Output IM3 and noise over input level <records/linearity.rst>`_
     - output level, IM3 and signal-to-noise over twelve input levels from 3 to 300 mV per tone, and
       the dynamic range at -40 dBc, after the model's trim

The model's centre spans 335.5 to 466.3 MHz over the 64 centre codes at tt (Q code 25), 287.4 to
404.9 MHz at ss and 379.3 to 525.3 MHz at ff (Q code 21), so 400 MHz lies inside the range at
every corner (at ss near code 60 of 63). The linearity record gives a dynamic range of 25.7 dB
at tt, 26.7 dB at ss and 27.2 dB at ff from the model, against 25.1, 25.6 and 24.1 dB from the dr
bench on the extracted core (sign-off run of 30f13eb), and an output noise of 1.16, 1.01 and 1.15 mV rms.

Plots
-----

``make plots`` redraws every plot below except the layout from ``signoff sim`` runs in
``build/plots`` and from the model bench runs in ``build/records``. The trim, dr and step runs
behind the plots were made before the two centre DAC outputs were joined. Joining them changes no
nominal figure: the nominal transistor trims of the model bench runs, made after it, land on the
same codes with the same centre and a bandwidth within 0.01 MHz.

.. figure:: trimmed_response.png

   Trimmed response of the nominal sample at tt, ss and ff, extracted core (``make plots``).

.. figure:: trim_convergence.png

   Centre at every AC measurement of the trim, nominal sample at tt, ss and ff, extracted core
   (``make plots``).

.. figure:: response_tt.png

   Q search at centre code 27 and the trimmed response (codes 28/25) at tt, extracted core
   (``make plots``).

.. figure:: two_tone.png

   Output spectrum for two tones of 30 mV at the input after trim at tt, extracted core
   (``make plots``).

.. figure:: step_q31.png

   Step response at Q code 31 and centre codes 0 and 63, nominal sample at ss, extracted core,
   drawn from the earlier form of the step bench (``make plots``).

.. figure:: centre_over_codes.png

   Centre at every pair of codes the trim visits at tt, ss and ff, model against extracted core
   (``make plots``).

.. figure:: core_layout.png

   The drawn core from ``build/layout/core.gds``, resonator A on the left (``make layout-plot``).
