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

Switch gates never settled within the shortest pulse
----------------------------------------------------

The skewed drivers above had 0.5 um pull-ups on the gates of the 30 um
switches, so a switch took about 300 ps to turn off, and the stacked 1 um
pull-up of the up dummy never lifted that gate above 0.19 V. The PFD sensed
its reset one stage after the latch, and at lock its outputs peaked at 0.85 V
(up) and 1.0 V (dn). A longer pulse therefore delivered more charge both by
lasting longer and by turning its switch further on, and on the pump bench the
net charge near lock rose by 1.09 mA per unit of phase error against 0.49 mA
over +-300 ps. The switch drivers now have a pull-down about twice as strong
as the pull-up (the reverse for the NMOS switches) instead of eight times, the
reset is sensed at up and dn themselves, and up, upb, dn and dnb are tapered
through three stages. The wider devices are folded into two fingers to cut
their drain capacitance. The switches were narrowed to 20 um and 8 um, and the
pump current set to 360 uA by an 18-finger mirror.

The later pulse ended early
---------------------------

With 30 to 60 ps edges at every stage, the pulse of the later input is still
settling when the reset reaches it, so it ends a few picoseconds earlier than
the pulse of the earlier input. The difference of the two widths then grows
faster than the phase error, up to about 50 ps of error. At tt the PFD widths
alone grow 1.02 times as fast as the error and the switch gates 1.12 times.
On the pump bench (``pfd_pump.sp``, output held at 0.58 V) the slope within
20 ps of lock is 385, 375 and 395 uA at tt, ss_hot and ff_cold, against 355,
350 and 358 uA over +-300 ps and a nominal 360 uA. A longer overlap settles
the pulses further, but the overlap is already 248 ps at ss_hot. Gating the
last stage of up and dn with the reset, so that both pulses end on one edge,
is the next step. This is not fixed yet.

Static offset in lock came from the feedback edge
-------------------------------------------------

The first transistor loop settled at tt with fb about 15 ps ahead of ref at
the PFD inputs, while the offset bench (both inputs from 50 ohm, pump output
held at 0.55 V) gave 3.9 ps with fb behind. The first PFD and pump were
measured again at tt, one condition changed at a time, as the offset at which
the net charge per cycle is zero, taken between the half-supply crossings at
the PFD pins (positive when fb lags):

.. list-table::
   :header-rows: 1

   * - condition
     - first PFD and pump (ps)
     - present PFD and pump, 2 um / 4 um inputs (ps)
   * - pump output held at 0.58 V, both inputs from 50 ohm
     - 5.4
     - 8.9
   * - pump output held at 0.517 V, the lock run's vctrl
     - 1.9
     - 4.5
   * - filter, buffer and 50 fF varactor load, starting at 0.517 V
     - -1.2
     - 3.7
   * - as above, fb from an inverter like the divide-by-16 output (1 um / 2 um, 10 fF)
     - -12.9
     - -13.8

The level of vctrl and the real filter node each move the offset by about
3 ps. The largest part is the feedback edge. The divide-by-16 output stage
gives fb a 66 ps edge (10 to 90 %) against 40 ps for ref through 50 ohm, and
the PFD's input inverter switches later on the slower edge, so the loop
settles with fb ahead at the pins. The PFD's input inverters, which had been
widened to 2 um / 4 um, are now 0.5 um / 1 um, so they load fb lightly. This
moves the last row of the present design to -6.9 ps. The rest lies in the
divide-by-16 output stage, whose edge must match the reference's to remove it.

Static offset at ss_hot under mismatch (attempt 1)
--------------------------------------------------

With the pump at 360 uA, the offset bench's 30 mismatch samples at ss_hot
gave a mean of about 18 ps and 7.6 ps of sigma, so mean plus 3 sigma reached
40.6 ps against the 40 ps of the static phase error row. The offset without
mismatch is 16.6 ps there (8.2 ps at tt). It comes from the PFD's turn-on
asymmetry (the later input's pulse ends a few ps early) and from the 248 ps
reset overlap at ss_hot, which multiplies the up and down mismatch. Shorter
overlap and a reset that ends both pulses from one edge are the next
candidates; neither is built yet, so the row stays open with this figure.

Slope taken against the nominal current (testbench)
---------------------------------------------------

``pfd_pump.sp`` divided its slopes by a fixed 360 uA, while its pumps take
an ideal 20 uA reference. The static pump current at 0.58 V still moves with
the mirror and the switches from corner to corner (343 to 374 uA at the
crossings), and the loop-gain budget line holds the slope against that
current, not against the nominal one. The deck now holds two more pumps on
(one up, one down) with their output and dummy at the hold level, and
divides both slopes by the mean of their two currents over the same window.
The PFD and pump figures themselves are unchanged by this. Against the
corner's own current the slope within 20 ps of lock is 106.4 % at tt,
105.4 % at ss_hot, 106.9 % at ff_cold and 106.5 % at ff_hot_low, but
107.07 % at ss_cold, which is still just over the +7 % line.

Reset overlap against the slope near lock
-----------------------------------------

The reset overlap is 248 ps at ss_hot and 233 ps at ss_cold against the
200 ps of the PFD's budget. Two shorter reset paths were tried at ss_hot on
``pfd_pump.sp``, with the slope taken against the corner's static current.

.. list-table::
   :header-rows: 1

   * - reset path
     - overlap (ps)
     - slope within 20 ps of lock (%)
   * - sensed at up and dn (present)
     - 247.8
     - 105.4
   * - sensed at up and dn, reset NAND 20 um, output NAND3 foot 4 um
     - 224.2
     - 111.4
   * - sensed at up_drive and dn_drive, two stages earlier
     - 171.9
     - 124.0

The slope rises by about 0.25 % for every picosecond of overlap removed,
whichever stages are cut. The excess lies in the pump's output charge
around the switching edges of the two pulses. The charge that the buffer's
input draws during the pulse returns within the same cycle. A shorter
overlap therefore breaks the slope line at every slow corner, and neither
path was kept. The overlap stays over 200 ps at ss_hot, ss_cold and
ss_hot_fast_passives until the pump delivers a settled charge within a
pulse of well under 200 ps at ss. That pump is not built yet.
