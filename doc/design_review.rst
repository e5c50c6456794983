Design review
=============

The plan was reviewed before circuit design by reviewers who worked
concrete cases through it by hand and with small loop models. The findings
and their fixes are below. A later reading of the plan and the specification
added cases S1 to S5, and the first transistor runs found F1. The changes
made after the first transistor loop (A1), after the corner runs (A2) and
after the drawn blocks (A3) were reviewed in the same way. Each row names the test or run that covers
it, or the ``signoff/pending`` key of the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At ss_hot a cascoded up source leaves the pump in triode above about
       0.7 V, a single-pair buffer cannot follow the window, the overlap
       grows to about 300 ps and a 15 % current deficit gives 45 ps of
       offset.
     - high
     - Window set by headroom at ss_hot (about 0.35 to 0.75 V), buffer with
       complementary inputs, reset delay under 200 ps at ss_hot, Kvco about
       300 MHz/V with 420 uA.
     - Pump window and match from the pump testbench at three corners;
       ``phase_offset_corners`` pending under ``offset``.
   * - R2
     - Degeneration gates tied to the tank see vdd plus the amplitude, which
       caps the amplitude at 0.39 V at ff_cold and puts 1.9 V on M3 at tt.
     - high
     - Gates of M3/M4 AC-coupled through cap_cmim and biased through rppd
       from a replica in ``bias``; core budget 3 mW.
     - Built in ``vco_core`` and ``bias``; ``vco_device_stress`` pending
       under ``vco``.
   * - R3
     - The varactor slope moves 0.5 to 1.7 times over the window, Kvco
       scales as f cubed and Icp x R1 follows the supply, so the bandwidth
       leaves 8 MHz +-30 %.
     - high
     - Varactor AC-coupled and split into five slices with staggered gate
       biases; pump reference independent of supply and resistor corner;
       nominal bandwidth 7.8 MHz.
     - Slices and bias built; ``bandwidth_low``, ``bandwidth_high`` and
       ``phase_margin`` met on the ``loop`` bench at three corners with R1
       at 7.2 kohm (closed-loop design failures, Loop centred on settled
       readings). The pump reference cancels the resistor corner, but it
       follows the MOS threshold, so Icp x R1 moves by -12 to +16 % at the
       crossings (Crossing corners, ``make crossings``). The bandwidth
       falls to 5.15 MHz at ff_cold_slow_passives, and no band reaches
       6.24 GHz at ss_hot_fast_passives; listed under ``run_crossings``.
   * - R4
     - The search kept the last code judged fast, up to a step plus one
       count from target, and never counted code 0.
     - high
     - Both fb edges counted, nearest candidate kept, code 0 counted in a
       fifth window, step at most 0.8 %.
     - ``logic`` bench: cold starts at 6.24, 6.4 and 6.56 GHz, codes 0 and
       15 (fifth window), the target swept across every band boundary;
       ``vco_band_overlap`` on the ``vco`` bench; ``cold_start`` on the
       ``loop`` bench.
   * - R5
     - With the first-cut filter (zero at 0.69 MHz) relock from a 0.9 %
       step took 0.6 to 0.7 us.
     - high
     - R1 8 k, C1 15 p, C2 0.3 p, C3 0.15 p; zero near 1.3 MHz.
     - Filter built with these values; ``relock`` pending under ``loop``.
   * - R6
     - A lock detector with +-1 count in 64 accepted 1.56 % of frequency
       error, so a slipping loop reported lock.
     - high
     - Lock after four windows in a row with exactly the target count.
     - ``logic`` bench: the target out of reach (no lock, then FAIL with the
       best code kept).
   * - R7
     - A stopped reference froze ``pll_ctrl`` in LOCKED with lock high.
     - medium
     - Watchdog in the fb domain clears lock and stops the pump.
     - ``logic`` bench: reference stopped and restarted.
   * - R8
     - The oscillator sweep ran in three benches at each corner, 50 minutes
       or more on 8 cores.
     - medium
     - ``lock`` finds only the lock band with a few short oscillator runs;
       time per step measured at tt first.
     - ``lock`` bench; its time at each corner is recorded in the README.
   * - R9
     - A 100 ps start error kept the pump in its small-signal range.
     - medium
     - ``lock_start_error`` requires 200 ps; the run also starts 0.2 % off
       in frequency.
     - ``lock`` bench (``lock_start_error``); ``model_agreement`` pending
       under ``loop``.
   * - S1
     - The two bands that bracket the target are often not the last two
       tried (band 8 on target, band 7 at +0.8 %: the search keeps 7), so
       the kept band can be a whole step off.
     - high
     - ``pll_ctrl`` keeps the code and count of the nearest candidate over
       the whole search, not the last two.
     - ``logic`` bench: the target at 20 % and 80 % between every pair of
       neighbouring bands, each search checked against the model's own port
       of the search.
   * - S2
     - In standby the PFD holds a stale UP, so on wake a 0.5 ns lead reads
       as 4.5 ns of lag and relock overruns 0.5 us.
     - high
     - The PFD has a clear input, held while the filter is preset and
       released between reference edges before the first fb edge.
     - ``pfd`` clear built; the ``lock`` bench releases it that way, and
       the ``logic`` bench checks the release on every acquisition. The
       model prints the relock from a stale PFD state apart
       (``relock_stale_pfd_us``). ``make wake`` on transistors with the PFD
       cleared settles in 0.39 us at tt and 0.385 us at ss_hot (Standby and
       wake). It starts with fb 1.2 to 1.8 ns ahead, which the model's row
       does not yet follow; listed under ``run_wake``.
   * - S3
     - The kept band leaves only 0.15 % of tuning for drift; a fall of coil
       Q from 10 to 8 alone costs 0.28 %, so a loop calibrated cold can lose
       lock hot.
     - high
     - Budget drift at a fixed code, including the coil's temperature
       coefficient, and size step and varactor reach to hold it.
     - ``drift_hold`` on the ``vco`` bench covers the reach. ``make
       drift`` at tt, search at one extreme and relock at the other, locks
       both ways in 0.385 and 0.395 us with vctrl inside the window
       (Standby and wake).
   * - S4
     - If fb stops between windows, the counter keeps its old target count
       and lock stays high with no output clock.
     - high
     - Counter cleared from the clk_ctl domain before each window, with a
       done handshake and a time-out.
     - ``logic`` bench: fb stopped mid-window and between windows.
   * - S5
     - The register port is synchronous to clk_ctl, which the user could
       not see, so its timing could not be constrained.
     - medium
     - clk_ctl is a port of ``pll_top``; register timing is given against
       it.
     - ``pll_top`` port list; ``logic`` bench (register writes during the
       search); ``flow/pll_ctrl.sdc`` times the register port against the
       clk_ctl port, and the ``flow`` bench meets it after routing at the
       slow and fast corners with a 5 % derate.
   * - F1
     - At ss_hot (1.14 V, 125 C) an unloaded kit inverter has a delay of
       37 ps against 27 ps at tt (five-stage ring, 1 um / 2 um), so a
       6.4 GHz half period is two gate delays. div2_tspc divides only up to
       6.41 GHz there even from an ideal clock with 25 ps edges, and no
       cml2cmos variant tried gave a rail-to-rail clock at 6.0 to 7.3 GHz.
       The loop has no feedback clock at ss_hot.
     - high
     - The first divide-by-2 is current mode (``div2_cml``), clocked from
       the tank through coupling capacitors, and the conversion to CMOS
       (``cml2cmos``) runs at 3.2 GHz into ``div16``. The output path is in
       current mode up to its last stage (A1-2). The change was reviewed
       (A1).
     - ``divider.sp`` divides 5.43 to 7.875 GHz by exactly 32 at three
       corners; ``vco_divider_margin`` on the ``vco`` bench; ``lock`` at
       ss_hot (``lock_corners``, ``lock_start_error``).
   * - A1-1
     - The rows allow a loop gain of x0.72 to x1.29, but the measured Kvco
       of the lock band (351 MHz/V) and a pump slope near lock of about
       2.3 times Icp left no room in the bandwidth budget.
     - high
     - Pump switch drive made symmetric and fast, so that the slope within
       +-20 ps of lock is within +7 / -10 % of Icp at every corner; Icp set
       from the measured Kvco of the serving bands; the model takes the
       measured slope near lock.
     - ``pfdcp`` bench (``gain_near_pct`` against the static current of
       pumps held on in the same run) at three corners;
       ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` on the
       ``loop`` bench. ``pfd_pump.sp`` gives 102.5 to 105.0 % at the three
       corners and 103.5 to 104.5 % at the four crossings (Crossing
       corners).
   * - A1-2
     - A CML output centred at 0.79 V cannot drive an inverter that trips at
       0.60 V at ss_hot with a usable duty cycle, and each later stage adds
       2 to 5 %.
     - high
     - Current mode up to the last stage; the final inverter AC-coupled,
       self-biased at its trip point and trimmed by a duty-cycle loop with
       one dominant pole.
     - ``output_swing`` and ``output_duty`` on the ``vco`` bench at three
       corners.
   * - A1-3
     - With the coil's temperature coefficient a fixed code drifts by 1 to
       1.2 % from cold to hot at ff, beyond the reach left around a vmid
       that followed the supply.
     - high
     - vmid made independent of the supply near 0.58 V; each band reaches
       at least +-1.3 % around it; coil temperature coefficient in the coil
       model.
     - ``drift_hold`` on the ``vco`` bench at three corners; ``make
       drift`` at tt (Standby and wake). vmid now comes from the pump's
       replica (A2-3) and follows the window with the supply, which the
       drift row holds at three corners.
   * - A1-4
     - A current-limited core lets the amplitude follow the coil's Q, so the
       stress passes 1.65 V at ff_cold in band 0 while ss_hot in band 15
       leaves too little swing for a DC-coupled CML clock pair.
     - high
     - The bias holds the tank amplitude with a peak detector that sets the
       gate bias of M3/M4.
     - ``vco_device_stress``, ``vco_divider_margin`` and ``output_swing``
       on the ``vco`` bench at three corners.
   * - A2-1
     - div2_cml runs free for about 60 ns before div16 is released, so the
       first fb edge falls anywhere in one 3.2 GHz period, and every wake
       and cold start begins with fb 1.2 to 1.8 ns ahead. The model's
       relock row starts from 21 ps, because the divider's latency enters
       it as 0 s.
     - high
     - div2_cml and div16 released together by a flop clocked from ref_in,
       div16's reset state chosen for a first edge about one reference
       period after the release; the loop bench measures the latency and
       the start, and the model starts from the worst first-edge error.
     - A held-out build that also held div2_cml met 300 ps at tt and
       ff_cold but not at ss_hot (Divider design failures, Release held at
       ss_hot). The design now holds div16 alone and releases it through
       ``div_release``, retimed on clk_half, and div16's output is retimed on
       ck2, with a first-edge error of -157 to +77 ps at tt, +131 to +366 ps
       at ss_hot and -328 to -94 ps at ff_cold over four tank phases (``divider.sp``; Standby and wake,
       Sequence). ``make wake`` on it is listed under ``run_wake`` in
       ``signoff/pending``.
   * - A2-2
     - The varactor slice gates hang on 31 kohm of rppd from ladder taps of
       27 to 30 kohm. Their thermal noise alone gives about -109 dBc/Hz at
       1 MHz, which the phase-noise estimate does not count, and decoupling
       the taps would leave them low for about 1 us after a wake.
     - high
     - Ladder at 2 kohm a step (100 uA) with nothing on its taps, its supply
       slope kept; slice gate resistors 10 kohm. The noise of the ladder and
       the gates falls to about -116 dBc/Hz by hand from the measured slice
       sensitivities (Bias design failures, Varactor bias noise).
     - ``core_startup`` at seven corners (``core_startup.sp``, 2.48 at
       ss_hot the least); ``drift_hold`` on the ``vco`` bench; ``bias.sp``
       (ladder taps at 99 % 10 to 15 ns after a wake); ``relock`` on the
       ``loop`` bench. The phase-noise estimate of the ``vco`` bench counts
       the ladder and the gate resistors by source (commit bc447a8,
       ``make vco`` at tt, ss_hot and ff_cold: -124.6 and
       -121.1 dBc/Hz at 1 MHz at tt). vbdeg's own noise is still
       listed under ``phase_noise_sources``.
   * - A2-3
     - vmid follows the bias cell's threshold reference (0.50 to 0.66 V),
       while the pump window's centre moves from 0.51 V at ss_hot to 0.64 V
       at ff_cold. At ss process with fast passives cp_ota loses its match
       at vmid and the loop cannot be characterised there.
     - medium
     - vmid from a replica of the pump's output stack at both window edges,
       fed from pmid, which stays on in standby.
     - ``vmid_offset_mv`` on the ``loop`` bench at three corners; the
       window and vmid at the four crossings (Bias design failures, vmid off
       the window centre); the ``loop`` bench at the two passive crossings
       (Crossing corners).
   * - A2-4
     - The bandwidth over the serving points of the three corners spans
       1.83 times against the 1.68 that 5 % to spare on both rows allows,
       and the rows held by 0.5 and 0.9 %.
     - high
     - With vmid in the middle of each window the span fell to 1.58 without
       moving the slices; the filter was then centred (R1 7.2 kohm, C1
       17.9 pF).
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` on the
       ``loop`` bench at three corners (Closed-loop design failures, Loop
       centred on settled readings). On the drawn core and bank with R1 at
       9.0 kohm: the same rows in the CI run of commit 0572556, with 3.8 %
       (ff_cold, lower) and 5.0 % (ss_hot, upper) to spare, 4.6 deg on the
       phase margin, and a span of 1.700 times (5.81 to 9.88 MHz), at the
       1.7 aimed at (Layout design failures, Tank wiring larger than the
       estimate).
   * - A2-5
     - A whole CI run took 75 minutes and about 420 minutes of processor
       time before the drawn blocks and the flow, with the oscillator bench
       at 37 minutes a corner.
     - high
     - Oscillator runs on the oscillator with its real loads, each band read
       at the window's ends and vmid from one settling run, one
       phase-noise run a bench at the lock point (vco for its rows, loop for
       the jitter), one worker a bench, and 36 time steps a tank cycle (70
       for the impulse sensitivity) from a step study (Oscillator design
       failures, Time step of the oscillator runs).
     - The README's table of CI time by bench, from the whole run of commit
       99c32f5 on a fresh clone (31.6 minutes, 140.6 minutes of processor
       time), with the trial extraction of ``vco_core`` and the trial flow
       run beside it; with the drawn core and bank, the run of commit
       0572556 (30.9 minutes, 140.0 minutes).
   * - A3-1
     - ``static_phase_error`` was signed off with ideal 50 ps edges on both
       PFD inputs. With fb from div16's output stage and ref through 50 ohm
       the 30 samples at tt spanned -45.1 to +7.0 ps, and the loop settled
       18 ps from the reference at ss_hot.
     - high
     - ref passes through ``ref_buf``, a copy of div16's output stage with
       its load, before the PFD. The offset bench, the loop and lock
       benches' charge table and the pfdcp bench drive both inputs through
       that stage and read the offset between the PFD's pins.
     - ``static_phase_error`` and ``phase_offset_corners`` on the
       ``offset`` bench; ``offset_table_ps`` on the ``loop`` bench at three
       corners (Pump design failures, Reference and feedback edges of
       different shape).
   * - A3-R1
     - Sizing div16 for the reference's edge cannot hold over process, and
       the offset bench (0.58 V) and the charge table (vmid) disagreed on the
       pump's own offset (17.4 against 6.7 ps at ss_hot).
     - high
     - The copy of the output stage follows process as div16 does. The
       charge table is taken at each corner's lock voltage, the offset
       bench at the bias cell's vmid, which lies within 15 mV of it (under
       2 ps of offset). The PFD and pump's own offset is held within
       +-8 ps.
     - As A3-1, at three corners. Since the alignment in ``div_release``
       the chip's PFD inputs carry unequal loads, listed under
       ``pfd_input_loads`` in ``signoff/pending``.
   * - A3-2
     - The A2-1 release with ``div2_cml`` held lost edges in the AC-coupled
       ``cml2cmos`` at ss_hot, so the first fb edge came 1.24 to 1.35 ns
       late.
     - high
     - ``div2_cml`` and ``cml2cmos`` are never held. div16 alone is held and
       freed by ``div_release``.
     - ``first_edge_error_ps`` on the ``loop`` bench at three corners over
       four tank phases; ``divider.sp`` at three corners.
   * - A3-R2
     - A release retimed on clk_half spreads the first edge over one
       clk_half period, and one retiming flop with unequal reset feet can
       free stage 1 a period before stage 2.
     - high
     - ``div_release``: a flop on ref, two retiming flops on clk_half and
       one inverter for all four reset feet. div16's reset state puts fb
       ahead, and while pfd_clr is held ``div_release`` swallows one clk_half
       period into div16 on each reference edge that fb leads. The bound of
       A3-R3 (50 ps with fb leading) is narrower than one clk_half period,
       so the alignment removes the spread over the corners but cannot meet
       it at every tank phase (Standby and wake, Sequence).
     - ``first_edge_error_ps`` on the ``loop`` bench at three corners;
       ``divider.sp`` at three corners; the bound is listed under
       ``release_bound`` and ``make wake`` under ``run_wake`` in
       ``signoff/pending``.
   * - A3-R3
     - Relock counts the absolute error, so the offset left at ss_hot eats
       the 20 ps that settling needs.
     - high
     - The model's relock from starts of both signs with each corner's
       offset was run before the release was built (``make bound``). No
       start relocks within 0.45 us at ss_hot with the offset at +8 ps,
       because the kept bands lie 0.27 to 0.28 % off at vmid. The model's
       ``relock`` and ``cold_start`` now start from the worst measured first
       edge error with both signs.
     - ``relock`` and ``cold_start`` on the ``loop`` bench (Standby and
       wake, Relock bound).
   * - A3-3
     - At power-up the tank overshoots and puts 1.76 V on a bank switch at
       ff_cold, which ``vco_device_stress`` does not read.
     - high
     - Cold start through the wake path with vbdeg held; stress read over
       the first 100 ns.
     - Not built: ``power_up_stress`` in ``signoff/pending``.
   * - A3-7
     - With the alignment's flops on ref and the input of ``pll_ctrl`` and
       its route on fb, the static phase error fails 40 ps at 3 sigma at
       ss_hot.
     - high
     - None chosen yet.
     - Not built: ``pfd_input_loads`` in ``signoff/pending``.
   * - A3-4
     - The bias current lines give -108.5 dBc/Hz at 1 MHz at tt, most of the
       oscillator's phase noise.
     - medium
     - RC filters on the mirror lines that load the tank; M3/M4 gate
       resistors resized.
     - Not built: ``phase_noise_sources`` in ``signoff/pending``.
   * - A3-R4
     - A filtered line drained in standby leaves ``div2_cml`` without tail
       current after a wake.
     - high
     - Diodes keep their current in standby; filter resistors shorted in
       RESET and BIAS_WAIT.
     - Not built: ``phase_noise_sources`` in ``signoff/pending``.
   * - A3-R6
     - The pair and coil alone give -111.3 dBc/Hz at tt, so the bias cannot
       reach -112 dBc/Hz.
     - low
     - Aim set to the bias sources 10 dB under the pair and coil.
     - As A3-4.
   * - A3-5
     - Icp x R1 follows the MOS threshold, so the least bandwidth at
       ff_cold_slow_passives is 5.36 MHz.
     - medium
     - Pump current from a bandgap of npn13G2 with rppd and mirrors.
     - Not built: ``run_crossings`` in ``signoff/pending``.
   * - A3-R5
     - A loop-gain trim from two counts resolves only 9 to 14 % at ss_hot.
     - medium
     - No trim; the bandgap of A3-5.
     - As A3-5.
   * - A3-6
     - CI took 157 minutes of processor time on one machine, against 150.
     - low
     - The cut is named with the figures it leaves unchanged.
     - The README's CI time table.
