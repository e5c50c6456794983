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

Wrong-sign pump locked in the model
-----------------------------------

The first phase model held the pump's extra charge at the table's end value
beyond +-300 ps. With a pump table of the wrong sign, that held charge
cancelled the pump current at +600 ps, so the loop found a false lock there
and the unit test for a swapped sign passed as a lock. The table is now
extended along its end segments, and a pump of the wrong sign never locks.

Lock windows on reference edges
-------------------------------

The cold-start model first opened and closed the lock detector's windows on
reference edges. When the phase error crossed zero inside a window, one fb
edge moved across a boundary and the window counted 126 edges instead of
128, so no lock was reported in a settled loop. The counter's enable reaches
the fb domain through a synchroniser, so its windows open and close between
fb edges. The model now places the boundaries half a reference period after
the reference edges.

Stale PFD state on wake
-----------------------

With UP left pending in the PFD and fb leading, the model pumps up for almost
a whole reference cycle and the loop settles with its edges paired one cycle
apart. On the typical test case this relock took 0.65 us, against 0.35 us
with the PFD cleared and a limit of 0.5 us. The control logic holds pfd_clr
until it is released between reference edges before the first fb edge, so
the relock figure is taken with the PFD cleared, and the stale case is
printed beside it as relock_stale_pfd_us.

Oscillator runs inside the amplitude loop's settling
----------------------------------------------------

With the bias holding the tank amplitude, the oscillator starts from rest
with vbdeg at the supply, overshoots to about 1.5 V of differential swing and
settles to 0.62 V only after about 70 ns at tt. Its frequency moves by
125 MHz (2 %) meanwhile, because the swing changes the average capacitance
of the core and the varactors. Runs that read the frequency from 14 to 20 ns
gave 6.22 GHz in band 8 at vmid against 6.35 GHz settled, and the pump bench
measured Kvco at 900 MHz/V. Every oscillator run now starts from the levels
of one 90 ns settling run (``oscillator.settle``), given as initial
conditions on the bias and core nodes, and reads within 1 to 5 MHz of a
settled run.

Initial conditions on purely resistive nets
-------------------------------------------

The first settled starts stopped with "the needed element doesn't exist in
the matrix" under KLU. The kit's resistors are OSDI devices, and KLU cannot
add the diagonal entry that an initial condition needs on a net that only
such resistors touch (the varactor slice biases and the ladder taps). Those
nets settle at once with their neighbours, so they are left out of the
initial conditions.

Pump charge measured on vmid
----------------------------

The first loop characterisation held the pump's output on the bias cell's
vmid net, which is an rppd divider node. The pump's own current moved it, so
the measured charge at +300 ps was half of Icp x 300 ps and the table was not
monotonic, and the model's loop gain came out 2.2 times low (model error
50 % against the tt lock run). The output is now held by a source at vmid's
level, and the model error of the same run fell to 8 %.

Loop rows missed on the first corner run (attempt 1)
----------------------------------------------------

The first run of the ``loop`` bench at every corner (the clean-clone CI run
of commit 335f8ee at tt and ss_hot, and ``signoff sim`` at ff_cold after
the divider-reset fix; schematic and model) missed four rows.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - where
   * - bandwidth_high
     - 10.49 MHz (limit 10.4)
     - tt, band 1 at 0.31 V
   * - phase_margin
     - 53.1, 51.1 and 53.1 deg (limit 55)
     - tt and ss_hot at band 1's low end, ff_cold at band 15's high end
   * - relock
     - 0.568 us (limit 0.5)
     - ss_hot, towards 6.24 GHz
   * - jitter (estimate)
     - 1.52 and 2.03 ps (limit 1.5)
     - tt and ss_hot

The bandwidth and margin miss where Kvco is highest (399 MHz/V at tt), at the
low end of a top band, while the pump slope near lock is still 7 % over its
360 uA. A lower Icp would take the bandwidth inside but cost margin at the
other end, so the fix wants a flatter Kvco over the window (the slice biases)
with the pump slope brought to Icp. The relock at ss_hot starts 0.2 % off
and settles slowly with the 51 deg margin. The jitter estimate is 99 % pump
noise: the pump's .noise is taken with both sources on, behind an 18:1
mirror of the bias reference, and whether the up and down halves' shared
reference noise cancels in the net current has not been checked yet.

Loop rows met on the second attempt
-----------------------------------

Two causes were found for the rows missed on the first attempt. The pump's
noise was read across its 1 kohm sense resistor to the bias cell's vmid, so
the bias cell's own noise on vmid entered as pump current (181 pA/rtHz at
10 MHz against 13 pA/rtHz across the resistor alone). The noise is now read
as v(out,hold) across a noiseless sense resistor and averaged over 10 kHz to
10 MHz. The filter's third pole (R3 8 kohm with C3 and the varactor load) and
C2 cost 5 to 8 deg at the Kvco extremes. R3 is now 1 kohm, C2 24 fF and C3
38 fF, and C1 is 12.7 pF, which also brings the relock at ss_hot inside. The
filter fit of the loop bench starts from several splits of R3 against C2 and
C3 and is bounded to physical values up to 50 MHz.

.. list-table:: ``signoff sim`` of the loop bench at commit 681e9e9's circuits (schematic and model)
   :header-rows: 1

   * - corner
     - bandwidth (MHz)
     - phase margin (deg)
     - relock (us)
     - jitter (ps, estimate)
   * - tt
     - 6.77 to 10.22
     - 58.9
     - 0.255
     - 0.199
   * - ss_hot
     - 5.99 to 9.77
     - 57.7
     - 0.471
     - 0.214
   * - ff_cold
     - 6.99 to 9.05
     - 56.2
     - 0.260
     - 0.177

The lock bench at the same circuits gave 6.7, 11.8 and 9.1 ps of phase
error with model errors of 5.1, 16.3 and 4.2 % at tt, ss_hot and ff_cold,
and the pump bench a spur of -71.5 dBc at ff_cold.

First drift runs on transistors
-------------------------------

A first drift run at tt chose the band at mid-rail at one temperature and
supply extreme and closed the loop at the other, from the filter preset to
vmid. Both directions locked with vctrl inside the window (0.489 V and
0.621 V at the end). Read from the tables, the phase error first stayed under
20 ps about 0.50 us (cold search, hot loop) and 0.53 us (hot search, cold
loop) after the standby exit. The bench stopped before printing its figures,
because its edge pairing needed an fb edge near every reference edge. The
first fb edge came 8 to 46 ns after the divider's release, and until then the
PFD saw reference edges alone and pumped vctrl up to 1.06 to 1.16 V, from
which most of the settling time is spent coming back. The preset also let
vctrl fall to 0.42 to 0.45 V as vco_en rose. Both causes are described in the
next two sections.

Oscillator started late on wake
-------------------------------

In standby M30 of the bias cell held vbdeg, the gate bias of M3 and M4, at
ground. On wake the amplitude loop had to charge it from there through its
20 uA second stage and the 1 pF Miller capacitor, while the mirrors' own gate
line was still settling, so the core did not start until 70 to 100 ns after
vco_en rose (70 ns at -40 C and 1.26 V, 83 ns at 27 C, 102 ns at 125 C and
1.14 V). These figures, and those below for the same two faults, come from
200 ns runs of the whole deck with the pump off, the preset on and vco_en
raised by hand, at tt process at those three points (schematic, circuits of
commit 8affb7c with the bias cell before and after the fix). The logic
releases the divider 60 ns after vco_en, so div16 had no clock at its release and the first fb edge came 12 to 48 ns
late. The divider and its timing were not at fault. In standby vbdeg is now
held at pmid (see the next section) by the switch M30 and M38. pmid lies
within 0.1 V of the level that the amplitude loop settles vbdeg to, so the
core starts within 2 ns of vco_en, the amplitude has settled when the
divider is released, and the tank frequency is then within 0.1 % of its
settled value. The first fb edge now comes 3.0 to 3.3 ns after the release
at 27 C and at both extremes, as div16's count gives. The logic's wake length
(WAKE_CYCLES, 5 clk_ctl cycles) is unchanged.

Mid-rail pulled down on wake
----------------------------

The preset switch ties the pump output to the bias cell's vmid, which M7
feeds into R2 (about 14 kohm). M7 mirrored pbias, the gate line of the
threshold reference. In standby the switched gate line of the current
mirrors (pout) is held at vdd, and on wake its 140 um2 of gate is connected
to pbias, which rose by 0.18 to 0.21 V for about 50 ns. M7 nearly turned off,
and vmid, with the preset filter on it, fell to 0.39 to 0.41 V. The switch
itself was not the limit, since its on-resistance is a small part of vmid's
source resistance. M7 now takes its gate from pmid, its own copy of the
threshold reference (M39 to M45 and R16, the same devices as M3 to M6, M9,
M10, M12 and R1), which no switched load touches, so vmid keeps its level
and its corner behaviour. On wake the pump output now rises to 0.66 to 0.70 V
for a few nanoseconds as the tank's common mode comes up through the
varactor slices' coupling capacitors, and is back at vmid within 10 ns. C1
sits within 6 mV of vmid when the preset is released.

Both changes leave the bias cell's levels with vco_en high as they were, so
the oscillator, pump and loop figures stay put. ``signoff sim`` of the lock
and loop benches at tt on the circuits of commit 8affb7c with the bias cell
before and after the fix (schematic and model):

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - phase error in lock (ps)
     - 6.7
     - 6.67
   * - model error (%)
     - 5.1
     - 5.11
   * - power (mW)
     - 14.4
     - 14.45
   * - bandwidth (MHz)
     - 6.63 to 10.42
     - 6.63 to 10.42
   * - phase margin (deg)
     - 58.8
     - 58.8
   * - relock (us)
     - 0.250
     - 0.250
   * - jitter (ps, estimate)
     - 0.199
     - 0.198

The lock figures before the change are those recorded above for the
circuits of 681e9e9. The loop figures before and after it come from the loop
bench with its characterisation runs side by side and its first band
reading repeated (section "Band readings taken too soon after a band
change"), which reads 10.42 MHz at tt with or without the change.

Wake start error larger than the model's (open)
-----------------------------------------------

The relock row of the model starts the loop from the error that a divider
released on a reference edge would give (one divided period plus the
divider delay, a few tens of ps). On transistors the divider is released
about 0.3 ns after a reference edge and div16 sits high in reset, so its
first rising fb edge comes about 3 ns later and fb leads the next reference
edge by 1.2 to 1.8 ns (the wake and drift runs, given in Standby and wake,
section Results). The relock on transistors at tt was 0.39 us against
0.25 us for the model's row, and the model started from the transistor
run's own first edge gave 0.395 us. At ss_hot the transistor wake started
from -1234 ps and stayed under 20 ps from 0.385 us after the wake command,
read from the run's table of offsets, against 0.455 us for the model's row.
The bench stopped there with an error, because the model started from the
same edge had not settled by the end of the run, so that comparison is
missing. Both transistor figures meet the 0.5 us of the specification, but
the model's row does not describe the real start. Not yet mended. The divider's reset state or the release edge would have to put the
first fb edge near the next reference edge, and the model's start would have
to follow it.

The model now starts the relock and the cold start from the loop bench's
first_edge_error_s with both signs, and counts the relock from the wake
command through release_latency_s (Standby and wake, section "Relock in the
model"). The release that puts the first edge near the next reference edge
is still open.

Relock at ss_hot held by the kept band (open)
---------------------------------------------

The relock bound (Standby and wake, section "Relock bound") found no
first-edge error that relocks within 0.45 us at every corner, with the
pump's offset at the offset bench's figures or at +-8 ps. At ss_hot the
bands kept for 6.24 and 6.56 GHz lie 0.27 and 0.28 % off at vmid, and with
the offset at +8 ps the loop needs 0.48 us from the wake command at
6.24 GHz even from a first-edge error of 1 ps, because it settles 8 ps from
the reference and must pull in the band's frequency error inside the 12 ps
left. With the offset within +-4 ps the bound is 50 ps with fb leading and
200 ps with fb lagging. Not yet mended.


Band readings taken too soon after a band change (third bandwidth attempt)
--------------------------------------------------------------------------

The loop bench reads each band's frequency over the last 3 ns of a 15 ns
dwell, and the first point of a run comes straight after the start from band
8's settled levels. Split over three runs side by side, the first reading of
each run came out about 0.05 % (3 MHz) above the same band read later in a
run. The first point of the window-end run was band 1 at the bottom of the
window, which sets the widest bandwidth, so Kvco there was read 1.7 % low.
Each run now visits its first point twice and reads it the second time.
With that, ``signoff sim`` of the ``loop`` bench read 10.42 MHz at tt
(band 1, 0.31 V) against 10.4 MHz, with R1 at 8.2 kohm.

The bandwidth then spans 10.42 / 5.72 = 1.82 over the corners and the serving
bands' window ends, against 1.86 allowed. Most of the spread is Kvco, which
is 20 % steeper in the lower half of the window than in the upper and
follows f^3 from band to band. R1 was first cut to 7.9 kohm with C1 at
13.1 pF (same zero), which gave 6.39 to 9.97 MHz at tt but 5.47 MHz at
ss_hot. R1 is now 8.1 kohm (31.3 um) with C1 at 12.7 pF, which places the
loop gain midway. ``signoff sim`` of ``loop`` with those values, on the
circuits of commit 8affb7c otherwise (schematic, model). Its bias cell
precedes the wake fixes above, which move bw_max at tt by 0.0005 MHz:

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth (MHz)
     - phase margin (deg)
     - relock (us)
   * - tt
     - 6.57 to 10.31
     - 58.6
     - 0.250
   * - ss_hot
     - 5.63 to 9.89
     - 57.7
     - 0.455
   * - ff_cold
     - 6.93 to 8.71
     - 56.0
     - 0.255

Both bandwidth rows are met with 0.5 to 0.9 % to spare. The readings move by
up to 3 MHz (about 2 % of Kvco) when the order of the points in a run
changes, so the margin is smaller than the bench's own repeatability under
such a change, although each run repeats exactly. A band-dependent pump
current, or varactor slices that flatten Kvco over the window, would give
the margin that the row needs.

Window ends read before the varactor slices settle
--------------------------------------------------

With the oscillator runs moved to the oscillator deck and every reading
taken in a chain of bands from a corrected restart of one settling run,
``signoff sim signoff/pll.toml loop`` read bandwidth_high at 10.51 MHz at tt
(band 1, 0.31 V) against 10.4 MHz, where the bench before read 10.31 MHz.
bw_min at ss_hot rose from 5.63 to 6.90 MHz, and ``signoff sim`` of the
``lock`` bench at ss_hot read model_agreement at 21.4 % against 20 % (16.6 %
before). All of these are schematic and model figures from the benches of
commit 5bc6772 on the cells of f4a15ce.

Each varactor slice's gate hangs on 31 kohm of rppd from a ladder tap of 27
to 30 kohm, and these nets settle with a time constant of 20 to 35 ns. A
step of vctrl in band 8 on the oscillator deck (tt, 0.826 to 0.307 V through
100 ohm) gave 91 % of the frequency change within 1.5 ns and the rest over
about 100 ns. A restart from the operating point moves the slice nets by the
rectified swing (about 25 mV) in the same way. The loop bench read each
window end 12 to 15 ns after a 0.51 V step, and the vco bench read the ends
on 10 ns ramps, so both came short of the settled frequency at the ends.

The settled frequencies below come from one transient of the oscillator deck
per corner in band 8, 150 ns at each voltage from rest (uncommitted script,
not a bench). The two benches' points differ slightly in voltage, so each
column is compared at the voltage of the bench named.

.. list-table:: band 8 (GHz)
   :header-rows: 1

   * - reading
     - tt 0.307 V
     - tt 0.567 V
     - tt 0.826 V
     - ss_hot 0.609 V
     - ss_hot 0.71 V
   * - settled, 150 ns
     - 6.25192
     - 6.34412
     - 6.42216
     - 6.2283
     - 6.25609
   * - vco bench of this change (tt), loop bench (ss_hot)
     - 6.25111
     - 6.34407
     - 6.42098
     - 6.22821
     - 6.25611
   * - vco bench before (tt), loop bench before (ss_hot)
     - 6.25906
     - 6.34395
     - 6.41396
     - 6.23001
     - 6.25338

The settling run was lengthened from 90 to 120 ns, because at 90 ns the
slice nets were still 8 mV and the frequency 1.2 MHz from settled at tt. It
now fails when its frequency moves by more than 0.5 MHz over its last 10 ns.
With the quiet varactor bias (10 kohm slice gates, 2 kohm ladder steps) the
slice nets settle within a few ns, and a 120 ns run of the oscillator deck
from rest at tt (band 8, vmid) read 6379.08, 6379.31, 6379.39 and
6379.36 MHz over the 5 ns before 80, 90, 100 and 120 ns. A 100 ns run,
though, still moved by 0.51 MHz over its last 10 ns at
ff_cold_slow_passives (the loop bench through ``benches/corner.sh``), so the
settling run stays at 120 ns.

On the drawn core and bank the 120 ns run itself moved by 0.51 MHz at
ff_cold_slow_passives (commit e32dae1), so that crossing no longer sets the
length. From rest, band 8 at vmid on the joined extraction
(``oscillator.settle`` through ``DRAWN=1 benches/corner.sh``, commit
2345e1a), runs of 90, 100 and 120 ns read the following, and each passed the
0.5 MHz check.

.. list-table::
   :header-rows: 1

   * - corner
     - 90 ns (MHz, V)
     - 100 ns (MHz, V)
     - 120 ns (MHz, V)
   * - tt
     - 6346.54, 0.615
     - 6346.70, 0.621
     - 6346.69, 0.621
   * - ss_hot
     - 6222.21, 0.647
     - 6222.36, 0.647
     - 6222.45, 0.650
   * - ff_cold
     - 6468.50, 0.622
     - 6468.48, 0.594
     - 6468.50, 0.600

Each cell gives the settled frequency and the tank amplitude. The settling
run now lasts 100 ns, which reads within 0.1 MHz and 1 % of amplitude of
the 120 ns run at the three corners and saves about 13 % of each settling
run, six of which run at every corner in CI.

The earlier readings made the tt chord below vmid 8 % shallow (326 against
354 MHz/V) and the ss_hot chord above vmid 16 % shallow (231 against
275 MHz/V). The chains read the settled chords within 1.5 % at tt and 0.2 %
at ss_hot. The bandwidth rows are therefore judged on steeper Kvco than
before, and bandwidth_high is missed at tt. With the settled tuning of the
lock band, the lock bench's model agrees less well with the transistor loop
at ss_hot. There the transistor phase error overshoots to -27 ps and ends at
-12 ps, while the model's falls to its static offset of 19 ps without
overshoot. The cause of that has not been traced. Both misses are open. The
loop gain has to be centred again on settled readings (review A2-4), on the
ladder and slice resistors that review A2-2 changes, which also set this
time constant.

Note that near the loop's crossover the slices follow only part of a vctrl
change, so the settled Kvco that the model takes overstates the loop gain
there by up to the 9 % that settles slowly. The model does not carry this
yet.

Loop centred on settled readings
--------------------------------

The quiet varactor bias and vmid on the pump window (Bias design failures)
moved the loop's operating points. ``signoff sim`` of the ``loop`` bench of
commit 5bc6772 on the cells of 2adebe8 (filter with R1 8.1 kohm and C1
12.7 pF) read 7.06 to 10.80 MHz at tt, 7.52 to 11.08 MHz at ss_hot and 7.00
to 10.00 MHz at ff_cold, with 56.8 deg of phase margin at ss_hot and 55.6 deg
at ff_cold (model, schematic). bandwidth_high was missed at tt and ss_hot.
The bandwidth over every serving point of the three corners now spans 1.58
times, against 1.83 before, mostly because vmid sits in the middle of the
narrow ss_hot window (0.522 V in 0.32 to 0.71 V, 0.609 V before), so the
window ends of a band no longer sit on its steep and its flat side. The
slices were therefore left as they are.

The loop gain was then centred with the model on those three
characterisations, scaling R1 and C1 of the fitted filter and its measured
response by the same ratios. Lowering R1 alone took the margin at the
lowest Kvco (band 15 at 0.93 V, ff_cold) under 57 deg, so C1 was raised as
well, which moves the zero down. R1 is 7.2 kohm (1 um by 27.9 um) and C1
17.9 pF (100 um by 119 um). The same bench at the three corners on the
cells of this change gave:

.. list-table::
   :header-rows: 1

   * - figure (model, schematic)
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - bandwidth, least (MHz)
     - 6.10
     - 6.60
     - 6.03
     - at least 5.6
   * - bandwidth, most (MHz)
     - 9.21
     - 9.67
     - 8.57
     - at most 10.4
   * - phase margin, least (deg)
     - 62.9
     - 61.3
     - 59.6
     - at least 55
   * - relock (us)
     - 0.360
     - 0.281
     - 0.276
     - at most 0.5

Over the three corners the bandwidth spans 6.03 to 9.67 MHz (1.60 times),
which leaves 7.6 % on bandwidth_low, 7.0 % on bandwidth_high and 4.6 deg on
phase_margin. The lower zero slows the relock at tt from 0.26 to 0.36 us.


Length of the closed transistor run
-----------------------------------

The lock bench ran the whole transistor deck for 90 reference cycles and
judged the phase error over the last 20. In the CI run of commit e32dae1 the
error came within 25 ps of its end value by about cycle 30 at every corner,
and the largest difference from the model fell at cycles 3 (tt), 16 (ss_hot)
and 11 (ff_cold). Read from the same runs, the last 20 of 60 cycles give a
phase error of 20.4, 13.1 and 23.0 ps against 18.1, 14.4 and 14.0 ps over the
last 20 of 90, and the model error is unchanged. The run now lasts 60
cycles, which takes a third off the longest simulation in CI, because the CI
run took 182.8 minutes of processor time against 150.

Lock start lost with the release on the reference
-------------------------------------------------

The lock bench used to find div16's first fb edge in a run without the
reference and then start the reference so that fb lagged its first edge by
300 ps. With ``div_release`` div16 leaves reset only on a reference edge, so
that run gave no fb edge. Started straight from the release, the first
schematic run at tt began 17 ps from the reference, which missed
``lock_start_error`` (at least 200 ps) and put the model 39 % from the
transistors. The bench now finds the first fb edge with the reference
running, then moves the reference edge that the PFD compares first, and
every edge after it, so that fb lags by 300 ps at the PFD's pins. A run of
the lock bench at tt on the release before its output was retimed, and
before the pump's dn turn-off was changed, gave 299.8 ps at the start,
0.9 ps in lock and the model within 7.8 %.
