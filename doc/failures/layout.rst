Layout failures
===============

Source straps and gate straps left open on the outn side
--------------------------------------------------------

The first extraction of vco_core had two nets more than the schematic. C_F2 and
the gate strap of M4 (gn) were wired to the y of the sp and gp straps, which
are mirrored by x only, while the sn and gn straps lie 1.0 um and 0.8 um above
them. The stacks on the outn side hung in the air, so sn lost C_F2 and M4's
gates lost C_G2 and R_G2. Each stack now takes the y of the strap of its own
side.

Notch between the varactor gate tabs and the feed
-------------------------------------------------

The metal2 feed from each varactor's gate bar up to its 10 kohm resistor was
0.36 um wide and ended 0.06 um from the via tabs that the RF transistor
generator draws on that bar, which gave two M2.b errors a slice. The feed is
now 0.88 um wide and covers both tabs.

Header and inverter with guard rings and one-sided gate contacts
----------------------------------------------------------------

MH, MI2 and MI1 were drawn with guard rings and gate contacts on one side
only, which fails pSD.i on every PFET gate and pSD.j on MI1. With contacts on
both sides the generator centres the device again and adds a pad at each
finger's other end. The header's gate straps moved with the pads, the new row
of bottom pads got a metal1 and a metal2 bar of its own, and the vdd bar moved
down to 0.75 um because MI2's bottom pad had shorted en to vdd. The sources of
MI2 and MI1 now reach their rings on metal1.

Tank wiring larger than the estimate
------------------------------------

The extraction (commit 0d4dc0c) carries 74 fF of wiring on outp and 74 fF on outn,
against the 30 fF a node that the schematic had carried. Most of it lies in
the pair: 26 fF from each tank node to its own source net, which C_F holds at
ground at 6.4 GHz, and 17 fF between outp and outn. The tank's resonance falls
by about 8 % in band 15 and 10 % in band 0, so the band plan must be set again
on the extracted core. This is not fixed yet.
