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
