Design review
=============

The plan was reviewed before any circuit work, and a second set of cases came later from a reading of the plan
and the specification. Every case below was worked by hand first. The last column names the bench, test or
recorded run that now covers it. ``build/full3`` is the sign-off run whose figures the README gives, and
``build/blocks`` is ``make blocks``, whose figures are in the block runs note.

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
       ``dnl`` at speed 0 at ff_cold; ``rout_ohm`` of the ``iso_block`` bench in ``build/blocks``.
   * - 2
     - The INL stack left the isolation buffers' own gain error out. At 70 dB it adds 0.1 LSB and the total
       passes 1 LSB.
     - serious
     - The isolation buffers need 80 dB at every input from 0.3 to 1.5 V. The offset share is 2.5 mV and the
       stack is 0.93 LSB.
     - ``inl`` at every corner, speed and sample; ``gain_min_db`` of the ``iso_block`` bench (inputs 0.3, 0.9
       and 1.5 V) at the four corners in ``build/blocks``.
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
       and ``obuf_block`` benches in ``build/blocks``.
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
       ``pm_out_codeC``. In the sign-off run ``build/full3`` (schematic) the mid-scale codes cost 1 to 8 degrees
       against the low-impedance codes. The worst margins are 72.2 degrees for E at code 127 (ff_cold,
       low-power) and 68.2 degrees for the output buffer at code 248 (ff_cold, fast).
