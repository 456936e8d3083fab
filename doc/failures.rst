Design failures
===============

Each entry gives what failed, its cause and the fix. The runs named here were made with
ngspice 45 on the schematic netlists at the typical corner unless another corner is named.

Resonator oscillated with long transconductor devices
-----------------------------------------------------
The first resonator used L = 1.5 um NMOS and 0.8 um PMOS devices, so that their gates would make
most of the node capacitance (fT near 2 f0). Its step response grew with no Q current at all.
A single transconductor measured 0.24 to 0.35 rad of excess phase at 400 MHz, and the gyrator
turns that lag into a negative loss larger than every real loss in the cell. The pair now uses
L = 0.5 um (fT near 20 f0, about 0.05 rad of lag). The gates then carry only part of the node,
and the node capacitance reaches 0.27 pF on port 1 and 0.31 pF on port 2 (``make ai-bench``)
instead of the 0.45 to 0.55 pF of the budget, with no added capacitor. The noise and dynamic
range follow from that smaller node.

Q cell in weak inversion did not follow the loss
------------------------------------------------
A wide Q pair in weak inversion has a gm proportional to its current, which doubles over the
centre codes while the loss it cancels grows by only about 1.4. Code 31 then oscillated at centre
code 63 and stayed near Q = 15 at code 0. The pair now runs in strong inversion (6u/0.3u), and
the Q DAC reference is the centre DAC copy plus a fixed 15 uA from the bias (``ibq``), so that the
Q current spans about 0.57:1 where the centre current spans 0.45:1.

Centre drift over supply
------------------------
With the codes held, the centre moves from -4.3 % at 1.08 V to +3.8 % at 1.32 V (drift bench,
tt). About 1.5 % of each side comes from the resonator itself, where the PMOS current sources see
their drain-source voltage follow the supply while their master's does not. The rest comes from
the bias and DAC chain. Not fixed yet: the row stays pending.

Bias current followed the supply
--------------------------------
Without a cascode, drain-induced barrier lowering in the 1:4 reference device moved the bias
current by 10 % from 1.08 to 1.32 V, and the supply ramp also started the loop without the
start-up device. An NMOS cascode with a level-shifted gate brings the supply sensitivity to 2.3 to
2.6 % and delays the self-start to 40 us or more, beyond the start-up bench's 20 us.

Q DAC reference pin too high
----------------------------
With a W/L = 2 cascode the reference pin of the Q DAC reached 0.73 to 0.77 V at 63.5 uA (ss,
0 C), the edge of the centre DAC's output window. The cascode is widened to 4u/1u and its rppd cut
to 3.6 kohm, which leaves the pin at 0.70 V.

DAC supply current over its share
---------------------------------
One 1:1 PMOS master with five 1:1 output copies sets a floor of about 264 uA for both DACs at
mid codes, over the 0.25 mA share of bias and DACs. The macro still reads 3.65 mW at tt after
trim (power bench). Not changed.

Trim started its Q search too far from critical coupling
--------------------------------------------------------
The centre code was first searched at Q code 8, where this design has a Q near 5 and a peak
20 dB under the trimmed gain. The Q cell pulls the centre down by about 3 % between Q codes 8
and 28, so the trimmed centre ended 2.5 % off. The search now starts at Q code 14 (after the
Q DAC gained its base of 16 units), and the final re-check moves by as many codes as the measured
slope predicts.

Search gain window refused healthy low-Q responses
--------------------------------------------------
The gain referred to critical coupling from the response shape read up to 8 dB high at Q code
16, because the two resonators of the macro are not equally loaded. The allowance now grows with
the square of the referral distance. A factor of 2 is still refused from x = 0.8 upward and at
the final check, and the cases it now misses are listed as expected failures in the unit tests.

Start-up file not read by libngspice
------------------------------------
libngspice 45 ignores ``SPICE_USERINIT_DIR``, so the kit's OSDI models were not loaded in the
trim session. The session now applies ``$SPICE_USERINIT_DIR/.spiceinit`` itself.

Integrated noise read NaN
-------------------------
ngspice's ``onoise_total`` reads NaN on this netlist while the output density is finite at every
point. The dynamic-range bench integrates the density itself and fails on any point that is not
finite.

xschem wrote a commented subcircuit line
----------------------------------------
``set top_subckt 1`` is not an xschem 3.4 variable, and the netlist came out with ``**.subckt``.
The Makefile passes ``set top_is_subckt 1``.

Trim refused many mismatch samples
----------------------------------
With mismatch the two resonators are no longer equal, so a single hump tilts and the dip taken at
the geometric centre reads 0.02 to 0.05 dB on a response that is not over-coupled. The search then
refers the gain through that dip as if the pair were just over-coupled and refuses it, or the Q
search stops early with a wide band and a low gain. In the sign-off run about half of the samples
at each corner end with a refused response. A valley-based dip with a flatness rule (1 dB width
over 3 dB width) was tried and dropped, because on this macro one mode of the pair takes off
before the top ever flattens (flatness stays near 0.55 up to the highest Q codes). Not fixed yet:
the rows on every sample stay pending. In the second cut the search no longer judges gain, and
ripple is a local minimum between two local maxima, so a tilted single hump reads no ripple.

Q cell on port 2 makes the loss cancellation depend on frequency
----------------------------------------------------------------
Most of the loss sits on port 1, while the Q cell cancels it on port 2, where the gyrator turns a
conductance into a series loss that grows with the square of frequency. The two modes of the pair
then see different losses, and near the top Q codes the lower mode takes off alone. Moving the Q
cell to port 1 removed the pull of the Q code on the centre but not the single-mode behaviour, so
that change was not kept. Not fixed yet.

Dynamic range far below the limit
---------------------------------
The dr bench reads 20.5 to 22.4 dB against 38 dB (sign-off run, schematic). The noise over the passband is about 1.1 mV rms at the
output, near the plan, but IM3 reaches -40 dBc at only about 18 mV per tone. The Q cell cancels
about 90 % of the raw loss (Q near 3 before cancellation), so any amplitude dependence of the
loss or of the Q cell is multiplied about ten times in the resonator's Q. The remedy is a raw Q
near 10 (lower output conductance at the nodes, mainly in the common-mode NMOS) so that the Q cell
only trims. Not fixed yet.

Resonator Q cell too strong at slow and cold
--------------------------------------------
Under the constant-gm bias the Q pair's gm stays nearly constant over the corners while the loss
it cancels falls with the current, so at ss, 1.08 V and 0 C the highest Q code oscillates (the
step bench reads late over early ringing up to about 50) while the typical corner needs that code
to reach critical coupling. Not fixed yet.

Common-mode event during the supply ramp at ss
----------------------------------------------
At ss, 1.08 V and 0 C both port-1 nodes of resonator A jump together from 0.22 to 0.38 V when the
ramp passes about 0.75 V, and the simulator then takes steps of under 0.1 ns for a while. The
start-up bench still ends at the running state (iref_ratio 1.000), but its run at ss takes about
five minutes against about one at tt. Not investigated further yet.

Second cut of the resonator
---------------------------
The entries below come from the second cut (self and cross pairs, a slow common-mode loop per
port and Q cross pairs on both ports). Each names the bench that showed it. ``make ai-bench``
runs one resonator with the loads it carries in the macro and, since the core is drawn, 100 fF
of wiring per node taken from the extraction.

Nested cm_amp not seen by the deck benches
------------------------------------------
With ``cm_amp`` as a cell of its own, the start-up and step decks stopped with "unknown subckt
cm_amp", because a deck's cells are the ones it instantiates. xschem now writes the ``cm_amp``
subcircuit into ``build/ai.spice``. Its symbol's pins must carry the same direction (inout) as the
schematic's pins, or xschem exits with code 10 after writing a good netlist.

Node level 27 mV low from unequal fingers
-----------------------------------------
The loop output device had one 0.83 um finger while the self and cross NMOS had 0.7 um fingers,
so their current ratio at equal gate voltage was 1.38 times the width ratio (narrow-width effect),
and the loop had to pull the nodes 27 mV under vdd/2 (op at tt, ss and ff). Every gm device
(masters, gyrator, self and cross pairs, loop output) is now built from one unit finger, and the
nodes sit within 5 mV at tt and 20 mV at ss.

Q range ended short of critical coupling
----------------------------------------
The trim measured bandwidths falling below 17 MHz and a gain of 6 dB before any ripple showed.
Capacitive coupling tilts the output by about 0.4 dB over the passband (its admittance rises with
frequency), which hides a 0.05 dB dip until the pair is well over-coupled. The trim now stops on
the bandwidth floor or on ripple, whichever comes first, and the input gain was set for that
point. The Q cross pairs were then resized until 1/Q at Q code 31 lay near 0.02 (ai bench).

Centre moved with amplitude: gyrator pair in moderate inversion
---------------------------------------------------------------
At 6 uA on 0.7 um NMOS and 2.1 um PMOS fingers (L = 0.62 um) the gyrator pair's a3/a1 measured
+0.13 /V^2 (ai bench DC sweep). The ring-down at Q code 24 showed a centre shift of +770 kHz at
100 mV against a 1/Q change of 0.0006, so the reactive term set IM3 (2Q df/f0 = 0.15 against
Q d(1/Q) = 0.02). A DC sweep of single fingers at 6 uA placed the zero of a3 at 0.42 um (NMOS)
and 1.75 um (PMOS). With fingers at those widths, scaled to L = 0.5 um (0.33 and 1.41 um), a3/a1
reads -0.014 /V^2 and the shift at 100 mV is 27 kHz.

Input transconductor in moderate inversion
------------------------------------------
The 1.2u/0.5u input device at 12 uA had a3/a1 = +0.99 /V^2 (DC sweep), about -55 dBc of IM3 at
50 mV per tone on its own. It is now 2u/2u at 20 uA (a3/a1 = -0.24 /V^2, under -65 dBc), with
1 um PMOS returns for a lower drain conductance on resonator A.

Products in the IM3 bins from the start-up transient
----------------------------------------------------
The dr bench read -34 dBc at 30 mV and at 21 mV per tone, so the products did not grow as third
order. Near critical coupling the pair rings for about 30 ns per neper, and 100 ns of settling
left its start-up transient in the 394 and 406 MHz bins. The bench now settles for 300 ns.

Extracted core 26 % slow and lossier
------------------------------------
The first drawn core resonated at 319 MHz against 432 MHz from the schematic (core_ab bench at
tt): the extraction added 96 to 104 fF on each resonator node and 7 to 23 fF on each gate net,
against the 6 fF estimate. With the resonator rescaled for 100 fF of wiring, the extraction still
read 359 MHz and a base loss 0.03 higher in 1/Q, because the gate nets' parasitics divide the
gate swing. The devices now use L = 0.5 um, the centre DAC base is 63 units, the self and cross
pairs have equal finger counts (9 and 9) and the Q cross pairs were resized on the extraction.
The schematic of ai no longer carries wire loads, because the drawn core takes them from its
extraction. Schematic-only runs of the resonator (``make ai-bench``) add 100 fF per node instead
and still read higher than the extraction.

Metal1 area on narrow fingers
-----------------------------
The narrow NMOS fingers left each source and drain strip under the 0.09 um2 Metal1 area rule
(KLayout M1.d, 324 places). ``layout/core.tcl`` lengthens each such strip away from the gate
contacts. The first patch was placed from the finger's centre line and, at 0.33 um, reached
within 0.07 um of the gate contact pads (M1.b, 1136 places in the sign-off run). It now starts at
the strip's own bottom edge, taken from the generator's terminal label, and is as wide as the
strip.

Layout faults met while drawing the core
----------------------------------------
The first extraction shorted every net, because single-finger generator cells label their
terminals D, S and G instead of D0, S1 and G0, so the script read wrong positions; it now reads
both spellings. LVS saw no rhigh devices until ``layout/resistor_layers.py`` added the nSD and
EXTBlock layers that Magic leaves out. DRC found Metal2 too narrow at the tap vias (M2.c1) and
contacts too close where the substrate strip meets the guard ring (Cnt.b); a Metal2 pad and a
set-back of the strip's contacts mend them. The cap_cmim generator refuses a width under 2 um
unless its minimum width is lowered with it, which the ``c12_half`` patch does and says.

Operating point failed at ss
----------------------------
With the DAC base raised, the AC fixture's operating point at ss fell through gmin and source
stepping to a transient operating point, which the trim refuses. The fixture now sets nodesets
at the running state of the bias loop, which the start-up bench shows the loop reaches from a
supply ramp.

Common-mode loop crossed over 1 MHz with bcs passives
-----------------------------------------------------
The loop crosses where its gain falls slowly, between the node's zero near 0.8 MHz and the pole
of the NMOS gate-bias network near 2 MHz (250 kohm rhigh on the coupling capacitor). At ff with
bcs passives it crossed at 1.30 MHz (cm_loop bench). The bias resistors of the self and cross
NMOS gates are now 500 kohm, and the loop crosses at 0.42 to 0.91 MHz with 106 to 109 degrees.

Q range too short hot
---------------------
At ss and 70 C, and at tt and 70 C, the trim reaches Q code 31 still under-coupled, with a trimmed
gain of -4.3 dB (ss) and -2.9 dB (tt) that leaves the gain window, so the trim refuses. At 0 C the
same code leaves 1/Q near 0.018 (step bench), so the span cannot simply grow. The ai bench's
element conductances at the trimmed codes of ss at 0 and 70 C (schematic) show the change in the
gyrator pair's excess-phase term (about +28 uS per node) as the largest part of the 1/Q rise. An
operating point of the macro at ss and Q code 31 at the trimmed centre codes (60 at 0 C, 49 at
70 C) reads 29 % more master current hot under the constant-gm bias, with the gyrator gm within
3 % and the Q cross pairs' gm up only 4 %, so the drain conductance, which follows the current,
grows while the cancellation does not. Not fixed yet: the Q cancellation needs a temperature slope
of its own.

Node DC spread with mismatch
----------------------------
The common-mode loop holds the mean of each port, but nothing holds the difference at DC, since
the gyrator and the self and cross pairs are AC-coupled. In the step bench at ss the single-node
levels spread by 0.52 to 0.60 V at 0 C and 0.53 to 0.66 V at 70 C over 20 samples (an earlier
state of the second cut). Not fixed yet.

Q range spread by mismatch
--------------------------
In the sign-off run on the extracted core, 4 of 40 samples of ``stability_slow`` (ss, 0 C) still
ring at Q code 31, and 2 of the 15 refused samples of ``fc_trimmed`` (ff) end under-coupled at Q
code 31. The spread of 1/Q over the samples is therefore wider than the window between zero and
critical coupling (about 0 to 0.03). An earlier reading of the same run put all 15 refusals of
``fc_trimmed`` here; the next entry gives the cause of the other 13. The ai bench on three mismatch seeds at tt
(centre code 32, Q code 31, schematic) shows what sets it: the excess of the self over the cross
pairs per node moves by 42 to 52 uS, the gyrator term by 4 uS and the Q cross pairs by 3 uS, and
1/Q moves by 0.009 with them. The self and cross devices are 9 unit fingers of 0.33 x 0.5 um, so
their gm mismatch is a few percent of about 400 uS each. Halving it needs four times their gate
area, which the node capacitance and the power row do not leave room for. Not fixed yet.

Resonators A and B detuned by mismatch
--------------------------------------
13 of the 15 samples of ``fc_trimmed`` that the trim refuses on their gain (-1.1 to -5.6 dB)
stop the Q search on the ripple rule at Q codes 13 to 30 with a passband of 23 to 31 MHz, and
the same seeds (2, 5, 7, 12, 14, 19) recur at every corner. Sample 2 shows two humps 18 MHz
apart, against 12 MHz on the nominal sample. Port fits of each resonator of the extracted core
at centre code 32, Q code 16 (the model bench's block deck, driven at A and then at B, tt) put
A's centre 3.9 % under B's for seed 2 and 3.8 % over it for seed 7, with 1/L 8 % apart, and 0.3 %
for seed 3, which passes. One centre code sets both resonators, so the trim cannot mend this
detuning, and the pair then gives a wide, rippled and low passband.

A 1 mV offset in series with one gate at a time (schematic ai, tt, port fit at centre code 32, Q
code 16) moves the centre by 0.325 % for the NMOS master XMB0, 0.162 % for XMB1, 0.177 % for the
PMOS master XMB2, and 0.045 % and 0.051 % for each NMOS and PMOS gyrator device. With the kit's
threshold mismatch (3.9 mV um for NMOS, 2.2 mV um for PMOS) that gives a centre sigma per resonator
of 1.18 % from XMB0, 0.59 % from XMB1, 0.18 % from XMB2 and 0.25 % from the eight gyrator devices
together, so the masters set it. Each resonator had its own XMB0 on its own centre DAC output. The
macro now joins the two outputs on one net, so that both masters share one gate voltage. Port
fits of both resonators on 12 seeds at tt (extracted core) give an A/B detuning sigma of 1.90 %
before and 1.09 % after. In the sign-off run of ``.ci/run`` after the change, 56 of 60 samples of
``fc_trimmed`` trim within the limits, against 45 before, and 15 of 20 of ``yield_slow`` at ss and
0 C, against 10. What remains is mostly XMB1 in each resonator: seed 12 moves from 1.37 to 2.80 %
and is now refused at tt, ss and ff. Sharing XMB1 too needs its node (nbp) on a port of the core,
which the drawn core does not have.

Dynamic range set by the resonator's loss against amplitude
-----------------------------------------------------------
The dr bench reads 24.7 to 25.1 dB (IM3 -40 dBc at about 29 mV per tone at the output, 1.13 mV rms
of noise). What-if runs at tt, with ideal elements used only to find the term, moved IM3 by under
1 dB when the input transconductor was made linear (-34.5 dBc at 40.7 mV against -38.3 dBc at
32.1 mV, the same at equal level) and by under 1 dB when the buffer was made linear (-37.4 dBc
at 37.9 mV). The ring-down of resonator A on the extracted core (``make ai-bench``) reads a 1/Q
rise of 0.0025 and a centre shift of -192 kHz at 100 mV, 1/Q = 0.067, which predicts about
-40 dBc at 40 mV per tone on the nodes, as measured. The schematic resonator with the estimated
wiring shows a fifth of that 1/Q rise. Not fixed yet: the term that grows with amplitude on the
drawn core is not yet separated between the drain conductances and the gate networks.

Model's bandwidth narrow by the drawn core's wiring coupling
------------------------------------------------------------
The first model filter coupled its resonators through the two C12 devices alone, and trimmed
about 1 to 2 MHz (8 %) narrower than the transistors at the same codes, with the centre within
0.4 %. The current into resonator B's AC-grounded ports (model bench, tt, centre code 32, Q code
16) gives 17.24 fF of coupling per side on the extracted core against 15.87 fF for the lone C12
device, so the wiring of C12 adds 1.37 fF, and the bandwidth of a coupled pair follows its
coupling. The bench now takes the measured coupling off the port admittance and adds its wiring
part beside C12 in the model filter. The bandwidths then agree within 0.3 MHz at Q code 14 and
0.7 MHz at Q code 28.

Model filter slowed down by the DACs
------------------------------------
The model filter first kept the whole macro netlist, DACs included, and one AC sweep of 601 points
took 1.2 s in the trim's ngspice, which would have made the yield record (about 11 000 sweeps
per corner) take hours. The model reads its codes as parameters, so the DAC outputs only fed a
conductance. The model filter now leaves the two DACs out and sinks the bias outputs that fed
them, and a sweep takes 35 ms with the same centres to 0.01 MHz.

Ring-down of the extracted core too slow for a bench
----------------------------------------------------
A 200 ns ring-down of resonator A on the extracted core at a 5 ps step, with every node saved,
ran over 13 minutes and held 1.4 GB before it was stopped. The model bench saves the two port
nodes alone and rings for 80 ns at a 10 ps step, which still spans 20 to 300 mV and takes about
4 minutes.

Verilog-A parameters and branches under OpenVAF
-----------------------------------------------
The codes were first plain parameters, which OpenVAF makes model parameters, so an instance line
with ``code_f=`` failed as an unknown parameter. They are instance parameters now
(``type="instance"``), so that each resonator can take its own codes. A potential and a flow
contribution on the same node pair make one switch branch, so the inductor and the code
conductance sit on two named branches between p and n.

Cascoded self and cross NMOS lowered the dynamic range
------------------------------------------------------
The third attempt at ``dynamic_range`` started from the elements' fundamental conductance at f0
on resonator A of the extracted core (codes 28/25, tt, 20 to 172 mV on the nodes): the loss G1+G2
rises by 4.94 uS, of which the self and cross NMOS give 2.49 uS, the self and cross PMOS 1.85 uS
and the gyrator pairs 1.60 uS, while the Q cross pairs cancel 1.09 uS more. The odd terms of the
self and cross pairs cancel as intended, and what grows is their drain conductance, which follows
the mean current. The output noise over the band (1.13 mV rms) comes 37 % from the gyrator pairs,
56 % from the self and cross pairs, 2 % from the Q pairs and 4 % from the input transconductor.
A cascode finger on every self and cross NMOS finger (0.66 x 0.5 um, gate at 0.80 V) with the Q
pairs halved to re-centre the Q range held the trims, the node level and the power (3.67 mW), but
the dr bench fell from 25.1 to 23.5 dB at tt. The cascode runs only 0.12 V above its saturation
voltage, so its own output conductance rises with the swing, the loss rise grew to 5.73 uS and the
even-order balance of NMOS against PMOS at each node broke (the node common-mode products at 4 MHz
and near 800 MHz grew 2 to 7 times). Longer self and cross NMOS (1 um) cut the drain conductance
per finger only from 1.92 to 1.59 uS and moved the centre 7.7 % and the nodes 40 mV. Not kept.
Doubling every element of the extracted core and the input transconductor gave 28.1 dB against
25.1 dB at 6.19 mW against 3.64 mW, so the range grows 3 dB per doubling of the resonator, and
38 dB needs about 19 times the resonator, about 50 mW. The runs are scratch runs of the dr bench
at tt on edited copies of the extracted core; none of the edits is in the design.

Yield record ran out of memory
------------------------------
The yield record keeps one ngspice per corner for about 11 000 sweeps, and every sweep left its
plot in memory, so one corner's process grew to 8.3 GB and the kernel stopped it after 100 model
samples. The model session now destroys its plots once a response is read, and 30 trims in one
session then peak at 50 MB. The record has not been rerun since.

Yield record drew the two resonators apart
------------------------------------------
The first yield record drew A and B independently from the spread of resonator A's fits over the
mismatch samples, and only 19 to 38 % of its first 100 model samples per corner trimmed. That
spread holds the bias and DAC mismatch that a die shares between A and B, so the independent draw
doubled it into detuning. The record now fits both resonators of every transistor sample at the
reference codes and draws A and B together from their joint covariance.

Ring-down missed its amplitudes at the trimmed codes
----------------------------------------------------
Once the cubic loss was fitted at the codes of the transistor trim, the 80 ns ring-down at ff
(codes 7/21, port 1/Q near 0.015) decayed only to 80 mV, so the 20 mV point was never reached and
the model bench failed. The fit now takes 100 and 200 mV, which every corner reaches within 80 ns
(at tt, 1/Q 0.0188 and 0.0237 there).

Step waveform file named by the loop variable
---------------------------------------------
In the step deck, ``wrdata step_code_$code.txt`` wrote a file called ``step_code_``, because
ngspice reads ``$code.txt`` as one variable name. The deck writes ``step_code_{$code}.txt``.

Loss ledger of the second cut
-----------------------------
The ledger mode of the ai bench (``make ai-ledger``) runs resonator A of the extracted core inside
the macro's own bias, DACs and loads, with resonator B's ports held at AC ground, and loads the
kit's mismatch sections of the corner. One ngspice run serves each seed and keeps its draw while
the codes, the temperature and the drive change. At f0 the bench takes the real power that every
element draws from each of A's four nodes and sorts it into the terms below. A device's drain term
is its gds, and the rest of its current is driven from its gate. For a gyrator device only the part
in quadrature with its driving node counts as excess phase (coupling network included), because
the part in phase is the lossless gyrator itself. A term's share of 1/Q is half the sum over the
four nodes of its conductance over 2 pi f0 Cnode, which reads 1.04 to 1.15 mS per node at tt. The
shares add up to the 1/Q of the port impedance's -3 dB width within 0.0001 in every sample.

The figures below come from two runs of revision b0bf009 on the extracted core (C only), each over
seeds 1 to 10. The tt run is at 1.2 V and 27 C with the typical trimmed codes 28/25. The ss run is
at 1.08 V, 0 and 70 C with the trimmed codes of ss, 60/23. The conductance per node is the range of
the four nodes' means, and a negative one cancels loss. Note that the wiring term is negative on n
and n2 and positive on p and p2, because the parasitic capacitance across the two ports carries a
current in quadrature, as a transconductor does.

.. list-table:: Loss ledger, resonator A of the extracted core
   :header-rows: 1

   * - Term
     - Per node at tt (uS)
     - Share of 1/Q at tt
     - Sigma of the share at tt
     - Change of the share, 0 to 70 C at ss
   * - Gyrator NMOS drain
     - +23.8 to +24.6
     - +0.0443
     - 0.0008
     - +0.0062
   * - Gyrator PMOS drain
     - +9.3 to +9.8
     - +0.0175
     - 0.0006
     - +0.0102
   * - Self NMOS drain
     - +16.5 to +17.0
     - +0.0307
     - 0.0005
     - +0.0023
   * - Self PMOS drain
     - +6.4 to +6.8
     - +0.0121
     - 0.0004
     - +0.0070
   * - Cross NMOS drain
     - +16.6 to +16.9
     - +0.0307
     - 0.0006
     - +0.0023
   * - Cross PMOS drain
     - +6.5 to +6.8
     - +0.0121
     - 0.0004
     - +0.0071
   * - Q NMOS drain
     - +1.1 to +1.2
     - +0.0021
     - 0.0001
     - +0.0003
   * - Q PMOS drain
     - +0.4
     - +0.0007
     - under 0.0001
     - +0.0002
   * - Gyrator NMOS gate network
     - +7.3 to +8.0
     - +0.0140
     - 0.0001
     - +0.0006
   * - Gyrator PMOS gate network
     - +14.8 to +20.3
     - +0.0319
     - 0.0001
     - +0.0018
   * - Self and cross NMOS gate networks
     - +2.1 to +6.5
     - +0.0072
     - 0.0001
     - +0.0003
   * - Self and cross PMOS gate networks
     - +1.4 to +3.4
     - +0.0043
     - 0.0001
     - +0.0004
   * - Q NMOS gate network
     - +1.7 to +2.0
     - +0.0035
     - 0.0001
     - +0.0004
   * - Q PMOS gate network
     - +2.5
     - +0.0046
     - 0.0001
     - +0.0005
   * - Sense resistor
     - +3.5
     - +0.0064
     - 0.0001
     - +0.0006
   * - Self over cross, NMOS
     - -3.9 to +3.7
     - -0.0004
     - 0.0083
     - -0.0002
   * - Self over cross, PMOS
     - -5.6 to +4.5
     - -0.0008
     - 0.0021
     - +0.0002
   * - Q pairs, NMOS
     - -23.7 to -21.8
     - -0.0423
     - 0.0014
     - -0.0039
   * - Q pairs, PMOS
     - -33.9 to -33.0
     - -0.0611
     - 0.0013
     - -0.0010
   * - Gyrator NMOS excess phase
     - -2.7 to -1.4
     - -0.0037
     - 0.0002
     - +0.0004
   * - Gyrator PMOS excess phase
     - -52.0 to -44.2
     - -0.0875
     - 0.0003
     - -0.0005
   * - Macro loads (p and n)
     - +8.3 to +8.4
     - +0.0073
     - 0.0002
     - +0.0009
   * - Wiring and C12
     - -14.2 to +4.4
     - -0.0065
     - 0.0001
     - under 0.0001
   * - Net 1/Q (node loss)
     - +6.6 to +25.7
     - +0.0269
     - 0.0090
     - +0.0362

The spread of 1/Q is set by the self-over-cross excess of the NMOS pairs. It carries 87 % of the
variance of 1/Q at tt (86 % at ss and 0 C), with a sigma of 0.0083 against the budget of 0.004
for the whole. Its mean per node is near zero, but the mismatch between the self and the cross
devices leaves a sigma of 6 to 8 uS on each node.

The temperature change is set by the drain conductances. From 0 to 70 C at ss the PMOS drains of
the gyrator, self and cross pairs add 0.024 to 1/Q and the NMOS drains 0.011, while the Q pairs
take off only 0.005 more. The net change is +0.036 (sigma 0.005, 0.029 to 0.048) against the
budget of 0.005, and it leaves 1/Q at 0.065 at 70 C. The PMOS part follows the port levels, which
the common-mode loop does not hold hot. At 70 C the mean of port 1 sits 32 to 146 mV above vdd/2,
against -1 to +45 mV at 0 C, and the PMOS drains' share follows it with a correlation of 0.90 over
the seeds.

.. list-table:: 1/Q at Q code 31, mean (sigma) and lowest sample
   :header-rows: 1

   * - Point
     - Centre code 0
     - Centre code 63
   * - tt, 1.2 V, 27 C
     - +0.0143 (0.0101), -0.0078
     - +0.0209 (0.0082), +0.0030
   * - ss, 1.08 V, 0 C
     - +0.0143 (0.0118), -0.0114
     - +0.0146 (0.0096), -0.0062
   * - ss, 1.08 V, 70 C
     - +0.0335 (0.0093), +0.0132
     - +0.0530 (0.0124), +0.0304

At Q code 31 no point meets the window of three sigma above zero and three sigma below 0.035. At
tt and at ss and 0 C the mean lies only 1.2 to 2.5 sigma above zero, and one sample of ten is
negative at centre code 0 (and at ss and 0 C one more at centre code 63). At 70 C, 5 and 9
samples of ten lie above 0.035.

The A/B centre difference, from the impedance peaks of A with B held and of B with A held, has a
sigma of 0.62 % at tt, 0.65 % at ss and 0 C and 0.55 % at 70 C, against the budget of 0.3 %. Seed 2
is the largest at -1.5 % (tt) and -1.6 % (ss, 0 C). It is set by the gyrator gm. Half the log ratio
of the gm products of A and B follows the difference with a correlation of 1.00 (sigma 0.67 % at
tt), and the PMOS half carries most of it (sigma 0.55 %, correlation 0.92) while the NMOS half gives
0.28 %. The node capacitances and gate networks leave a sigma of 0.08 %. The PMOS gyrator devices
take their gate bias from node nbp, which each resonator sets with its own XMB1 and XMB2, so this
agrees with the entry on detuning by mismatch above.

Each node's DC offset from its port's mean has a sigma of 17.8 mV on port 1 and 21.5 mV on port 2
at tt, 17.4 and 20.8 mV at ss and 0 C, and 13.9 and 16.7 mV at 70 C. The largest are 36 and 48 mV
at tt and 36 and 46 mV at ss and 0 C, so port 2 exceeds the 40 mV budget.

A common-mode current step of 2 uA into both nodes of port 1 settles without ringing in every
sample at every point. Its time constant is 0.82 to 0.94 ns on port 1 and 0.72 to 0.86 ns on port
2, and the ringing 8 to 11 ns after the step is at most 0.005 of the ringing 1 to 4 ns after it.
B's ports are held, so this is the common mode of A alone.

The two runs were made with these commands. One seed's run takes 29 to 38 s at tt and 51 to 65 s
at ss with both temperatures, and ten seeds on three jobs take about 2 and 3.5 minutes.

.. code-block:: sh

   make ai-ledger
   make ai-ledger CORNER=ss TEMPS=0,70 CODES=60,23

Common-mode amplifier written twice into the cell netlists
----------------------------------------------------------
Once ai_bias held two cm_amp instances as well, xschem wrote the cm_amp subcircuit into both
``build/ai.spice`` and ``build/ai_bias.spice``, and the loop bench refused the doubled definition.
The cm_amp symbol is now a primitive that names its subcircuit, and ``make netlists`` writes that
subcircuit once, into ``build/cm_amp.spice``, which every configuration lists as a cell.

NMOS master loop rang with its pole capacitor on the DAC node
-------------------------------------------------------------
The loop that holds the NMOS master's drain at vref first had a 1.4 pF, then a 5.4 pF capacitor from
that drain (the DAC output node) to vss as its dominant pole. Its phase margin was 24 degrees at tt
and 4 degrees at ff (loop bench, ``--loop master_n``, schematic core). The gate line that the
amplifier drives carries the eight gyrator NMOS gates of A and B through their 250 kohm bias
resistors, which adds about 1.6 pF below 4 MHz behind the amplifier's one-finger output diode and
puts a second pole near 8 MHz. A 1 pF Miller capacitor across the master now makes the gate line
the dominant pole and moves the drain node's pole beyond 100 MHz: 78 to 84 degrees at tt, ss and ff.
The PMOS master loop takes the same 1 pF Miller capacitor across its master (85 to 93 degrees).

Operating point of the master loops did not converge at ss
----------------------------------------------------------
With the NMOS master driven only by its amplifier, gmin and source stepping both failed at ss,
1.08 V and 0 C, and ngspice fell back to a transient operating point, which the trim refuses. The
NMOS master loop alone caused it (replacing it with a diode connection converged). A 400 kohm rhigh
from the master's drain to its gate gave Newton a DC path and converged on the schematic, but the
extracted core still fell back to a transient operating point at ss (trim at ss, ``signoff sim``).
There 270 kohm in parallel converged, so the path is now 160 kohm (54 um of rhigh). It also starts
the loop and the amplifier tails from the DAC current at power-up, so the weak start-up device
first drawn for that was removed. It carries under 0.1 uA of the master current, and it lowers the
loop gain to 12 to 14 dB (loop bench, ``--loop master_n``, tt, ss and ff).

Common-mode amplifier input pair in triode when hot
---------------------------------------------------
At ss, 1.08 V and 70 C the amplifier's 2u/2u PMOS diode loads needed 0.82 V of source-gate voltage,
which left the input pair's drains 60 mV above its tail, in triode. The loops that this amplifier
closes then lost their gain: the NMOS master's drain sat 90 mV above vref and the PMOS copy drain
98 mV below it (operating point, schematic core with 100 fF per node), and in the second cut the
port levels rose 32 to 146 mV above vdd/2, which the loss ledger tied to the +0.024 rise of 1/Q
from the PMOS drains. The loads are now 6u/1u, which leaves the pair 0.33 V of drain-source
voltage there, and every loop keeps 78 degrees or more.

Long self and cross NMOS moved the port level
---------------------------------------------
The self and cross NMOS fingers were first drawn at 0.66u/1u, the unit finger's W/L at twice its
length, for 3.3 to 4 times the gate area. At equal W/L the long finger carries more current than the
loop's 0.33u/0.5u output diode at the same gate voltage, so the amplifier settled 29 mV off balance
and the port mean sat 29 mV under vref at tt and at ss. A width sweep (0.54u to 0.78u) put the
balance at 0.54u/1u: -2 mV at tt and -6 mV at ss, 0 C.

Centre drift over temperature with the constant-gm bias
-------------------------------------------------------
With the codes held, the centre rose 2.6 % from 27 to 70 C at 1.2 V and fell 0.7 % at 0 C (drift
bench on the schematic core with 100 fF per node, tt), so 70 C and 1.32 V read 4.0 %. A what-if with
an ideal, temperature-flat reference current moved the centre -7.7 % at 70 C, so the bias sets the
slope. A fifth of the reference's degeneration was then made rsil (+3100 ppm/K against +170 ppm/K
for rppd), which lowers the current hot: the centre moved +0.7 % at 0 C and +0.5 % at 70 C, and the
drift bench read 2.8 %, set by the supply (-1.7 % at 1.08 V and +2.8 % at 1.32 V). The share was
later cut to 7 % (see Centre drift at ss, hot and at 1.08 V).

Centre drift over supply
------------------------
With the masters' drains held at vref, the bias reference moves 2.1 % over 1.08 to 1.32 V and the
gyrator current 2.8 % (operating point, schematic core, tt). What-ifs on the drift bench at tt
(schematic core with 100 fF per node) show that the bias no longer sets the supply term: an ideal
reference current gave -1.0 % at 1.08 V and +2.4 % at 1.32 V, and a fixed vref of 0.6 V on top of
it -1.2 % and +2.3 %, against -1.6 % and +2.9 % with neither. The rest lies in the resonator and its
loads, whose drain junctions and gate networks see the supply. Not mended in this revision.

Centre drift at ss, hot and at 1.08 V
-------------------------------------
With the codes held, the drift bench read 2.85 % at tt, 4.24 % at ss and 2.58 % at ff (extracted
core, nominal sample, ``signoff sim signoff/biequad_trim.toml drift --corner ss --samples 0 -j 1``
on revision e1fb1cc). At ss the worst point was 70 C and 1.08 V (-4.24 %), where both terms pulled
the centre down: -0.49 % from the temperature at 1.2 V, and -3.75 % from the supply at 70 C against
-2.75 % at 27 C.

The drift bench now reads the reference's copy into the centre DAC (Mibf) and the DAC's output at
each point. Over the supply the reference moves -1.2 to +1.0 % at every temperature and corner, and
the DAC output -1.8 to +1.5 % (read after the change below). The centre follows the square root of the DAC current (one code,
1.2 % more current, raises it 0.6 %), so the bias chain gives about 0.8 % of the fall at 1.08 V.
The rest comes from the core at a fixed current, about 1.9 % at 27 C and 3.0 to 3.3 % at 70 C at
ss. Over temperature the reference rose 18.5 % from 27 to 70 C and fell 10.5 % at 0 C, which held
the centre within 0.5 % at 1.2 V (ss). The reference therefore does not set the supply term, but its
temperature slope decides whether the temperature term adds to it at the worst point.

The rsil share of the degeneration (R1s) was cut from 19 % (1.94 of 10.18 kohm at 27 C) to 7 %
(0.70 of 10.20 kohm), and R1 was lengthened to keep the sum. The values are the operating point of
the two resistors alone with the kit model at res_typ. The reference now rises
21.8 % at 70 C, which moves the centre at 1.2 V by +1.2 % at 70 C and -0.9 % at 0 C (ss). A share
of 11 % left ss at -3.68 % (70 C, 1.08 V). At 7 % the two 1.08 V points read -3.36 % (0 C) and
-3.41 % (70 C) and 27 C at 1.32 V reads +3.31 %, so a slope of the reference alone cannot bring ss
under about 3.4 %. The reference current at tt moved from 10.246 to 10.211 uA (-0.34 %), and the
startup row stays met at tt, ss and ff (``signoff sim ... startup``, iref_ratio 1).

.. list-table:: Centre shift with the codes held, before and after the change (drift bench, extracted core)
   :header-rows: 1

   * - Point (%)
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - 0 C, 1.08 V
     - -2.04
     - -2.88
     - -2.55
     - -3.36
     - -1.90
     - -2.73
   * - 0 C, 1.20 V
     - -0.27
     - -1.15
     - -0.09
     - -0.95
     - +0.73
     - -0.15
   * - 0 C, 1.32 V
     - +2.67
     - +1.76
     - +3.30
     - +2.40
     - -1.31
     - +1.15
   * - 27 C, 1.08 V
     - -1.93
     - -1.93
     - -2.75
     - -2.77
     - -1.52
     - -1.50
   * - 27 C, 1.20 V
     - +0.00
     - +0.00
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - 27 C, 1.32 V
     - +2.85
     - +2.84
     - +3.30
     - +3.31
     - +2.58
     - +2.57
   * - 70 C, 1.08 V
     - -2.34
     - -1.15
     - -4.24
     - -3.41
     - -1.32
     - -0.06
   * - 70 C, 1.20 V
     - -0.04
     - +1.24
     - -0.49
     - +0.74
     - +0.53
     - +1.84
   * - 70 C, 1.32 V
     - +1.55
     - +2.88
     - +1.52
     - +2.83
     - +1.85
     - +3.18
   * - Temperature term (1.2 V)
     - 0.27
     - 1.24
     - 0.49
     - 0.95
     - 0.73
     - 1.84
   * - Supply term (27 C)
     - 2.85
     - 2.84
     - 3.30
     - 3.31
     - 2.58
     - 2.57
   * - fc_drift (worst, signed)
     - +2.85
     - -2.88
     - -4.24
     - -3.41
     - +2.58
     - +3.18

The runs after the change are those of revision 05bdeeb. fc_drift now reads 2.88 % at tt, 3.41 % at
ss and 3.18 % at ff. What is left at ss is the core's supply term at a fixed current and its growth
hot, which this change does not touch. Note that with the codes held the response at 1.32 V and 0 C is close to oscillation at every corner (bandwidth
0.87 MHz at ff, 1.23 MHz at tt and 2.66 MHz at ss, peak 14 to 25 dB), so the centre read there is
one peak of a pair whose Q span cancels nearly all of its loss, the fault that the stability row
records at ff. Before the change that point read -1.31 % at ff, on one of two peaks with a 17 dB dip between them.

Loss ledger of the third cut
----------------------------
``make ai-ledger CODES=24,24`` on revision 1ba3256 (extracted core, tt, 1.2 V, 27 C, seeds 1 to 10,
the trimmed codes of the nominal sample) reads, against the second cut at its own trimmed codes:

.. list-table:: Ledger figures, third cut against second cut, tt
   :header-rows: 1

   * - Figure
     - Second cut
     - Third cut
   * - Net 1/Q, mean (sigma)
     - 0.0269 (0.0090)
     - 0.0299 (0.0078)
   * - Share of the variance of 1/Q from the self-over-cross NMOS
     - 87 %
     - 86 %
   * - 1/Q at Q code 31, centre code 0, mean (sigma), lowest
     - 0.0143 (0.0101), -0.0078
     - 0.0139 (0.0093), -0.0077
   * - 1/Q at Q code 31, centre code 63, mean (sigma), lowest
     - 0.0209 (0.0082), +0.0030
     - 0.0243 (0.0066), +0.0102
   * - A/B centre difference, sigma (largest)
     - 0.62 % (1.52 %)
     - 0.40 % (0.83 %)
   * - Largest node offset from its port's mean, port 1 / port 2
     - 36 / 48 mV
     - 33 / 44 mV
   * - Common-mode step, largest late over early
     - 0.005
     - 0.0065

At ss and 1.08 V (``make ai-ledger CORNER=ss TEMPS=0,70 CODES=46,23``, same revision and seeds),
1/Q rises from 0.0290 (sigma 0.0106) at 0 C to 0.0483 (sigma 0.0104) at 70 C, +0.019 against the
second cut's +0.036 and the budget of 0.005. The rise now comes mostly from the gyrator NMOS drains
(+0.010) and the PMOS drains (+0.005), with the Q pairs taking off 0.007. At Q code 31 the mean 1/Q
is 0.0157 and 0.0121 at 0 C (centre codes 0 and 63, lowest samples -0.011 and -0.016) and 0.035
and 0.029 at 70 C. The A/B difference has a sigma of 0.41 % at 0 C and 0.34 % at 70 C. The port
means sit 0 to 65 mV above vdd/2 at 0 C, over the 50 mV budget: the common-mode amplifier's
narrower input pair, taken for the loop crossover at ff, left less loop gain at ss.

The shared masters took the masters out of the A/B difference: what is left follows the gyrator
NMOS copies themselves (sigma 0.41 %, correlation 0.92), not the PMOS line (0.12 %), and it is over
the 0.3 % budget. The spread of 1/Q is still set by the self-over-cross excess of the NMOS pairs.
Larger fingers for them (0.54u/1u, 3.3 times the gate area) raised the node capacitance, the
trimmed current by 17 % and the power to 4.2 mW, over the power row (power bench, tt, extracted
core), so they were taken back before the ledger measured them. The node DC levels are
unchanged, since no DC hold is built.

Step at the highest Q code grows at ff and centre code 0
---------------------------------------------------------
In the sign-off run of f5db4f4 the step at Q code 31 and centre code 0 grows at ff, 1.32 V, 0 C
(late over early 1.49 on the energy of both resonators), and in 5 of the 20 samples at ss and 0 C
(0.58 to 1.56), while ss at 70 C trims under-coupled at Q code 31 in 8 of 20 samples. The Q span
no longer fits between the two ends: at ff and centre code 0 the Q pairs cancel more than the whole
loss at code 31, at ss and 70 C not enough. The second cut's stability row was met with the earlier
step bench, whose 30 ns windows and Gear integration damp a growing ring. Not mended: the rows stay
pending, and a Q reference that follows the loss over corner and temperature is the next change.

Centre DAC range moved off the trimmed codes
--------------------------------------------
Widened first to a 0.59 uA unit on 56 base units, the DAC put the extracted core's trim at code 62
at ss, 1.08 V and 0 C, with no room for mismatch above it. A 0.625 uA unit on 60 base units then
put ff, 1.32 V and 0 C at code 0 once the long self and cross fingers were taken back. The unit is
now 0.556 uA on 60 base units: the nominal trims land at codes 24 (tt), 46 (ss) and 7 (ff), and
every sample of the sign-off run trimmed inside the range.

A/B bench compared two bias cells
---------------------------------
The core bench first compared resonator A of one core with resonator B of a second core. With the
masters shared, each core has its own ai_bias and its own mismatch draw, so the 20-sample row read
0.12 to 6.0 %, the difference of two bias cells. The bench now drives A and then B of one core,
switching the holding capacitors with ``alter``, and reads 0.87 % at worst. Its operating point is
solved twice with two lengths of the fallback transient and refused when the levels differ, since a
fallback transient had left the held ports where their capacitors started.

Trimmed gain followed the centre code
-------------------------------------
With gm_in on a constant-gm current, the nominal trims read a peak gain of 1.00 dB at ss (centre
code 47), 1.67 dB at tt (code 23) and 3.73 dB at ff (code 7) on the extracted core. An operating
point at each trimmed pair of codes shows the cause: gm_in's input device read 108, 117 and 136 uS
at ss, tt and ff, while one gyrator NMOS finger read 48.8, 48.6 and 49.5 uS, since the trim sets
the gyrator's gm for 400 MHz and leaves gm_in's to the bias. Their ratio moved from 2.22 to 2.76,
1.9 dB. gm_in now takes 6 of the 20 fingers of the centre DAC output mirror into a master of two
of the gyrator's 0.33u/0.5u fingers, 1.05 times the gyrator's current per finger, and each input
device is two such fingers. The ratio then reads 2.04, 2.08 and 2.14 (0.4 dB), and the nominal
trims read 0.95 dB at ss (code 39), 1.38 dB at tt (code 22) and 2.15 dB at ff (code 10). What is
left follows the coupling factor, as the narrower critical bandwidth at ff shows, and the Q code
that the trim lands on, which moves the peak gain by about 0.7 dB a step. A copy of 8 fingers
(1.4 times the gyrator's density) put tt at 2.94 dB and was taken back.

Centre range ran out at both ends
---------------------------------
With the codes held at Q code 14 (range bench, 20 samples, extracted core), centre code 0 read
-11.65 to +0.75 % from 400 MHz at ff, 1.32 V and 0 C (mean -4.08 %, sigma 3.32 %), so 10 samples
lay above the -3 % that the trim needs, and code 63 read -1.91 to +6.08 % at ss, 1.08 V and 70 C
(mean 2.39 %, sigma 1.73 %), 13 samples under +3 %. The centre follows the DAC current with an
exponent of 0.50 (code 63 over code 0 read 1.431 at a current ratio of 2.05 in the nominal ff
sample), so code 0 needed 0.88 times the old current and code 63 1.14 times. The unit is now
0.769 uA (13 reference fingers at 10 uA) on 38 base units, which spans 29.5 to 78.4 uA (dac_f
alone, ideal 10 uA reference, one mismatch sample at tt, ss and ff), 2.64 to 1. Every step of
that sample lies between 0.66 and 0.80 uA, and the reference device keeps 55 to 58 mV above its
saturation voltage, as before. The
first step grows to about 1.3 % in the centre, over the 1.05 % of the plan, since the sample
spread at both ends is wider than the plan assumed.

Centre range capped by the core at ss, 1.08 V and 70 C
------------------------------------------------------
With the wider centre DAC the range bench (20 samples, extracted core) reads code 0 at -18.13 to
-2.32 % at ff, 1.32 V, 0 C, one sample 0.68 % short of -3 %, and code 63 at +0.87 to +12.56 % at
ss, 1.08 V, 70 C, six samples under +3 %. Code 0 moved with the square root of the current (the
ss mean by 0.938 for 0.877 times the current), but the mean at code 63 rose only 3.0 % for 1.137
times the current, an exponent of 0.23. An operating point of the nominal sample at ss, 1.08 V,
70 C and Q code 14 shows why: from centre code 31 up, the NMOS master's drain (``ibf_core``) sits
83 to 137 mV above vref while its gate line rises only from 0.63 to 0.70 V, and one PMOS gyrator
finger carries 6.8 to 7.8 uA against the NMOS finger's 7.5 to 10.8 uA, so the port level falls
from 0.58 to 0.54 V. The lowest sample (seed 7) at code 63 has 6.6 uA in the PMOS finger and
10.4 uA in the NMOS finger. More DAC current at the top therefore buys little centre there. Not
mended: the masters' loops and the PMOS line of the core set this end.

With the smaller rsil share of the reference (see the drift note above), which lowers the current
cold by about 1.5 % and raises it hot, the range bench reads code 0 at -19.54 to -3.74 % at ff,
1.32 V, 0 C, every sample within its limit, and code 63 at +1.72 to +13.44 % at ss, 1.08 V, 70 C,
three samples under +3 % (20 samples each, extracted core, revision fee0599).

Step at centre code 0 and ff grows faster with the wider DAC
------------------------------------------------------------
At ff, 1.32 V, 0 C and Q code 31 the step at centre code 0 read 1.49 late over early with the 0.556
uA unit on 60 base units and reads 1.98 with the 0.769 uA unit on 38 base units (step bench,
nominal sample, extracted core), while code 63 decays (0.10). The same bench at tt and ss rises
from 0.29 to 0.40 and from 0.26 to 0.33, still under 0.5, and code 0 sets both. Code 0 now runs the
resonators on 0.88 times the current, where the Q span already ran ahead of the loss (see the step
at the highest Q code above). Not mended: the row stays pending until the Q reference follows the
loss.

Loss ledger of the present cut at ss and ff
-------------------------------------------
The ledger now also measures resonator A at Q code 31 and centre codes 0, 63 and the trimmed one,
with the whole ledger, the coupling factor k (C12 over the port node's capacitance, from the
probed currents) and the A/B difference of the macro loads at f0 at each of them. The load
difference is taken with B driven and A held, at A's f0, and turned into 1/Q and centre with A's
node capacitances. The window at Q code 31 runs from 0.0023 f0/f, where f is the mean resonance at
that centre code, to 1.8 k. The window sum is five times the largest sigma, plus the spread of the
mean, plus the largest A/B load difference over the seeds, against the narrowest window.

The five points below were run on revision c6eb055 (extracted core, seeds 1 to 10, two jobs each)
with the nominal trimmed codes of each point. The codes at ss, 70 C and at ff, 1.2 V, 27 C come
from one trim each on the same revision (``signoff sim signoff/biequad_trim.toml trim --corner ss
--at temp=70 --samples 0 -j 1`` and the same at ``--corner ff --at vdd=1.2 --at temp=27``), which
ended at 44/31 (r 0.829) and 11/30 (r 0.779). On that revision ``make ai-ledger`` took 27 C where
TEMP was not given, so the ff run at 1.32 V names TEMP=0. The default is now the corner's
temperature.

.. code-block:: sh

   make ai-ledger CODES=22,24 JOBS=2
   make ai-ledger CORNER=ss TEMPS=0,70 CODES=40,23:44,31 JOBS=2
   make ai-ledger CORNER=ff TEMP=0 CODES=12,18 JOBS=2
   make ai-ledger CORNER=ff VDD=1.2 TEMP=27 CODES=11,30 JOBS=2
   make ai-ledger-window

.. list-table:: 1/Q at Q code 31, mean (sigma) and lowest to highest over ten seeds
   :header-rows: 1

   * - Point
     - Centre code 0
     - Trimmed centre code
     - Centre code 63
   * - tt, 1.2 V, 27 C (22/24)
     - +0.0130 (0.0092), -0.0019 to +0.0281
     - +0.0175 (0.0083), +0.0039 to +0.0318
     - +0.0296 (0.0083), +0.0160 to +0.0449
   * - ss, 1.08 V, 0 C (40/23)
     - +0.0161 (0.0103), -0.0011 to +0.0322
     - +0.0151 (0.0095), -0.0030 to +0.0293
     - +0.0089 (0.0097), -0.0105 to +0.0208
   * - ss, 1.08 V, 70 C (44/31)
     - +0.0337 (0.0085), +0.0190 to +0.0474
     - +0.0299 (0.0090), +0.0122 to +0.0409
     - +0.0267 (0.0085), +0.0108 to +0.0388
   * - ff, 1.32 V, 0 C (12/18)
     - +0.0007 (0.0096), -0.0146 to +0.0166
     - +0.0029 (0.0089), -0.0112 to +0.0181
     - +0.0168 (0.0079), +0.0045 to +0.0315
   * - ff, 1.2 V, 27 C (11/30)
     - +0.0242 (0.0089), +0.0096 to +0.0390
     - +0.0274 (0.0084), +0.0136 to +0.0420
     - +0.0496 (0.0089), +0.0356 to +0.0665

.. list-table:: Shares of 1/Q at Q code 31, mean over ten seeds, centre code 0 / trimmed / 63
   :header-rows: 1

   * - Point
     - Drain terms together
     - Of them the gyrator NMOS
     - Q pairs together
     - A/B loads in 1/Q
     - A/B loads in centre
     - k
   * - tt, 1.2 V, 27 C
     - 0.138 / 0.152 / 0.175
     - 0.041 / 0.044 / 0.050
     - -0.125 / -0.117 / -0.113
     - -0.0001 at each
     - -0.003 to -0.004 %
     - 0.038 to 0.037
   * - ss, 1.08 V, 0 C
     - 0.135 / 0.151 / 0.152
     - 0.039 / 0.045 / 0.050
     - -0.111 / -0.105 / -0.108
     - -0.0005 at each
     - -0.010 to -0.019 %
     - 0.041 to 0.040
   * - ss, 1.08 V, 70 C
     - 0.152 / 0.168 / 0.169
     - 0.045 / 0.059 / 0.069
     - -0.117 / -0.115 / -0.117
     - -0.0004 to -0.0005
     - -0.009 to -0.016 %
     - 0.041 to 0.040
   * - ff, 1.32 V, 0 C
     - 0.130 / 0.137 / 0.164
     - 0.038 / 0.040 / 0.047
     - -0.137 / -0.129 / -0.119
     - +0.0002 to +0.0003
     - +0.003 to +0.012 %
     - 0.035 to 0.034
   * - ff, 1.2 V, 27 C
     - 0.146 / 0.154 / 0.191
     - 0.043 / 0.045 / 0.054
     - -0.133 / -0.127 / -0.119
     - +0.0002 to +0.0003
     - +0.003 to +0.011 %
     - 0.035 to 0.034

At Q code 31 the sigma of the drain terms together is 0.004 to 0.007 and that of the Q pairs 0.003
to 0.005, while 1/Q keeps a sigma of 0.008 to 0.010. At the trimmed codes the self-over-cross NMOS
excess still sets the spread, with a share sigma of 0.0043 to 0.0065 and about half of the variance
of 1/Q at tt and ff (0.51, 0.56 and 0.50), and 0.37 and 0.20 at ss, 0 and 70 C.

.. list-table:: Window sum at Q code 31
   :header-rows: 1

   * - Point
     - Five sigma
     - Tracking over the centre codes
     - A/B loads
     - Sum
     - Window
     - Seeds under the stability edge (codes 0 / trimmed / 63)
   * - tt, 1.2 V, 27 C
     - 0.0459
     - 0.0167
     - 0.0007
     - 0.0633
     - 0.0634 (0.0029 to 0.0663)
     - 2 / 0 / 0
   * - ss, 1.08 V, 0 C
     - 0.0517
     - 0.0073
     - 0.0010
     - 0.0599
     - 0.0690 (0.0033 to 0.0723)
     - 2 / 1 / 2
   * - ss, 1.08 V, 70 C
     - 0.0450
     - 0.0070
     - 0.0009
     - 0.0529
     - 0.0692 (0.0032 to 0.0724)
     - 0 / 0 / 0
   * - ff, 1.32 V, 0 C
     - 0.0481
     - 0.0161
     - 0.0011
     - 0.0653
     - 0.0582 (0.0026 to 0.0609)
     - 5 / 4 / 0
   * - ff, 1.2 V, 27 C
     - 0.0444
     - 0.0255
     - 0.0012
     - 0.0711
     - 0.0580 (0.0026 to 0.0606)
     - 0 / 0 / 0
   * - All five points
     - 0.0517
     - 0.0490
     - 0.0012
     - 0.1018
     - 0.0573 (0.0033 to 0.0606)
     -

Over the five points the sum is 0.1018 against a window of 0.0573, so it is over by 0.0445. The
tracking term alone is 0.049 against the target of 0.01. It runs from a mean of +0.0007 at ff,
1.32 V, 0 C and centre code 0, where five seeds lie under the stability edge and four of them have
negative loss, to +0.0496 at ff, 1.2 V, 27 C and centre code 63, where one seed lies over the
under-coupled edge. From centre code 0 to 63 the drain terms rise by 0.034 to 0.045 at tt and ff
and by 0.017 at ss, led by the gyrator NMOS (+0.009 to +0.024), while the Q pairs cancel up to
0.018 less. The other terms together (the net 1/Q less the drain and Q pair terms, which this table
does not split) fall by 0.023 to 0.036 over the same codes, so 1/Q rises by 0.016 to 0.025 at tt
and ff and falls by 0.007 at ss. From 0 to 70 C at ss the drain terms rise by about 0.017 at every
centre code and the Q pairs cancel 0.006 to 0.009 more, and 1/Q rises by 0.018 at codes 0 and 63.
From 1.32 V, 0 C to 1.2 V, 27 C at ff the drain terms rise by 0.016 to 0.027 while the Q pairs
move by 0.004 or less, and 1/Q rises by 0.024 to 0.033. The A/B load difference is within 0.0005
in 1/Q and 0.02 % in centre in the mean and 0.0012 in 1/Q at worst over the seeds, inside its
budget of 0.002 and 0.1 %. The measured k is 0.034 to 0.041, so the under-coupled edge lies at
0.061 to 0.062 at ff and 0.072 to 0.074 at ss. Not mended: the rows stay pending until the Q pairs' gm follows the
drain conductance, and five sigma alone already takes 0.045 to 0.052 of the window.

Step at Q code 31 rang on at centre code 0
------------------------------------------
The step at Q code 31 grew at ff, 1.32 V, 0 C and centre code 0 (1.86 late over early, nominal
sample) and rang on in 7 of 20 samples at ss, 1.08 V, 0 C (up to 4.32), all at centre code 0
(sign-off run of 10b5fce). The ledger above shows why: 1/Q at Q code 31 reads +0.0007 on average
at ff, 1.32 V, 0 C and centre code 0, with four of ten seeds under the stability edge, and +0.0161
at ss, 0 C, with its lowest seed at -0.0011. The Q pairs cancel 0.11 to 0.14 there, so the Q span
ran past the loss. Every trim point still had room on the other side: at the trimmed codes 1/Q at
Q code 31 read 0.042 at most against an under-coupled edge of 0.061 to 0.074. The Q DAC's reference
now has 42 fingers in place of 32, so each unit carries iref / 42 and the Q pairs' gm at Q code 31
falls by about 13 %, which raises 1/Q there by about 0.015 at every point. This moves the mean
and does not make it track: the window sum stays over (tracking 0.049).

With 42 fingers the step bench reads 0.056 (tt), 0.060 (ss) and 0.193 (ff) on the nominal samples,
and 0.028 to 0.440 over the 40 samples at ss, 1.08 V, 0 and 70 C (``signoff sim ... step --samples
20``, extracted core). The trims that end at Q code 31 now stay further under-coupled: at ss,
1.08 V, 70 C two of 20 samples trim to 24.03 and 24.43 MHz (r of 1.58 and 1.65 in the pair fit),
over the 24 MHz limit, so the yield there is 18 of 20, exactly the 90 % of the row, and every ff
trim at 1.2 V and 27 C ends at Q code 31 (``signoff sim ... trim --samples 20``). Both margins are
thin until the Q reference follows the loss. The referred gain over those 163 trims reads -2.54 to
0.66 dB, so the trim's window is now -3.05 to 1.2 dB.

The ledger was run again with 42 fingers on revision f091833 (extracted core, seeds 1 to 10, two
jobs each), at the nominal trimmed codes of that revision (``signoff sim ... trim --samples 0`` at
each point: 22/31 at tt, 40/31 and 44/31 at ss, 0 and 70 C, 12/26 at ff, 1.32 V, 0 C and 11/31 at
ff, 1.2 V, 27 C). The ledger commands were those above with these codes, and ``make
ai-ledger-window`` summed them.

.. list-table:: 1/Q at Q code 31 with 42 fingers, mean (sigma) and lowest to highest over ten seeds
   :header-rows: 1

   * - Point
     - Centre code 0
     - Trimmed centre code
     - Centre code 63
   * - tt, 1.2 V, 27 C (22/31)
     - +0.0301 (0.0089), +0.0156 to +0.0445
     - +0.0331 (0.0080), +0.0198 to +0.0470
     - +0.0444 (0.0081), +0.0310 to +0.0593
   * - ss, 1.08 V, 0 C (40/31)
     - +0.0326 (0.0100), +0.0159 to +0.0479
     - +0.0300 (0.0093), +0.0124 to +0.0439
     - +0.0240 (0.0094), +0.0051 to +0.0352
   * - ss, 1.08 V, 70 C (44/31)
     - +0.0503 (0.0082), +0.0360 to +0.0635
     - +0.0454 (0.0087), +0.0284 to +0.0559
     - +0.0415 (0.0081), +0.0266 to +0.0528
   * - ff, 1.32 V, 0 C (12/26)
     - +0.0184 (0.0093), +0.0035 to +0.0335
     - +0.0195 (0.0086), +0.0057 to +0.0340
     - +0.0317 (0.0078), +0.0196 to +0.0460
   * - ff, 1.2 V, 27 C (11/31)
     - +0.0415 (0.0086), +0.0274 to +0.0557
     - +0.0438 (0.0082), +0.0303 to +0.0578
     - +0.0644 (0.0087), +0.0505 to +0.0809

No seed lies under the stability edge at any of the five points and centre codes now, and the
lowest, +0.0035 at ff, 1.32 V, 0 C and centre code 0, is 0.0009 over it. Six seeds of ff, 1.2 V, 27 C lie over the
under-coupled edge at centre code 63, far from the nominal trim of that point at code 11. The Q pairs together cancel 0.100 at tt and the trimmed code, against 0.117 with 32 fingers.
Over the five points the window sum reads 0.0500 (five sigma, ss, 0 C, centre code 0) plus 0.0460
(tracking, from ff, 1.32 V, 0 C, centre code 0 to ff, 1.2 V, 27 C, centre code 63) plus 0.0012
(A/B loads) = 0.0972 against a window of 0.0574, so it is still over by 0.040. The smaller Q span
moved the whole spread up into the window and left the tracking as it was.

The same runs give the node levels. Every node lies within 34.3 mV of its port's mean over the five
points (sigma 7 to 20 mV), inside the 40 mV that a DC hold per node was to reach, so no hold was
built. The ledger now also prints each port's offset against 1/Q. Read from the logs of those runs
with the ledger's own parser, port 1 gives correlations of -0.15 to +0.09 and port 2 -0.33 to
-0.60 at each point, 0.14 of the pooled variance of 1/Q. Ten seeds cannot tell whether the port 2
offset sets that share or shares a cause with it (the self-over-cross excess moves both), so the
hold stays a pending part with these figures.

Replica loop for the Q reference
--------------------------------
The Q DAC's reference is a copy of the centre current plus a fixed current, so the Q span does not
follow the drain conductance that sets most of the loss (ledger above). ``q_track``
(``xschem/q_track.sch``) is a loop that would: a replica pair of eight Q NMOS fingers, whose tail
the Q loop sets, takes a gate step of 4 % of vdd from a resistor ladder, and its current
difference is held equal to the drain-step current of two seven-finger gyrator read-outs that
carry a copy of the centre current with their drains 30 % of vdd apart. That holds the replica's
gm at N times the read-out's drain conductance, N near 18, and a copy of the tail feeds the Q DAC.
A second loop holds the high read-out drain with equal PMOS sources.

The first draft did not regulate, for three causes found on the way. The replica pair drained into
the two read-out nodes, so its own drain conductance saw the drain step (its current difference
read 4.2 uA where its gm times the gate step gives about 13 uA at tt, 1.08 V, 0 C); it now drains
into two equal PMOS diodes whose copies feed the read-out nodes. The equal PMOS sources at L = 2 um
showed about 5 uS against the read-out's 9.4 uS across the 0.36 V between the two nodes, and a PMOS
cascode does not fit at 1.08 V, so the sources are 6 um long. cm_amp's NMOS input pair does not
work at vdd/3, so each loop has its own five-transistor amplifier, with a PMOS pair for the low
drain.

The cell now regulates (``make q-track-bench`` on revision 0b6fcff, real bias, dac_f and dac_q at
Q code 31, one core, 9 minutes). With nominal models the held ratio reads 15.6 to 19.6 over tt,
ss and ff, 0 and 70 C, 1.08 to 1.32 V and centre codes 0 and 63, and the secant read-out agrees
with the small-signal gds within 1 to 9 %. Both loops cross between 0.42 and 3.24 MHz with at
least 80.7 degrees (source loop, ff, 1.32 V, 0 C, code 0) and 98.7 degrees (Q loop), and after a
10 us supply ramp the output equals its operating point at every corner and both codes. The cell
draws 114 to 863 uA.

Over twenty seeds at tt, 1.2 V, 27 C (mismatch sections of the kit) the held ratio has a sigma of
39.6 % at centre code 0 and 34.3 % at code 63, from 0.23 to 1.89 times its mean. The read-out's
threshold difference sets it: an sg13_lv_nmos gyrator finger (0.33/0.5 um, 7 uA, tt, 27 C) has a
gm/I of 7.0 /V and a gds/I of 0.28 /V, so a threshold difference dV between the two read-outs
moves the read gds by 25 dV over the drain step. Seven fingers each (1.16 um2, a difference sigma
of 5.1 mV with the kit's 3.9 mV um) and a 0.36 V step give about 35 %, as measured. The Q pairs
cancel about 0.10 of 1/Q at tt, so this spread would add a sigma of about 0.035 to 1/Q at Q code
31, four times the present 0.008 to 0.010 and most of the 0.057 window. Under 5 % needs a
difference sigma of 0.7 mV, about 64 um2 or 390 fingers per read-out device, which at the
gyrator's density is about 2.7 mA each, over the power row with 3.53 mW drawn at tt already. The
read-out must keep the gyrator's length and density to copy its gds, so a longer or slower device
does not help, and the drain step is held to about 0.36 V by the headroom at 1.08 V.

Drain conductance is also not the whole of the movement. The ledger above shows the other terms
(gate networks, the self-over-cross excess and the transconductors' phase) falling by 0.023 to
0.036 from centre code 0 to 63 at every point, so a Q span that followed the drain terms exactly
would still leave 1/Q at Q code 31 moving by several times the 0.01 of the plan. Not mended:
``q_track`` stays out of the macro, the Q reference keeps its 42 fingers and its fixed part, and
the stability rows are met by that smaller span (section above) while the tracking stays on the
pending list.

Port offsets do not set the spread of 1/Q
-----------------------------------------
The ledger found the signed DC offset of port 2 correlated with 1/Q at -0.33 to -0.60 over ten
seeds, so it was not clear whether a DC hold per node would narrow the spread. The ledger now takes
a DC current into p2 of resonator A and out of n2 (``benches/ai_bench.py --ledger --port2-current
1e-6``, revision 7d6f3d6, extracted core, seeds 1 to 10), and was run with and without it at tt,
1.2 V, 27 C (codes 22/31) and ss, 1.08 V, 0 C (codes 40/31). 1 uA moves each seed's port 2 offset
by 21.0 to 26.8 mV, about the whole sigma of the offset over the seeds (21.8 mV at tt, 19.3 mV at
ss), while 1/Q at the trimmed codes moves by 0.0001 or less and 1/Q at Q code 31 by 0.0002 or less
at centre codes 0, trimmed and 63, against a sigma of 0.0080 and 0.0093. The offset therefore
shares a cause with 1/Q (the self-over-cross excess moves both) and does not set its spread, and
every node lies within 34.3 mV of its port's mean at the five ledger points. No DC hold is built.

The fixed part of the Q reference does not help either. An estimate from the 42-finger ledger
table above (not a run): dropping the fixed 15 uA and raising the copy of the centre current to
keep the Q span at the trimmed codes changes the Q pairs' current by -13 % at centre code 0 and
+10 % at code 63, so with gm going as the current to about the power 0.7 the Q pairs cancel about
0.011 less at code 0 and 0.008 more at code 63. That flattens the code slope at tt and ff, but at
ss, where 1/Q already falls from code 0 to 63 (the gyrator's top codes run into the PMOS line, see
the centre range at ss and 70 C), it steepens it, and the spread over the five points stays about
0.045. A reference that follows the loss has to follow the supply and the temperature at a fixed
code as well (+0.023 to +0.033 from ff, 1.32 V, 0 C to ff, 1.2 V, 27 C, and +0.015 to +0.018 from 0 to
70 C at ss, in the ledger with 42 fingers), which neither part of today's reference does.

Sign-off run over an hour
-------------------------
The sign-off run of ``.ci/run`` in a clean clone of 47a59a5 took 3659 s, over the hour that CI
is given. Its run folders show why: the trims ran from the start for 30 minutes on every core, and
the dynamic range runs, about 15 minutes each, started only after them, the two hot ones last
(their row was the last of the project's rows, and runs start in the order of the rows), so those
two ran on alone for 14 minutes at the end. One more ngspice run on one core, started beside the
sign-off run for its first ten minutes, added to it. The hot dynamic range row is now the first of
the project's rows, and nothing else runs beside CI: the sign-off run of a07e364 took 2778 s with
the same figures in every row.

Q code 31 oscillates at 1.32 V and 0 C at tt and ss
---------------------------------------------------
At 1.32 V, 0 C and codes 0/31, seeds 3, 7, 11 and 12 of tt and of ss (worst-case passives) have a
pole pair in the right half plane, and at ss the steps of seeds 3, 7 and 12 grow (AC and transient
runs outside CI, extracted core, revision f62825b; the figures are in the datasheet, section
"Results with the Q reference at 42 fingers"). The 42-finger reference was judged on the five ledger
points, which hold tt only at 1.2 V and ss only at 1.08 V. A reading of the 42-finger ledger table
(section "Step at Q code 31 rang on at centre code 0"), not a run: at ff, 1/Q at Q code 31 is 0.023
to 0.033 lower at 1.32 V and 0 C than at 1.2 V and 27 C, and the same fall from tt's mean of 0.0301
(sigma 0.0089) at centre code 0 leaves a mean of -0.003 to +0.007, close to the stability edge of
0.0023, so that part of the samples lies under it. Not mended: it is the missing tracking of the Q
span over supply and temperature (``q_reference_slope`` and ``q_window`` in the pending list). The
stability rows are met, since they ask for the nominal samples at the three corners and every sample
at ss, 1.08 V, 0 and 70 C.
