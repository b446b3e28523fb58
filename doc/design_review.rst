.. ==============================================================================
.. design_review.rst  review findings of the plan and their tests
.. ==============================================================================

=========================
Design review findings
=========================

1. Findings
===========

The plan was reviewed by reading before any design work, and a second reading
of the plan and the specification added four cases (rows 10 to 13). Each row
gives the failing case as found, its severity, the fix, and the test or run
that covers it. A row marked pending names what is still missing.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Sixteen single-inverter integrators at 1.5 mW give about 2 mS each, so
       about 200 ohm of virtual ground sits in series with R(t). S11 falls to
       about -2 dB and gain by 7 to 11 dB.
     - High
     - Each integrator amplifier is a three-stage inverter amplifier with
       internal Miller compensation, whose virtual-ground admittance is about
       Cbank times the loop's unity-gain frequency.
     - ``stability`` prints vground_ohm at 0.5 and 2 MHz at every corner. The
       s11 and function rows run through the same virtual grounds.
   * - 2
     - A 10 mS mean input conductance cannot be reached with a Kaiser window,
       whose mean-to-peak ratio is 0.45. S11 reaches -9.4 dB at slow.
     - High
     - S11 is budgeted as 1 - 100 ohm times m/(50 ohm + Rfull), with m of at
       least 0.50 and Rfull of at most 18 ohm at typical.
     - The s11 row of ``frontend`` at every corner. The window table generator
       prints m over the three corners' levels.
   * - 3
     - Three times the transistors of the speed test make one frontend run take
       about 92 minutes.
     - High
     - One switch per bit, five windows at most in any run, a measured speed of
       the assembled netlist before benches were written, and the looser solver
       setting only after a recorded comparison.
     - The CPU table of the README and CI's wall time.
   * - 4
     - With LO and clock stopped before EN falls, registered enables stay
       closed and the blocks keep about 3 mA. The deck's bridges drive 0.5 V
       into headers, and the fast Liberty is at -40 C.
     - High
     - EN low acts without a clock on every enable, code and LO gate. The
       powerdown deck runs the synthesised sequencer on the kit's standard-cell
       SPICE.
     - The powerdown row at fast, and the Icarus test that stops the clock
       mid-window, lowers EN and fails on any unknown or active output.
   * - 5
     - Self-biased Gm cells keep 0.3 to 0.6 of their typical gm at slow, so a
       25 % trim cancels at most 7 dB.
     - High
     - The trim spans the gm spread of the gm_dac block run at slow and fast in
       geometric steps, and the trim search fails on an end code.
     - The cancellation row at every corner, which prints the chosen trim and
       the Gm of every trim code.
   * - 6
     - A Gm column that tracks the R DAC alone tilts the NC window against the
       main window and costs 2 to 7 dB of combined rejection.
     - Medium
     - The Gm column follows the total series conductance from the antenna node
       to the virtual ground. The delivered fraction of each code is not yet in
       the column. The gm_dac block run gives a delivered fraction of 0.96 to
       0.98 at full code.
     - The rejection row. The model_rejection row is pending, because the model
       is not built.
   * - 7
     - An auto-zero residue carries one window into a later one on the same
       bank, and a wake measurement that takes its last window as settled
       passes a gain still recovering.
     - High
     - The rejection bench runs the 16 MHz window first on freshly auto-zeroed
       banks. Settled gain needs windows 3, 4 and 5 within 0.1 dB.
     - ``rejection`` and ``frontend``, and the wake tests in
       tests/measure_test.tcl, which refuse a synthetic slow recovery.
   * - 8
     - A 10 um auto-zero switch at mid-supply leaves about 95 mV of common-mode
       offset at fast, which ramps every bank through R(t).
     - High
     - The auto-zero switch length is chosen for Ron times Cgate of 1 ns or
       less at slow, with half-size dummies and a 10 mV budget.
     - ``startup`` prints vg_offset_mv at every corner.
   * - 9
     - Rounding a Kaiser window to the compressed R DAC levels gives 43 dB at
       16 MHz.
     - High
     - The table is searched on the levels of all three corners at once, for
       16 to 18 MHz, m of at least 0.50 and droop of at most 1.5 dB.
     - The rejection row at every corner. The model_rejection row is pending.
   * - 10
     - Capacitance-only extraction hides the wiring resistance of the RF path,
       which decides S11 within 3.5 ohm per side.
     - High
     - Not built yet. The drawn rf_core must be extracted with resistance on
       its RF path and bit branches, or carry resistors computed from its
       drawn wires and vias.
     - Pending with the drawn rf_core.
   * - 11
     - A wake time that accepts the first good window passes a bank B that is
       2 dB low.
     - High
     - Wake time is the end of the first window from which every later window,
       of either bank, stays within 0.5 dB of settled, and windows 3, 4 and 5
       must agree within 0.1 dB before window 5 counts as settled.
     - tests/measure_test.tcl refuses a bank B that is 2 dB low. The frontend
       bench at tt refused the wake time on a real 3.2 dB difference between
       the banks (doc/failures/frontend-bank-nc-gain.rst), so the wake row is
       pending.
   * - 12
     - The sequencer in co-simulation draws no supply current, so the power row
       omits it.
     - Medium
     - power_mw adds the sequencer's power, taken from its standard cells'
       SPICE at 256 MHz through the wake-up and one window, with each output
       loaded by the gates it drives. The frontend bench runs it beside the
       main run at tt, where the power row stands, and fails without it.
     - The power row of ``frontend`` (power_sequencer_mw is printed too).
   * - 13
     - Scaled from the speed test, the transistor runs need about three times
       the planned CI time.
     - High
     - The assembled netlist's speed was measured first, and the cells were cut
       to a device budget (1010 to 564 MOS). The 0.8 s per ns acceptance limit
       is a goal on frontend.cpu_s_per_ns in signoff/frontend.toml. It is not
       met and stands in signoff/pending.
     - The CPU table of the README, the goal, and CI's wall time.
