Bias
====

Start-up kick overshoot
-----------------------

With the start-up device pulling ``pbias`` to vss, ``ib_cp`` overshot by up
to 98 % at ff_cold when ``en`` rose. The kick stayed on until ``vref`` crossed
the detector threshold, and by then ``pbias`` had been pulled well below its
operating point. The kick device now has its source on ``vref``, so its
current flows into R1 and fades as ``vref`` rises. The overshoot on wake is
now at most 2.5 % (ff_cold).

Slow wake from standby
----------------------

After the kick was made self-limiting, ``ib_cp`` needed 100 to 190 ns to reach
95 % after ``en`` rose. About 2.5 pF hung on ``pbias`` (mirror devices 2 um
long and a 1 pF decoupling capacitor), and the start-up pull-up gave only
0.2 uA. The mirrors were shortened to 1 um at the same W/L, the capacitor was
removed and the pull-up was raised to about 2 uA. Wake now takes 25 to 35 ns
over the three corners, at the cost of a supply sensitivity of about
+-0.7 %.

Replica amplifier offset
------------------------

The first replica amplifier was a single stage whose output was ``vbdeg``
itself. At ``vbdeg`` near 0.78 V its output-side input device was left with
0.1 V across it, and the two replica sources differed by 21 mV, about 20 %
of the replica current. A PMOS follower after the amplifier helped only near
0.8 V. At the 0.6 V placeholder the amplifier output sat far below its
mirror, and the offset grew to 10 to 30 mV. The amplifier is now two stages,
and the second-stage NMOS runs at the current density of the mirror diode,
so the first stage is balanced at any ``vbdeg``. The offset is under 0.5 mV
at the corners and at the crossings of temperature and supply.

Replica loop phase margin
-------------------------

The first two-stage amplifier rang for several hundred nanoseconds after a
2 uA step into ``vbdeg``, and its loop gain showed about 10 degrees of phase
margin. The 4 um long mirror and second-stage devices put about 0.9 pF on
the mirror node, which made a pole near 40 MHz. The mirror and the pair were
shortened to 1 um, and the Miller resistor was raised to 5 kohm. The margin
is now 68 to 94 degrees with at least 7 dB of gain margin over the corners.

Trapezoidal ringing in the testbench
------------------------------------

After the wake step, the current through the 0 V source in series with each
load diode alternated by about 0.7 uA from one time step to the next, which
made point measurements of ``ib_cp`` unreliable. This is the known ringing
of the trapezoidal rule on a capacitive node. The testbench uses
``xmu=0.45``, which damps it.

Preset switch miswired in the testbench
---------------------------------------

The first run could not measure the settling of ``vmid``. In the load, the
NMOS preset switch had its gate and source terminals swapped, so the 15 pF
capacitor never charged. The terminals were corrected.

Replica with narrow fingers
---------------------------

A 1/32 copy of one half of the oscillator stack needs an M3 copy of 0.25 um,
against fingers of 2 um in the core. A DC comparison at the same bias showed
that single fingers of 0.25 to 1 um carry 6 to 23 % less current per um than
the core's M3, and that the error at 0.25 um moves from 6 % at ff_cold to 23 %
at ss_hot. The core current would have followed that error. The replica is
now a 1/4 copy built from the core's own finger widths (M1 16 um in 8
fingers, M3 one 2 um finger, header 8 um in 2 fingers), and the reference
branch beside it is a 1/32 copy of M1 with a whole finger.

Reference sink below the replica
--------------------------------

The first reference sink was 7/8 of M6 and should have set 1.12 mA in the
core, but the core drew 1.01 mA at tt. Both devices run near weak inversion
at the zero-TC gate voltage, and the sink sits about 0.2 V lower in drain
voltage than M6, so drain-induced barrier lowering cost it about 4 %, and the
narrower device lost another 2 %. The sink was widened to 3.8 um on the
measured core current. The core now draws 1.05 to 1.19 mA over the three
corners.

Second transient in the oscillator testbench
--------------------------------------------

In the testbench with the oscillator as load, the second transient of the
same run (band 15) started from a wrong operating point, with the ladder taps
near -2 V and the core almost off, although the same band run alone was
correct. The circuit is now reset before each band.

Core current held instead of the amplitude
------------------------------------------

With the coil's temperature coefficient in place, the replica loop that held
the core's DC current gave a single-ended swing of 0.52 V in band 0 at ff_cold
and 0.16 V in band 15 at ss_hot, with 1.70 V on the off bank switch at
ff_cold. No current suits both ends, because the coil's Q moves from about
13.5 to 7.2 over temperature. The replica was replaced by a peak detector on
the tank (two NMOS followers on a 0.3 pF hold capacitor) compared against a
common-mode copy of the same devices, and an amplifier sets ``vbdeg`` so
that the detector output stays a fixed voltage above the copy. The
reference is 10 uA through rppd, so it does not follow the resistor corner.

Detector sink in triode
-----------------------

The first detector level shift dropped 0.52 V below the follower sources,
which left the sink device with 0.12 V across it, and the loop settled at
0.49 V of swing instead of about 0.33 V. The shift was cut to 0.26 V, of
which 0.16 V is the amplitude reference.

Relaxation with a smaller Miller capacitor
------------------------------------------

Cutting the Miller capacitor from 1 pF to 0.4 pF to speed up the loop made
it relax: the core stopped, restarted and overshot every 20 to 40 ns at tt
and ff_cold. The amplitude falls to zero within a few cycles when ``vbdeg``
drops below the start-up level, so the loop cannot be run much faster than
the tank's start-up. The capacitor stays at 1 pF.

Start-up from a settled bias
----------------------------

A testbench that started with ``vco_en`` already high put ``vbdeg`` at the
supply before the oscillation began. In band 0 at ff_cold the core then drew
6.9 mA, the tank peaked at 2.1 V and the transient stopped with a time step
too small at ``vctrl``. In use the core always wakes from standby, so the
testbenches now raise ``vco_en`` at 1 ns with ``vbdeg`` cleared to vss.

Wake overshoot
--------------

Holding ``vbdeg`` at ``vmid`` in standby let the core start while the tank's
common mode was still rising, before the amplifier had come out of standby.
In band 0 at ff_cold the tank node peaked at 1.86 V and a bank switch saw
2.5 V for about 25 ns. ``vbdeg`` is cleared to vss in standby again. The
core then starts about 65 ns after wake, but ``vbdeg`` has passed the
start-up level by then, and the swing still overshoots to 0.6 V for about
15 ns (1.76 V on a bank switch) before the loop pulls it back to 0.30 V.
This overshoot is not yet removed. The amplifier slews ``vbdeg`` at about
17 mV/ns through its 1 pF Miller capacitor, and the loop cannot simply be
made faster (see the relaxation note above).

Amplitude ringing after a wake
------------------------------

The loop bench now measures the oscillator's start in the lock band, from
the standby levels of the bias with ``vco_en`` raised at 1 ns and the
filter preset (``oscillator_start``, 80 ns at 24 steps a tank cycle). The
tank's differential envelope does not settle monotonically. At
tt it rises to 1.20 V by 25 ns, falls to 0.46 V at 55 ns and recovers to
0.65 V at 75 ns. At ss_hot it starts at 0.33 V, peaks at 0.71 V at 35 ns
and settles near 0.57 V. At ff_cold it peaks at 1.55 V at 20 ns, collapses
to 0.35 V at 55 ns and recovers to about 0.6 V. The start time (the
envelope within 10 % of its last 2 ns) is therefore 66, 44 and 72 ns at tt,
ss_hot and ff_cold (runs of the loop bench's oscillator start on the whole
deck, commit 3d5f6e4's circuits, schematic blocks with the drawn core and
bank extracted). A 30 ns run first used for this figure stopped at ss_hot
and ff_cold because the envelope was still moving.

The start now runs on ``oscillator_wake``, which is pll_top without the PFD
and the reference path, since in standby those load neither the tank nor
clk_half. div16 and the release stay in, held in standby, because they are
clk_half's load. On the circuits of commit 13dd481 both decks give a start
time of 65.99, 44.36 and 72.29 ns at tt, ss_hot and ff_cold, the same to
within 0.1 ps, and the smaller deck takes about a fifth less time (runs of
the start alone, schematic blocks with the drawn core and bank extracted).

The amplitude loop slews ``vbdeg`` slowly (see Wake overshoot), so after a
wake it overshoots and undershoots before it holds. The model adds the part
of the start time beyond the 60 ns before the release (12 ns at ff_cold)
to relock. The loop's settling and a start that holds the swing within a
few percent belong with the bias rework for the power-up stress (review
A3-3), which is not built yet.

Mid-rail level following the supply
-----------------------------------

``vmid`` came from a resistor divider and sat at 0.458 of the supply. It is
now 40 uA from the reference into rppd, so it no longer follows the supply or
the resistor corner. The reference and ``vmid`` stay on in standby, because
the pump presets the filter to ``vmid`` there. The reference voltage still
follows the MOS threshold, so ``vmid`` is 0.53 V at ff_cold, 0.57 V at tt and
0.61 V at ss_hot.

Reference voltage following the threshold and its own current
-------------------------------------------------------------

The pump reference is the gate-source voltage of M6 (``vref``) across R1,
mirrored to ``ib_cp``. R1 and the loop filter's R1 are both rppd, and the
ratio of a filter-like rppd (1 um by 30 um, as in ``bias.sp``) to the
reference's R1 is 0.339 at every sign-off corner and crossing, so the
resistor corner cancels as intended. Icp x R1 therefore follows ``vref``
alone, and so does ``vmid`` (1.24 ``vref``). A DC operating point of the cell
with the circuits of 8affb7c gives:

.. list-table::
   :header-rows: 1

   * - corner
     - vref (mV)
     - reference R1 (kohm)
     - ib_cp (uA)
     - Icp x R1 (mV)
   * - tt
     - 449.4
     - 22.9
     - 19.9
     - 155.0
   * - ss_cold
     - 485.6
     - 25.0
     - 19.5
     - 165.4
   * - ss_hot
     - 486.5
     - 25.7
     - 19.1
     - 166.2
   * - ss_hot_fast_passives
     - 529.2
     - 21.0
     - 25.2
     - 179.9
   * - ff_cold
     - 414.2
     - 20.5
     - 20.8
     - 144.8
   * - ff_hot_low
     - 413.7
     - 21.0
     - 20.1
     - 143.3
   * - ff_cold_slow_passives
     - 390.7
     - 25.0
     - 16.2
     - 137.1

M6 runs at its zero-TC point, so ``vref`` hardly moves with temperature at
one process (485.6 and 486.5 mV at ss_cold and ss_hot). It follows the MOS
threshold, and because M6 is in strong inversion it also rises by 90 to
150 mV per e-fold of its own current (ff_cold and ss_hot). When the passives lie opposite to the
transistors, the resistor moves the current and the current moves ``vref``
the same way as the threshold does. The pump current was not made to follow
Kvco, which the cell has no input for.

At ff_cold_slow_passives the loop still holds (bandwidth 6.65 to 9.01 MHz,
margin 61.8 deg). At ss_hot_fast_passives the loop bench stops before it
characterises the loop. ``vmid`` is 0.658 V there and the pump runs at
435 uA up and 451 uA down, and the pump buffer's error at ``vmid`` is
22.4 mV against the bench's 20 mV. The buffer stays within 20 mV only from
0.33 to 0.64 V at that crossing. The bandwidth and margin there are not
known.

The fix is a reference voltage that follows neither the threshold nor its
own current, for example a current-mode sum of a base-emitter voltage and a
PTAT term from the kit's npn13G2 into rppd in place of M6. It moves ``vmid``
and every bias current at the sign-off corners as well, so the oscillator,
drift and loop benches must be run again with it. It is not built yet.

Varactor bias noise
-------------------

The phase-noise estimate of the oscillator bench counts the pair, the
degeneration devices and the coil, but not the varactor bias network. A trial
run at tt (band 7, vctrl 0.58 V) gave 176 and 207 MHz/V for two slices whose
bias lines were stepped by 20 mV. With 31 kohm on each slice gate and 27 to
30 kohm behind the three lower ladder taps, their thermal noise alone came to
about -105.6 dBc/Hz at 1 MHz, against -111.1 dBc/Hz for the sources counted.

The ladder ran 10 uA through six 20 kohm steps, and each slice gate hung on
30.6 kohm of rppd (0.5 um by 60 um). The taps cannot be decoupled, because the
ladder is switched with ``vco_en`` and any corner low enough to filter 1 MHz
would leave the taps low for about a microsecond after a wake.

The ladder now has 2.0 kohm steps (rppd 2 um by 15.23 um, 100 uA), still from
``vdd`` through M15, so every tap stays proportional to the supply. M15 is
40 um wide and drops 5 mV. Nothing is placed on the taps. The slice gate
resistors (RVP1 to RVN5 in ``vco_core``) are 10.07 kohm (0.5 um by 19.56 um),
and the slice loads in ``bias.sp`` were changed to match. The coupling
capacitors are unchanged.

Sensitivity of the tank frequency to each slice line, from one transient at
tt, band 7, vctrl 0.58 V on the cells of commit d4bb084. The run was a one-off
script through ``benches/corner.sh tt FOLDER`` and is not kept. It started
from the levels of ``settle()`` in ``benches/oscillator.py``, put a 20 mV step
source in series with each slice line at the oscillator's input, raised the
lines one after the other from 1 to 5 and lowered them from 5 to 1, and read
the frequency over 6 ns starting 3 ns after each step. Each figure is the mean
of the rise and the fall.

.. list-table::
   :header-rows: 1

   * - slice line
     - vbv1
     - vbv2
     - vbv3
     - vbv4
     - vbv5
   * - tap voltage at tt (V)
     - 0.398
     - 0.597
     - 0.797
     - 0.996
     - 1.195
   * - sensitivity (MHz/V)
     - -4.8
     - -3.7
     - -87.3
     - -146.5
     - -94.9
   * - rise / fall, for the repeatability (MHz/V)
     - -5.9 / -3.6
     - -0.5 / -6.8
     - -85.0 / -89.7
     - -150.4 / -142.7
     - -100.9 / -88.9

The five sensitivities add up to 337 MHz/V, inside the 181 to 393 MHz/V that
the datasheet gives for Kvco over the window at tt. The trial's 176 and
207 MHz/V were not reproduced, and the largest here is 146.5 MHz/V. The same
run on the cells before the change drifted by 3.4 MHz over its length, so its
steps were not used. Two further runs of the same kind read the frequency over
8 ns starting 12 ns after each step. On the cells of commit d4bb084 this gave
-4.1, -4.1, -89.8, -149.4 and -93.5 MHz/V (341 MHz/V in all), with rise and
fall within 0.5 MHz/V of each other on vbv2 to vbv5. On the cells of commit
f4a15ce it still drifted by 2.8 MHz, and rise and fall differed by up to
61 MHz/V (vbv1), so the old run is not spoilt by the settling after each step
alone. The cause of that drift was not found. The sensitivities follow the tap
voltages, which are unchanged, and hardly the gate resistors, so the figures
of the table above are used for both estimates below. The means of the second
run on the old cells (-37.3, -10.3, -77.4, -132.2 and -96.2 MHz/V) give the
same sum before the change (-109.0 dBc/Hz), and the second run on the new
cells gives -116.1 dBc/Hz after it.

Phase noise at 1 MHz from these resistors, worked by hand with L = K^2 * 4kTR
/ (2 * f^2) for each independent resistor at 27 C. This is an estimate. A gate
resistor moves one side of its slice, which carries half of the slice's
capacitance, so it is taken with K/2, and the two sides of a slice are
independent. A ladder resistor moves every tap at once: a noise voltage e in
step j changes a tap below it by e(6-n)/6 and a tap above it by -en/6 (n the
tap's position in steps from vss), and K for that resistor is the sum of each
tap's sensitivity times its change per volt of e. M15 (about 50 ohm, 0.4 % of
the ladder) is left out.

.. list-table::
   :header-rows: 1

   * - source (dBc/Hz at 1 MHz, estimate)
     - before (20 kohm steps, 30.6 kohm gates)
     - after (2.0 kohm steps, 10.07 kohm gates)
   * - ladder, six resistors
     - -111.1
     - -121.0
   * - slice gate resistors, ten
     - -113.2
     - -118.0
   * - sum
     - -109.0
     - -116.2

Treating each tap instead as an independent source of its own Thevenin
resistance would give 2.2 dB less for the ladder. Added to the -111.1 dBc/Hz
counted by the bench, the sum is about -106.9 dBc/Hz before and -109.9 dBc/Hz
after.

Start-up gain of the core (``benches/ngspice.sh benches/core_startup.sp
CORNER``, row ``core_startup``, at least 2). The figures before are the same
deck with the 60 um gate resistors put back into the netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - after (commit d4bb084)
   * - tt
     - 5.20
     - 4.79
   * - ss_hot
     - 2.63
     - 2.48
   * - ff_cold
     - 8.54
     - 7.64
   * - ss_cold
     - 5.66
     - 5.13
   * - ff_hot_low
     - 3.39
     - 3.17
   * - ss_hot_fast_passives
     - 2.67
     - 2.49
   * - ff_cold_slow_passives
     - 8.68
     - 7.90

The tank's loss conductance at tt rises from 1503 to 1632 uS (8.6 %). In
``bias.sp`` at tt the first tap now reaches 99 % 12.2 ns after the wake
instead of 95.8 ns (commit d4bb084 against f4a15ce). The cell's supply power
rises by 107 uW with the ladder alone (332.7 to 440.1 uW at tt). The bias
figures with the vmid replica of the next section are given there.

The shorter gate resistors also raise the frequency. At tt, band 7 and 0.58 V,
the oscillator runs at 6.434 GHz with the new gate resistors and 6.397 GHz
with the old ones and the new ladder (``settle()`` and ``frequency()`` of
``benches/oscillator.py``, one-off runs). The kit's rppd carries 5.8 fF to the
substrate at 0.5 um by 60 um and 2.0 fF at 19.56 um, and that capacitance sat
on each of the ten gate nodes. The oscillator bench (band coverage, overlap,
drift hold, phase noise) has not been run on the new cells.

The vco bench now measures these sensitivities and counts this noise itself
(datasheet, Closed loop and model). Each slice's two gates are pushed together
by 2 uA a gate from the bench deck, and the frequency is fitted to the mean
level of each slice's gates, so each gate takes half of its slice's
sensitivity. The M3/M4 gates are taken the same way. This split was checked
once at tt (band 7, vctrl 0.579 V, drawn core and bank, cells of commit
bc447a8) in a separate run of the same kind that pushed one gate alone beside
its pair: vp3 alone gave 1.01 times half of slice 3 (-51.3 against
-101.3 MHz/V), vn4 alone 1.24 times half of slice 4 (-62.0 against
-100.0 MHz/V) and gp alone 1.01 times half of the M3/M4 gates (71.2 against
141.2 MHz/V), with 51 kHz rms left in the fit. The run was a one-off script
through ``benches/corner.sh tt FOLDER`` calling ``sensitivity_run()`` and
``fit_sensitivities()`` of ``benches/isf.py`` with those six groups, and is
not kept. Its slice 3 figure, read as the whole change while the slice alone
is pushed, is 1.7 times the bench's (-58.2 MHz/V), where the fit over all ten
groups separates slice 3 from the slices that move with it. The bench's
figures for slices 3 to 5 (-58.2, -108.7 and -56.9 MHz/V) are also lower
than those of the hand estimate above. Taking slice 3 at the separate run's
figure would raise the slice gates' part by about 1.4 dB (the sum of the
squared sensitivities of the five slices) and the total at tt by under
0.2 dB.

vmid off the window centre
--------------------------

The loop bench takes the pump's window as the contiguous range around ``vmid``
where up and down agree within 5 % and ``cp_ota`` holds the dummy within 20 mV
(``pump_static`` and ``pump_window`` in ``benches/pll.py``). ``vmid`` was 1.24
times the threshold-referenced ``vref`` and did not follow that window. At
ss_hot_fast_passives ``vmid`` sat outside it and the bench stopped.

In the idle pump both currents flow into the dummy, so the buffer's error is
the difference of up and down divided by its transconductance, plus at most
5 mV of its own offset. The error is flat in the middle of the window and
steep at its ends, so the centre is set by the two ends alone. At the corners
and crossings the window ends where up exceeds down by 3.7 to 5.0 % and where
down exceeds up by 2.1 to 3.3 %. The buffer's 20 mV sets both ends except at
ff_cold and ff_cold_slow_passives, where the 5 % match sets the low end. The
threshold of M6 follows none of this.

``vmid`` now comes from a replica of the pump's output stack, fed from
``pmid`` only, so it stays on in standby, and nothing of it hangs on ``pout``,
which is connected on wake. M46 gives 20 uA, as ``ib_cp``, into copies of the
pump's reference diode (M47, R17) and of one finger each of its source
reference (M48, R18, M49, R19). Two edge nodes each carry one finger of the up
source and one of the down sink with 18 times their degeneration resistors and
switches scaled to 1/18, a 1/18 slice of the pump. The low edge also sinks
1/20 of the replica current (M60) and the high edge is fed 1/30 of it (M63),
so each settles where up and down differ by that share. A PMOS-input and an
NMOS-input two-stage buffer follow the two edges, and two 30 kohm resistors
take their mean to ``vmid``, which therefore has 15 kohm of source resistance
as before. The old branch (M7 and R2) is removed.

Three choices set the replica's accuracy. A 0.44 um finger of the down switch
at minimum length, the straight 1/18 of MWD, carried 0.6 to 4.3 % less than
1/18 of the pump's sink over the corners, through the narrow-width effect, and
with it the mean of the edges lay 13 to 49 mV above the window centre in a
trial netlist with ideal offset currents. A 0.6 um by 0.16 um switch matches
within 0.4 % at every corner and crossing between 0.3 and 0.8 V. The replica
resistors are 1 um wide with lengths set for the ratios, which hold within
0.7 %. The two offset shares were chosen with ideal current sources in a trial
netlist, where 1/20 and 1/30 left the mean of the edges within 7 mV of the
window centre at every corner.

Window and ``vmid`` with the bias cell feeding the pump exactly as
``pump_static`` does, from a one-off script that imports ``pump_static`` from
``benches/pll.py``, run as ``benches/corner.sh CORNER FOLDER python3 SCRIPT``
and not kept. The window ends are those of ``pump_window`` on the bench's
10 mV grid, and the centre is their mean. Before means the cells of commit
f4a15ce, after the cells of commit 0ac3485 (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - vmid before (V)
     - window before (V)
     - vmid - centre before (mV)
     - vmid after (V)
     - window after (V)
     - vmid - centre after (mV)
   * - tt
     - 0.567
     - 0.31 to 0.82
     - 2.4
     - 0.564
     - 0.31 to 0.82
     - -0.6
   * - ss_hot
     - 0.609
     - 0.32 to 0.71
     - 93.7
     - 0.522
     - 0.32 to 0.71
     - 7.4
   * - ff_cold
     - 0.530
     - 0.36 to 0.93
     - -114.9
     - 0.649
     - 0.36 to 0.93
     - 4.3
   * - ss_cold
     - 0.605
     - 0.23 to 0.73
     - 124.9
     - 0.486
     - 0.23 to 0.73
     - 5.7
   * - ff_hot_low
     - 0.525
     - 0.39 to 0.77
     - -55.3
     - 0.569
     - 0.39 to 0.77
     - -10.6
   * - ss_hot_fast_passives
     - 0.658
     - none, the buffer misses at vmid
     - 172, from the centre of the window after
     - 0.486
     - 0.33 to 0.64
     - 0.8
   * - ff_cold_slow_passives
     - 0.502
     - 0.39 to 0.96
     - -173.0
     - 0.680
     - 0.39 to 0.96
     - 4.5

With the ends interpolated to the 5 % and 20 mV limits instead, ``vmid`` lies
-6.7 to 8.9 mV from the centre after the change. The window itself does not
move, since the pump and its references are unchanged. ``vmid`` also follows
the window with the supply and temperature at tt process: 0.519 and 0.616 V at
1.14 and 1.26 V and 27 C (centres 0.518 and 0.615 V), 0.611 V at -40 C and
1.26 V and 0.544 V at 125 C and 1.14 V (centres 0.608 and 0.543 V). Before the
change the last two were 0.572 and 0.565 V.

``benches/ngspice.sh benches/bias.sp CORNER`` on the cells of commit 0ac3485
(quiet tank, outputs into their loads):

.. list-table::
   :header-rows: 1

   * - figure
     - tt before (f4a15ce)
     - tt
     - ss_hot
     - ff_cold
   * - vmid (V)
     - 0.567
     - 0.564
     - 0.522
     - 0.649
   * - vmid at 1.14 / 1.26 V (V)
     - 0.563 / 0.571
     - 0.519 / 0.616
     - 0.522 / 0.607
     - 0.538 / 0.649
   * - ib_cp (uA)
     - 19.9
     - 19.9
     - 19.1
     - 20.8
   * - supply power (uW)
     - 332.7
     - 535.9
     - 467.1
     - 615.0
   * - standby power (uW)
     - 154.1
     - 249.9
     - 220.0
     - 283.8
   * - preset filter at 99 % of vmid after power-up (ns)
     - 1025
     - 1135
     - 1413
     - 920
   * - ib_cp at 95 % after the wake (ns)
     - 63.1
     - 63.5
     - 84.2
     - 49.4
   * - vbdeg at 99 % after the wake (ns)
     - 93.8
     - 94.0
     - 121.9
     - 71.4
   * - vbv1 at 99 % after the wake (ns)
     - 95.8
     - 12.5
     - 15.3
     - 10.2

Every run printed ``meas_failures = 0``. The budget of the bias cell is 0.7 mW
at tt. A 5 uA step into ``vmid``, with and without 13 pF behind a preset
switch, settled without ringing at tt, ss_hot and ff_cold (one-off
transients). A one-off copy of ``bias.sp`` with four measurements added, run
on the same cells, showed that ``vmid`` with the preset filter on it never
fell below its operating level from 0.1 us after standby entry to the end of
the run. It was at most 10.0, 17.1 and 5.5 mV above it (tt, ss_hot, ff_cold)
just after standby entry, and at most 3.7, 3.1 and 4.4 mV above it in the
first 0.5 us after the wake. Not run on these cells: the loop bench, whose printed
``vmid_offset_mv`` is the committed check of this, the oscillator bench and
its drift row, ``make wake`` and ``make crossings``, and any mismatch samples.
The replica's edges move by 2 to 4 mV for each 0.1 % of error between its up
and down currents, so its mismatch has not been bounded.
