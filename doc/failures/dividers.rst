Divider design failures
=======================

TSPC output taken from qb through one inverter
----------------------------------------------

The first div2_tspc drove the 15 fF wire load through a single 1 um / 2 um
inverter on qb. At tt and 6.4 GHz the output fell only to 0.58 V. In this
flip-flop qb rises through the stage-3 PMOS only while y is low, and y is
precharged again as soon as the clock falls, so qb must rise within the high
phase. The inverter gate and the drains on qb made that rise too slow, and
qb stayed high for only about 80 ps of each 312 ps output period. The output
now goes through two inverters, the first one small, and the wide devices in
the y and qb stacks use two fingers to cut their drain capacitance.

Master latch fed from the slave pass-gate node
----------------------------------------------

The first static toggle flop fed its master transmission gate from the slave
storage node s, which is held only by the clocked keeper while the master is
open. When the gate opened, s and the master node shared charge and settled
near 0.6 V, so the NAND never switched and the flop did not toggle at any
frequency. The master is now fed from a separate inverter output (q), which
adds a third inversion to the loop and drives the next stage's clock.

Static first stage in div16
---------------------------

With the static toggle flop as its first stage, div16 divided its 3.65 GHz
input by 3 instead of 2 at ss_hot. Wider pass gates and gates moved the
limit only from 3.0 to 3.1 GHz, because the loop holds five gate delays
(two pass gates, the NAND and two inverters) in one input period. The first
stage is now a TSPC divide-by-2 with a quarter of the widths of div2_tspc,
which divides beyond 4.7 GHz at ss_hot. The later stages run at 1.83 GHz
and below.

div2_tspc speed at ss_hot
-------------------------

The divider chain divided correctly only up to 6.0 GHz at ss_hot (1.14 V,
125 C), so at 6.4 GHz div2_tspc divided by 3. The highest band plus margin
needs about 7.3 GHz. The limit is the high phase of the clock, in which y
must discharge through two stacked NMOS devices and qb must then rise
through one PMOS. At 7.3 GHz the two together took about 70 ps from the
clock's mid-point to qb's, which is the whole half period. A search over
every width of the cell, with the stage-2 stack in both orders and one or
two output inverters, did not raise the limit beyond about 6 GHz. Doubling
every width and splitting the wide devices into four fingers raised it to
6.41 GHz, which is still short of 7.3 GHz. The plan was changed for it: the
first divide-by-2 is now the current-mode ``div2_cml``, clocked from the tank,
and div2_tspc has left the design.

Clock pair DC-coupled to the tank
---------------------------------

The first div2_cml had its clock pairs' gates on the tank, whose common mode
sits about 30 mV under vdd. The conducting device of a track or hold pair has
its gate at vdd, so its source sits one gate-source voltage under vdd, and
the clock pair's common source sits under that. At ss_hot a device with its
gate at 1.14 V carries 20 uA/um with its source at 0.45 V and only 2.5 uA/um
at 0.6 V. With 3 um pairs, 0.43 mA a latch and 650 ohm loads the common
source sat at 0.24 V, so the clock device whose gate was at the low swing
stayed on, the current was never steered, and both latches stayed balanced
at tt. Wider pairs at a lower density leave more headroom but load the
outputs. With 12 um pairs at 0.3 mA the divider ran near 2 GHz from a
7.9 GHz input at tt and ss_hot. With 10 um pairs at 0.4 mA and 1.1 kohm
loads the chain divided 6.4 GHz at ss_hot with 0.22 V but counted 43.75
input cycles a feedback cycle at 7.9 GHz, with 20.8 fF on each tank node.
The clock is therefore AC-coupled through 54 fF and biased through rppd from
the ib port, which lets the tails run at 0.5 mA a latch with 6 um pairs.

Hold pair under unity gain
--------------------------

An AC-coupled version with 3 um hold devices and 5 um track devices stayed
balanced from a tipped start at tt and at ss_hot. At the balanced point each
hold device carries about 0.25 mA at a high gate overdrive, and its
transconductance times the load was under one. The hold pair is now as wide
as the track pair.

Clock gate bias
---------------

The clock gates take their bias from the ib port, which sits above the
mirror's diode by the 20 uA in a series rppd. With 7.2 um of rppd (0.61 V on
the gates at tt) the common source fell to 0.04 V, the tail mirror left
saturation and the cell drew less than half its current. At ss_hot with a
0.22 V input at 7.9 GHz the chain failed with 22 um, divided with a 45.4 %
converter duty cycle with 26 um, and gave 46.9 % with 30 um.

The ib port sits near 0.84 V at tt and 0.91 V at ss_hot with 30 um, so the
bias cell's source must stay saturated with about 0.23 V across it at
ss_hot.

Bias current tolerance
----------------------

Both the clock gate bias and the tail current follow ib, and at ss_hot with
a 0.22 V input the cell divides only from 4.75 to 8.20 GHz at 20 uA. With
18 uA the chain failed at 7.875 GHz, and with 22 uA it failed at 5.43 GHz. In
one failing low-frequency case (1:32 tails, 22 uA) both latches sat balanced
with their outputs near 0.85 V, which pulled the track and hold sources and
the common source down to about 0.12 V. Both clock devices then conducted
over the whole cycle and nothing steered the current out of that state, as
with the clock pairs on the tank.

A version with 34 um and 1:32 tails divided at 7.875 GHz with 18 uA
(47.8 % converter duty cycle) but failed at 5.43 GHz with 20 uA. A 96 fF
coupling capacitor (18.8 fF on each tank node) did not cure the
low-frequency failure, nor did 1:32 tails with 3.2 um loads. A bias referred
to vdd (a 20 uA copy drawn through rppd from vdd) kept the port at the
diode's 0.55 V, but with 16 uA it put the clock gates near 1.09 V at
ff_cold, where the chain failed at 5.43 GHz. The 30 um, 1:28 version was
kept. With a 0.25 V input at ss_hot it divides at 7.875 GHz with 18 uA
(converter duty cycle 42.5 %) and at 5.43 GHz with 22 uA. The tolerance at
0.22 V is open.

Balanced start in simulation
----------------------------

A divider whose two latches start exactly balanced stays balanced in
simulation, because the symmetric state is an exact solution and the
devices are silent. Benches therefore set an initial difference on the
outputs with ``.ic``. A real divider leaves that state through its noise and
mismatch.

Converter duty cycle at the top frequency
-----------------------------------------

cml2cmos first had a 2 um / 1 um self-biased inverter after the input
stage. With 7.9 GHz and 0.22 V at ss_hot its 3.95 GHz output had a duty
cycle of 43.7 %, and 41.9 % with the input pair's current raised from 200
to 300 uA. A 3 um / 1.5 um self-biased inverter gives 47.0 % there.

Edge count on the window ends (testbench)
-----------------------------------------

``divider.sp`` counted five fb rising edges in its window of four fb cycles
at ff_cold_slow_passives and reported a ratio of 25.6 with its failure flag
set. The chain divided correctly: the saved waveform had exactly 32 rising
input crossings between every pair of fb rising edges, and fb rose every
5.000 ns. The window ran from one fb rising edge to another, and at this
corner both edges crossed half the supply exactly halfway between two time
points, on a point of the 0.78125 ps grid of ``linearize``. The edge at
each end then counted as inside the window, which gave five. The counting
windows now start and end a quarter of their own clock's period before an
edge (1.25 ns for fb, 2.5 ns for clk_ctl), so no counted edge sits on a
window end. With that deck the four crossing runs give a ratio of 32.

Release held at ss_hot
----------------------

A release of both dividers together on a reference edge (review A2-1) was
built on changes held out of the design: a TSPC flop on ref_in that
releases div16 after a short delay and holds div2_cml's latches for 0.23 to
0.51 ns before it, and div16 reset to a count of 11, so that fb first rises
on the 13th clk_half edge, about one reference period after the releasing
edge. Over four tank phases the first-edge error came to 90 to 206 ps at tt
and -252 to -132 ps at ff_cold (``divider.sp`` and the loop bench), and the
wake on the drawn core and bank relocked in 0.455 us at tt and 0.275 us at
ff_cold. At ss_hot the AC-coupled cml2cmos lost about four edges after the
hold, so the first edge came 1.24 to 1.35 ns late, and the wake never
settled under 20 ps. A shorter hold made div16 count an edge too many at
some tank phases (errors one clk_half period apart, 15 to -336 ps at tt).
The hold has to end on clk_half itself, or cml2cmos has to keep its edges
through it. The release that replaced it holds div16 alone and retimes the
release on clk_half.

Release landing at the end of the clk_half high phase
-----------------------------------------------------

The first ``div_release`` clocked its second retiming flop through an
inverter on clk_half's falling edge and drove div_clr_n from the flop's q
through an inverter and a two-inverter buffer. At ss_hot that path took
297 ps from the falling edge, so div_clr_n rose 16 ps before the next falling
edge, where stage 1 of div16 can only evaluate partly. The first fb edge came
one clk_half period later than at tt, and the first-edge error was +460 to
+695 ps over four tank phases against -169 to +66 ps at tt. div_clr_n is now
driven from the flop's qb through one inverter and the flop's qb stack is
widened, which brings the path to 170 ps at ss_hot. A release in the low
phase counts on the next rising edge, and a release early in the high phase
counts at once, so neither moves the first edge by a whole period.

Ripple delay of the first fb edge over corners
----------------------------------------------

With stages 3 and 4 of div16 at minimum width, qb4 rose 582 ps after the
clk_half edge that ends the count at ss_hot, and the first-edge error at
ss_hot lay about 550 ps later than at tt. The stacks and output devices of
stages 2 to 4 and the inverters between them were widened (div16's first
and last stages are unchanged), and the ref flop of ``div_release`` was
given the wide stack of the second retiming flop. The gap between ss_hot and
tt fell to about 200 ps.

Tank phase set by a delayed drive (testbench)
---------------------------------------------

The first four-phase ``divider.sp`` delayed the tank drive by a quarter of a
clk_half period each run. The runs delayed by one tank period gave the same
first edge as the undelayed run, because div2_cml starts from its ``.ic``
state at the drive's first edge, whenever that comes. The deck now moves the
reference and the logic's edges by the same steps and prints where clk_half
rises after the releasing edge, which moves by 78 ps from run to run.

Ripple spread left after the release retiming
---------------------------------------------

With the release retimed on clk_half, the first-edge error over four tank
phases was -155 to +79 ps at tt, +124 to +358 ps at ss_hot and -290 to -55
ps at ff_cold (``divider.sp``). qb4 settled 497 ps after the clk_half edge
that ends the count at ss_hot and 262 ps after it at ff_cold. A flop clocked
by clk_half cannot retime qb4, because that window is 235 ps wide and holds a
clk_half edge of each polarity at one corner or the other. The retiming flop
is clocked by ck2 instead, which rises about 130 ps after every second
clk_half edge at ss_hot, and samples qb4 two clk_half edges after stage 4
toggles, with 309 ps of hold and 317 ps of setup margin at ss_hot. The reset
state was changed so that fb still first rises on the 13th clk_half edge.
div16 divides by exactly 16 at tt, ss_hot and ff_cold after the release,
and at ss_hot with the drive at 7.0 GHz (about 5 % above the top band's
highest frequency there) the chain still divides by exactly 32. The vco
bench at ss_hot (schematic) gives a divider margin of 10 % over the top band.

With the former 90 ps release delay the error came to -313 to -79 ps at tt,
-103 to +131 ps at ss_hot and -406 to -172 ps at ff_cold, so the centres of
ss_hot and ff_cold moved from 413 to 303 ps apart, but every corner moved
earlier. The delay that re-centres the corners grows with the corner. An
rppd resistor of 16.7 kohm into 3.6 um x 3.6 um of cap_cmim gave 461 ps at
tt, and 9.4 kohm gave 325 ps at tt, 465 ps at ss_hot and 240 ps at ff_cold,
with +210 to +444 ps at ss_hot and -250 to -16 ps at ff_cold. 3.5 kohm gives
250 ps at tt and the errors of the Standby and wake section, with the worst
magnitude of 366 ps at ss_hot. A third retiming flop, which would add one
clk_half period at every corner in place of a delay that scales with it,
with the former delay's capacitor removed, moved the first edge at ss_hot by
two periods instead of one (+678 ps) and was not kept. A delay that does not
scale with the corner, or a shorter release path, is still needed before
the corners can be centred together.

Swallowed clk_half periods at ss_hot
------------------------------------

The first alignment in ``div_release`` (Standby and wake, Sequence) gated
clk_half into div16 with an enable from two TSPC flops on the falling edge of
clk_half, and the gate took clk_half itself. At ss_hot the second flop's
output rose 222 ps after that edge, after clk_half had risen again, so the
next clock edge was cut to a runt and each request swallowed two periods
instead of one. In the three tank phases of ``divider.sp`` that were run at
ss_hot, fb moved 625 ps from a lead of 166 to 321 ps at the check and ended
304 to 460 ps late. The gate now takes clk_half through two inverters of its own, and
the second flop's output stage is wider. Widening that stage first loaded its
input node so that the flop missed its edge at ss_hot (a lead of 228 ps became
a lag of 394 ps in a one-phase copy of ``divider.sp`` with the waveforms
saved), so its input stage was widened as well, after which the same run
ended at +84 ps.

With that gate, the fourth tank phase at ss_hot still swallowed two periods
(a lead of 305 ps became a lag of 321 ps). The request flop took lead, which
changes on the falling reference edge at any phase of clk_half, and in that
run its output fell 300 ps after the gate's clock fell, during the next high
phase. A synchroniser flop now takes lead first. Through one inverter its
output changed while the request flop was still evaluating the same edge,
which left the request flop's output at 0.7 V during the next high phase, and
the run again ended at +316 ps. The synchroniser's output now reaches the
request flop through three inverters, and the same phase ends at +6 ps.

The swallow path is still short of margin near the top of the range. At
ss_hot with the drive at 7.0 GHz and the reference at 7.0 GHz / 32 (a copy of
``divider.sp`` with those two values), one of four tank phases swallowed three
clk_half periods and ended at +676 ps, while the chain divided by exactly 32
after the alignment. Its waveforms were not saved, and the cause is open.

Alignment loads on the PFD's inputs
-----------------------------------

In the clean-clone CI run of commit e9e1c32, the first with the alignment,
the lock bench's transistor loop settled to a static offset of about +21 ps
at ss_hot, while the model, whose pump charge table drives ref and fb through
two identical copies of div16's output stage with nothing else on them,
settled near -7 ps. The phase error in lock over the last 20 of 60 cycles
rose from 5.2, 10.6 and 4.2 ps (CI run of commit 3d5f6e4) to 13.9, 22.6 and
10.3 ps at tt, ss_hot and ff_cold, and the model error from 7.3, 6.0 and
4.0 % to 8.6, 12.2 and 6.9 % of the start error. Both rows are still met.
The alignment's phase flop, lead flop and inverter for the falling
reference edge added 4.35 um of gate width on ref, beside the 2.7 um of the
release flop, against 0.75 um on fb (read from the schematic), so the
reference edge at the PFD is slower than the fb edge, which the two matched
output stages do not see in the charge table. The fix is one minimum
inverter on each of ref and fb inside ``div_release``, with every flop fed
from those, so both PFD inputs carry the same small load, and that load on
both inputs of the charge-table and offset decks. It has not been built or
run yet.

Divider margin read during the alignment (testbench)
----------------------------------------------------

The vco bench's divider margin at ss_hot fell from 10 % (CI run of commit
3d5f6e4) to 5 % in the CI run of commit e9e1c32. In its run at +10 %
(7.30 GHz) fb spanned 38, 36 and 44 input cycles among periods of 32 to the
end of the run, because the bench holds the reference at 200 MHz while the
drive is 10 % above 32 times it. fb then keeps leading the reference, and
``div_release`` keeps swallowing clk_half periods through the periods that
the bench reads. The chip never aligns fb that far from lock. The bench
must run its reference at the drive frequency over 32, as ``divider.sp``
does at 7.0 GHz, or read fb only after pfd_clear has fallen. That change has
not been made yet, and the margin reads 5 %, exactly the limit.
