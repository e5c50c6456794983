Oscillator design failures
==========================

Coil coupling with the wrong sign
---------------------------------

The first core did not oscillate. An AC run of the tank showed a differential
inductance well under the intended value and no resonance in the band. Both
halves of the coil model were written from the outer terminal towards the
centre tap, so the mutual inductance subtracted and the differential
inductance was L(1 - k) instead of L(1 + k). The halves are now written in
series from one terminal to the other, so the flux adds for the differential
mode.

First cut far above the band
----------------------------

With the coupling fixed the core ran at 7.3 to 10.9 GHz, because the fixed
capacitance on each tank node was about 0.22 pF where the plan needs about
0.55 pF. By hand estimate a 1.2 nH coil of Q 10 would also have given only
about 0.3 V of swing on the core budget. The coil was raised to 2.0 nH, a fixed differential cap_cmim was
added across the tank, and the bank capacitors were halved.

Start-up lost in the lowest band
--------------------------------

With the full coupling of the tank onto the gates of M3 and M4, the core
current grew two to three times from its DC value once the swing built up.
Lowering vbdeg to hold the swing then left too little gm at the DC point, and
the core did not start in band 15, where the bank switches load the tank most.
The gate coupling was cut to about 0.4 of the swing with a small cap_cmim, M3
and M4 were narrowed to run at a higher overdrive, M1 and M2 were widened to
64 um, C_F was raised to 2 pF and the bank switches were doubled. The DC and
running currents now differ by about 20 %, and band 15 starts at tt, ss_hot
and ff_cold.

Uneven band steps
-----------------

With exactly binary bank capacitors the steps at the carries into bits 2 and
3 were 0.9 % and 1.0 %, against 0.55 % for the LSB. The switch and resistor
parasitics do not scale with the bit weight, so the LSB is relatively less
effective. The capacitors are now 12, 22, 41 and 80 fF, which evens the steps.

Frequency drift after start-up
------------------------------

The first frequency reading after start-up came out up to 5 % off in some
bands. The gate bias networks of M3, M4 and the varactors (about 30 kohm with
their coupling capacitors) settle for several nanoseconds after the core
current and the centre tap voltage change at start-up. Without a kick the
core starts from numerical noise and takes a few nanoseconds longer. The
testbench now lets the core run 14 ns before the first reading.

Band sweep results depending on run order
-----------------------------------------

The first sweep set the band code with alter between transient runs. At
ss_hot and ff_cold every run after the first gave a different frequency from
a fresh deck with the same code, and at ff_cold most bands did not start. The
first band looked like an outlier with a 1.45 % step. The testbench now sets
the code with alterparam and reloads the deck with reset before each band, and
a repeated code gives the same frequency whatever the order.
