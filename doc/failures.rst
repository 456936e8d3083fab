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
the rows on every sample stay pending.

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
