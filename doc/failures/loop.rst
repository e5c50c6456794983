Closed-loop design failures
===========================

First transistor loop stopped by the time limit
-----------------------------------------------

The first run of the lock bench at tt was stopped by signoff after 45
minutes, before its closed-loop run had finished. A 20 ns piece of the same
deck took 15 ms a time step, of which about 85 % was the evaluation of the
315 PSP transistors at 3.4 Newton iterations a step, and the run kept every
node voltage (2.2 GB). The deck now uses the KLU solver, which cut the time
of that piece by 22 %, and saves only the vectors that the bench measures.

Oscillator frequency read too early
-----------------------------------

The first oscillator runs of the lock bench read the frequency from 4 to
8 ns. The oscillator's own testbench had shown that this is too early: the
gate bias networks of M3, M4 and the varactor slices (about 30 kohm behind
their coupling capacitors) are still settling then, and the frequency moved
by up to 5 % in some bands. The runs now last 20 ns and read from 14 ns.
