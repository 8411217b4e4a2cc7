Design review
=============

The plan was reviewed before any circuit work, and a second set of cases came later from a reading of the plan
and the specification. A third set came from simulating the landed circuit (commit 9bfcdf3) in cases that no
bench then covered. A fourth set came from running the landed design (commit 5f4679c) as a user does, one code at
a time and through enable and supply changes. Every case was worked through step by step first. The last column names the bench, row or
recorded run that now covers it. ``make blocks`` writes the block runs note, and ``make crossings`` the crossing runs
note. The README names the sign-off run whose figures it gives.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 40 kOhm fine string draws about 2 uA from the buffer that holds the upper tap. In low-power mode that
       starves the sourcing buffer's second stage, its phase margin collapses, and the buffer holding a shared
       tap steps by up to 1.7 LSB when it turns from sourcing to sinking at a boundary.
     - serious
     - The fine string is 16 x 10 kOhm (0.47 uA). Each isolation buffer's low-power second stage carries more
       than four times that current, and its closed-loop output resistance stays under 100 Ohm.
     - ``pm_iso`` at speed 0 with buffer E sourcing (code 255) and buffer O sourcing (code 0) at every corner;
       ``dnl`` at speed 0 at ff_cold; ``rout_ohm`` of the ``iso_block`` bench.
   * - 2
     - The INL stack left the isolation buffers' own gain error out. At 70 dB it adds 0.1 LSB and the total
       passes 1 LSB.
     - serious
     - The isolation buffers need 80 dB at every input from 0.3 to 1.5 V. The offset share is 2.5 mV and the
       stack is 0.93 LSB.
     - ``inl`` at every corner, speed and sample; ``gain_min_db`` of the ``iso_block`` bench (inputs 0.3, 0.9
       and 1.5 V) at the four corners.
   * - 3
     - The settling shares summed past the 2 us limit at ss_hot because the output buffer could not both slew
       and settle linearly in its share.
     - serious
     - The output buffer needs 4 V/us and 3 MHz closed-loop at the typical corner. The shares total 1.03 us at
       tt and 1.51 us at ss_hot.
     - ``settle_fast`` and ``settle_lp`` at every corner. The settle bench also prints the isolation buffers'
       own settling (``ve_fast_us``, ``vo_fast_us``, ``ve_lp_us``, ``vo_lp_us``).
   * - 4
     - Three supply paths to VOUT at -26 dB each, in phase at 1 MHz, leave 16.5 dB of rejection against 20 dB.
     - serious
     - Each path stays below -55 dB at 10 kHz and -30 dB at 1 MHz at the worst corner.
     - ``psrr_10k`` and ``psrr_1m`` at every corner; ``psrr_10k_db`` and ``psrr_1m_db`` of the ``iso_block``
       and ``obuf_block`` benches.
   * - 5
     - The name E stood for the enable pair and for the even buffer's output, so a top netlist wired from the
       port tables would short the enable rail to VE.
     - serious
     - The buffer outputs are VE and VO, the internal enable pair ON and ONB, the internal speed pair FS and
       FSB.
     - ``function_tt`` and ``function``.
   * - 6
     - Rows without ``at`` cannot pass ``speed`` to their decks, so a deck that read it would stop or measure the
       wrong mode.
     - minor
     - Only the rows with ``at = {speed = [1, 0]}`` drive FAST from ``speed``. The settle and supply benches
       sequence FAST themselves, and psrr and disturb tie it high.
     - ``current_fast``, ``current_lp``, ``settle_fast`` and ``settle_lp`` each read their own mode's window.
   * - 7
     - The XOR alone leaves every odd segment one LSB high, not low (code 16 would give F15 = T1 + 1 LSB).
     - minor
     - The fine string has 17 taps (F0 = VE to F16 = VO) and the leaf level of the fine tree shifts by k0.
     - ``function_tt`` (codes 15, 16, 31 and 32).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase margin was to be measured only where the tap impedance is low (E at code 255, O at code 0). Near
       mid-scale a coarse tap sits behind about 30 kOhm of string and 5 kOhm of switches, and the input pair's
       gate capacitance adds a pole in the loop there. The output buffer sees about 40 kOhm at fine code 8.
     - serious
     - The stability bench also opens E's loop at code 127, O's at code 143 and the output buffer's at code
       248, in both speeds, and ``iso_pm_deg`` and ``out_pm_deg`` are the worst over all those codes.
     - ``pm_iso`` and ``pm_out`` at every corner; per-code margins printed as ``pm_e_codeC``, ``pm_o_codeC`` and
       ``pm_out_codeC``. In ``signoff run signoff/blatap.toml`` at commit 66f15fc (extracted core) the mid-scale codes
       cost 1.5 to 8 degrees against the low-impedance codes. The worst margins are 73.2 degrees for E at code
       127 (ff_cold, low-power) and 71.5 degrees for the output buffer at code 248 (ff_cold, fast).

Review of the landed circuit
----------------------------

Figures marked before come from that review, and figures marked after from ``signoff sim`` runs of commit
08e8193 at the four corners (schematic of the output buffer, bias block and decoder, with the extracted core),
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With code 255 held, VOUT fell by 109 LSB at tt when FAST fell and took 2.0 us to recover (ss_hot: 537 mV,
       2.66 us), and overshot by 111 mV when FAST rose. The low-power Miller capacitor closed onto N1 with 0 V
       across it, and the 5:1 bias step added the overshoot.
     - serious
     - The capacitor's first-stage plate is held at a replica of N1 through 500 kOhm in fast mode and bleeds its
       residual charge into N1 before the main switch closes. The reference diode gains four switched units in
       low-power mode, and every mirror gate ramps through two RC sections. Peak excursion 108.6 to 114.3 LSB
       before, 0.42 to 0.57 LSB after. Recovery 1.5 to 2.6 us before, 0.13 us at most after. The bias takes 26 to
       43 us to settle to 99 %, so a sweep must start 45 us after FAST rises.
     - ``speed_to_fast``, ``speed_to_lp`` and ``speed_peak`` (``speed_step`` bench) at every corner; the planted
       fault ``obuf_plate_on_out`` (22 LSB at tt) must fail ``speed_peak``.
   * - 2
     - Thirty samples at ss_hot gave the code-0 output a sigma of 6.1 mV, so the 20 mV limit lay only 3.3 sigma
       away, nearly all of it from the output buffer.
     - serious
     - The output buffer's input pair and mirror are 6.25 times larger at the same W/L, with RZ1 at 34 kOhm and
       CC1 at 1.0 pF. Sigma 5.24 mV before (with the extracted core), 1.97 and 2.64 mV after in two sets of 30
       samples, worst sample 6.42 mV.
       Without mismatch the code-0 error is under 0.13 mV.
     - ``zero_code`` at every corner with eight samples; the zero-code spread note (30 samples at ss_hot).
   * - 3
     - The README and this note named a run folder that exists only where it was run.
     - minor
     - Each figure names the command and the commit that made it.
     - The README and the notes under ``doc/``.
   * - 4
     - The trees' comment gave under 2 kOhm a closed gate over 0.3 to 1.5 V, but a gate reached 2.97 kOhm at
       ss_cold and 3.38 kOhm at ff, 3.0 V and 105 C.
     - minor
     - The comment gives the swept range, 1.1 to 4.9 kOhm with the top at ss, 3.0 V and 105 C.
     - The tree generator and the netlists that it writes.
   * - 5
     - The isolation buffers' slow tail after slewing and their gain share at ss_hot in low-power mode.
     - minor
     - The output stage grew from 26 to 39 fingers and the compensation capacitor from 2 to 4 pF, which meets the
       gain share at the four corners (80.74 dB worst, drawn). The keep-alive current was tried in two sizes and
       dropped, because it raised the offset and left the tail. The settling share stays missed (0.56 to 0.77 us
       drawn), and the gain share is missed at ff, 3.0 V and 105 C (79.55 dB).
     - ``iso_block`` in the block runs and crossings notes; the isolation buffer attempts note;
       ``iso_settle_share`` and ``iso_gain_share`` in the pending list.
   * - 6
     - One linearity run at ff_cold took over six minutes, and CI took 22 minutes.
     - minor
     - Partly mended. The fine-code XOR became a transmission-gate mux with no floating node, which removed most
       gmin stepping in the decoder. Up to 50 steppings in 256 codes remain. Their cause is that the decoder's
       select pairs reach their new levels in different Newton iterations, so a tree level is briefly open or
       shorted and the isolation buffers are thrown far from the solution. Five bench-level mends were tried and
       none kept. The CI time of each configuration is in the README.
     - The design failures note (linearity sweep).
   * - 7
     - ``function`` stopped with "Timestep too small" at D0's first inverter at a process corner beyond the four.
     - serious
     - The XOR's floating stack nodes were the cause, and the transmission-gate mux removed them. Every bench runs
       through at sf and fs (``make crossings``).
     - The crossings note.
   * - 8
     - The mid-scale carry overshot by 0.70 LSB rising and 1.03 LSB falling at tt, and EN rising at code 128
       overshot to 1.213 V.
     - minor
     - The ``events`` bench prints both. After the repairs the carry overshoots by 0.05 LSB rising and 0.02 LSB
       falling at tt in fast mode, and moves against the step by up to 2.7 LSB on its way. A weak pull-up parks
       the output buffer's second-stage gate while disabled, which took the enable overshoot from 246 mV to 0 at
       tt (``signoff sim`` of ``events`` at tt on the circuits of commit 66f15fc).
     - ``events`` (``carry_rise_lsb``, ``carry_fall_lsb``, ``enable_over_mv``, ``enable_settle_us``, and the
       supply ramp's ``ramp_peak_v`` and ``ramp_settle_us``), run in ``make`` at tt.

Fourth review
-------------

The fourth review read the landed design (commit 5f4679c) as a user runs it, through a training sweep one code at a
time, and through enable and supply changes with a code held. Figures marked before come from that review, and
figures marked after from the CI sign-off run at commit b49d7fa (extracted core, schematic blocks), unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 127 to 128 in fast mode at tt the even tree reached T8 through a new leaf and a new upper path, because it
       was decoded by k0 at the leaves and k3..k1 above. AE fell 45 mV within 15 ns, VE 37 mV (8 LSB), and VOUT
       dipped 2.7 LSB below the level of code 127 and took about 180 ns to come back within 0.5 LSB. The wrong-way
       peak was 2.66, 3.90, 1.67 and 3.56 LSB at tt, ss_cold, ss_hot and ff_cold, and 1.6 to 3.8 LSB at sf and fs.
     - serious
     - The decoder computes e = floor(k/2) + k0, and the even tree is a 9:1 tree (8:1 by min(e, 7), then a pair by
       e3), so a shared tap keeps its path. That alone left VOUT 2.34 LSB up and 2.97 LSB down at tt, because the
       other tree moves two taps (150 mV) and its buffer's input pair draws that charge from the string beside the
       shared tap. Capacitors from each tree output to its own select lines, one 21 fF unit for every step of the
       tap index that a line makes, now supply it. After, at 127 to 128 and back: 0.32 and 0.86 LSB at tt, 0.41 and
       1.11 at ss_cold, 0.22 and 0.72 at ss_hot, 0.56 and 1.02 at ff_cold, and VE at tt 2.17 and 3.02 LSB (``carry``,
       extracted, commit 4702516). The capacitors cost supply rejection, 26.3 to 28.5 dB at 1 MHz against 35.3 to
       36.1 dB before.
     - ``carry`` (printed, both speeds), ``sweep_end`` and ``sweep_peak``, and ``events``; the plan's supply
       share in the pending list.
   * - 2
     - The even-tap index has function hazards that balanced paths do not remove. From 0111 to 1000, e3 pulses high
       if k3 rises before k2..k0 fall, and AE then meets VREFH through one switch. e2 pulses low the other way round,
       and g = f xor k0 pulses at every boundary where K0 (about 170 fF) moves after the fine bits.
     - serious
     - k3 reaches the AND of e3 late and the OR of e2 early through slow-edged inverters. The XOR terms are
       true function hazards that no ordering removes, so the E lines and the XOR outputs each pass a slow first
       inverter that swallows pulses shorter than about 1 ns. The XOR outputs pulsed up to 1.98 V at every
       boundary, and now move by at most 0.038 V, the E lines by 0.044 V, over the four corners.
     - ``decoder`` (E and G at all 256 codes, and a transient over every boundary), the ``dec_xor_phase``
       fault.
   * - 3
     - The documents gave a training-sweep step period of 90 ns (23.04 us for 256 codes) from the model alone. On
       transistors a sweep at 90 ns missed 0.5 LSB at 23 codes at tt and 53 at ss_hot.
     - serious
     - Those figures are withdrawn. The ``sweep`` bench steps one code at a time up and down through windows
       around every kind of segment change, in fast mode through the fixture's drivers, against each code's
       operating point. The period is fixed at 200 ns (51.2 us for 256 codes), because at 150 ns the end-of-period
       error reaches 0.60 LSB at ss_hot. At 200 ns it is at most 0.35 LSB. The excursion reaches 1.22 LSB at
       ss_cold and 1.07 LSB at ff_cold, and the recorded attempts did not bring it under 1 LSB.
     - ``sweep_end`` and ``sweep_peak`` at the four corners; ``sweep_peak`` in the pending list with the
       one-code step excursion attempts note; ``make sweep_transistors`` for every step.
   * - 4
     - With no input register, skew between code pins passes through other codes. At 127 to 128, tt, fast, D7 late
       by 0.5, 1, 2 and 5 ns gave 3.7, 5.4, 10.9 and 18.7 LSB.
     - moderate
     - A second run of the ``sweep`` bench skews the code pins. D0..D3 and D5 skewed by up to 0.5 ns move no
       figure by more than 0.01 LSB, and D7 late by 0.5 ns adds 0.11 to 0.76 LSB. The datasheet asks for D0..D6
       within 0.5 ns of each other and D7 from 1 ns early to no later than the others. The strobed code latch of
       the later modes will remove it.
     - ``make sweep_skew`` (printed, no row) and the datasheet.
   * - 5
     - The rule to start a sweep 45 us after FAST rises rested on a deck that was not kept. A 0 to 255 step 0.5, 3.5,
       6.5 and 12.5 us after FAST rises settled in 2.33, 1.58, 1.02 and 0.82 us at tt.
     - moderate
     - The ``fast_wait`` bench raises FAST from low-power mode, waits, and steps 0 to 255 and back. The
       shortest wait that holds 2 us at the four corners is 4 us (1.88 us at ss_hot), and the datasheet states
       5 us (1.47 us at ss_hot).
     - ``fast_wait`` at the four corners.
   * - 6
     - From a long disabled state EN rising overshot in fast mode by up to 154 mV (ff_cold, code 255) and 133 mV
       (ss_hot, code 0). The output buffer's mend had been shown at code 128 only, and the isolation buffers, with
       no parking of their second stage, overshot by up to 0.72 V.
     - serious
     - Each isolation buffer's second-stage gate is parked at the mirror's gate while disabled (a weak pull-up on
       ON and a switch on ONB), so that OUT rises from below. The worst overshoot is now 0.017 LSB (ff_cold), and
       the isolation buffers overshoot by 7.7 mV at most (``enable`` at the four corners, commit ebc3249).
     - ``enable_over`` at the four corners, from a long disabled state at codes 0, 128 and 255 in both speeds.
   * - 7
     - The disturbance row was read at code 128 only. At code 255, ss_cold, fast it read 1.09 LSB against the 1 LSB
       stretch limit.
     - moderate
     - The ``disturb`` bench takes codes 0, 128 and 255, and the row reads the worst: 1.060 LSB at ss_cold, code
       255. Three tries in the output buffer are recorded. The only one that met the row cost
       2.1 degrees of phase margin and up to 2 % of slew, and was not kept.
     - ``disturb`` at three codes; ``disturb_stretch`` in the pending list with the supply disturbance
       attempts note.
   * - 8
     - Each isolation buffer's input pair was drawn ABBAABBA with no dummy, so XM1 owned both edge fingers. The kit's
       hv models have no well-proximity or stress terms, so no bench can show the offset this leaves.
     - moderate
     - A dummy finger at each end of each pair, off, with its gate and outer strip tied to the filtered well. The
       script says why.
     - The buffer's layout script; LVS in the core's sign-off.
   * - 9
     - With VDD ramped 0 to 3.3 V in 2 us, the pair's filtered well lagged VDD by 1.77 V and the tail's P+ sat 0.49 V
       (E) and 0.53 V (O) above its well, with no P+ substrate tie within 3 um.
     - serious
     - A PMOS (2/0.4) shorts the well's filter resistor while a power-on node is low. The node charges through a
       0.3/50 PMOS onto two 120 um2 NMOS capacitors and turns the bypass off 3.1 us after the ramp at ff_cold,
       against the well's 1.2 us. A VSS P+ ring surrounds the pair well. The tail junction now reads 0.140 to
       0.171 V for a 1 us ramp over the four corners.
     - ``well_forward`` at the four corners (``well_ramp``, codes 0 and 255).
   * - 10
     - Single via cuts carried each cell's supplies, and the coarse string's script hard-coded its 17.5 um unit length.
     - minor
     - Supplies pass 2 x 2 via arrays, and 1 x 2 where the buffer's trunk meets each source bus. The coarse
       cell's offsets come from the unit resistor's l and w.
     - DRC and LVS in the core's sign-off.
   * - 11
     - ``make``, the README's main command, failed on a fresh clone, because ``tt`` did not build the layout. CI
       never ran it.
     - moderate
     - ``tt`` depends on the layout, prints every row including the model's, and the README gives its time.
     - ``make`` on a fresh clone, whose time the README gives.
   * - 12
     - The isolation buffers' current share (25.1 and 5.0 uA each against the plan's 20 and 4 uA) was not listed.
     - minor
     - Listed with its figures. The current rows still hold.
     - ``iso_current_share`` in the pending list.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One injection at a loaded break read 110 degrees where buffer E had 31 (fast, ss_cold, code 0).
     - serious
     - Double injection at every crossing; mirror 2.5/12.5 um, RZ 43 kOhm.
     - ``pm_iso`` at codes 0 and 255.
