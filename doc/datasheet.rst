Forwarded-clock PLL, IHP SG13G2
===============================

The PLL multiplies a 200 MHz reference by 32 to give a 6.4 GHz clock for a
die-to-die link. It runs from one 1.2 V supply (+-5 %) between -40 and 125 C.
A NAND-based tri-state PFD drives a 360 uA current-steering charge pump whose
dummy branch is held at the control voltage by a unity-gain buffer. A passive
third-order filter of rppd and cap_cmim sets vctrl. The oscillator is a
voltage-biased LC VCO with no tail source, a 4-bit switched bank, five
AC-coupled varactor slices and a centre-tapped coil, and its bias holds the
tank amplitude. The tank drives a current-mode divide-by-2 (``div2_cml``),
whose 3.2 GHz output is converted to CMOS for the TSPC divide-by-16, and a
current-mode output path whose last inverter drives clk_out. The logic
``pll_ctrl`` runs on clk_ctl, the reference divided by 2, and holds the band
search, the lock detector, the standby sequence and the registers.

Every analog figure on this page comes from the transistor schematic in
ngspice, with the estimated wire loads of the plan (30 fF on each tank node,
20 fF on vctrl, 15 fF on each 6.4 GHz clock net, 10 fF on each 200 MHz net,
drawn as cap_cmim inside the driving cell) and junction areas from the kit
model's own formula. No block is laid out yet. Loop figures marked "model"
come from the phase-domain model in ``model/`` with its parameters taken from
block simulations at the same corner. Phase noise and jitter are estimates
from the impulse sensitivity and device noise densities, since ngspice has no
periodic noise analysis.

The corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 125 C, slow devices,
high resistors and capacitors) and ff_cold (1.26 V, -40 C, fast devices, low
resistors and capacitors).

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
       synchronous to its rising edge
   * - rst_n
     - input
     - asserted asynchronously, released synchronously in ``pll_ctrl``
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - input
     - register port
   * - reg_rdata[7:0]
     - output
     - read data, registered, valid one clk_ctl cycle after the address
   * - lock, cal_fail
     - output
     - status, also in STATUS

Between ``pll_ctrl`` and the analog top level ``pll_top`` run band[3:0],
vco_en, cp_en, preset, pfd_clr and div_rst_n, and back fb and clk_ctl. These
controls are static while the loop is locked.

Registers
---------

.. list-table::
   :header-rows: 1

   * - register
     - address
     - reset
     - fields
   * - CTRL
     - 0
     - 0x05
     - bit 0 enable, 1 standby, 2 auto_recal, 3 band_override
   * - BAND
     - 1
     - 8
     - the kept code, or the written code under band_override
   * - reserved
     - 2
     -
     - reads 0, writes are ignored
   * - STATUS
     - 3
     -
     - bit 0 lock, 1 cal_done, 2 cal_fail, 3 sticky loss (writing 1 clears
       it), 7:4 state
   * - COUNT_LO
     - 4
     -
     - last window's count, bits 7:0
   * - COUNT_HI
     - 5
     -
     - count bits 10:8, bit 7 time-out

Lock and sticky loss in STATUS pass through a two-flop synchroniser, so they
can lag the lock pin by up to three clk_ctl cycles.

Modes
-----

After reset release the bias settles for 50 clk_ctl cycles. The search then
holds the filter at vmid (preset on, pump off) and sets one band bit a step
from 1000, counting both fb edges over 256 reference cycles after 80 ns of
settling; a count above the target means the oscillator is fast, so the bit
stays set. The code and count nearest the target over the whole search are
kept, and code 0 is counted in a fifth window when the search ends there.
Acquisition holds pfd_clr, releases the preset, turns the pump on, releases
div_rst_n on a clk_ctl edge and releases pfd_clr between reference edges
before the first fb edge. Lock is flagged after four windows of 64 reference
cycles in a row with exactly the target count; any other count is a loss.

A loss sets the sticky loss bit; with auto_recal the search runs again, at
most twice, and then the state machine enters FAIL, asserts cal_fail and
closes the loop at the best code. In standby the band code is kept, the
oscillator and the pump are off and the filter is preset; on wake the
oscillator starts, div_rst_n is released on the first clk_ctl edge after
50 ns and the loop acquires. A watchdog on fb clears lock, sets the sticky
loss bit and turns the pump off when clk_ctl stops for 8 fb cycles. div_rst_n
is low whenever the oscillator is off, because div16's nodes are dynamic.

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
       the amplitude, over the 1.65 V that the 1.2 V devices allow.
   * - vbdeg comes from an amplitude loop in ``bias``: NMOS followers on the
       tank charge a 0.3 pF hold capacitor, which is compared with a copy fed
       by the tank's common mode and a 10 uA reference through rppd.
     - With no tail source and a coil whose Q moves from about 13.5 at -40 C
       to 7.2 at 125 C, a fixed core current let the amplitude, and with it
       the device stress and the divider drive, follow the corner.
   * - C_F is 2 pF on each source node.
     - It shorts the second harmonic at the sources, as in Fig. 1(c).
   * - The coil is 2.0 nH differential with Q 10 at 6.4 GHz and 27 C, a pi
       model whose series resistance follows 3.9e-3/K (aluminium; the kit
       files on this machine give no coefficient for TopMetal2).
     - The kit has no inductor model.
   * - Tuning uses a 4-bit cap_cmim bank and five slices of sg13_lv_nmos
       varactors (rfmode=1), AC-coupled through cap_cmim, with their gates
       biased from a ladder that follows the supply.
     - The band must be covered at every corner with about 350 MHz/V. The
       ladder's supply slope cancels most of the temperature drift of a kept
       code between the two extremes of the drift row. The kit's svaricap
       stops a transient above 50 C.
   * - A PMOS header at the coil's centre tap.
     - It turns the core off in standby.
   * - The first divide-by-2 is current mode, clocked from the tank through
       54 fF coupling capacitors, in place of the specification's TSPC
       divide-by-2.
     - At ss_hot a TSPC divide-by-2 divided only up to 6.41 GHz even from an
       ideal clock, and no converter gave a rail-to-rail 6.4 GHz clock, so the
       loop had no feedback clock there (design review F1). ``div2_cml``
       divides 5.43 to 7.875 GHz by exactly 32 with ``cml2cmos`` and ``div16``
       at every corner (``divider.sp``).

The core's phase noise on its oscillator bench is given with the oscillator
figures below.

Blocks
------

Each figure below comes from the named testbench on the schematic, run with
``benches/ngspice.sh DECK CORNER`` on the cells of commit 8affb7c or earlier,
and was not run again on commit ba98bba. That commit changed the filter's R1
(8.2 to 8.1 kohm) and the bias cell's standby switches and vmid gate line,
which leave its levels with vco_en high unchanged (Standby and wake); the
oscillator bench, loop and lock figures further down come from ba98bba.

Bias (``bias.sp`` at tt, quiet tank; ``vco_sweep.sp`` and ``bias_core.sp``
with the core):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ib_cp, ib_div, ib_conv, ib_out (uA)
     - 19.9 each
   * - ib_ota (uA)
     - 10.0
   * - power, quiet tank (mW)
     - 0.28
   * - vmid at tt / ss_hot / ff_cold (V)
     - 0.567 / 0.609 / 0.530
   * - tank swing held, each node, three corners (V)
     - 0.31 to 0.35
   * - amplitude settling after a band step 0 to 15, ff_cold (ns)
     - 20

vmid follows the MOS threshold, so it spreads by 80 mV over the corners; a
bandgap would be needed to hold it closer to 0.58 V. The reference and vmid
stay on in standby, because the pump presets the filter to vmid there.

Oscillator on its own sweep (``vco_sweep.sp``, real bias cell, 25 fF on each
tank node standing in for the divider and output stage inputs):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - range at 0.35 to 0.75 V (GHz)
     - 6.033 to 6.793
     - 5.883 to 6.654
     - 6.172 to 6.903
   * - smallest overlap of adjacent bands (MHz)
     - 81
     - 65
     - 90
   * - largest band step (%)
     - 0.76
     - 0.79
     - 0.72
   * - Kvco, 0.52 to 0.64 V (MHz/V)
     - 309 to 409
     - 265 to 378
     - 320 to 422
   * - largest device voltage, band 0 (V)
     - 1.46
     - 1.44
     - 1.51
   * - core power, most (mW)
     - 1.49
     - 2.27
     - 1.10

Start-up gain of the core (``core_startup.sp``, AC analysis of vco_core with
the coil and the bank) is 5.18 at tt, 2.63 at ss_hot and 8.54 at ff_cold
(row ``core_startup``, at least 2). The bank's largest step error
(``bank_dnl.sp``) is 0.152 LSB at ff_cold (row ``bank_linearity``, at most
0.5).

Charge pump and PFD (``cp_window.sp``, ``pfd_pump.sp``, ``offset.sp``; ref
and fb from 50 ohm with 50 ps edges, output held at 0.58 V):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - up / down at 0.58 V (uA)
     - 362.0 / 362.1
     - 353.7 / 357.9
     - 372.4 / 366.6
   * - window, up and down within 5 % (V)
     - 0.27 to 0.90
     - 0.30 to 0.78
     - 0.37 to 1.00
   * - static pump current, up and down held on at 0.58 V (uA)
     - 362.0
     - 355.8
     - 369.5
   * - slope within +-20 ps of lock, against the static current (%)
     - 106.4
     - 105.4
     - 106.9
   * - slope over +-300 ps, against the static current (%)
     - 97.9
     - 98.4
     - 96.8
   * - reset overlap (ps)
     - 178
     - 248
     - 132
   * - offset for zero net charge, fb lagging (ps)
     - 8.9
     - 17.5
     - 0.3

The slope within +-20 ps of lock stays inside the +7 / -10 % of Icp that
the loop budget gives it (review A1-1) at the three corners. The reset
overlap at ss_hot is over the plan's 200 ps, and a shorter reset path raises
the slope near lock by about 0.25 % for each ps removed, so the overlap was
kept (see the pump's design failures). The later input's pulse is still
settling when the reset reaches it, so it ends a few ps early. The rows from
the static current to the zero-charge offset come from
``benches/ngspice.sh benches/pfd_pump.sp CORNER`` with ideal 20 uA pump
references, on the PFD and pump of commit 8affb7c, which are unchanged since.
The static offset of about 15 ps in the first lock run came mainly
from the fb edge: div16's output inverter gives a 66 ps edge against 40 ps
for ref through 50 ohm, and the PFD input switches later on the slower edge.
Smaller PFD inputs (0.5 um / 1 um) halved that part; the rest lies in
div16's output stage.

Divider chain (``divider.sp``, tank-like drive from 50 ohm into a parallel
LC centred at vdd - 40 mV, 20 uA into each bias port):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - highest input divided by exactly 32, 0.22 / 0.30 V (GHz)
     - 10.81 / 11.09
     - 8.20 / 8.34
     - over 12 / over 12
   * - lowest input divided by exactly 32, 0.22 V (GHz)
     - 1.73
     - 4.75
     - 1.29
   * - clk_half duty at 6.4 GHz, 0.3 V (%)
     - 50.6
     - 50.1
     - 51.3
   * - fb duty at 6.4 GHz (%)
     - 49.6
     - 49.5
     - 49.8
   * - power, div2_cml + cml2cmos + div16 (mW)
     - 1.88
     - 1.64
     - 2.03
   * - input capacitance on each tank node (fF)
     - 16.6
     - 16.6
     - 16.3

At ss_hot with 0.22 V on the tank the divider needs its bias within about
10 % of 20 uA; at 0.25 V it tolerates +-10 %.

Output path (``clk_out.sp``, tank-like drive, clk_out into 200 fF, last 40
cycles of an 80 ns run, 6.24 to 6.56 GHz and 0.22 to 0.4 V on the tank):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - swing, lowest high less highest low (% of vdd)
     - 101.4 to 102.6
     - 86.0 to 95.5
     - 101.9 to 102.4
   * - duty cycle (%)
     - 50.9 to 51.1
     - 51.4 to 51.9
     - 50.9 to 51.0
   * - power (mW)
     - 9.7 to 10.1
     - 8.5 to 8.8
     - 11.2 to 11.7
   * - input capacitance on each tank node (fF)
     - 13.6 / 14.8
     - 12.4 to 16.2
     - 12.4 to 16.2

``out_cml`` is one NMOS pair on the tank followed by three AC-coupled
push-pull stages, each NMOS gate held at its own drain level through rppd.
The final inverter (30 um / 75 um) has its two gates AC-coupled and biased
apart: the PMOS gate sits at 0.31 vdd from an rppd divider and the duty-cycle
loop (an amplifier comparing the output averaged over 1 ns with vdd/2, with
one dominant pole) sets the NMOS gate. A second CML stage was tried first and
gave only 58 % swing at ss_hot.

Oscillator bench
----------------

The command bench ``vco`` runs the whole top level (``pll_top``) with the pump
off and vctrl forced through 100 ohm, so the tank carries its real divider and
output loads and the bias cell's amplitude loop. It measures the pump window
in the same run, ramps vctrl up and down over it in every band (10 ns each
way, the two curves averaged), drives the divider chain above the top band,
reads the device stress in band 0 at the top of the window, clk_out at
6.4 GHz into 200 fF, the drift row at the two extremes, and the phase-noise
estimate. Figures from the clean-clone CI run of commit ba98bba (schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - pump window (V)
     - 0.307 to 0.826
     - 0.315 to 0.712
     - 0.337 to 0.938
   * - range in the window (GHz)
     - 6.005 to 6.784
     - 5.870 to 6.635
     - 6.139 to 6.910
   * - smallest overlap of adjacent bands (MHz)
     - 104
     - 66
     - 134
   * - Kvco over the window (MHz/V)
     - 181 to 393
     - 199 to 376
     - 168 to 411
   * - lock band, vctrl for 6.4 GHz (V)
     - 7, 0.595
     - 4, 0.575
     - 9, 0.520
   * - divider margin over the top band (%)
     - at least 40
     - 20
     - at least 40
   * - largest device voltage, band 0 (V)
     - 1.449
     - 1.405
     - 1.495
   * - clk_out swing / duty (%)
     - 102.3 / 51.2
     - 92.1 / 51.8
     - 102.2 / 51.1
   * - supply pushing (MHz/V)
     - -289
     - -283
     - -290
   * - drift hold margin (%)
     - 0.85
     - 1.30
     - 0.82
   * - phase noise at 1 MHz, estimate (dBc/Hz)
     - -111.1
     - -109.1
     - -113.6
   * - figure of merit (dB)
     - 186.0
     - 182.4
     - 189.3

The divider margin search stops at its own ceiling of +40 % (tt) or at the
first failing step. The phase noise is an estimate from 24 charge kicks in one
transient (the impulse sensitivity) and the devices' noise densities over the
cycle; it leaves out the header, the gate-bias and varactor-bias resistors
and flicker noise. The paper's core reports -118 dBc/Hz at 1 MHz from
5.03 GHz with 1.44 mW (section III, Table 1); frequency, supply, process and
coil differ, so the two are not compared like for like.

Closed loop and model
---------------------

The command bench ``loop`` characterises the blocks at the corner (pump
currents over its output range, the charge per cycle against the edge offset,
every band at mid-rail and the bands near a target at the window's ends, the
loaded filter's AC response, the pump's noise and the oscillator's phase-noise
estimate) and runs the model. ``lock`` characterises the lock band only, then
runs the whole transistor deck from preset codes and voltages, started about
275 ps and 0.2 % in frequency off lock, for 90 reference cycles, and runs the
model from the transistor run's first edge. Phase error is the largest
|ref - fb| edge offset at the PFD inputs over the last 20 reference cycles.
``model_error_pct`` is the largest difference between the model's and the
transistors' phase-error trajectories, cycle by cycle over the whole run, in
percent of the start error. Every oscillator run starts from the levels of one
90 ns run in which the amplitude loop has settled.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - loop bandwidth, least / most (MHz), model
     - 6.57 / 10.31
     - 5.63 / 9.89
     - 6.93 / 8.71
   * - phase margin, least (deg), model
     - 58.6
     - 57.7
     - 56.0
   * - cold start with band search (us), model
     - 7.58
     - 8.73
     - 7.58
   * - relock from standby, PFD cleared (us), model
     - 0.250
     - 0.455
     - 0.255
   * - relock with a stale PFD state (us), model
     - 0.568
     - 0.922
     - 0.547
   * - jitter 10 kHz to 100 MHz (ps rms), model, estimate
     - 0.197
     - 0.213
     - 0.176
   * - reference spur (dBc), pfdcp bench
     - -76.2
     - -80.2
     - -71.5
   * - pump slope within +-20 ps of lock, against the static current (%), pfdcp bench
     - 106.3
     - 105.4
     - 106.8
   * - phase error in lock (ps), transistors
     - 6.7
     - 12.5
     - 9.1
   * - start error (ps), transistors
     - 274
     - 274
     - 274
   * - model error (% of start error)
     - 5.1
     - 16.6
     - 4.0
   * - supply power in lock, clk_out into 200 fF (mW)
     - 14.5
     - 13.1
     - 16.2
   * - lock band, vctrl at the end (V)
     - 7, 0.588
     - 4, 0.576
     - 9, 0.531

Every figure comes from the clean-clone CI run of commit ba98bba. The loop
bench's characterisation runs go side by side, three at a time, each in a
folder of its own, and each run visits its first band twice and reads it the
second time. The static phase error under mismatch (offset bench, 30
fixed-seed samples at tt) lies between -7.1 and 20.5 ps at mean +- 3 sigma,
and the offset without mismatch is 7.9, 16.3 and -0.7 ps at tt, ss_hot and
ff_cold. The jitter estimate is almost all pump noise, and the reference's
noise is assumed to be a -150 dBc/Hz floor at 200 MHz.

Known limits
------------

- The phase margin is 51 to 53 deg at the window's ends in the top and
  bottom bands, under the 55 deg of the specification, and the bandwidth at
  tt reaches 10.49 MHz in band 1 at 0.31 V.
- The relock from standby takes 0.568 us at ss_hot.
- The bandwidth rows are met with 0.5 % (ss_hot, least) and 0.9 % (tt, most)
  to spare. The loop bench's band readings move by up to 3 MHz when the order
  of the points in a run changes, which is about 2 % of Kvco, so the margin
  is smaller than that repeatability.
- The PFD's reset overlap is 248 ps at ss_hot, over the plan's 200 ps,
  because a shorter reset path raises the pump slope near lock.
- vmid and Icp x R1 follow the MOS threshold of the bias cell's reference
  (vmid 0.50 to 0.66 V over the corners and crossings). At ss process with
  fast passives, 125 C and 1.14 V, vmid is 0.658 V, where the pump's buffer
  misses its 20 mV, so the loop bench does not run there (see Crossing
  corners).
- At power-up the tank swing overshoots for about 15 ns before the
  amplitude loop settles, which puts up to 1.76 V on a bank switch at
  ff_cold. On wake from standby the core now starts within 2 ns of vco_en
  without that overshoot (see Standby and wake).
- On wake the divider is released about 0.3 ns after a reference edge, and
  fb leads the next reference edge by 1.2 to 1.8 ns. The model's relock row
  starts from a few tens of ps, so it reads 0.25 us at tt where the
  transistor wake takes 0.39 us (0.385 us at ss_hot against 0.455 us for the
  row). Both transistor figures meet 0.5 us.
- No block is laid out, and the control logic has not been through the flow.

Open items
----------

The rows of the specification that are not met yet, and the parts not built
yet, are listed with their reasons in ``signoff/pending``, which every CI run
prints.
