Design review
=============

The plan was reviewed before any circuit work, and a second set of cases came later from a reading of the plan
and the specification. A third set came from simulating the landed circuit (commit 9bfcdf3) in cases that no
bench then covered. Every case was worked through step by step first. The last column names the bench, row or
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
