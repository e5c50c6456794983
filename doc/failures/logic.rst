Control logic design failures
=============================

Power ring outside the die
^^^^^^^^^^^^^^^^^^^^^^^^^^

The first floorplan left 4 um between the core and the die edge, and the
platform's power grid script stopped with PDN-0351, because its ring lies
outside the core and did not fit by 12.2 um in x and 9.5 um in y. The core
margin is now 20 um on each side.

Derate read back under 5 %
^^^^^^^^^^^^^^^^^^^^^^^^^^

The flow bench reads the derate back as the ratio of the worst path's data
delay with the derate and without it. Printed to three decimals this gave
4.999 % early at the fast corner, against the 5 % set in the SDC, because
OpenSTA holds delays in single precision and the ratio of two path delays is
good to about 0.01 %. The bench prints the derate to two decimals, the
precision that the ratio carries.
