Layout design failures
======================

vco_core
--------

Source straps and gate straps left open on the outn side
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first extraction of vco_core had two nets more than the schematic. C_F2 and
the gate strap of M4 (gn) were wired to the y of the sp and gp straps, which
are mirrored by x only, while the sn and gn straps lie 1.0 um and 0.8 um above
them. The stacks on the outn side hung in the air, so sn lost C_F2 and M4's
gates lost C_G2 and R_G2. Each stack now takes the y of the strap of its own
side.

Notch between the varactor gate tabs and the feed
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The metal2 feed from each varactor's gate bar up to its 10 kohm resistor was
0.36 um wide and ended 0.06 um from the via tabs that the RF transistor
generator draws on that bar, which gave two M2.b errors a slice. The feed is
now 0.88 um wide and covers both tabs.

Header and inverter with guard rings and one-sided gate contacts
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

MH, MI2 and MI1 were drawn with guard rings and gate contacts on one side
only, which fails pSD.i on every PFET gate and pSD.j on MI1. With contacts on
both sides the generator centres the device again and adds a pad at each
finger's other end. The header's gate straps moved with the pads, the new row
of bottom pads got a metal1 and a metal2 bar of its own, and the vdd bar moved
down to 0.75 um because MI2's bottom pad had shorted en to vdd. The sources of
MI2 and MI1 now reach their rings on metal1.

Tank wiring larger than the estimate
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The extraction (commit 0d4dc0c) carries 74 fF of wiring on outp and 74 fF on outn,
against the 30 fF a node that the schematic had carried. Most of it lies in
the pair: 26 fF from each tank node to its own source net, which C_F holds at
ground at 6.4 GHz, and 17 fF between outp and outn. The tank's resonance falls
by about 8 % in band 15 and 10 % in band 0 (AC resonance of the core at its
start-up bias, ``benches/core_shift.py``).

The fixed tank capacitor CX now takes the wiring's place. The runs below are
``signoff sim signoff/pll.toml BENCH --corner CORNER`` on the extracted core
and bank with the fingers joined, on the cells of commit 1a29141 with CX and
R1 as stated. In the oscillator bench at tt, CX at 4.4 um (29 fF) put the window's
range at 6.396 to 7.297 GHz, against 6.021 to 6.830 GHz on the schematic with
CX at 8.1 um (98 fF). The oscillator sees about 70 fF of the wiring on each
node, less than the AC figure at the start-up bias. CX at 6.7 um (67 fF) gives
6.030 to 6.763 GHz, a range centred within 0.6 % of the schematic's. The
drawn bank's smaller steps narrow it by 9 %.

The drawn tank also tunes more slowly. Kvco over the window at tt fell from
277 to 440 MHz/V on the schematic to 230 to 362 MHz/V. The wiring on the
varactor gate nodes, in series with each slice's coupling capacitor, is the
likely cause, which no run has separated. The loop bandwidth at tt fell to
5.11 MHz, under the 5.6 MHz of the
specification. The filter's R1 was raised from 7.2 to 8.7 kohm (rppd 1 um by
33.7 um), which the model of the same tt run put at 6.1 to 9.4 MHz with
63 deg of phase margin. The loop bench then gave 6.06 to 9.31 MHz at tt,
6.74 to 9.58 MHz at ss_hot and 5.66 to 8.34 MHz at ff_cold, with at least
60.2 deg, which left 1.1 % on the lower limit at ff_cold. R1 was then set to
9.0 kohm (34.7 um), which by the model's scaling of the tt run leaves about
4 % on both limits. The figures of that filter are those of the datasheet.

Transistor fingers
^^^^^^^^^^^^^^^^^^

Magic extracts each finger as a device of its own, 130 in the core where the
schematic has 17. A trial closed-loop run with such an extraction took 1.5
times as long as on the schematic. ``layout/fingers.py`` joins the fingers of
each transistor, with the summed width, junction areas and perimeters and ng
set to the count, and names the result after the schematic's device, so the
benches' probes still find the pair, the degeneration devices and the header.
The loop is simulated on that netlist (``extracted`` in ``signoff/pll.toml``);
``signoff/vco_core.toml`` still judges ``core_startup`` on Magic's own. The
start-up gain of the joined netlist is 4.94, 2.54 and 7.99 at tt, ss_hot and
ff_cold against 4.98, 2.54 and 8.12 for Magic's, where the kit's model adds
its own junction area to every finger that Magic gives none. At tt the
oscillator, loop and lock benches on the drawn blocks took 620, 368 and 782 s
of processor time against 631, 398 and 838 s on the schematic.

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

Layout faults built through the extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Once ``make layout`` also wrote the joined extraction, the two layout faults
stopped being caught: their build ran ``signoff extract`` on the faulted
layout, which refuses a layout that does not match, so the build itself failed,
which signoff counts as no catch. The faults now build with ``make gds``,
which draws the GDS alone, and lvs and ``bank_linearity`` catch them as
before (``signoff run signoff/vco_core.toml`` and ``signoff/cap_bank.toml``,
SIGNOFF PASS on commit 0572556).
