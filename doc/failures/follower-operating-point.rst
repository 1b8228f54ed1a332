Follower operating point
========================

In the first whole sign-off of the present follower, one of 30 mismatch
samples at ss_hot put IN 368 mV above VREF_IN and N4 at 1.023 V in bench
``tcd``. The operating point had not converged: gmin stepping and source
stepping both failed under the sign-off's HSPICE compatibility mode, and
ngspice fell back to a transient operating point, which left G1 where the
ramp had put it. The same deck converged on the schematic and without that
mode.

The pseudo-resistor's two 0.42/1 um devices tied G1 to PA through a
resistance so large that gmin stepping could not resolve it. They are now
1/0.5 um, which converges in every sample at ss_hot with the core extracted
and adds 28 e at ff_hot instead of 9 e.

A first pseudo-resistor, with both devices' wells on the input devices' own
rail, did not conduct at all with G1 far from its bias, so the operating
point left G1 near the supply and IN 0.56 V low. Each device now sits in a
well of its own source, so that one of them conducts as a diode when G1 is
far from PA.

The state that the transient operating point left was the follower's own
second state, which a supply ramp also reaches. The pseudo-resistor is gone,
and the servo now sets G1 (doc/failures/follower-start-up.rst).
