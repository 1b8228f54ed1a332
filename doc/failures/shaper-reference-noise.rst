Vr moved with the supply and carried bias noise
===============================================

The first reference stacked a zero-TC NMOS, a trim resistor and a follower replica up to 1.53 V.
The tt runs of ``benches/blocks/shaper.sp`` at 1.71 V and 1.89 V moved N4 by 20 mV, because the PMOS that feeds the stack left the saturation region at 1.71 V.
RC filters with 1 MOhm resistors on the bias gates made the noise worse, because the resistor noise below the filter pole modulated the reference current, and N4 follows Vr at low frequency.
Vr is now the zero-TC stack itself (6 uA, 37 kOhm), fed by a degenerated PMOS and bypassed by a 2 pF MIM capacitor, and the bias filters are removed.
