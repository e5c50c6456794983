Oscillator design failures
==========================

Coil coupling with the wrong sign
---------------------------------

The first core did not oscillate. An AC run of the tank showed a differential
inductance well under the intended value and no resonance in the band. Both
halves of the coil model were written from the outer terminal towards the
centre tap, so the mutual inductance subtracted and the differential
inductance was L(1 - k) instead of L(1 + k). The halves are now written in
series from one terminal to the other, so the flux adds for the differential
mode.

First cut far above the band
----------------------------

With the coupling fixed the core ran at 7.3 to 10.9 GHz, because the fixed
capacitance on each tank node was about 0.22 pF where the plan needs about
0.55 pF. By hand estimate a 1.2 nH coil of Q 10 would also have given only
about 0.3 V of swing on the core budget. The coil was raised to 2.0 nH, a fixed differential cap_cmim was
added across the tank, and the bank capacitors were halved.

Start-up lost in the lowest band
--------------------------------

With the full coupling of the tank onto the gates of M3 and M4, the core
current grew two to three times from its DC value once the swing built up.
Lowering vbdeg to hold the swing then left too little gm at the DC point, and
the core did not start in band 15, where the bank switches load the tank most.
The gate coupling was cut to about 0.4 of the swing with a small cap_cmim, M3
and M4 were narrowed to run at a higher overdrive, M1 and M2 were widened to
64 um, C_F was raised to 2 pF and the bank switches were doubled. The DC and
running currents now differ by about 20 %, and band 15 starts at tt, ss_hot
and ff_cold.

Uneven band steps
-----------------

With exactly binary bank capacitors the steps at the carries into bits 2 and
3 were 0.9 % and 1.0 %, against 0.55 % for the LSB. The switch and resistor
parasitics do not scale with the bit weight, so the LSB is relatively less
effective. The capacitors are now 12, 22, 41 and 80 fF, which evens the steps.

Frequency drift after start-up
------------------------------

The first frequency reading after start-up came out up to 5 % off in some
bands. The gate bias networks of M3, M4 and the varactors (about 30 kohm with
their coupling capacitors) settle for several nanoseconds after the core
current and the centre tap voltage change at start-up. Without a kick the
core starts from numerical noise and takes a few nanoseconds longer. The
testbench now lets the core run 14 ns before the first reading.

Band sweep results depending on run order
-----------------------------------------

The first sweep set the band code with alter between transient runs. At
ss_hot and ff_cold every run after the first gave a different frequency from
a fresh deck with the same code, and at ff_cold most bands did not start. The
first band looked like an outlier with a 1.45 % step. The testbench now sets
the code with alterparam and reloads the deck with reset before each band, and
a repeated code gives the same frequency whatever the order.

Bands placed for the converter load
-----------------------------------

With the final loads (25 fF of divider and output stage gate on each tank
node, and the amplitude detector) the top band reached only 6.59 GHz at
ss_hot, 0.5 % above 6.56 GHz, while the bottom band reached 6.12 GHz at
ff_cold. The fixed tank capacitor was set to 8.1 um square (98 fF), which
centres the two margins.

Band step over 0.8 % at ss_hot
------------------------------

In the top bands at ss_hot the LSB step was 0.82 % and the step into bit 1
0.77 %, because a fixed capacitance step is a larger fraction of the smaller
total there. The bit 0 and bit 1 capacitors were cut by about 6 % (2.75 and
3.74 um square). The carry into bit 2 then came to 0.80 %, so bit 2 was cut
by 2 % (5.18 um square).

Control steps measured one step late
------------------------------------

The first sweep measured each frequency in the window after its control
step, so the 0.35 V figure was that of 0.45 V and the 0.75 V step was read
twice. The windows now end where each step ends.

Stress read as zero
-------------------

The stress figure of the first sweep was 2e-7 V. In an ngspice control
block ``>`` redirects output to a file, so ``time > 140n`` wrote a file named
``140n`` and gave an empty mask. The comparison now uses ``gt``.

Time step of the oscillator runs
--------------------------------

The oscillator runs took most of the processor time of a CI run, and at 50
steps a cycle each reading cost more than its accuracy needed. The
trapezoidal rule makes an LC tank run slow by about (2 pi f h)^2 / 12, so the
time step sets a known frequency error. One settling run at tt (band 8,
vctrl 0.564 V, cells of commit d61dfec) fed four runs of the same chain of
bands 8 to 15, which differed only in the step. The error is taken against
the value extrapolated from 100 and 50 steps a cycle (6.3882 GHz in band 8).

.. list-table::
   :header-rows: 1

   * - steps a cycle
     - band 8 (GHz)
     - band 15 (GHz)
     - error in band 8 (%)
     - run time (s)
   * - 100
     - 6.3860
     - 6.1178
     - -0.03
     - 69
   * - 50
     - 6.3796
     - 6.1121
     - -0.13
     - 37
   * - 36
     - 6.3717
     - 6.1052
     - -0.26
     - 28
   * - 28
     - 6.3622
     - 6.0966
     - -0.41
     - 23

The error grows with the square of the step as expected and moves every band
alike, so the band steps and the gain change by under 1 %. The oscillator
runs and the closed transistor loop now take 36 steps a cycle. Every tank
frequency that the benches print therefore reads about 0.26 % (17 MHz) below
the continuous-time value, which the range, overlap and drift rows carry
with far more margin, and the model's tuning comes from runs at the same
step as the transistor loop that it is compared with. At 36 steps a device
peak falls at most 0.4 % of the swing between two samples, about 1 mV of
stress. The divider margin search keeps 50 steps a cycle of its own input.

The impulse-sensitivity runs had 200 steps a cycle. From one settling run
at tt (band 8, 0.564 V) the estimate at 1 MHz was -111.08 dBc/Hz at 200,
-111.11 at 100 and -111.14 at 70 steps a cycle, and the two runs took 153,
80 and 59 s. They took 100 steps a cycle until the flow of the control logic
joined CI, and now take 70. On the drawn core at tt (band 7, 0.564 V, loop
bench) the estimate moved from -111.262 to -111.297 dBc/Hz and the jitter
estimate by 0.05 %, and the pair of runs took 46 s against 66 s.

Phase-noise rows left unmeasured
--------------------------------

When the impulse-sensitivity run moved into the loop bench alone to save CI
time, the vco bench stopped printing ``pn_1mhz_dbc`` and ``fom_db``, and the
stretch rows ``vco_phase_noise`` and ``vco_fom``, which read those figures
from the vco bench, were reported as not measured in the CI run of commit
99c32f5. The vco bench runs the estimate again at its lock point, beside the
held run, which added 53 s of processor time at tt (631 s against 579 s,
``make vco``, schematic). The loop bench keeps its own run for the jitter,
because benches share no results.

Bias node steps read with their tails
-------------------------------------

The first run of the bias node sensitivities raised the ten node groups one
after another and lowered them in reverse, 2 ns a step, and fitted the
frequency to the group levels with a straight drift. At tt (band 7, vctrl
0.579 V) the fit left 344 kHz rms. A push on the slice gates decays over
several nanoseconds and a push on the centre tap (1 mA) moved the amplitude
loop, so every level still moved when the next group was read. The bench now
pushes one group at a time with a rest window after each, 0.3 mA on the
centre tap and 5 uA on each bias current line, fits the frequency to every
group's level in every window with a cubic drift, and reads the frequency
from a straight-line fit to every zero crossing of the window instead of its
first and last rising edges. The residual fell to 74 kHz on the same cells.

The first ``.noise`` run wrote only the total output noise, because ngspice
keeps each device's contribution only when the analysis is given its summary
argument (``noise ... dec 5 10k 100meg 1``).

Bias currents in the oscillator's phase noise
---------------------------------------------

With every source counted, the largest single part of the oscillator's phase
noise at 1 MHz is the bias current of the output path. ib_out moves the tank
frequency by about -166 MHz/V of its own level at tt. ``out_cml`` loads the
tank through its input pair, whose load follows its tail current.
The noise on that line comes from the bias cell's reference (M3, M11), its
mirror M34 and the diode of ``out_cml``, and is mostly flicker, so it falls
as 1/f^3 below about 1 MHz. The figures are in the datasheet (Closed loop and
model). No change has been made to the design for it. A filter on ib_out or
a lower-noise reference would lower it, and the specification's aim of
-115 dBc/Hz at 1 MHz is not met without one.

Processor time of the oscillator bench
--------------------------------------

The vco bench was the largest bench of a CI run, at 717 to 820 s of
processor time a corner. The following cuts leave every figure it prints
unchanged within the reading's repeatability.

* A chain reads its first band after 4 ns instead of 7 ns. On the waveforms
  of the reference runs at tt, ss_hot and ff_cold, the reading over 2 to
  4 ns lies within 0.01 % of the reading over 5 to 7 ns in every chain.
* A step that switches bit 1 or bit 2 on (into bands 10, 12 and 14) still
  moves after 4 ns, by up to 0.49 % into band 12 at ss_hot, so those bands
  keep 5 ns. Every other step is read after 4 ns, within 0.01 % of its
  5 ns reading. The chain held in band 0 for the stress keeps 7 ns and
  5 ns, because band 0's amplitude at the end of the hold depends on the
  whole chain (with the shorter chain it read 2.7 mV higher at ff_cold).
* The chain up from band 8 at mid-rail now follows the settling run
  (``settle_b8``) instead of starting from its own corrected restart, so
  band 8 at mid-rail is read at the end of the settling run. That reading
  lies about 0.01 % below the restart's at tt and ss_hot.
* Each hold margin reads the band at one window end only, the top when the
  band has drifted slow and the bottom when fast, because the margin never
  took the other end. This drops two of the ``reach_*`` runs a corner.
* The band search and reach runs at the drift extremes read after 4 ns.
* The divider margin search runs at 36 steps a cycle of its input, as the
  tank runs do. Every margin tried passed or failed as at 50 steps at tt,
  ss_hot and ff_cold.

Two further cuts were tried and left out. With 40 ns of settling at the
drift extremes instead of 60 ns, the hot extreme at tt still moved by
0.57 MHz over its last 10 ns and the bench failed its own settling check.
With the impulse-sensitivity runs at 50 steps a cycle instead of 70, the
flicker part of the pair moved by 1.4 dB at ss_hot and 2.9 dB at ff_cold.

The bench was run with ``signoff sim`` on the schematic, once as it was and
once with the cuts, at each corner. The processor time is the bench's own
``bench_cpu_s``. It varies by about a quarter with the load of the machine
(the unchanged ``held`` run took 56 s and 42 s at tt), so the number of
time steps of all transient runs is given as well.

.. list-table::
   :header-rows: 1

   * - corner
     - before (s)
     - after (s)
     - steps before (thousands)
     - steps after (thousands)
   * - tt
     - 820
     - 595
     - 213
     - 186
   * - ss_hot
     - 793
     - 591
     - 223
     - 193
   * - ff_cold
     - 717
     - 601
     - 213
     - 186

By time steps the cut is about 13 %, well short of a third, and most of the
measured difference comes from the load. Every band frequency moved by at
most 0.01 %, every reach by at most 0.02 points, lock_vctrl_v by at most
1.2 mV and pn_1mhz_dbc by at most 0.15 dB. The stress, its amplitude, the
lock band, the hold bands and the divider margin did not move. The pushing
and the output clock stay within their tolerances (0.05 % for a frequency,
0.2 points for a percentage, 0.3 dB for phase noise). The bias node
sensitivities (``k_*``) and the small parts of the phase-noise estimate do
not. The lock point moves by about 1 mV with the band readings, and the
sensitivity run starts there, so the small sensitivities (under 15 MHz/V)
moved by up to 2.6 MHz/V, pn_1mhz_pair_flicker_dbc by 1.2 dB at tt and the
degeneration and header parts by up to 0.4 dB at ff_cold. These are
estimates whose fit leaves 65 to 75 kHz rms, and they move by as much with
any shift of the lock point.
