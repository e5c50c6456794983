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
switches fully on. The dn switch still had a gap at ss_hot, which the
section Reset overlap and slope near lock, attempt 1 describes and removes.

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
is the next step. This is not fixed yet. The later pulse's settling is
described in the section Reset overlap and slope near lock, attempt 1.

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
candidates; neither is built yet, so the row stays open with this figure. The overlap
was shortened later (section Reset overlap and slope near lock, attempt 2),
and the samples were not run again.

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
pulse of well under 200 ps at ss. The attempts below show that the PFD's own
pulse widths caused most of this rise.

Reset overlap and slope near lock, attempt 1
--------------------------------------------

Two causes were found, one in the pump and one in the PFD. Both were
measured on scratch decks outside the project at ss_hot, with the pump
driven either by a copy of the PFD's output chain or by the PFD itself.

In the pump, an NMOS switch whose source sits near 0.37 V turns on only once
its gate has risen to about 0.87 V, while its dummy turns off as soon as its
gate has fallen by about 0.27 V. With aligned 1 ns pulses the dn switch and
its dummy were both nearly off for about 20 ps after each dn edge, and
dn_common fell 37 mV below its settled level. The switch works in triode, so
the node recovered with a time constant of about 100 ps, and the dn current
was still 14 % above the static current 150 ps after the pin edge (9 % at
180 ps, the up current 6 % and 3 %). A weaker dummy pull-down delays the
dummy, but its slow edge then pulls dn_common through the gate capacitance
for as long as it lasts. The dn dummy gate is therefore now
nand(dn, dn_late, active), with dn_late an inverter on dnb (MGDL1, MGDL2,
MGDD5, MGDD6), so the dummy turns off on a fast edge one stage after the dn
switch has turned on. The up side needed faster edges rather than later
ones, so MGU1/MGU2 and MGUD3/MGUD4 were doubled. 150 ps after the pin edge
the two currents are then within +2.8 and -2.1 % of the static current at
ss_hot and within 1.2 % at tt and ff_cold. MGD1 (0.5 um) and MGUD1 (3 um) act
on the turn-off edge only, which sets the offset but hardly the slope. They
bring the zero-charge offset back from -20 to -30 ps, which the new turn-on
drive alone gave at the corners, to the range of the previous design.

The PFD's own pulses caused most of the rise of the slope with a shorter
overlap. With a pump driven this way, sensing the reset at up_drive and dn_drive
(173 ps at ss_hot) still gave a slope of 124.8 %, and the widths at the PFD
pins already moved by 52.6 ps for 40 ps of offset. The later input's latch
output is set shortly before the reset arrives, and it has not reached the
rail by then. In a trial with a two-stage output chain, dn_n was still at
0.10 V when the reset arrived, against -0.01 V on the side set 100 ps
earlier, and the later pulse ended 13 ps early at 100 ps of offset. The
overlap was therefore shortened without taking settling time from the set
edge. The reset edge now travels through the output chains on strong
devices (the pull-down of up_drive, the pull-up of up_mid and the pull-down
of up, the reverse in the upb chain), and the set edge on weak ones, which
also lightens each stage's load on the one before. The reset is sensed by
its own small inverters on up_mid and dn_mid (MUR1/MUR2, MDR1/MDR2), so the
sense gate no longer loads up and dn while it switches. MRS1/MRS2 and
MUO6/MDO6 are 16 um.

The cells of commit 6ea92a6 gave the figures below, from
``benches/ngspice.sh benches/pfd_pump.sp CORNER`` on the schematic, with
those of commit f4a15ce beside them.

.. list-table::
   :header-rows: 1

   * - corner
     - slope within 20 ps of lock (%)
     - reset overlap (ps)
     - zero-charge offset (ps)
     - slope over +-300 ps (%)
     - f4a15ce: slope (%), overlap (ps)
   * - tt
     - 103.4
     - 126.4
     - 1.2
     - 96.7
     - 106.4, 178.3
   * - ss_hot
     - 104.2
     - 173.8
     - 19.6
     - 97.6
     - 105.4, 247.8
   * - ff_cold
     - 103.1
     - 93.2
     - -9.3
     - 95.2
     - 106.9, 132.2
   * - ss_cold
     - 104.5
     - 167.7
     - 26.3
     - 98.5
     - 107.07, 232.6
   * - ss_hot_fast_passives
     - 103.7
     - 175.2
     - 17.9
     - 97.3
     - 105.6, 246.9
   * - ff_hot_low
     - 103.9
     - 111.6
     - -6.4
     - 95.7
     - 106.5, 169.4
   * - ff_cold_slow_passives
     - 104.0
     - 92.5
     - -8.1
     - 95.8
     - 106.8, 132.7

Both lines hold at every corner. The offset bench without mismatch
(``signoff sim signoff/pll.toml offset --corner CORNER --samples 0``) gave
6.5 ps at tt, 23.7 ps at ss_hot and -4.0 ps at ff_cold, inside the +-40 ps of
row ``phase_offset_corners`` (7.9, 16.3 and -0.7 ps before). The PFD took
0.387 mW at tt on ``benches/ngspice.sh benches/pfd_power.sp tt``, against
0.311 mW for the PFD of f4a15ce on the same deck and 0.3 mW in its budget.
The strong devices and the slow set edges through them cost that power, so a
second attempt followed.

Reset overlap and slope near lock, attempt 2
--------------------------------------------

The second attempt keeps the topology and the pump of attempt 1 and puts the
PFD's output chains on smaller devices with the same skew. On their own, the
smaller stages load each other less and shortened the overlap to about
150 ps at ss_hot, which raised the slope again (109 % on a scratch probe).
The reset sense was therefore weakened to bring the overlap back near
180 ps: MRS1/MRS2 are 8 um, MUO6/MDO6 10 um and the sense inverters
2 um / 9 um. The other changed widths (up side, the dn side alike) are
MUB7 5 um, MUB8 2 um, MUBM1 1.5 um, MUBM2 12 um, MUB5 14 um, MUB6 8 um,
MUB3 5 um, MUB4 2 um, MUBF1 4 um and MUBF2 16 um.

The cells of commit 1462732 gave the figures below, from
``benches/ngspice.sh benches/pfd_pump.sp CORNER`` on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - slope within 20 ps of lock (%)
     - reset overlap (ps)
     - zero-charge offset (ps)
     - slope over +-300 ps (%)
   * - tt
     - 103.5
     - 129.1
     - -5.2
     - 96.9
   * - ss_hot
     - 105.0
     - 178.2
     - 15.8
     - 98.0
   * - ff_cold
     - 102.5
     - 95.3
     - -15.8
     - 95.2
   * - ss_cold
     - 104.5
     - 172.5
     - 24.0
     - 98.9
   * - ss_hot_fast_passives
     - 104.3
     - 179.9
     - 14.1
     - 97.6
   * - ff_hot_low
     - 103.8
     - 114.2
     - -13.3
     - 95.8
   * - ff_cold_slow_passives
     - 103.5
     - 94.4
     - -14.7
     - 95.8

Both lines hold at every corner, with at least 20 ps left on the overlap
and 2 % on the slope. The offset bench without mismatch gave -1.4 ps at tt,
17.5 ps at ss_hot and -11.8 ps at ff_cold (row ``phase_offset_corners``,
+-40 ps). The PFD takes 0.315 mW at tt, 0.277 mW at ss_hot and 0.360 mW at
ff_cold on ``benches/ngspice.sh benches/pfd_power.sp CORNER``, against
0.311, 0.273 and 0.355 mW for the PFD of f4a15ce on the same deck. This
design is kept. ``cp_window.sp`` gives the same window and currents as
before at the three corners and the four crossings, since the drivers do
not act on the static currents. The offset bench with mismatch (row
``static_phase_error``), the pfdcp, loop and lock benches were not run again
on these cells.

Charge table on real edges
--------------------------

The loop bench takes the pump's charge table with ideal 50 ps edges on both
PFD inputs and the output held at vmid, and the offset bench drives the PFD
the same way. Held-out versions of both benches fed fb from div16's own
output stage and ref through the lock deck's 50 ohm and load, with the
pump's real bias and the output at the lock voltage. The table's offset for
zero charge then came to -18.7, -18.2 and -12.4 ps at tt, ss_hot and
ff_cold, against -6.7, 15.8 and -15.8 ps with ideal edges, and the transistor
loop of the CI run of commit e32dae1 settled at -17.1, -14.4 and -11.5 ps,
so the real edges explain the model's settled offset. With them the 30
mismatch samples of the offset bench at tt spanned -45.1 to 7.0 ps at mean
+- 3 sigma (mean -19.1 ps, sigma 8.7 ps), outside the +-40 ps of
``static_phase_error``, and the model's relock at ss_hot, run on the
characterisation of the same CI run with the new table, rose from 0.460 to
0.752 us, because the loop settles 18 ps from the reference, next to the
20 ps that the row counts as settled. Both come from div16's output edge,
which is slower than the reference's (66 against 40 ps in the PFD's own
notes). The section Reference and feedback edges of different shape gives
the fix.

The same held-out runs also ran 1.5 ns starts with 0.2 % of frequency error
on the whole deck of the drawn core and bank (a step bench, 40 reference
cycles, both signs) against the model with the pump currents taken rail to
rail and the lock band read towards both rails. The model's largest error
was 1.0 and 9.1 % of the start error at tt (fb behind, fb ahead), 5.8 and
3.7 % at ss_hot and 4.2 and 9.3 % at ff_cold, against 21.8 and 17.8, 21.8 and
14.6, and 28.8 and 17.4 % with the characterisation of the CI run of commit
e32dae1.

Reference and feedback edges of different shape
-----------------------------------------------

The reference reached the PFD from a 50 ohm source with a 40 ps edge, while
fb came from div16's output stage with a 66 ps edge. An external edge does
not follow process and a CMOS edge does, so no sizing of div16 could match
the two at every corner, and the loop settled 12 to 19 ps from the
reference (section Charge table on real edges). The offset bench and the
loop bench's charge table also disagreed on the pump's own offset. The
offset bench left the pump output on the filter from 0.58 V, and the table
held it at the bias cell's vmid.

ref_in now passes through ``ref_buf``, a copy of div16's output stage
(0.3 um / 0.45 um and 1 um / 2 um inverters with the same 10 fF wire
estimate), before the PFD, so both inputs have edges of one shape. The
offset bench, the loop bench's charge table and the pfdcp bench now drive
ref from the lock deck's source (50 ps edges through 50 ohm, 10 fF load)
through a ``ref_buf``, and fb from a like source through a second
``ref_buf``, which is exactly div16's output stage. Each takes the offset
between the vdd/2 crossings at the PFD pins, not between the sources. The
offset bench and the table both hold the pump output with a source. The
loop and lock benches hold it at the lock voltage (the control voltage for
6.4 GHz in the band nearest 6.4 GHz at vmid, from the tuning that the bench
measures), and the offset bench at the bias cell's vmid, because its 30
mismatch samples cannot afford oscillator runs. The offset bench's secant
search also keeps its previous slope when a step changes the charge by
less than 0.2 fC, since such a chord is mostly solver noise and had given
slopes of -85 to 87 uA in four of the 30 samples.

The offset for zero net charge without mismatch, at vmid and at the lock
voltage of the vco bench of the CI run of commit a1eee5b (bands 7, 4 and
10), came out as below on the schematic. The offset bench was run with
``benches/ngspice.sh`` on a copy of ``offset.sp`` with ``hold_v`` set, and
the table with the bench's own ``pump_charge`` at the two levels.

.. list-table::
   :header-rows: 1

   * - corner
     - vmid / lock voltage (V)
     - offset bench at vmid / lock (ps)
     - charge table at vmid / lock (ps)
   * - tt
     - 0.564 / 0.579
     - -6.9 / -5.2
     - -6.7 / -5.1
   * - ss_hot
     - 0.522 / 0.535
     - 6.3 / 7.7
     - 6.8 / 8.2
   * - ff_cold
     - 0.649 / 0.653
     - -6.9 / -6.5
     - -7.7 / -7.3

The PFD and pump cells are unchanged. Their own offset lies within +-8 ps
at the three corners on the offset bench, whose search ends within 5 aC of
zero charge, with 0.3 ps left at ss_hot. The table reads 0.5 to 0.8 ps
further out at ss_hot and ff_cold and puts ss_hot at 8.2 ps. It interpolates
linearly between points 5 ps apart, and each of its cycles follows one at
another offset; which of the two makes the difference was not run apart.
The offset rises by about 0.11 ps per mV of output voltage at every corner,
so it moves by 1.7, 1.5 and 0.4 ps between vmid and the lock voltage. The
static up and down currents differ by under 2.5 uA at the three lock
voltages, which accounts for under 1 ps over the reset overlap. The rest
comes from the switch edges. The dn switch's turn-off drive (MGD1, 0.5 um)
is weak on purpose to set the offset (section Reset overlap and slope near
lock, attempt 1), and a weak edge slows more at ss_hot than at the other
corners, which is the likely cause of the spread from -6.5 to 7.7 ps. A
turn-off timing that tracks process on both sides was built later (section
Offset spread from the dn switch's turn-off).

The benches of this change gave the figures below on the schematic, each
from ``signoff sim signoff/pll.toml BENCH --corner CORNER``. The 30 mismatch
samples of the offset bench at tt have a mean of -6.6 ps and a sigma of
7.4 ps, so mean +- 3 sigma spans -28.8 to 15.6 ps (row
``static_phase_error``, +-40 ps), against -45.1 to 7.0 ps with the real fb
edge and ref straight from 50 ohm. Each sample holds the output at its own
vmid, which spreads by 23 mV of sigma under mismatch and adds about 2.5 ps
of that sigma. The loop bench at tt took its table at 0.579 V and gave an
offset of -5.1 ps (``offset_table_ps``), a bandwidth of 6.28 to 9.72 MHz and
a phase margin of 63.1 deg, against 6.24 to 9.66 MHz and 63.2 deg in the CI
run of commit a1eee5b. At ss_hot it took its table at 0.535 V and gave
8.1 ps, 6.99 to 9.91 MHz, 59.6 deg and a relock of 0.481 us against the
0.5 us of row ``relock`` (0.460 us in that CI run, with a table offset of
6.7 ps), so the offset at ss_hot now takes most of the relock's margin.

.. list-table::
   :header-rows: 1

   * - pfdcp bench
     - tt
     - ss_hot
     - ff_cold
   * - reference spur (dBc)
     - -63.1
     - -60.3
     - -64.8
   * - slope within +-20 ps of lock, against the static current (%)
     - 103.6
     - 105.0
     - 102.7
   * - slope over +-300 ps (%)
     - 96.9
     - 98.0
     - 95.1
   * - offset for zero net charge, output held at 0.58 V (ps)
     - -5.3
     - 13.1
     - -15.0

The pfdcp bench holds the output at 0.58 V, 45 mV above the lock voltage at
ss_hot and 73 mV below it at ff_cold, so its offset lies further out than
at lock by the 0.11 ps/mV above.

Offset spread from the dn switch's turn-off
-------------------------------------------

With both inputs on real edges, the PFD and pump's own offset at the lock
voltage still spread from -6.5 ps at ff_cold to 7.7 ps at ss_hot. The edges
were taken apart on a study deck outside the testbenches. It has the offset
bench's sources, ``ref_buf`` stages and bias cell, holds the pump output at
each corner's lock voltage, aligns the inputs at the PFD pins and adds a 0 V
source in series with the drain of each output switch. Each switch's charge
per cycle was split at a common time inside both pulses and divided by that
switch's static current, which gives every switch edge as the time of an
ideal step that would deliver the same charge. The cells of commit 735768e
gave the figures below (ps, each pump edge taken after the PFD output's own
vdd/2 crossing).

.. list-table::
   :header-rows: 1

   * - edge
     - tt
     - ss_hot
     - ff_cold
   * - up rises after dn at the PFD outputs
     - 12.0
     - 16.3
     - 9.3
   * - up falls after dn at the PFD outputs
     - 3.4
     - 4.6
     - 2.6
   * - up switch on
     - 16.9
     - 21.3
     - 19.5
   * - dn switch on
     - 34.3
     - 36.0
     - 29.5
   * - up switch off
     - 87.7
     - 108.6
     - 75.0
   * - dn switch off
     - 91.1
     - 118.6
     - 71.6
   * - dn_gate through vdd/2 after dn falls
     - 113.1
     - 163.5
     - 81.7

The edge that moves is the dn switch's turn-off. It follows the up
switch's by 3.4 ps at tt, 10.0 ps at ss_hot and -3.4 ps at ff_cold, which
is 13.4 ps of the 16 ps between ss_hot and ff_cold. The up output of the PFD
rises later than dn because it drives the larger gates (MGU1 and MGU3
against MGDD3 and MGDD5). This adds 7 ps to the spread, of which the dn
switch's slower turn-on takes back 4.7 ps, and the static mismatch adds
2.3 ps. After dn falls, dn_gate peaks at 1.34 to 1.49 V, above the
supply, and the 0.5 um MGD1 takes 50 ps longer at ss_hot than at tt to
pull it through vdd/2.

A wider MGD1 closes the spread but moves the whole offset. The study deck's
offset, estimated from the net charge at aligned inputs and the mean static
current (within about 1 ps of the offset bench on these cells), was -5.4, 8.5 and
-7.5 ps at tt, ss_hot and ff_cold with 0.5 um, -26.1, -21.6 and -22.8 ps
with 1 um, and -39.9, -41.2 and -33.0 ps with 2 um. Every size tried
(MGD1, the up gate's pull-up MGU3, its pull-down MGU1/MGU2 and the dn
dummy's pull-up MGDD3) moved tt, ss_hot and ff_cold in about the ratio
1 : 1.4 : 0.7, as gate delays do. Once the spread is closed the corners
therefore cannot be brought back to zero together by sizes alone.

The dn turn-off current is now drawn from the pump reference. MGD1 is
2 um and its source goes through MGDS (12 um / 0.5 um, gate on ib) to
ground, so dn_gate falls at a rate set by the bias cell's current, and the
width of MGDS sets the offset. MGDS of 8 um gave an estimated 18.8, 17.5
and 22.0 ps and 16 um -21.1, -22.2 and -15.7 ps. Two other places for the
limiting device failed. Placed between dn_gate and MGD1, a device large
enough for the current put its gate-drain capacitance on dn_gate and
delayed the dn turn-on in proportion to process (ff_cold ended 6 to 12 ps
above tt). Placed under MGD1 at 48 um / 2 um, its drain capacitance took
the charge of dn_gate at once, so it did not limit at all.

With MGDS at 12 um the dn switch's turn-off follows the up switch's by
9.9, 2.0 and 8.9 ps at tt, ss_hot and ff_cold on the study deck, and
dn_gate passes vdd/2 226, 239 and 208 ps after dn falls, so the dn edge no
longer slows at ss_hot more than the rest. The offset for zero net charge
without mismatch came out as below on the schematic, at the lock voltage
from a copy of ``offset.sp`` with ``hold_v`` set, run with
``benches/ngspice.sh``, and at vmid from
``signoff sim signoff/pll.toml offset --corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1

   * - corner
     - lock voltage (V)
     - at the lock voltage (ps)
     - at vmid (ps)
     - before, at the lock voltage / vmid (ps)
   * - tt
     - 0.579
     - -2.0
     - -2.6
     - -5.2 / -6.9
   * - ss_hot
     - 0.535
     - -3.8
     - -4.4
     - 7.7 / 6.3
   * - ff_cold
     - 0.653
     - 3.1
     - 3.1
     - -6.5 / -6.9

The spread over the three corners fell from 14.2 to 6.9 ps, and ss_hot now
lies below zero. The benches of this change gave the figures below on the
schematic, each from ``signoff sim signoff/pll.toml BENCH --corner
CORNER``, with the figures of commit 735768e beside them.

.. list-table::
   :header-rows: 1

   * - pfdcp bench
     - tt
     - ss_hot
     - ff_cold
   * - reference spur (dBc)
     - -62.1 (-63.1)
     - -61.6 (-60.3)
     - -60.7 (-64.8)
   * - slope within +-20 ps of lock, against the static current (%)
     - 103.5 (103.6)
     - 105.2 (105.0)
     - 101.0 (102.7)
   * - slope over +-300 ps (%)
     - 96.7 (96.9)
     - 98.0 (98.0)
     - 93.5 (95.1)
   * - offset for zero net charge, output held at 0.58 V (ps)
     - -1.9 (-5.3)
     - -0.8 (13.1)
     - -1.4 (-15.0)

The 30 mismatch samples of the offset bench at tt have a mean of -2.5 ps and
a sigma of 6.8 ps, so mean +- 3 sigma spans -22.9 to 17.8 ps (row
``static_phase_error``, +-40 ps), against -6.6 ps, 7.4 ps and -28.8 to 15.6
ps before. The loop bench at ss_hot took its table at 0.535 V and gave an
offset of -3.3 ps (``offset_table_ps``, 8.1 ps before), a relock of 0.373 us
from a start 13.9 ps off (0.481 us before, row ``relock``, 0.5 us), a
bandwidth of 7.22 to 10.22 MHz, a phase margin of 59.2 deg and the same pump
window of 0.32 to 0.71 V. The pump gain that the bench reads from its table
near lock rose from 356 to 367 uA, which raised the upper bandwidth from
9.91 MHz to within 0.18 MHz of the 10.4 MHz of row ``bandwidth_high``. The
loop bench was not run at tt or ff_cold, nor the lock bench, ``pfd_pump.sp``
or ``cp_window.sp``, so the figures of the section Reset overlap and slope
near lock, attempt 2 and of Crossing corners still belong to the previous
pump.
