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

The oscillator core and its bank are drawn, and every oscillator and loop
figure on this page comes from their capacitance extraction in ngspice. The
other blocks are transistor schematics with the estimated wire loads of the
plan (20 fF on vctrl, 15 fF on each 6.4 GHz clock net, 10 fF on each 200 MHz
net, drawn as cap_cmim inside the driving cell) and junction areas from the
kit model's own formula, and the tank routes between the blocks are an
estimate of 30 fF on each tank node. Figures of a block's own testbench come
from its schematic unless the section says otherwise. Loop figures marked
"model" come from the phase-domain model in ``model/`` with its parameters
taken from block simulations at the same corner. Phase noise and jitter are
estimates from the impulse sensitivity and device noise densities, since
ngspice has no periodic noise analysis.

The corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 125 C, slow devices, high
resistors and capacitors) and ff_cold (1.26 V, -40 C, fast devices, low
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
controls are static while the loop is locked. The static phase error depends
on the load that the input of ``pll_ctrl`` and its route put on fb, which the
figures on this page do not include (Closed loop and model).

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
     - the kept code, or the written code under band_override, which must be
       a code whose 6.4 GHz point lies inside the pump window (Oscillator
       bench)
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

Register port timing
--------------------

The register port is synchronous to the rising edge of clk_ctl at the
``pll_ctrl`` pin. The limits below are the constraints of ``flow/pll_ctrl.sdc``,
met after routing at the slow and fast corners of the cells with a 5 %
derate (Control logic).

.. list-table::
   :header-rows: 1

   * - signal
     - after the clk_ctl edge
     - limit (ns)
   * - reg_addr, reg_wdata, reg_we
     - valid from, at the latest
     - 4.0
   * - reg_addr, reg_wdata, reg_we
     - held until, at least
     - 0.5
   * - reg_rdata
     - valid from, at the latest
     - 6.0
   * - reg_rdata
     - held until, at least
     - 0.0
   * - band, vco_en, cp_en, preset, pfd_clr, div_rst_n, lock, cal_fail
     - valid from, at the latest
     - 8.0

A write takes effect on the clk_ctl edge that samples reg_we high. fb is
timed as a clock of 4.5 ns (222 MHz, the top of the highest band with vctrl at
the top of its range divided by 32). The paths between clk_ctl and fb pass
through two-flop synchronisers or are read only after a synchronised
handshake, so they are bounded to 4.0 ns without their clock latency and have
no hold check. rst_n is bounded the same way.

Modes
-----

After reset release the bias settles for 50 clk_ctl cycles. The search then
holds the filter at vmid (preset on, pump off) and sets one band bit a step
from 1000, counting both fb edges over 256 reference cycles after 80 ns of
settling; a count above the target means the oscillator is fast, so the bit
stays set. The code and count nearest the target over the whole search are
kept, and code 0 is counted in a fifth window when the search ends there.
Acquisition holds pfd_clr, releases the preset, turns the pump on, and
releases div_rst_n and pfd_clr together on a clk_ctl edge. ``div_release``
takes the release on the next reference edge, retimes it on clk_half and
frees div16, whose reset state puts the first fb edge ahead of the reference
edge one period later. The PFD stays cleared while ``div_release`` aligns fb
on the reference: on each reference edge that fb leads, one clk_half period
into div16 is swallowed, and the first reference edge that fb no longer leads
ends the alignment. The PFD is freed on the falling reference edge after it,
and its first comparison is the next pair of edges. Lock is flagged after four windows of 64 reference
cycles in a row with exactly the target count; any other count is a loss.

A loss sets the sticky loss bit; with auto_recal the search runs again, at
most twice, and then the state machine enters FAIL, asserts cal_fail and
closes the loop at the best code. In standby the band code is kept, the
oscillator and the pump are off and the filter is preset; on wake the
oscillator starts, div_rst_n is released WAKE_CYCLES + 1 clk_ctl edges
(60 ns) after the wake command and the loop acquires. A watchdog on fb clears lock, sets the sticky loss bit
and turns the pump off when clk_ctl stops for 8 fb cycles. div_rst_n is low
whenever the oscillator is off, because div16's nodes are dynamic.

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
       biased through 10 kohm of rppd from a ladder of 2.0 kohm steps
       (100 uA) that follows the supply.
     - The band must be covered at every corner with about 350 MHz/V. The
       ladder's supply slope cancels most of the temperature drift of a kept
       code between the two extremes of the drift row. The kit's svaricap
       stops a transient above 50 C. A ladder ten times weaker with 31 kohm
       gates gave about -109 dBc/Hz at 1 MHz from its thermal noise alone
       (Bias design failures, Varactor bias noise).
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

The core's phase noise on its oscillator bench is given with the loop figures
below.

Blocks
------

The tables of this section come from each block's own testbench on the
schematic, run with ``benches/ngspice.sh benches/DECK.sp CORNER``. The cell
named beside each table is the last commit that changed the block, and the
block is unchanged since.

Bias (``bias.sp``, cells of commit 0ac3485, the slices loaded by their 10 kohm
gate resistors):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ib_cp, ib_div, ib_conv, ib_out (uA)
     - 19.9
     - 19.1
     - 20.8
   * - ib_ota (uA)
     - 10.0
     - 9.6
     - 10.5
   * - vmid (V)
     - 0.564
     - 0.522
     - 0.649
   * - varactor ladder taps vbv1 to vbv5 (V)
     - 0.398 to 1.195
     - 0.378 to 1.134
     - 0.419 to 1.256
   * - ladder taps within 1 % after a wake (ns)
     - 12.5
     - 15.3
     - 10.2
   * - power with vco_en high, quiet tank (mW)
     - 0.536
     - 0.467
     - 0.615
   * - power in standby (mW)
     - 0.250
     - 0.220
     - 0.284

vmid comes from a 1/18 replica of the pump's output stack at both ends of the
pump window, fed from ``pmid`` only, and is the mean of the two ends. It stays
on in standby, because the pump presets the filter to vmid there. The ladder
that biases the varactor slices runs 100 uA through six 2.0 kohm steps from
vdd, so its taps follow the supply, and nothing is placed on the taps, because
the ladder is switched with vco_en and must settle within the 50 ns of a wake.

Charge pump and PFD (``cp_window.sp``, cells of commit 0290c6f and b3e2720,
and ``pfd_pump.sp``, cells of commit 1462732; ref and fb from 50 ohm with 50
ps edges, output held at 0.58 V):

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
   * - up and down within 5 %, the current match alone (V)
     - 0.27 to 0.90
     - 0.30 to 0.78
     - 0.37 to 1.00
   * - static pump current, up and down held on (uA)
     - 362.0
     - 355.8
     - 369.5
   * - slope within +-20 ps of lock, against the static current (%)
     - 103.5
     - 105.0
     - 102.5
   * - slope over +-300 ps, against the static current (%)
     - 96.9
     - 98.0
     - 95.2
   * - reset overlap (ps)
     - 129
     - 178
     - 95
   * - offset for zero net charge (ps)
     - -5.2
     - 15.8
     - -15.8
   * - PFD power at 200 MHz (mW, ``pfd_power.sp``)
     - 0.315
     - 0.277
     - 0.360

The table's 5 % range is wider than the pump window that bounds the loop's
rows (Oscillator bench). The slope within +-20 ps of lock stays inside the
+7 / -10 % of Icp that the loop budget gives it (review A1-1), and the reset
overlap under the plan's 200 ps, at the three corners and the four crossings (see the pump's design
failures). The static offset of the first lock runs came mainly from the fb
edge. div16's output inverter gives a 66 ps edge against 40 ps for ref through
50 ohm, and the PFD input switches later on the slower edge. ref_in therefore
reaches the PFD through ``ref_buf``, a copy of div16's output stage with the
same 10 fF wire estimate, so both inputs have edges of one shape at every
corner. The table above is taken with ideal edges on both inputs. With both
inputs through that stage and the output held at the lock voltage, the
offset for zero net charge came to -5.2, 7.7 and -6.5 ps at tt, ss_hot and
ff_cold, spread by the dn switch's turn-off, whose gate pull-down followed
process. That pull-down now draws a current set by the pump's reference,
and the offset is -2.0, -3.8 and +3.1 ps (the pump's design failures,
sections Reference and feedback edges of different shape, and Offset spread
from the dn switch's turn-off).

Divider chain (``divider.sp``, cells of commit 2b89881 and ca42c2a; tank-like
drive from 50 ohm into a parallel LC centred at vdd - 40 mV, 20 uA into each
bias port):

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

At ss_hot with 0.22 V on the tank the divider needs its bias within about 10 %
of 20 uA; at 0.25 V it tolerates +-10 %.

``div_release`` draws a further 0.45 mW at tt in lock (``divider.sp``, cells
of commit 6227f1b), because its clk_half flops and the clock gate into div16
keep running after the alignment.

Output path (``clk_out.sp``, cells of commit e470226; tank-like drive, clk_out
into 200 fF, last 40 cycles of an 80 ns run, 6.24 to 6.56 GHz and 0.22 to 0.4
V on the tank):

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
push-pull stages, each NMOS gate held at its own drain level through rppd. The
final inverter (30 um / 75 um) has its two gates AC-coupled and biased apart.
The PMOS gate sits at 0.31 vdd from an rppd divider and a duty-cycle loop sets
the NMOS gate (an amplifier with one dominant pole compares the output,
averaged over 1 ns, with vdd/2). A second CML stage was tried first and gave
only 58 % swing at ss_hot.

Drawn core and bank
-------------------

``vco_core`` and ``cap_bank`` are drawn in Magic from ``layout/vco_core.tcl``
and ``layout/cap_bank.tcl``, which place the kit's device generators and wire
them by hand. The pair M1/M2 and the degeneration devices M3/M4 are common
centroid, the tank nets leave on TopMetal1 as mirror images, and the coil
stays a model outside the cell. The bank's two halves are mirror images about
its centre line, except at the switch centres, which are symmetric by a half
turn. Both pass the kit's DRC deck with no error and match their schematics in
LVS. The extraction is capacitance only. The loop simulates it with each
transistor's fingers joined into one device (``layout/fingers.py``), and the
routes between the blocks, which are not drawn, stay an estimate of 30 fF on
each tank node in ``spice/vco.spice``. Figures from the clean-clone CI run of
commit 0572556 (``signoff/vco_core.toml``, ``signoff/cap_bank.toml``).

.. list-table::
   :header-rows: 1

   * - figure
     - vco_core
     - cap_bank
   * - area (um2)
     - 11,671 (111.9 by 104.3 um)
     - 6,380 (156.0 by 40.9 um)
   * - wiring capacitance, all nets (fF)
     - 427.6
     - 237.1
   * - wiring on outp / outn (fF)
     - 73.8 / 73.6
     - 5.2 / 5.2
   * - start-up gain (at least 2) or largest step error (at most 0.5 LSB), tt / ss_hot / ff_cold
     - 4.98 / 2.54 / 8.12
     - 0.163 / 0.154 / 0.178

The wiring on outp and outn and its split come from the extraction of commit
0d4dc0c, before CX was resized, and the bank's from commit 77c77e7 (both
``signoff run -v``). Of the wiring on each tank node, 26 fF goes to the node's own source net, 17
fF to the other tank node and 17 fF to vss. In the bank, 77.6 fF of the total
sits on eight floating nets at the rppd bodies, which the resistor's model
already holds. The tank's AC resonance at the core's start-up bias
(``benches/core_shift.py`` on the layout of commit 1a29141, core with the coil and the schematic bank, the
route estimates on both) falls from schematic to extraction as follows. The
fixed capacitor CX (6.7 um, 67 fF, 98 fF before the core was drawn) is sized
so that the oscillator's range on the extraction lies where it lay on the
schematic, which the oscillator bench confirms below.

.. list-table::
   :header-rows: 1

   * - corner
     - band 0 (GHz)
     - band 15 (GHz)
   * - tt
     - 7.671 to 6.870 (-10.4 %)
     - 6.874 to 6.275 (-8.7 %)
   * - ss_hot
     - 7.268 to 6.494 (-10.7 %)
     - 6.446 to 5.882 (-8.7 %)
   * - ff_cold
     - 8.220 to 7.368 (-10.4 %)
     - 7.436 to 6.779 (-8.8 %)

The drawn bank's steps are about 10 % smaller than the schematic's (3.64 fF
mean step at tt against 4.07 fF) and its code 0 is 9.1 fF larger, because the
switch nodes' wiring stays in series with each capacitor while its switch is
off. The drawn tank tunes about 17 % more slowly over the window at tt (230 to
362 MHz/V against 277 to 440 MHz/V, the mean slopes from vmid to the window's
ends). The wiring on each varactor gate, in
series with the slice's coupling capacitor, is the likely cause, which no run
has separated. The filter's R1 was raised from 7.2 to 9.0 kohm for it (Layout
design failures).

At the four crossing corners (``DRAWN=1 benches/crossings.sh bank_dnl
core_startup``, joined extraction) the start-up gain is 5.28 (ss_cold), 3.26
(ff_hot_low), 2.55 (ss_hot_fast_passives) and 8.20 (ff_cold_slow_passives),
and the bank's largest step error 0.239, 0.294, 0.301 and 0.232 LSB.

.. image:: vco_core_layout.png

.. image:: cap_bank_layout.png

Oscillator bench
----------------

The command bench ``vco`` runs the oscillator (``vco``: core, bank, coil, bias
cell and the tank's real loads, ``div2_cml``, ``cml2cmos``, ``div16`` and the
output path) with vctrl forced through 100 ohm. One 100 ns run settles the
amplitude loop at vmid, and every other run starts from its levels. The bench
measures the pump window in the same corner, reads each band at vmid and at
both ends of the window, drives the divider chain above the top band, reads
the device stress in band 0 at the top of the window, clk_out at 6.4 GHz into
200 fF, the supply pushing, the drift row between the two extremes and the
core's phase-noise estimate at the lock point. Each run uses 36 time steps a
tank cycle, which reads the frequency 0.26 % slow at tt (Oscillator design
failures, Time step of the oscillator runs). Figures from the clean-clone CI
run of commit a1eee5b (drawn core and bank, the other blocks on the
schematic). The pump window is the range about vmid where up and down agree
within 5 % and ``cp_ota`` holds the dummy within 20 mV. The range, overlap,
drift and bandwidth rows are taken inside it.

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
   * - vmid (V)
     - 0.564
     - 0.522
     - 0.649
   * - range in the window (GHz)
     - 6.030 to 6.763
     - 5.909 to 6.636
     - 6.148 to 6.869
   * - smallest overlap of adjacent bands (MHz)
     - 100
     - 62
     - 126
   * - Kvco at the window's ends, mean slope from vmid (MHz/V)
     - 230 to 362
     - 228 to 354
     - 232 to 364
   * - lock band, vctrl for 6.4 GHz (V)
     - 7, 0.579
     - 4, 0.535
     - 10, 0.653
   * - divider margin over the top band (%)
     - at least 40
     - 20
     - at least 40
   * - largest device voltage, band 0 (V)
     - 1.433
     - 1.388
     - 1.479
   * - clk_out swing / duty (%)
     - 102.2 / 51.3
     - 92.4 / 51.8
     - 102.1 / 51.1
   * - supply pushing (MHz/V)
     - -220
     - -209
     - -217
   * - drift hold margin (%)
     - 0.90
     - 0.78
     - 1.11

The divider margin search stops at its own ceiling of +40 % or at the first
failing step.

.. image:: tuning_curves.png

The tuning curves of every band over the measured pump window at the three
corners are drawn by ``doc/plots/tuning_curves.py`` from the vco bench of
the clean-clone CI run of commit e9e1c32.

Closed loop and model
---------------------

The command bench ``loop`` characterises the blocks at the corner (pump
currents over its output range, the charge per cycle against the edge offset,
every band at vmid and the bands near each target at the window's ends, the
loaded filter's AC response, the pump's noise and the oscillator's phase-noise
estimate) and runs the model over every serving point, a band and target
frequency that the search can pick. ``lock`` characterises the lock band only,
then runs the whole transistor deck from preset codes and voltages, started
about 275 ps and 0.2 % in frequency off lock, for 60 reference cycles, and
runs the model from the transistor run's first edge. Phase error is the
largest |ref - fb| edge offset at the PFD inputs over the last 20 reference
cycles. ``model_error_pct`` is the largest difference between the model's and
the transistors' phase-error trajectories, cycle by cycle over the whole run,
in percent of the start error. Every figure below comes from the clean-clone
CI run of commit a1eee5b, with the drawn core and bank and the other blocks on
the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - loop bandwidth (closed-loop -3 dB), least / most, at the window's
       ends with Kvco the mean slope from vmid (MHz), model
     - 6.24 / 9.66
     - 6.97 / 9.88
     - 5.81 / 8.62
   * - margin to 5.6 / 10.4 MHz (%)
     - 11.5 / 7.1
     - 24.4 / 5.0
     - 3.8 / 17.1
   * - phase margin, least (deg), model
     - 63.2
     - 59.6
     - 61.7
   * - vmid less the window centre (mV)
     - -0.6
     - 7.4
     - 4.3
   * - cold start with band search (us), model
     - 7.40
     - 8.60
     - 7.40
   * - relock from standby, PFD cleared (us), model
     - 0.065
     - 0.460
     - 0.226
   * - relock with a stale PFD state (us), model
     - 0.727
     - 0.829
     - 0.580
   * - jitter 10 kHz to 100 MHz (ps rms), model, estimate
     - 0.202
     - 0.216
     - 0.186
   * - oscillator phase noise at 1 MHz, every counted source (dBc/Hz), vco bench, estimate
     - -105.9
     - -105.1
     - -106.7
   * - oscillator figure of merit (dB), vco bench, estimate
     - 180.3
     - 178.1
     - 182.0
   * - reference spur (dBc), pfdcp bench
     - -63.1
     - -60.4
     - -64.8
   * - pump slope within +-20 ps of lock, against the static current (%), pfdcp bench
     - 103.5
     - 105.0
     - 102.0
   * - phase error in lock (ps), transistors
     - 20.3
     - 13.2
     - 23.0
   * - start error (ps), transistors
     - 274
     - 274
     - 274
   * - model error (% of start error)
     - 3.8
     - 10.4
     - 2.4
   * - supply power in lock, clk_out into 200 fF (mW)
     - 14.8
     - 13.4
     - 16.6

.. image:: lock_transient.png

The lock transient at the three corners, transistors and model from the same
first edge, is drawn by ``doc/plots/lock_transient.py`` from the lock bench
of the clean-clone CI run of commit e9e1c32, with the alignment in
``div_release``. Its phase error in lock is 13.9, 22.6 and 10.3 ps at
tt, ss_hot and ff_cold, against 5.2, 10.6 and 4.2 ps in the CI run of commit
3d5f6e4, before the alignment, because the alignment's flops load ref more
than fb (Divider design failures, Alignment loads on the
PFD's inputs).

The loop bandwidth is the closed-loop -3 dB frequency of the
reference-to-output phase transfer. Over the serving points of the three
corners together, at the window's ends with Kvco the mean slope from vmid,
the bandwidth spans 1.70 times (5.81 to 9.88 MHz), and the phase margin keeps
at least 4.6 deg over the 55 deg of the specification. Near the top of the
pump window the tuning curve flattens, so the local Kvco there is lower than
the mean slope, and at the window's top the bandwidth is under 5.6 MHz at tt
and ff_cold. That case fails the specification's lower limit. The loop bench
does not read it, because its tuning table holds each band at vmid and the
window's two ends only (``bandwidth_window_top`` in ``signoff/pending``).

The static phase error under mismatch (offset bench on the schematic, 30
fixed-seed samples at tt, clean-clone CI run of commit e9e1c32) lies between
-22.9 and 17.8 ps at mean +- 3 sigma, and the offset without mismatch in the
same run is -2.6, -4.4 and 3.1 ps at tt, ss_hot and ff_cold. The offset bench
drives both PFD inputs through copies of ``ref_buf`` with nothing else on
them and holds the pump output at vmid. On the chip's loads, with the
alignment's flops of ``div_release`` on ref and the input of ``pll_ctrl`` and
its route on fb, the static phase error fails the specification's 40 ps at 3
sigma at ss_hot (``pfd_input_loads`` in ``signoff/pending``).

Of the jitter estimate at tt, 32 % comes from the
reference, 28 % from the pump, 14 % from the filter and 25 % from the
oscillator. The reference's noise is assumed to be a -150 dBc/Hz floor at 200
MHz.

.. image:: phase_noise.png

The plot gives the model's output phase noise by source at the point where
the jitter row is judged (the band that the search picks for 6.4 GHz, at the
vctrl that gives 6.4 GHz), drawn by ``doc/plots/phase_noise.py`` from the loop
bench of the clean-clone CI run of commit e9e1c32. Every curve is an estimate. The oscillator is the
estimate by offset of the paragraphs below, flicker included. The
pump is the white level of its ``.noise`` run averaged over 10 kHz to
10 MHz at the lock point. The filter is the thermal noise of R1 and R3. The
dividers and buffers are the kT/C noise on fb divided by fb's slew, from which
the divider chain's device noise is left out, and the output path after the
tank lies outside the loop and is not counted. The reference is the assumed
floor.

The oscillator's phase noise is an estimate that counts the noisy devices of
the core and of its bias, each through a simulated sensitivity. The pair, the
degeneration devices M3/M4 and the coil go through the impulse sensitivity
(24 charge kicks in one transient at 70 steps a cycle) and the devices' noise
densities over the cycle, and fall as 1/f^2. The flicker noise of the pair
and of M3/M4 goes through the cycle mean of the same sensitivity, weighted by
each device's flicker density over the cycle, and falls as 1/f^3. Every other
source reaches the frequency through a bias node: the two gates of each
varactor slice, the M3/M4 gates, the coil's centre tap and the bias current
lines of the tank's loads (ib_div, ib_conv, ib_out). One 45 ns transient
pushes each group of nodes in turn by a small current from the bench deck,
with a rest after each, and the frequency is fitted to every group's level.
The sensitivity of each group is shared equally by its nets, which was
checked once by pushing a single gate (Bias design failures, Varactor bias
noise). A ``.noise`` run at the operating point, with the default solver,
then gives by device the noise of the sum of the nodes, each weighted by its
sensitivity, so that each source's correlated effect on several nodes is
counted once. A node group with frequency noise K^2 S_v gives L(f) = K^2 S_v
/ (2 f^2). The sensitivities and the ``.noise`` run add 34 s and 1 s of
processor time to the loop bench at tt (``isf_b7_v564_steps`` and
``isf_b7_v564_noise``, beside 26 s for each impulse-sensitivity run) and
30 s and 1 s to the vco bench at each of tt, ss_hot and ff_cold (beside 23 to
26 s for each impulse-sensitivity run).

Phase noise at 1 MHz by source at the lock point, from the vco bench of
commit bc447a8 (``make vco``, ``CORNER=tt``, ``ss_hot`` and ``ff_cold``, drawn
core and bank and the other blocks on the schematic). Every figure is an
estimate.

.. list-table::
   :header-rows: 1

   * - source (dBc/Hz at 1 MHz)
     - tt
     - ss_hot
     - ff_cold
   * - pair M1/M2, white
     - -114.0
     - -112.0
     - -115.7
   * - pair M1/M2, flicker
     - -137.2
     - -130.5
     - -136.1
   * - M3/M4, white
     - -136.5
     - -134.4
     - -140.7
   * - M3/M4, flicker
     - -124.1
     - -124.0
     - -131.1
   * - coil
     - -114.7
     - -112.8
     - -116.6
   * - slice bias ladder (R4 to R9, M15)
     - -124.6
     - -123.5
     - -122.6
   * - slice gate resistors (ten)
     - -121.1
     - -120.0
     - -120.3
   * - M3/M4 gate resistors
     - -115.1
     - -113.2
     - -122.4
   * - header (MH and its inverter)
     - -133.3
     - -126.1
     - -144.5
   * - bias currents (reference, mirrors and the loads' diodes)
     - -108.5
     - -109.2
     - -108.4
   * - total
     - -105.8
     - -105.1
     - -106.7
   * - figure of merit (dB)
     - 180.2
     - 178.1
     - 182.0

The bias currents are the largest part at every corner, most of it from the
output path's line ib_out (Oscillator design failures, Bias currents in the
oscillator's phase noise). They carry flicker, so below about 100 kHz the
total falls close to 1/f^3. The loop bench at tt (same commit, ``make loop
CORNER=tt``) finds -105.9 dBc/Hz at band 7 and 0.564 V, and the jitter row
takes the whole estimate by offset from it: 0.202 ps rms at tt. The model on
the same characterisation, with the oscillator taken as before as the white
parts of the pair, M3/M4 and the coil of the vco bench at tt on 1/f^2
(-111.3 dBc/Hz), gives 0.186 ps, as in the CI run of commit 0572556. The
oscillator's share of the jitter rises from 11 % to 25 %.

Two sources and one path are left out. vbdeg's own noise is not counted: the amplitude
loop closes through the tank's swing, which the operating point of a
``.noise`` run does not hold, so there vbdeg would sit at the supply, and the
run holds it at its settled level through 1 ohm instead. The channel noise
that the tank's loads (``div2_cml``, ``out_cml``, the amplitude detector's
followers) put into the tank itself is not counted, since the impulse
sensitivity is measured on the core's nodes only. The ``.noise`` run does not
see the paths through the swing, so a node's noise reaches the frequency only
by the sensitivity of its own level. For the M3/M4 gates, the centre tap and
the bias current lines that sensitivity carries what their push moves
through the swing, and for the slices it does not. The paper's core reports -118 dBc/Hz at 1 MHz from
5.03 GHz with 1.44 mW (section III, Table 1). Frequency, supply, process and
coil differ, so the two are not compared like for like.

.. image:: oscillator_noise.png

The plot gives the free-running oscillator's phase noise by source from 10 kHz
to 100 MHz at each corner's lock point, drawn by
``doc/plots/oscillator_noise.py`` from the table each corner of the vco bench
writes (``oscillator_noise.json``), in the clean-clone CI run of commit
e9e1c32.

Control logic
-------------

``pll_ctrl`` goes through the kit's stock OpenROAD flow by ``flow/run.sh``
(synthesis with read_slang, floorplan, placement, clock trees, routing and
fill on the ihp-sg13g2 platform, ``flow/config.mk``), with timing repaired at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the cells. The
command bench ``flow`` runs it and then reads the routed block in OpenROAD
once a corner, with that corner's Liberty alone, the extracted SPEF, the SDC
and propagated clocks. The derate of the SDC (0.95 early, 1.05 late) is read
back from the worst path at each corner, with the derate and without it.
Figures from the clean-clone CI run of commit a1eee5b.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 0.713
     - 1.551
   * - worst hold slack (ns)
     - 0.162
     - 0.097
   * - derate, early and late (%)
     - 5.0
     - 5.0

The router leaves no violation. The block holds 1,225 cells
(158 flip-flops, 80 clock buffers and inverters, 133 buffers from timing
repair) in 18,924 um2 of cells, on a core of 42,326 um2 and a die of
247.7 by 247.7 um, whose 20 um margin holds the power ring. Its power at the
typical corner is 2.54 mW, from OpenSTA with its default switching
activity and fb at the SDC's 222 MHz. This is apart from the analog power of
the loop figures. The flow takes about 4 minutes on one thread.

.. image:: pll_ctrl_layout.png

Known limits
------------

- The phase-noise estimate leaves out vbdeg's own noise and the channel
  noise that the tank's loads put into the tank, so the jitter row rests on
  an estimate that is still partial.
- The oscillator's phase noise misses the specification's aim of
  -115 dBc/Hz at 1 MHz: -105.9 dBc/Hz at tt with the bias sources counted,
  most of it from the bias current line ib_out (CI run of commit a1eee5b).
- At the crossing of ff transistors with slow passives (-40 C, 1.26 V) the
  least bandwidth is 5.36 MHz, under 5.6 MHz, and at ss transistors with
  fast passives (125 C, 1.14 V) the pump's offset for zero charge is
  25.4 ps, so the model's cold start and relock never settle under 20 ps
  there (loop bench on the drawn core and bank, Crossing corners).
- At power-up the tank swing overshoots for about 15 ns before the
  amplitude loop settles, which puts up to 1.76 V on a bank switch at
  ff_cold. On a wake from standby the tank swing also overshoots before the
  amplitude loop settles (Bias design failures, Wake overshoot and Amplitude
  ringing after a wake).
- On wake the first fb edge meets its reference edge within -94 to +226 ps
  over the corners and tank phases, beyond the bound of 50 ps with fb
  leading and 200 ps with fb lagging that was set at ss_hot (relock is
  0.424 us there against 0.5 us, loop bench of the CI run of commit
  e9e1c32), and the tank's amplitude rings for 45 to 70 ns after the wake
  (Standby and wake, Release on the loop bench).
- The oscillator runs read the frequency about 0.26 % slow at tt, from their
  time step.
- Only the core and the bank are drawn. The other analog blocks are
  schematics with estimated wire loads, and the tank routes between the
  blocks an estimate of 30 fF on each node.

Open items
----------

The rows of the specification that are not met yet, and the parts not built
yet, are listed with their reasons in ``signoff/pending``, which every CI run
prints.
