Standby and wake
================

In standby the loop keeps its band code, and the oscillator, the pump and the
dividers are off. The filter is preset to vmid, so a wake starts the loop
from the kept band at mid-rail and needs no band search. The threshold
reference, vmid and its own reference copy stay on in standby. The switched
mirrors that feed the pump, dividers and output stages are off, and the gate
bias of the degeneration devices (vbdeg) is held at pmid, near its working
level, so the core starts within 2 ns of vco_en.

Sequence
--------

``pll_ctrl`` moves the analog controls on clk_ctl edges (100 MHz). Standby
sets every pin on one edge. On wake the STANDBY state raises vco_en, WAKE
counts WAKE_CYCLES edges, and ACQUIRE then closes the loop in two steps.

.. list-table::
   :header-rows: 1

   * - clk_ctl edge
     - vco_en
     - cp_en
     - preset
     - div_rst_n
     - pfd_clr
   * - standby entry
     - low
     - low
     - asserted
     - low
     - asserted
   * - wake (0)
     - high
     - low
     - asserted
     - low
     - asserted
   * - WAKE_CYCLES (5)
     - high
     - high
     - released
     - low
     - asserted
   * - WAKE_CYCLES + 1
     - high
     - high
     - released
     - high
     - released

div_rst_n and pfd_clr still move on one clk_ctl edge, about 0.3 ns after a
reference edge (the delay of div2_ref and of the logic). The divider is not
freed by div_rst_n itself. ``div_release`` takes div_rst_n on the next rising
edge of the PFD's reference input (the releasing edge), delays it by about
250 ps at tt in an inverter, an rppd resistor and a capacitor, and passes it
through two flops clocked on the falling edge of clk_half. One inverter then
drives the reset feet of all four stages of div16 and of its retiming flop.
div2_cml and cml2cmos run whenever the oscillator runs and are never held.

div16 is a ripple counter of four TSPC stages, clocked by clk_div from
``div_release``. Its output stage takes qb4 through a retiming flop clocked
by ck2, the inverted output of stage 1, which rises on every second clock
edge. The flop samples qb4 two clock edges after stage 4 has toggled, so the
ripple through stages 2 to 4 does not enter the time of an fb edge, only
stage 1, its inverter and the flop do. In reset qb1 to qb3 are held high and
qb4 low, so qb4 first falls on the 9th clock edge after the release and fb
first rises on the 11th. That places the first rising fb edge ahead of the
reference edge one period after the releasing edge, by 69 to 853 ps over the
corners and tank phases of ``divider.sp``. A falling div_rst_n clears div16 and the flops at once, without a clock
edge, because clk_half stops in standby.

.. list-table:: ``div_release`` ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - ref
     - in
     - the PFD's reference input
   * - clk_half
     - in
     - from cml2cmos
   * - div_rst_n, pfd_clr
     - in
     - from ``pll_ctrl``
   * - fb
     - in
     - div16's output, compared with ref during the alignment
   * - div_clr_n
     - out
     - div16's reset
   * - pfd_clear
     - out
     - the PFD's clear
   * - clk_div
     - out
     - div16's clock, clk_half less the swallowed periods

The PFD is held cleared (pfd_clear) while pfd_clr is asserted, and after the
release until ``div_release`` has aligned fb on the reference. From the
reference edge one period after the releasing edge on, a phase flop samples
fb on every rising reference edge. fb reaches the flop through four
inverters, so that fb counts as leading only when it leads by more than
about 65 ps at tt (63 to 73 ps in a sweep of fb against ref, both from ideal
sources through copies of div16's output stage, in a deck outside the
benches). While fb leads, one clk_half period is swallowed in the low half of
that reference period. The request is taken into the clk_half
domain by a synchroniser flop, and two more flops on the falling edge of
clk_half give an enable that is low for exactly one clk_half period. A gate
holds clk_div low for that period, so fb moves one clk_half period (312.5 ps)
later. The gate takes clk_half through two inverters of its own, so that the
enable changes while the gate's clock is low. The first check
at which fb no longer leads sets a flag that holds until div_rst_n falls, and
a flop on the next falling reference edge then releases pfd_clear, after the
fb edge of that check. The PFD's first comparison is the next reference edge
against the next fb edge. Each swallowed period adds one reference period
(5 ns) to the release.

The first-edge error is that first rising fb edge less that reference edge,
both at the PFD's inputs. The alignment leaves it between the phase flop's
threshold and one clk_half period later, so the tank's phase moves it only
within that period, and the delays of the release path and of div16 no
longer enter it. ``divider.sp`` measures it on the schematic with the
tank-like drive, div2_cml, cml2cmos, ``div_release``, div16 and the PFD, with
ref_in from 50 ohm with 50 ps edges through a copy of div16's output stage.
div_rst_n and pfd_clr rise and fall 0.3 ns after a ref_in edge. Four runs
move the reference by a quarter of a clk_half period each. In every run
div16 divided by exactly 16 after the alignment, and pfd_clear fell 2692 to
2875 ps after the last checked reference edge and 2454 to 2944 ps after its
fb edge. At the end of the three shifted runs div_rst_n falls with clk_half
running, and div_clr_n followed it within 158 to 299 ps.

.. list-table:: Release with alignment, schematic (``benches/divider.sp``)
   :header-rows: 1

   * - corner
     - error at the first check
     - checks
     - first-edge error
     - div_rst_n to the compared fb rise
   * - tt
     - -644 to -410 ps
     - 3
     - -19 to +215 ps
     - 24.79 to 25.03 ns
   * - ss_hot (1.14 V, 125 C)
     - -305 to -69 ps
     - 1 to 2
     - -69 to +165 ps
     - 14.79 to 20.02 ns
   * - ff_cold (1.26 V, -40 C)
     - -853 to -618 ps
     - 3 to 4
     - +6 to +241 ps
     - 24.79 to 30.02 ns

fb led at the first check in every run. At ss_hot it led by 69 ps in one
phase, which the phase flop counted as not leading, so that run swallowed no
period. Over all corners and phases the first-edge error lies within -69 to
+241 ps. Negative values mean fb leads. The four phases sample a sawtooth of
312 ps, so each corner's range can reach up to 78 ps further at one end, but
not beyond the threshold or one clk_half period after it.

At ss_hot with the drive at 7.0 GHz and the reference at 7.0 GHz / 32 (a copy
of the deck with those two values changed), div16 divided by exactly 16 after
the alignment in every run and the chain by exactly 32. Three phases ended at
-110 to +33 ps, but in the fourth fb led by 181 ps at the first check and
ended 676 ps late, because that request swallowed three clk_half periods
instead of one (Divider design failures, Swallowed clk_half periods at
ss_hot).

Before the alignment the same testbench gave -157 to +77 ps at tt, +131 to
+366 ps at ss_hot and -328 to -94 ps at ff_cold, with 9.45 to 10.29 ns from
div_rst_n to the first fb rise. The spread between the corners came from the
delay of the release path and of div16's stage 1, ck2 and retiming flop,
which grows about 1.9 times from ff_cold to ss_hot (Divider design failures,
Ripple spread left after the release retiming). The alignment costs one
reference period for the check at which fb no longer leads and one for each
swallowed period, so the first comparison comes 5 to 20 ns later than
before.

In ``divider.sp`` at tt ``div_release`` draws 0.45 mW in lock, because its
clk_half flops and the gate keep running after the alignment.

``make wake`` at tt, run on the release before its centring delay and
before div16's retiming flop (schematic), settled under 20 ps 0.135 us after
the wake command from a first edge of -189 ps (fb leading), with the model
from the same edge at 0.190 us. The first fb edge came 9.53 ns after
div_rst_n.

Transistor runs
---------------

``benches/standby.py`` runs the whole transistor deck of the lock bench
(``pll_top`` with clk_out into 200 fF and the reference from 50 ohm with
50 ps edges) and drives the control pins as ``pll_ctrl`` does. The pins move
100 ps after the clk_ctl rises, which a short run of the same deck locates.
WAKE_CYCLES is read from the RTL, so the run follows any change of it. A
3 uA pulse of 10 ps into one tank node at vco_en stands for the noise that
starts a real oscillator, because a simulated tank at rest is balanced and
would not start.

``make wake`` locks the loop in the band nearest 6.4 GHz at vmid, enters
standby after 30 reference cycles, waits 60 ns for the tank to stop and
wakes. ``make drift`` chooses the band at vmid at one temperature and supply
extreme in its own short runs, then starts the loop at the other extreme
from standby with the filter preset, in both directions, with the corner's
process. Both take ``CORNER=`` (tt by default) and write to
``build/standby/wake_CORNER`` or ``build/standby/drift_CORNER``.

Times are counted from the wake command (the clk_ctl edge that raises
vco_en), except first_fb_ns, which is counted from the divider's release.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - relock_us
     - time until the phase error stays under 20 ps, every reference edge
       after it paired with an fb edge for at least 20 cycles
   * - first_fb_ns
     - first rising fb edge after div_rst_n is released
   * - vctrl_min_v, vctrl_max_v
     - range of vctrl after the wake
   * - vctrl_end_v, vctrl_in_window
     - vctrl at the end of the run and whether it lies inside the pump's
       window at that corner
   * - relock_model_us
     - the phase model started from the first paired edge of the same run,
       at that edge's phase error and vctrl (wake only)

A missing fb edge, a run that has not settled 20 cycles before its end, an
unlocked loop before standby, a tank that still swings at the wake, vctrl
outside the pump window at the end, or a table that cannot be read ends the
run with a non-zero exit.

Results
-------

The runs below were made on the schematic, with ``make wake`` and ``make
drift`` at tt, on the circuits of commit 8affb7c with the bias cell of the two
wake fixes (closed-loop design failures, sections "Oscillator started late
on wake" and "Mid-rail pulled down on wake"). The filter's R1 was 8.2 kohm in
these runs against 8.1 kohm now. The model's figure is the phase model from
the block characterisation of the same run. ``make wake CORNER=ss_hot`` (R1
at 8.1 kohm) settled under 20 ps 0.385 us after the wake command from a first
error of -1234 ps, read from its table of offsets, and then stopped with an
error because the model started from the same edge had not settled by the
end of the run. The wake was not run at ff_cold.

.. list-table:: Wake from standby, tt (``make wake``)
   :header-rows: 1

   * - figure
     - value
   * - band kept
     - 7
   * - phase error in lock before standby
     - 1.3 ps
   * - tank at the wake
     - 0.1 nV
   * - first fb edge after the release
     - 2.95 ns
   * - phase error at the first reference edge
     - -1765 ps (fb leading)
   * - vctrl after the wake
     - 0.10 to 0.76 V
   * - relock (transistors)
     - 0.390 us
   * - relock (model, same start)
     - 0.395 us
   * - vctrl at the end, pump window
     - 0.600 V, 0.31 to 0.82 V
   * - phase error over the last 20 cycles
     - 5.7 ps

.. list-table:: Drift between the extremes, tt process (``make drift``)
   :header-rows: 1

   * - figure
     - search at -40 C, 1.26 V, loop at 125 C, 1.14 V
     - search at 125 C, 1.14 V, loop at -40 C, 1.26 V
   * - band chosen (frequency at vmid)
     - 7 (6.383 GHz)
     - 7 (6.388 GHz)
   * - vmid at the search, at the loop
     - 0.572 V, 0.565 V
     - 0.565 V, 0.572 V
   * - first fb edge after the release
     - 3.26 ns
     - 3.00 ns
   * - phase error at the first reference edge
     - -1432 ps
     - -1735 ps
   * - vctrl after the wake
     - 0.19 to 0.70 V
     - 0.10 to 0.72 V
   * - settling under 20 ps
     - 0.385 us
     - 0.395 us
   * - vctrl at the end, pump window
     - 0.600 V, 0.35 to 0.74 V
     - 0.617 V, 0.31 to 0.90 V
   * - phase error over the last 20 cycles
     - 7.5 ps
     - 2.9 ps

The first drift runs, before the two fixes given in the closed-loop design
failures (sections "Oscillator started late on wake" and "Mid-rail pulled
down on wake"), settled in about 0.50 and 0.53 us. The drift run above
printed ``ngspice_runs = 0``, because its count left out the runs at the two
extremes. The count was mended after the run.

``make wake CORNER=ss_hot`` failed: the phase model, started from the
run's first edge (-1234 ps), did not settle inside the run, so the bench
exited non-zero. Read from its offsets table, the transistors settled under
20 ps 0.385 us after the wake. The wake was not run at ff_cold.

Relock in the model
-------------------

The phase model counts a relock from the wake command. The logic releases
div_rst_n WAKE_CYCLES + 1 clk_ctl edges (60 ns) after that command, the first
fb edge follows release_latency_s later, and the settling runs from that edge
until the phase error stays under 20 ps for 64 reference cycles. An
oscillator that takes longer than the 60 ns to start (vco_start_s) delays the
first edge by the difference. The loop starts in the kept band with the
filter at vmid, so the band's own frequency error is part of the trajectory,
and the first edge meets the next reference edge with an error of
first_edge_error_s, once with fb lagging and once with fb leading. The
relock figure is the worse of the two. The cold start takes the same two
starts after the band search, with release_latency_s ahead of the settling.

.. list-table::
   :header-rows: 1

   * - characterisation key
     - meaning
   * - first_edge_error_s
     - largest magnitude of the first paired fb-against-ref edge error after
       a release, over at least four tank phases
   * - release_latency_s
     - div_rst_n rising to the first fb edge that the PFD compares, worst
       over the phases
   * - vco_start_s
     - vco_en to the tank's amplitude within 10 % of its settled value

Relock bound
------------

The first-edge error that a wake can afford was found with the model on the
block characterisation of the loop bench (``signoff sim signoff/pll.toml
loop``) at tt, ss_hot and ff_cold, on commit 9dd45be, with the schematic
blocks and the drawn vco_core and cap_bank extracted.
``make bound`` runs the same arithmetic (``python3 -m model.bound``) on the
last loop runs at the three corners. For each corner and target the band
kept is the one the band search chooses, and every start of 50 to 400 ps of
either sign was relocked in it. Each cell below is the worst of the three
targets.

The pump's offset was set in two ways: (a) to the offset bench's figure
without mismatch (ideal 50 ps edges), and (b) to +8 ps and to -8 ps, the
limit for that offset. The offset is applied by moving the measured charge
table along its edge-offset axis, so that the net charge crosses zero at the
wanted offset and the slope near lock is kept. The loop bench's own tables
crossed zero at -6.7, +6.7 and -7.7 ps at tt, ss_hot and ff_cold.

The loop runs predate the release measurements. Their characterisations were
given release_latency_s = 10 ns, an estimate of just under one reference
period from div_rst_n to the releasing reference edge and one period on to
the first fb edge, and kept the bench's vco_start_s of 14 ns, which is inside
the 60 ns wait. Every time below therefore holds 70 ns ahead of the first fb
edge. A start is positive when fb lags.

.. list-table:: Relock from the wake command (us, model), offset bench's offsets (a)
   :header-rows: 1

   * - first-edge error (ps)
     - tt, -1.4 ps
     - ss_hot, +17.4 ps
     - ff_cold, -12.1 ps
   * - +50
     - 0.130
     - 0.685
     - 0.177
   * - +100
     - 0.135
     - 0.665
     - 0.325
   * - +150
     - 0.140
     - 0.639
     - 0.365
   * - +200
     - 0.285
     - 0.608
     - 0.393
   * - +250
     - 0.326
     - 0.567
     - 0.413
   * - +300
     - 0.352
     - 0.516
     - 0.429
   * - +400
     - 0.388
     - 0.343
     - 0.449
   * - -50
     - 0.180
     - 0.721
     - 0.236
   * - -100
     - 0.245
     - 0.732
     - 0.255
   * - -150
     - 0.275
     - 0.747
     - 0.275
   * - -200
     - 0.300
     - 0.757
     - 0.290
   * - -250
     - 0.320
     - 0.768
     - 0.300
   * - -300
     - 0.340
     - 0.773
     - 0.309
   * - -400
     - 0.368
     - 0.793
     - 0.332

.. list-table:: Relock from the wake command (us, model), offset at its limits (b)
   :header-rows: 1

   * - first-edge error (ps)
     - tt, +8 ps
     - tt, -8 ps
     - ss_hot, +8 ps
     - ss_hot, -8 ps
     - ff_cold, +8 ps
     - ff_cold, -8 ps
   * - +50
     - 0.165
     - 0.115
     - 0.460
     - 0.446
     - 0.275
     - 0.192
   * - +100
     - 0.155
     - 0.130
     - 0.434
     - 0.465
     - 0.231
     - 0.275
   * - +150
     - 0.150
     - 0.306
     - 0.408
     - 0.480
     - 0.202
     - 0.325
   * - +200
     - 0.150
     - 0.352
     - 0.377
     - 0.494
     - 0.245
     - 0.357
   * - +250
     - 0.249
     - 0.383
     - 0.358
     - 0.509
     - 0.280
     - 0.377
   * - +300
     - 0.290
     - 0.403
     - 0.372
     - 0.518
     - 0.311
     - 0.393
   * - +400
     - 0.336
     - 0.439
     - 0.392
     - 0.543
     - 0.347
     - 0.418
   * - -50
     - 0.290
     - 0.096
     - 0.496
     - 0.412
     - 0.329
     - 0.251
   * - -100
     - 0.325
     - 0.111
     - 0.506
     - 0.392
     - 0.348
     - 0.270
   * - -150
     - 0.350
     - 0.235
     - 0.516
     - 0.393
     - 0.358
     - 0.290
   * - -200
     - 0.370
     - 0.265
     - 0.532
     - 0.404
     - 0.368
     - 0.299
   * - -250
     - 0.390
     - 0.285
     - 0.542
     - 0.414
     - 0.378
     - 0.314
   * - -300
     - 0.405
     - 0.305
     - 0.547
     - 0.424
     - 0.388
     - 0.324
   * - -400
     - 0.430
     - 0.337
     - 0.568
     - 0.445
     - 0.404
     - 0.342

No first-edge error relocks within 0.45 us at every corner, in (a) or in (b),
because at ss_hot the relock takes longer already from the smallest starts.
In (a) only the lagging start of 400 ps relocks in time there. In (b) at +8 ps the kept bands at
6.24 and 6.56 GHz, which lie 0.27 and 0.28 % off at vmid, relock in 0.48 and
0.28 us from a start of 1 ps, and at +17.4 ps in 0.71 us. At tt and ff_cold
every start up to 400 ps of either sign relocks within 0.45 us in (a) and
(b). At ss_hot with the offset at -8 ps the relock is within 0.45 us from
every leading start up to 400 ps and from a lagging start of 50 ps.

The same characterisations run with the offset at -4, 0 and +4 ps (the
functions of ``model.bound`` called directly) give a bound of 50 ps with fb
leading and 200 ps with fb lagging, set by ss_hot at +4 and -4 ps, while tt
and ff_cold still relock within 0.45 us from every start up to 400 ps.

Release on the loop bench
-------------------------

The loop bench measures the release on the whole transistor deck at its
corner, with the oscillator running in the lock band at vmid. Four runs move
the reference by a quarter clk_half period each, and each reads the first fb
edge against the reference edge that the PFD compares it with, both at the
PFD's pins. A fifth run starts the tank from the bias's standby levels as a
wake does (Bias design failures, Amplitude ringing after a wake). The model's
relock and cold start start from the worst magnitude, once with fb lagging
and once with fb leading. The figures below come from the clean-clone CI run
of commit e9e1c32 (schematic blocks with the drawn core and bank extracted),
with the alignment in ``div_release``, and, for comparison, from that of
commit 3d5f6e4, before it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - first-edge error, four tank phases (ps)
     - -30 to 205
     - -94 to 141
     - -9 to 226
   * - the same before the alignment (ps)
     - -176 to 59
     - 107 to 341
     - -344 to -110
   * - div_rst_n to the first compared fb edge (ns)
     - 25.04
     - 20.02
     - 30.03
   * - the same before the alignment (ns)
     - 9.89
     - 10.21
     - 9.69
   * - oscillator start, envelope within 10 % (ns)
     - 66
     - 45
     - 72
   * - PFD and pump offset at the lock voltage (ps)
     - -1.5
     - -3.3
     - 2.4
   * - relock from both signs of the worst first edge (us, model)
     - 0.326
     - 0.424
     - 0.385
   * - the same before the alignment (us, model)
     - 0.296
     - 0.465
     - 0.385

The alignment takes the corners' spread out of the first edge, whose worst
magnitude fell from 344 to 226 ps, and relock at ss_hot now keeps 76 ns of
the 0.5 us. At tt the longer release and the larger lag cost 30 ns, and
relock there keeps 174 ns. The bound of the section above (50 ps with fb
leading, 200 ps with fb lagging) is still not met, because one clk_half
period (312 ps) is wider than that window and the phase flop's threshold
lies near 65 ps at tt and beyond 94 ps at ss_hot.

The characterisation of a ``make loop CORNER=ss_hot`` run with the
alignment, with the relock functions of ``model.bound`` called directly,
relocks in 0.431 us from both signs of the worst first edge of ``divider.sp``
at ss_hot (165 ps) and in 0.451 us from the worst over its three corners
(241 ps at ff_cold).
