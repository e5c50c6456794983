Design failures: PFD and charge pump
====================================

Pump currents drifted apart over the window
-------------------------------------------

The first pump used plain mirrors with 1 um channels. At ss_hot the sink
current rose by about 30 %/V with its drain voltage, so the up and down
currents stayed within 5 % of each other only between about 0.45 and 0.65 V.
Cascodes do not fit in 0.35 V of headroom. The sources and their reference
diodes were given rppd source degeneration (about 200 ohm on the sink and
150 ohm on the up source, scaled by the mirror ratio on the references) and
the sink channel was made 2 um long, which widened the window at ss_hot to
about 0.28 to 0.79 V.

Buffer input capacitance read as pump charge
--------------------------------------------

The first PFD, pump and filter bench placed its current probe between the
pump output and the filter, with the buffer input on the pump side. The
buffer input pair adds about 0.5 pF to that node, so the filter ripple drove
a few microamperes through the probe between pulses and the net charge per
cycle looked like -50 fC. The probe was moved to sit between the pump and
every other load of that node.

Reset taken from the latch nodes gave runt pulses
-------------------------------------------------

The first PFD generated its reset from the four latch nodes through an
AOI gate and two inverters. With output inverters strong enough for the
switch drivers and 10 fF of wire load, the reset returned before the outputs
had risen, so the up and down pulses peaked at 0.2 to 0.85 V and the pump
switches never turned fully on. The reset is now sensed from one inverter
after each latch output (up_buffer, dn_buffer), so a reset cannot start
before both pulses are under way. The size of that sense inverter sets the
overlap.

Switch gaps charged the common nodes
------------------------------------

A PMOS switch whose source sits near 0.74 V turns on only once its gate is
below about 0.3 V, and an NMOS switch whose source sits near 0.44 V only
above about 0.85 V. With symmetric drivers each output switch turned on late
in its edge while its dummy partner turned off early in the opposite edge, so
both were briefly off and the up_common and dn_common nodes moved by 50 to
100 mV. The switch drivers were skewed (strong pull-down and weak pull-up for
the PMOS switch gates, the reverse for the NMOS switch gates), which brought
the aligned charge from about -60 fC to a few femtocoulombs per cycle. The
slope of charge against offset near zero is still about twice the pump
current, because the shortest pulse (the overlap) only just turns the
switches fully on. This is not fixed yet.
