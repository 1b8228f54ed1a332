Bench pulse step
================

The pulse benches ran their transients with a 0.25 ns maximum step, and the
core bench with 0.5 ns, while the detector source rises in 0.1 ns. The solver
strode the rise and delivered 1.86 % too little charge into a bare 5 pF at
0.25 ns and 5.24 % at 0.5 ns, so every delta gain read about 2 % low and the
model, fitted from AC responses, looked 2 % closer to the transistors than
it was. Bench ``charge`` and row ``detector_charge`` now hold the delivered
charge within 0.5 % at both steps.

Each pulse source now has a ``detector_edge`` instance at its start, a pulse
train that puts a breakpoint every trise/4 through the first nanosecond. A
first train with zero width between its edges changed almost nothing,
because ngspice skipped its breakpoints, so the train has a width of
trise/4. The error is now 0.07 % at 0.25 ns and 0.25 % at 0.5 ns.

The start-up bench's charge arrives 2 ms after the ramp, where a
measurement's absolute time keeps only seven digits, about 1 ns. Its
peaking time is taken as the delay from the charge's start, and a second
train holds the step to 0.25 ns for 150 ns.
