Clock path design failures
==========================

Self-biased inverter as the input stage
---------------------------------------

An AC-coupled inverter with rppd feedback was tried first as the whole
converter. It sits at its trip point, where both devices have about 0.6 V of
gate drive and carry only about 18 uA/um, so the loaded stage has a gain of
only 1.35 at 6.4 GHz at tt (unity gain near 9.3 GHz with a fanout of one).
With the tank's 0.3 V amplitude the output never left the 0.4 to 0.8 V range.
An AC analysis of a 1u/2u self-biased inverter into an equal inverter later
gave a gain of 0.9 to 1.1 at 6.4 GHz, and a three-inverter chain driven with
0.6 V peak to peak at the gate still gave only 0.55 V at its end. A
self-biased inverter therefore needs close to 1 V peak to peak at its gate
before the chain after it switches.

Cross-coupled inverters for duty cycle
--------------------------------------

Weak cross-coupled inverters between the two self-biased paths were added to
sharpen the edges. At half the main stage's width or more they formed a latch
that the small input could not flip, and the output toggled only once per
few nanoseconds as the coupling capacitors recharged. They were removed.
The same latch-up happened with cross-coupled inverters after the second
inverter of each path (main inverters 1u/2u). At 0.5u/1u the output was stuck
at tt, and at 0.3u/0.6u it toggled at tt but both paths froze at opposite
rails at ss_hot.

DC-coupled inverter chain
-------------------------

Inverters DC-coupled after a PMOS-mirror stage amplified the difference between
the mirror's balanced level and the inverter trip point (about 0.13 V at tt),
so the chain sat at a rail or gave a duty cycle near 40 %. A loop that
low-pass filters the output back into one gate bias of the pair was added to
remove that offset. With a single feedback path its gain is low, and the duty
cycle at tt was still 57 to 62 %, so the mirror stage was dropped.

Duty-cycle loop instability
---------------------------

When the filtered output and its complement were fed to both gate biases,
the two bias poles were of similar size and the loop oscillated with a period
of about 1.5 ns, which swallowed output pulses. Feeding back only one gate
bias through a larger filter capacitor gave one dominant pole, but at ss_hot
with 7.2 GHz the output still did not toggle on every input cycle, and the
loop was dropped with the mirror stage.

Pair with its gates on the tank
-------------------------------

An NMOS pair with its gates tied to the tank (common mode at vdd), rppd loads
and an rppd tail gave only 0.53 to 1.10 V on its drains at tt. The tail must
stay above the low gate voltage minus the threshold (about 0.45 V) or the off
device keeps conducting, and with a smaller tail resistor both devices stayed
on and the swing shrank further. The inverters after it did not toggle. The
pair's gates are now AC-coupled through 96 fF and biased from their own
drains through rppd, so the drains swing from about 0.34 to 1.05 V at tt. The
coupling capacitor is kept several times larger than the gate, because a
24 fF capacitor cut the drain swing from 0.72 to 0.62 V.

Output stage underdriven
------------------------

With two inverters after the self-biased stage, the output inverter (2u/4u
into about 30 fF) moved only between 0.23 and 1.05 V, and the duty cycle drifted by
several percent in every stage until a later stage stuck at a rail. The
chain now has four inverters after the self-biased one, the first of them
smaller than the self-biased stage so that it gains swing, and a fanout of
about 1.5 from there to the output.

Resistive feedback around the chain
-----------------------------------

An rppd of 20 or 40 um from each DC-coupled inverter's output to its input
was tried to hold every stage at its trip point at ss_hot. The resistors and
their capacitance cut the gain so much that the output stayed below 0.55 V
at tt. They were removed.

Settling of the input coupling
------------------------------

The input coupling capacitor and the 40 um gate resistor have a time constant
of about 2 ns. The first bench measured from 3 ns on, before the bias had
settled, and a driver that looked correct there stopped toggling later. The
bench then measured the last 40 of 140 input cycles. Because the divider
reset is released 3 ns after the oscillator starts, it now measures 40
cycles from 5 ns, so any coupling network must settle before then.

Driver taper
------------

A three-stage clk_buf (1.5u, 4.5u and 13u NMOS) gave a fanout near five on
its last stage and toggled on only 5 of 40 cycles. With four stages at equal
P/N ratios the duty cycle drifted from 53 % to 33 % along the chain and the
output stuck high. The driver now has four stages with a taper of about
2.5 and a wider PMOS in the third stage, and its last stage ratio was set for
a 50 % duty cycle at tt.

Slow corner not met
-------------------

At ss_hot the converter does not toggle at 6.0 GHz or at 7.3 GHz. The pair's
drains swing only 0.37 to 1.01 V, the self-biased stage gives 0.25 to 0.91 V,
and the first DC-coupled inverter after it drifts to a 57 % duty cycle, so
the next stage sticks at a rail. A rail-to-rail square wave at 7.3 GHz
through three inverters into 31 fF also stays between 0.38 and 0.90 V at
ss_hot, so the inverter chain itself is at its limit there. This failure is
open.

Inverter speed at the slow corner
---------------------------------

Inverter chains of 1u/2u devices with two fingers were simulated at ss_hot
(mos_ss, 125 C, 1.14 V). A stage takes 31 to 34 ps at a fanout of one, 75 to
79 ps at a fanout of three and 97 to 101 ps at a fanout of four (tt: 54 to 57
and 70 to 73 ps at fanouts of three and four). A quarter period at 7.3 GHz is
34 ps, so at that corner an inverter with any real load attenuates a 7.3 GHz
signal and regenerates only from a nearly rail-to-rail input with fast edges.
Driven from 300 ohm with 25 ps edges centred on the trip point, a 2u/4u
inverter followed by a 4u/8u inverter into 25 fF gave only 0.31 to 1.01 V
from a 1.0 V peak-to-peak input. Every inverter device was given two fingers
in these trials, because the shared drain shortens the fanout-of-one delay by
about 12 %.

Pair on the tank followed by more CML stages
--------------------------------------------

A DC-coupled 10u NMOS pair on the tank with rppd loads of about 1.2 kohm gave a
differential gain of only 1.3 at 7.3 GHz at ss_hot, and its drains swung from
0.48 to 0.97 V. Its tail must stay below the high gate voltage minus VGS, so
the swing cannot grow much beyond 0.5 V on each side. A second pair
DC-coupled to the first had the same limit and swung only 0.77 to 1.14 V.

An AC-coupled pseudo-differential second stage (12u, sources on vss, gates
biased from its own drains) reached 0.28 to 0.95 V at 1.5 mA, and the
DC-coupled inverters after it stayed at a rail. The common mode of such a
stage (checked on a 16u variant) sits 30 to 160 mV above the inverter trip
point over the corners and their crossings (0.63 to 0.74 V against 0.58 to
0.66 V). A third, hard-switching pseudo-differential stage (2.8 mA for the
whole converter) still left its drains between 0.32 and 1.10 V, and the
output inverters stayed low.

Self-biased output inverter
---------------------------

With the output inverter itself AC-coupled from that second stage and
self-biased through rppd (3u/6u into 25 fF), its gate swung from 0.28 to
0.82 V at ss_hot and 7.3 GHz, but its output only from 0.42 to 0.73 V.

Cross-coupled inverters at a third of the main width
----------------------------------------------------

Cross-coupled 0.5u/1u inverters between two 1.5u/3u inverters latched at
ss_hot with a 0.66 V peak-to-peak drive, so one path stayed low and the other
high. At 0.15u they no longer latched but added nothing to the swing.

None of these variants gave a rail-to-rail output at ss_hot and 7.3 GHz.
The pseudo-differential second stage with DC-coupled inverters was also run
at 6.0 GHz and failed there as well. The cell was therefore left as it was,
and the slow-corner failure remains open. With the present cell the bench at
tt with a 0.4 V amplitude also fails. The divider-side output toggles with a
55.9 % duty cycle, and clk_out stays high.


Results with the tank drive at its real common mode
---------------------------------------------------

The testbench now drives each tank node from 50 ohm through a parallel LC
whose centre tap sits at vdd - 40 mV, as the oscillator does. With that
drive and the window from 5 ns, the present cell gives the figures below.

==========  =======  =========  ==========  ==============  ===============
corner      f (GHz)  amp (V)    div duty    clk_out duty    result
==========  =======  =========  ==========  ==============  ===============
tt          6.4      0.35       54.5 %      no toggle       fails
tt          6.4      0.43       56.5 %      no toggle       fails
ss_hot      6.0      0.27       no toggle   no toggle       fails
ss_hot      6.4      0.27       no toggle   no toggle       fails
ss_hot      7.3      0.27       no toggle   no toggle       fails
ss_hot      6.0      0.37       no toggle   no toggle       fails
ss_hot      6.4      0.37       no toggle   no toggle       fails
ss_hot      7.3      0.37       no toggle   no toggle       fails
ff_cold     6.4      0.45       51.2 %      40.6 %          clk_out fails
ff_cold     7.3      0.45       52.0 %      38.3 %          clk_out fails
==========  =======  =========  ==========  ==============  ===============

The input capacitance is 7.8 to 9.5 fF per pin and one converter draws
1.31 mW at tt.

The variants below were simulated at ss_hot with the same drive and load
as netlists outside the cell library. None of them replaced the cell.

Common-source pair on the tank
------------------------------

An NMOS pair with its gates DC-coupled to the tank, sources on vss and
rppd loads of about 1 kohm (3u, two fingers) swung its drains only from
0.33 to 0.87 V at 7.3 GHz with 0.27 V amplitude. At a gate voltage near
1.1 V the device gives about 0.5 mS/um against 230 uA/um, so the stage gain
is close to one. A 1.4u/0.7u inverter after it stayed between 0.43 and
0.99 V.

Shared source node on a capacitor
---------------------------------

Tying both sources to one node held by rppd and a 12 um square cap_cmim
(0.17 to 0.30 V) cut the current of the low-gate device and widened the
drain swing to 0.35 to 0.96 V at 6.0 and 7.3 GHz. A 1u/3u inverter at a
fanout of 1.3 after it still gave only 0.32 to 0.89 V at 7.3 GHz, and the
next stages went to a rail. A wider inverter (4u/1.6u) into a 9u/3.5u
stage reached only 0.14 to 0.62 V at 6.0 GHz. Cross-coupled PMOS of 1u to
2u across the rppd loads did not change this.

Centring on the inverter trip point
-----------------------------------

The trip point of a 2.5:1 inverter is 0.60 V at ss_hot, 0.63 V at tt and
0.67 V at ff_cold. Moving the mean drain voltage of the input pair from
0.61 to 0.55 V (load from 8u to 10u long) turned a chain stuck low into a
chain stuck high. Each inverter there has an AC gain below one at 6 GHz but
a DC gain near ten, so a DC-coupled chain amplifies the offset and loses
the signal.

Inverter chain from an ideal source
-----------------------------------

A 1.0 V peak-to-peak square wave with 30 ps edges from 300 ohm, centred at
0.57 V, was fed into three inverters (1.2u, 2u and 3.2u NMOS, P/N 2.7) and
the output load. The duty cycle went from 60 % to 33 % along the chain and
the output stuck high at 6.0 and 7.3 GHz. A 0.75 V input into four
inverters with a taper of 1.3 to 1.4 stuck as well. The output inverter
alone (4u/10u) reached 0.0 to 1.2 V at 7.3 GHz with a 54.5 % duty cycle
when driven rail to rail with 30 ps edges. The pre-drivers, not the output
stage, are therefore the limit at ss_hot.

Cross-coupled inverters in a complementary chain
------------------------------------------------

Cross-coupled inverters at 30 % and 50 % of the main width at every stage
of two complementary chains latched at 6.0 and 7.3 GHz with a 0.75 V
complementary drive from 300 ohm. A 0.5u pair across the first inverters
after the tank pair also latched.

Two current-mode stages
-----------------------

A second NMOS pair (8u on vss, rppd loads of about 0.9 kohm) after the
shared-source pair swung from 0.17 to 0.90 V at 6.0 GHz (0.13 to 0.98 V at
tt), but one converter drew 2.7 mW at ss_hot and 3.7 mW at tt. A 3u/9u
output inverter driven from it stayed between 0.70 and 1.18 V, because its
NMOS sees at most 0.9 V of gate drive and discharges 24 fF too slowly.

This failure is still open. The output inverter works from a rail-to-rail
input, but no variant brought a 6 to 7.3 GHz signal up to the rails in
front of it at ss_hot without latching or exceeding the power budget.


AC-coupled input pair and two recentring stages
-----------------------------------------------

The present converter AC-couples the tank into an NMOS pair with rppd loads
and a short rppd tail. Each gate is biased from its own drain, so the tail
sits near 0.1 V and the drains swing from about 0.36 to 1.10 V at tt. A
self-biased inverter, AC-coupled from one drain, drives a smaller inverter,
and that is AC-coupled again into a second self-biased inverter before the
two output inverters.

With only the first self-biased stage and three DC-coupled inverters after
it, the output reached the rails at tt but its duty cycle moved from 42 % to
70 % when a single P/N ratio was changed by 25 %. Each DC-coupled stage near
its speed limit added 2 to 5 % in the same direction. The second coupling
capacitor recentres the signal on the next trip point, and the duty cycle at
the output then stayed within 49 to 52 % at tt and ff_cold.

Output stage under the real divider load
----------------------------------------

With the self-biased stage driving the output inverter (5u/10u) directly, the
output reached only 0.10 to 1.00 V at tt when loaded by the divide-by-2 clock
input (about 11 um of gate) besides the 15 fF wire load. A 2u/4u inverter
was placed between them, so the self-biased stage drives a fanout below one
and the output stage gets a full swing. The testbench now loads the
converter with the divide-by-2 itself.

Driver taper and duty cycle
---------------------------

The earlier driver had a fanout of about 2.8 and a P/N ratio of 1.75 in its
second stage, whose output settled 0.2 V below the next trip point, so the
output did not toggle at tt. A taper of about 2.2 with a P/N ratio of 2.0
toggled but drifted to 62 % at tt, and a ratio of 1.6 gave 78 %. A ratio of
2.4 gave 52 % at tt and 50 % at ff_cold.

Driver on the transistor oscillator
-----------------------------------

On the transistor oscillator (band 8, vctrl 0.55 V, tt) the tank amplitude
overshoots to about 0.5 V after start-up and settles near 0.29 V by 8 ns.
During that time the converter output had a duty cycle of 52 to 54 %
instead of 51 to 52 %, and the DC-coupled driver turned this into 63 to 77 %
at clk_out, so the 40-cycle mean from 5 ns was 64.9 %. A five-stage taper
with a fanout of 1.9 did the same. The driver input is now AC-coupled into a
self-biased first stage, and the NMOS of its third stage was widened from 10
to 10.5 um to centre the result at tt. The 40-cycle mean from 5 ns is then
48.1 %. Note that the third-stage NMOS width moves the clk_out duty cycle by
about 3 % per 0.5 um at tt, so the driver stays sensitive to edge-rate
changes.

Results of the present cells
----------------------------

Measured over 40 input cycles from 5 ns. The divider-side converter is
loaded with the divide-by-2, and clk_out is the driver output into 200 fF.

================  ========  ========  =======  ===========  ============  =========
deck              corner    f (GHz)   amp (V)  div duty     clk_out duty  result
================  ========  ========  =======  ===========  ============  =========
clk_tt            tt        6.4       0.35     52.5 %       53.4 %        passes
clk_tt_large      tt        6.4       0.43     52.7 %       53.6 %        passes
clk_ff_cold       ff_cold   6.4       0.45     51.4 %       51.6 %        passes
clk_ff_cold_top   ff_cold   7.3       0.45     51.8 %       52.3 %        passes
clk_vco_tt        tt        6.22      0.29     54.2 %       48.1 %        passes
clk_ss_hot        ss_hot    6.0       0.27     no toggle    no toggle     fails
================  ========  ========  =======  ===========  ============  =========

Both outputs toggle once per input cycle and come within 4 % of both rails in
every passing deck. The input capacitance at tt is 13.3 fF on inp and 12.2 fF
on inn. The two converters are connected with their inputs swapped, so each
tank node carries 25.5 fF. At tt one converter draws 2.15 mW and the driver
4.02 mW. The slow corner
remains open as described above.


Output path in current mode
---------------------------

The output path no longer uses ``cml2cmos``. ``out_cml`` takes the tank
directly and ``clk_buf`` holds only the final inverter and its duty-cycle
loop. The notes below record the variants simulated at ss_hot on the way
there, each with a tank amplitude of 0.22 or 0.3 V and the 200 fF load.

CML second stage into the final gate
------------------------------------

A differential pair with a 5 mA mirrored tail and rppd loads of about
150 ohm, DC-coupled to the first pair, drove the final inverter's gates
through 1 pF. The gates swung only 0.17 V in amplitude and clk_out 58 % of
vdd at ss_hot, while the path drew 12.7 mW at tt. The tail node sat at
0.13 V, so the tail device left saturation. A CML stage puts only 2/pi of its tail
current into the fundamental of one output, and the load on that output
(about 340 fF with the wire and the pair's drains) is mostly capacitive, so
the required tail current did not fit the budget. The stages after the first
are therefore complementary push-pull stages (below).

Final inverter at a single trip point
-------------------------------------

In trials of the final stage alone (sine drive from 50 ohm through 1 pF,
bias held by a behavioural loop) with one gate at the trip point, a
60u/150u inverter needed
0.36 V of amplitude at its gate for 92 % of vdd at ss_hot, with 214 fF at its
input. A 30u/75u inverter reached only 66 % from 0.39 V. With the NMOS gate
biased 0.5 V above the PMOS gate, the 30u/75u inverter gave 83 % from
0.28 V with 145 fF at its input, because each device gets more overdrive in
its own half cycle and less crossover current. The final inverter therefore
has two coupling capacitors. The PMOS gate sits at 0.31 vdd from a divider
and the duty-cycle loop sets the NMOS gate.

Common-source second stage
--------------------------

A single NMOS with a mirror-biased gate and an rppd load gave 0.20 V at the
final gate from about 3 mA. More current did not help, because the DC drop
across the load pulled its drain down to 0.6 V and the device's own drain
capacitance grew with its width. Replacing the resistor with a PMOS driven in
phase doubled the output per milliampere.

Two push-pull stages
--------------------

The first pair followed by two push-pull stages (10u/20u and 30u/60u, and
variants) gave 68 to 73 % of vdd at ss_hot with 0.22 V on the tank. Each
stage ran at a fanout near three and had a gain of about one at 6.4 GHz.
Three stages at a fanout of about two give a gain of 1.1 to 1.4 each, and
the final gate then swings 0.33 V.

Duty-cycle loop slew
--------------------

With a 20 kohm tail on the error amplifier and a 1 pF integrator, the loop needed more
than 80 ns at ss_hot to settle from a forced NMOS gate bias of 0.3 V. The
amplifier also charges the 1 pF coupling capacitor through the 2 kohm gate
resistor, so it was slew-limited at about 10 mV/ns. The amplifier tail is
now a 4 kohm rppd and the integrator 150 fF, and the same start settles in
33 ns.

Results of the output path
--------------------------

Measured by ``clk_out.sp`` from the schematics over the last 40 cycles of
an 80 ns run, with the tank drive ramped up over the first 2 ns and the
20 uA bias from a source. Every run in the table toggled once per
cycle. The swing is the lowest high level less the highest low level, as a
share of vdd, so an overshoot beyond the rails gives more than 100 %.

========  ==========  =======  ============  ============  ==========
corner    f (GHz)     amp (V)  swing (%)     duty (%)      power (mW)
========  ==========  =======  ============  ============  ==========
tt        6.24..6.56  0.22     101.4..101.9  51.05..51.12  9.81..10.10
tt        6.24..6.56  0.3      102.0..102.4  50.99..51.05  9.73..10.02
tt        6.24..6.56  0.4      102.3..102.6  50.94..51.00  9.72..10.00
ss_hot    6.24..6.56  0.22     86.0..90.3    51.71..51.85  8.62..8.79
ss_hot    6.24..6.56  0.3      90.5..93.9    51.54..51.69  8.53..8.71
ss_hot    6.24..6.56  0.4      92.7..95.5    51.42..51.56  8.49..8.68
ff_cold   6.24..6.56  0.22     101.9..102.0  50.94..50.96  11.29..11.66
ff_cold   6.24..6.56  0.3      102.2         50.91..50.93  11.18..11.54
ff_cold   6.24..6.56  0.4      102.3..102.4  50.89..50.90  11.15..11.52
========  ==========  =======  ============  ============  ==========

The lowest swing is 86.0 % at ss_hot, 6.56 GHz and 0.22 V. With the bias
current 20 % low there it falls to 82.6 %. Each tank node carries 13.6 fF
(inp) and 14.8 fF (inn) at tt with 0.3 V, and 12.4 to 16.2 fF over every
corner and amplitude. At tt with 0.3 V, ``out_cml`` draws 6.6 mW and
``clk_buf`` 3.2 mW. The final inverter sees at most 1.47 V from
gate to source or drain, at ff_cold with 0.4 V on the tank.

The loop starts from the operating point, where the final inverter sits at
its trip point, so it needs no start value. The duty cycle, taken over
blocks of 16 cycles, is within 45 to 55 % in every block at tt and ff_cold
and from 2.5 ns on at ss_hot. Forced to 0.3 V, the NMOS gate bias settles
within 17.5 ns at tt, 32.5 ns at ss_hot and 10 ns at ff_cold. Forced to
1.1 V, it settles within 10 ns.

In a separate 60 ns run on the transistor oscillator (band 8, vctrl 0.55 V,
no divider load), the tank amplitude at ss_hot settled near 0.19 V. clk_out there swung 87.9 % of
vdd, and its duty cycle stayed within 45 to 55 % from 10 ns on.
