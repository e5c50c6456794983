Forwarded-clock PLL, IHP SG13G2
===============================

The PLL multiplies a 200 MHz reference by 32 to give a 6.4 GHz clock for a
die-to-die link. It runs from one 1.2 V supply (+-5 %) between -40 and 125 C.
A NAND-based tri-state PFD drives a current-steering charge pump whose dummy
branch is held at the control voltage by a unity-gain buffer. A passive
third-order filter of rppd and cap_cmim sets vctrl. The oscillator is a
voltage-biased LC VCO with no tail source, a 4-bit switched bank, five
AC-coupled varactor slices and a centre-tapped coil. Two converters take the
tank to CMOS levels, one for the output driver and one for the feedback
divider (TSPC divide-by-2, then divide-by-16). The logic clock clk_ctl is the
reference divided by 2.

Every figure on this page comes from the transistor schematic in ngspice,
with the estimated wire loads of the plan (30 fF on each tank node, 20 fF on
vctrl, 15 fF on each 6.4 GHz clock net, 10 fF on each 200 MHz net, drawn as
cap_cmim inside the driving cell; the lock bench does not yet put the
10 fF on ref_in). Junction areas and perimeters come from
the kit model's own formula, which applies when they are left at zero on the
schematic. No block has been laid out yet,
and the phase-domain model and the control logic are not built yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.2 V +-5 %
   * - ref_in
     - input
     - 200 MHz CMOS reference
   * - clk_out
     - output
     - 6.4 GHz CMOS clock into 200 fF
   * - clk_ctl
     - output
     - 100 MHz logic clock, the reference divided by 2; the register port is
       synchronous to it
   * - fb
     - output
     - the divided clock (200 MHz), for the logic's counter
   * - vctrl
     - analog
     - control voltage, for test only
   * - b0 to b3
     - input
     - band code; a higher code adds capacitance and lowers the frequency
   * - vco_en
     - input
     - high runs the oscillator and the bias
   * - cp_en
     - input
     - high enables the pump
   * - preset
     - input
     - high ties vctrl to vmid and stops the pump
   * - pfd_clr
     - input
     - high holds both PFD outputs reset; released between reference edges
       before the first fb edge
   * - div_rst_n
     - input
     - low holds the feedback divider in reset
   * - rst_n
     - input
     - low holds div2_ref in reset

Porting the oscillator
----------------------

The core follows "Low Phase Noise LC-VCO with Active Source Degeneration"
(section II, Fig. 1(c)): an NMOS cross-coupled pair M1/M2 whose sources sit on
the degeneration devices M3/M4, with filter capacitors C_F across M3/M4 and no
tail source. The paper's core runs at 5.03 GHz from 0.8 V with 1.8 V devices
in 0.18 um CMOS. The changes made in SG13G2 are these.

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - The gate of each of M3/M4 is taken from its own stack's drain through
       a cap_cmim, about 0.4 of the swing, and biased through 30 kohm of
       rppd from vbdeg.
     - The tank sits at 1.2 V. A gate tied to the tank would see vdd plus
       the amplitude, over the 1.65 V that the 1.2 V devices allow, and the
       full swing on the gates made the current grow two to three times once
       the oscillation built up.
   * - vbdeg comes from a quarter-scale replica of one half stack (header,
       M1 and M3) held at the core's DC current by an amplifier in ``bias``.
     - With no tail source the current would follow the threshold voltage.
       The replica holds the core's DC current at 1.05 to 1.19 mA over tt,
       ss_hot and ff_cold (``bias_core_*`` decks).
   * - C_F is 2 pF on each source node.
     - It shorts the second harmonic at the sources, as in Fig. 1(c).
   * - The coil is 2.0 nH differential with Q 10 at 6.4 GHz, a pi model.
     - The kit has no inductor model. A 1.2 nH coil would not give 0.3 V of
       swing at about 1.5 mW of core power.
   * - Tuning uses a 4-bit cap_cmim bank and five slices of sg13_lv_nmos
       varactors (rfmode=1), AC-coupled through cap_cmim, with their gates
       biased 0.2 V apart (0.4 to 1.2 V at tt).
     - The band must be covered at every corner with about 300 MHz/V, and
       staggered slices keep Kvco flat over the pump's window. The kit's
       svaricap stops a transient above 50 C.
   * - A PMOS header at the coil's centre tap.
     - It turns the core off in standby.

The core draws 1.12 mA at DC and 1.30 to 1.40 mA when running at tt, about
1.6 mW (``vco_tt.sp``). The paper reports 1.44 mW at 0.8 V. The phase noise of
this core on its oscillator bench is not estimated yet; the oscillator bench
with the impulse-sensitivity run is listed in ``signoff/pending``.

Blocks
------

Each figure below comes from the block's own testbench on the schematic,
at the corner named (tt: 1.2 V, 27 C; ss_hot: 1.14 V, 125 C, slow devices,
high resistors and capacitors; ff_cold: 1.26 V, -40 C, fast devices, low
resistors and capacitors).

Oscillator (``vco_tt.sp``, ``vco_ss_hot.sp``, ``vco_ff_cold.sp``; every band
at vctrl 0.35 to 0.75 V, each tank node loaded with 20 fF in place of the
converters):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - range (GHz)
     - 6.086 to 6.856
     - 5.943 to 6.738
     - 6.227 to 6.971
   * - largest band step (%)
     - 0.75
     - 0.81
     - 0.68
   * - smallest overlap of adjacent bands (MHz)
     - 80
     - 68
     - 94
   * - smallest varactor reach in a band (+- %)
     - 0.94
     - 0.89
     - 1.02
   * - Kvco (MHz/V)
     - 294 to 376
     - 271 to 353
     - 324 to 409
   * - single-ended swing (V)
     - 0.35 to 0.43
     - 0.31 to 0.41
     - 0.35 to 0.41
   * - largest device voltage, band 0 (V)
     - 1.56
     - 1.49
     - 1.61

With the real converters in place of the 20 fF estimate, a check at tt in
bands 0, 8 and 15 gave 0.3 to 0.45 % higher frequencies and about 10 % less
swing. The low end at ff_cold then comes close to 6.24 GHz, so the plan is
to be moved down by about 1 % before the oscillator bench is signed off.

Charge pump and PFD (``cp_window*.sp``, ``pfd_pump.sp``, ``pfd_offset.sp``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - up / down current at 0.55 V (uA)
     - 422 / 422
     - 414 / 418
     - 434 / 426
   * - window with up and down within 5 % (V)
     - 0.27 to 0.90
     - 0.28 to 0.79
     - 0.37 to 1.0
   * - PFD reset overlap (ps)
     - 138
     - 190
     - about 90
   * - offset for zero net charge, fb lagging (ps)
     - 3.9
     - not run
     - not run

The net charge against phase error has a slope of about 0.98 mA near lock
and 0.54 mA over +-300 ps, so the loop gain near lock is about twice the
nominal. Faster switch drivers would linearise it; this is open.

Bias (``bias_tt.sp``, ``bias_ss_hot.sp``, ``bias_ff_cold.sp``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ib_cp, pump reference (uA)
     - 19.92
     - 19.07
     - 20.85
   * - ib_cp x 8 kohm of rppd (mV)
     - 155.0
     - 166.2
     - 144.8
   * - vbdeg (V)
     - 0.748
     - 0.776
     - 0.721
   * - vbv1 to vbv5 (V)
     - 0.398 to 1.195
     - 0.378 to 1.134
     - 0.419 to 1.256
   * - vmid (V)
     - 0.550
     - 0.522
     - 0.578
   * - power on / standby (uW)
     - 381 / 48
     - 336 / 39
     - 435 / 59

Dividers (``div_tt.sp``, ``div_ss_hot.sp``, ``div_ff_cold.sp``,
``div_sweep_*`` and ``div_reset_*``, driven by a 25 ps edge clock through
50 ohm):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - highest input divided by exactly 32 (GHz)
     - 9.09
     - 6.41
     - not run
   * - fb duty cycle at 6.4 GHz (%)
     - 49.6
     - 49.5
     - 49.8
   * - div2_tspc / div16 power at 6.4 GHz (mW)
     - 0.374 / 0.066
     - 0.308 / 0.058
     - 0.420 / 0.075
   * - input cycles from reset release to the first fb rising edge
     - 22
     - 23
     - 21

div16 is four TSPC toggle stages with reset, not the static divider of the
plan. A static toggle flop reached only 3.1 GHz at ss_hot, which the first
stage must exceed, and TSPC stages halve the device count, which sets the run
time of the closed loop. Their nodes are dynamic, so div_rst_n must be held
low whenever the oscillator is stopped; ``div_reset_*`` shows every output
held high in reset with its clock stuck at mid-rail. div2_ref is one TSPC
toggle stage with reset (clk_ctl duty 50.1 % at tt).

Converters and output driver (``clk_tt.sp``, ``clk_tt_large.sp``,
``clk_ff_cold.sp``, ``clk_ff_cold_top.sp``, ``clk_vco_tt.sp``; the tank is
driven through a parallel LC centred at vdd - 40 mV, the divider-side output
loads a real div2_tspc, and 40 input cycles are measured from 5 ns):

.. list-table::
   :header-rows: 1

   * - deck
     - input
     - divider-side duty (%)
     - clk_out duty (%)
   * - ``clk_tt``
     - tt, 6.4 GHz, 0.35 V
     - 52.5
     - 53.4
   * - ``clk_tt_large``
     - tt, 6.4 GHz, 0.43 V
     - 52.7
     - 53.6
   * - ``clk_ff_cold``
     - ff_cold, 6.4 GHz, 0.45 V
     - 51.4
     - 51.6
   * - ``clk_ff_cold_top``
     - ff_cold, 7.3 GHz, 0.45 V
     - 51.8
     - 52.3
   * - ``clk_vco_tt``
     - tt, the real oscillator in band 8
     - 54.2
     - 48.1

Every output toggles once per input cycle in these decks. Each tank node
carries 25.5 fF of converter input at tt. At tt a converter takes 2.15 mW
and clk_buf 4.02 mW. At ss_hot neither output toggles at 6.0 to 7.3 GHz
with 0.27 V of tank amplitude (``clk_ss_hot*`` decks); see the design review,
finding F1.

Closed loop
-----------

The whole loop has been run on transistors only from preset codes and
voltages, by the command bench ``lock``, which finds the band and control
voltage for 6.4 GHz and starts the loop about 275 ps and 0.2 % in frequency
off lock. It locks at tt and ff_cold and settles within about 30 reference
cycles (see the lock transient plot in the README). In lock the feedback edge
leads the reference by about 15 ps at tt, which is the static offset of the
PFD and pump in the loop. The closed-loop figures and the run times are given
in the Results section of the README. At ss_hot the loop has no feedback
clock (design review, finding F1).

Cold start, band search, relock, bandwidth, phase margin and jitter need the
phase-domain model and the control logic, which are not built yet.

Open items
----------

The rows of the specification that are not met yet, and the parts not built
yet, are listed with their reasons in ``signoff/pending``, which every CI run
prints.
