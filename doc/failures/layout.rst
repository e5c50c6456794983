Design failures: layouts
========================

cap_bank
--------

Gate strap on one side of the switch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first drawing strapped each switch's gates above the device only. The dp
stubs rise towards that strap and the dn stubs fall away from it, so on the
extracted netlist b3 coupled 1.05 fF to dp3 and 0.55 fF to dn3, and the lower
bits showed the same split. The switches now have gate contacts at both ends
with a metal1 and metal2 strap on each, which gives 1.35 and 1.29 fF for bit 3.
With this change and the next one together, the worst bank_linearity moved
from 0.173 to 0.178 LSB (ff_cold) and the wiring from 233 to 237 fF, both
from ``signoff run signoff/cap_bank.toml`` on the extracted layout.

Resistor rows offset between the two sides
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The dp collector leaves the switch 0.6 um above the row centre and the dn
collector 0.6 um below it. The first drawing carried that offset into the
outer plate tabs, the rppd bodies and the bias lines, so the outp and outn
sides were not mirror images. Only the inner tabs keep the offset now. The
outer tabs and resistors sit on the row centre on both sides, and the metal
outside the switch core mirrors exactly about the centre line.

Off-state capacitance above the schematic
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The extracted bank (commit 77c77e7, tt) gives 25.7 fF at code 0 against
16.6 fF on the schematic, and every bit's step is about 10 % smaller (29.5 fF
against 32.8 fF for bit 3). The capacitance of dp and dn to vss (0.9 to
2.2 fF a bit), between them (0.5 to 3.0 fF) and to the gate lines stays in
series with the MIM while the switch is off, and this lowers the step. The
layout was not changed for it. The band plan must be set again on the
extracted bank.
