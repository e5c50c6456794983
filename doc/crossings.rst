Crossing corners
================

The three sign-off corners pair slow transistors with slow passives, heat and
low supply (ss_hot), and fast with fast, cold and high supply (ff_cold). The
specification's ranges also allow the crossings below, so each block's
shortest testbench is run once at each of them outside CI before the corners
count as closed. Passives stand for the resistor, MIM capacitor and bipolar
corners together.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - passives
     - temperature (C)
     - supply (V)
   * - ss_cold
     - ss
     - wcs
     - -40
     - 1.14
   * - ff_hot_low
     - ff
     - bcs
     - 125
     - 1.14
   * - ss_hot_fast_passives
     - ss
     - bcs
     - 125
     - 1.14
   * - ff_cold_slow_passives
     - ff
     - wcs
     - -40
     - 1.26

Running
-------

``make crossings`` builds the netlists and runs ``benches/crossings.sh``,
which runs every deck below at the four crossings through
``benches/ngspice.sh``, three ngspice processes at a time. Each run has its
own folder ``build/crossings/DECK_CORNER`` with the deck, its log and the
printed figures. ``build/crossings/summary.txt`` holds one table a deck with
every printed figure at each corner and each run's result and time. The
script exits non-zero after the last run if any run exited non-zero, left out
one of its deck's expected figures or reported a failed measurement.

.. list-table::
   :header-rows: 1

   * - block
     - deck
     - reason for the choice
   * - ``bias``
     - ``bias.sp``
     - the bias cell alone into its loads, with start-up, standby and wake.
       ``bias_core.sp`` and ``vco_sweep.sp`` add the whole oscillator and
       take far longer.
   * - ``vco_core``
     - ``core_startup.sp``
     - two AC points, the bench of row ``core_startup``
   * - ``cap_bank``
     - ``bank_dnl.sp``
     - 16 AC points, the bench of row ``bank_linearity``
   * - ``cp``, ``cp_ota``
     - ``cp_window.sp``
     - one DC sweep gives the window, the currents and the buffer error
   * - ``pfd`` (with ``cp``)
     - ``pfd_pump.sp``
     - the only deck that holds the PFD apart from ``offset.sp``, which adds
       the bias cell and the filter and repeats its transient in a search
   * - ``div2_cml``, ``cml2cmos``, ``div16``, ``div2_ref``
     - ``divider.sp``
     - the whole feedback chain from a tank-like drive in one transient
   * - ``out_cml``, ``clk_buf``
     - ``clk_out.sp``
     - the output path into 200 fF in one transient

Not run:

* ``offset.sp``, ``bias_core.sp`` and ``vco_sweep.sp``, because each block
  above already has a shorter deck. The static phase offset is therefore
  judged here from the zero-charge point of ``pfd_pump.sp``, which has ideal
  pump references, not from the bias-fed ``offset.sp``.
* ``lpf``, which has no deck of its own. It is passive and is exercised only
  inside ``offset.sp`` and the loop benches.
* ``pll_ctrl``, which is logic and is checked by the logic and reset benches
  without a corner.

Results
-------

Every figure comes from the schematic netlists (no block is laid out), from
the ``make crossings`` run on this machine. Figures are rounded from
``build/crossings/summary.txt``. Limits named as rows come from the
specification. Budgets come from the architecture's block table and loop
budget. Where a budget is given at tt only, it is applied at every corner
here.

.. list-table::
   :header-rows: 1

   * - figure (deck)
     - judged by
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - start-up gain (``core_startup.sp``)
     - row ``core_startup``, at least 2
     - 5.66 pass
     - 3.39 pass
     - 2.67 pass
     - 8.68 pass
   * - bank step error (``bank_dnl.sp``, LSB)
     - row ``bank_linearity``, at most 0.5
     - 0.095 pass
     - 0.151 pass
     - 0.149 pass
     - 0.098 pass
   * - pump window, up and down within 5 % (``cp_window.sp``, V)
     - covers 0.35 to 0.75 V
     - 0.210 to 0.824 pass
     - 0.342 to 0.835 pass
     - 0.295 to 0.794 pass
     - 0.321 to 0.987 pass
   * - up / down at 0.58 V (``cp_window.sp``, uA)
     - mismatch within 5 %
     - 343.3 / 350.3 pass
     - 373.9 / 370.4 pass
     - 356.8 / 359.0 pass
     - 368.4 / 365.0 pass
   * - slope within +-20 ps of lock, against 360 uA (``pfd_pump.sp``, %)
     - 90 to 107 (review A1-1)
     - 103.1 pass
     - **110.1 miss**
     - 104.9 pass
     - **108.8 miss**
   * - reset overlap (``pfd_pump.sp``, ps)
     - under 200 (PFD reset delay)
     - **232.6 miss**
     - 169.4 pass
     - **246.9 miss**
     - 132.7 pass
   * - zero-charge offset, fb lagging (``pfd_pump.sp``, ps)
     - row ``phase_offset_corners``, +-40
     - 24.8 pass
     - 2.6 pass
     - 15.4 pass
     - 1.7 pass
   * - Icp x R1 (``bias.sp``, mV)
     - 155.0 at tt +-5 % (loop budget)
     - **165.4 miss**
     - **143.3 miss**
     - **179.9 miss**
     - **137.1 miss**
   * - pump reference (``bias.sp``, uA)
     - none, 19.9 at tt
     - 19.5
     - 20.1
     - 25.2
     - 16.2
   * - vmid (``bias.sp``, V)
     - inside the pump window of the same corner
     - 0.605 pass
     - 0.525 pass
     - 0.658 pass
     - 0.502 pass
   * - bias power (``bias.sp``, mW)
     - budget 0.6
     - 0.26 pass
     - 0.27 pass
     - 0.33 pass
     - 0.25 pass
   * - division ratio fb (``divider.sp``)
     - exactly 32
     - 32 pass
     - 32 pass
     - 32 pass
     - **25.6 miss**
   * - clk_half duty (``divider.sp``, %)
     - 45 to 55 (``cml2cmos`` budget)
     - 49.5 pass
     - 51.5 pass
     - 49.6 pass
     - 50.8 pass
   * - divider power (``divider.sp``, mW)
     - budget 2.8 (sum of the three cells)
     - 1.74 pass
     - 1.69 pass
     - 1.56 pass
     - 2.11 pass
   * - clk_out swing (``clk_out.sp``, % of vdd)
     - row ``output_swing``, at least 80
     - 102.2 pass
     - 98.2 pass
     - 91.9 pass
     - 102.4 pass
   * - clk_out duty (``clk_out.sp``, %)
     - row ``output_duty``, 45 to 55
     - 50.7 pass
     - 52.0 pass
     - 51.9 pass
     - 50.7 pass
   * - output path power (``clk_out.sp``, mW)
     - budget 13
     - 8.2 pass
     - 10.3 pass
     - 8.5 pass
     - 11.7 pass

``divider.sp`` at ff_cold_slow_passives exits with its failure flag set, so
``make crossings`` ends with an error. Every other run exits cleanly with all
its figures.

The run times below are wall-clock seconds with three runs side by side on
this machine. The whole ``make crossings`` took 16 minutes.

.. list-table::
   :header-rows: 1

   * - deck
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - ``bias.sp``
     - 30
     - 23
     - 25
     - 586
   * - ``core_startup.sp``
     - 1
     - 0
     - 1
     - 0
   * - ``bank_dnl.sp``
     - 1
     - 1
     - 0
     - 1
   * - ``cp_window.sp``
     - 1
     - 1
     - 2
     - 1
   * - ``pfd_pump.sp``
     - 272
     - 272
     - 275
     - 236
   * - ``divider.sp``
     - 37
     - 36
     - 36
     - 37
   * - ``clk_out.sp``
     - 8
     - 8
     - 8
     - 8

``bias.sp`` at ff_cold_slow_passives took 20 times as long as at the other
crossings, with no time-step error in its log. Its figures agree with the
trend of the others.

Misses
------

Pump slope near lock
  The slope within +-20 ps of lock is 110.1 % at ff_hot_low and 108.8 % at
  ff_cold_slow_passives against the +7 % allowed. Both are fast-transistor
  corners, and the datasheet already gives 107.0 % at tt and 109.7 % at
  ff_cold, so this is the open slope item seen again and not a new failure
  of the crossings. The passives and temperature move it by about 1 %.

Reset overlap
  The overlap is 232.6 ps at ss_cold and 246.9 ps at ss_hot_fast_passives
  against 200 ps. It follows the transistors (ss gives 233 to 247 ps, ff 133
  to 169 ps) and hardly the temperature or the passives. The datasheet gives
  248 ps at ss_hot, so ss_cold adds a second slow corner to the same item.

Icp x R1
  The product of the pump reference and a filter-like rppd moves by +6.7 %
  at ss_cold, -7.5 % at ff_hot_low, +16.1 % at ss_hot_fast_passives and
  -11.5 % at ff_cold_slow_passives from its 155.0 mV at tt, against the
  +-5 % line of the loop-gain budget. The pump reference itself moves from
  19.9 uA to 25.2 uA and 16.2 uA at the two passive crossings, so the
  reference does not cancel the resistor corner as the bias cell intends. On
  matched corners the product rises with slow transistors, in step with
  vmid, which follows the MOS threshold. The reference voltage appears to
  follow the threshold in the same way, but this was not isolated. The
  pump benches use ideal 20 uA references, so none of them shows this, and
  the closed-loop bandwidth at these crossings was not run.

Division ratio at ff_cold_slow_passives
  ``divider.sp`` counts five fb edges in its window of four fb periods and
  prints a ratio of 25.6. The chain itself appears to divide correctly:
  ``div2_cml`` and ``cml2cmos`` each divide by exactly 2, fb has a duty cycle
  of 49.8 %, and the window from the fourth-last to the last fb edge is
  exactly 20.000 ns, four periods of 200 MHz. Both window ends fall exactly
  on the 0.78125 ps sample grid of the deck's ``linearize``, where they fall
  between samples at the other corners, so the edge at the end of the window
  is counted as well. The miss then lies in the deck's edge count at the
  window boundary, not in the divider. The row stays a miss until the deck
  counts it correctly and is run again.

The vmid spread grows to 0.502 to 0.658 V at the crossings, against 0.530
to 0.609 V over the three sign-off corners. It stays inside every pump window
measured here, but the drift hold of the oscillator bench was not run at the
crossings.
