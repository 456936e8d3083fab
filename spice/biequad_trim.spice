* biequad_trim macro

.subckt biequad_trim vdd vss inp inn outp outn f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4

* Reference and code DACs
xbias ibf ibqref ibuf ibufd vdd vss bias
* The centre DAC feeds the one NMOS master of both resonators in the core's ai_bias, and copies of its
* current bias gm_in and its dummy, so that the passband gain does not follow the centre code
xdacf ibf f0 f1 f2 f3 f4 f5 ibf_core ibqref ibf_gm ibf_gmdummy vdd vss dac_f
xdacq ibqref q0 q1 q2 q3 q4 ibq_core ibq_core vdd vss dac_q

* Resonators and coupling
xcore pa na pb nb pa2 na2 pb2 nb2 ibf_core ibq_core vdd vss core

* Input transconductor on A, its dummy on B
xgm inp inn pa na ibf_gm vdd vss gm_in
xgmdummy vss vss pb nb ibf_gmdummy vdd vss gm_in

* Output buffer on B, its dummy on A
* The dummy buffer carries its full current and a copy of the 200 fF output load, so that its input
* admittance on A equals the real one on B. A loaded follower shows a negative input conductance near
* f0, and without the copy resonator B alone would take it.
xbuf pb nb outp outn ibuf vdd vss buf
xbufdummy pa na dummy_outp dummy_outn ibufd vdd vss buf
xloaddummyp dummy_outp vss cap_cmim w=11.5u l=11.5u m=1
xloaddummyn dummy_outn vss cap_cmim w=11.5u l=11.5u m=1

.ends biequad_trim
