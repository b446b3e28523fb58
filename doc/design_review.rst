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
that covers it. A row marked pending names what is still missing. Section 2
holds the review of the first circuit and section 3 the review of the
amended plan.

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
     - One switch per bit, few windows in any run, a measured speed of the
       assembled netlist before benches were written, and the looser solver
       setting only after a recorded comparison. The frontend run holds seven
       windows and the rejection run eight, as two tone-free windows read
       each bank's output offset.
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
     - The drawn rf_core is extracted with resistance (parasitics = "rc") in
       signoff/rf_core.toml and in every whole front-end bench, and
       rf_core_dc prints the wiring resistance that the extraction adds.
     - ``signoff run signoff/rf_core.toml`` (row rf_path), and rf_core_dc,
       which reads 2.7 ohm of wiring at tt.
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
       is a goal on the project's stretch row simulation_speed in
       signoff/frontend.toml. It is not met and stands in signoff/pending.
     - The CPU table of the README, the goal, and CI's wall time.

2. Review of the first circuit
==============================

The first transistor-level circuit was reviewed by reading its netlists,
benches, measurement code and the logs of a whole sign-off run, with held-out
runs at stopband tones that no bench used. Its findings are listed in the
following table in the same form. Figures named FE, REJ and CAN come from
``signoff sim`` of the frontend, rejection and cancellation benches, and the
others from the block benches named in the row. All are from the schematic
with the drawn rf_core extracted unless the row says otherwise.

.. list-table:: Review of the first circuit
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The window table was searched on 16 to 18 MHz only and is a notch. Its
       levels model gives a floor of about 21 dB over 16 to 128 MHz, and
       whole front-end runs read 26.2 dB at 22 MHz.
     - High
     - tools/window_table.tcl searches 16 to 128 MHz in 50 kHz steps on the
       extracted levels of all three corners, keeps the half table smooth,
       and prints the floor (41.1 dB), 16 MHz (58.6 dB), droop (1.46 dB) and
       m (0.501).
     - The generator's figures, the off-grid rows rejection_22mhz and
       rejection_26p5mhz at every corner and under mismatch, and
       doc/failures/window-table-notch.rst.
   * - C2
     - A 30 ohm resistor in series with the bank and a 15 pF output load
       leave the virtual ground at about 30 - j14 ohm at 807 MHz, which adds
       about 18 ohm to Rfull and gives S11 of -7.7 dB at slow.
     - High
     - An 80 pF shunt CVG at the virtual ground, the bank resistor moved into
       the reset path, RZ 33 kohm and no output load. The virtual ground is
       2.0 ohm at worst from 0.8 to 3.2 GHz at slow and 3.1 ohm at fast.
     - The project row vground_lo (stability.vground_ohm_hf, at most 5 ohm),
       the s11 row, and doc/failures/integrator-vground-lo-harmonics.rst.
   * - C3
     - The Gm cells reset in step 0 while the new bank's NC LO is on, so
       about 7 pF of the antenna reaches the NC integrators unwindowed, and
       the banks differ by 3.2 dB.
     - High
     - The sequencer drives the NC LO drivers from NCEN_A and NCEN_B, which
       stay low in steps 63 and 0, and gm_dac holds its output at VSS during
       the reset, which now settles within the step. Step 63 was added when
       a runt NC LO pulse at the enable edge was found to let the reset
       kick into bank B (0.10 dB between the banks).
     - The wake row and bank_difference_db of the frontend bench, the
       Icarus bench (NCEN in every window), ncen_lag_ns of
       sequencer_cosim_check, and doc/failures/frontend-bank-nc-gain.rst.
       With each bank's output offset read in a tone-free window and
       removed, the banks differ by -0.002, -0.012 and -0.006 dB and the
       wake time is 406.25 ns at tt, slow and fast (frontend, signoff sim on
       3dbb1db, doc/failures/frontend-wake-extracted-offset.rst).
   * - C4
     - gm_dac biased its nmos gates from a resistor string and a diode, which
       the specification excludes.
     - High
     - Every Gm cell is an inverter whose gates are reset to its own drain
       in step 0, with 0.3 um channels, and the trim switches segments. No
       gate is fed from a reference branch.
     - gm_dac_gm at every corner and the cancellation row: 19.5, 19.7 and
       20.9 dB at tt, slow and fast on trims 2, 5 and 1 in CI of e1e161c,
       after the cells grew 1.25 times wider
       (doc/failures/gm_dac-slow-end-code.rst).
   * - C5
     - The final stages of the LO and code drivers leak through one off
       device, so power-down reads 9.97 uA at fast.
     - High
     - EN-gated rails with thick-oxide headers or footers and local
       reservoirs in lo_driver, lo_driver_nc and code_driver, and outputs
       held low in power-down. The integrators are the one exception. Their
       VDDA is held at VSS in power-down so that the operating point has a
       DC state, and the header alone then stands off the supply, at 5.5 nA
       more per main integrator at fast
       (doc/failures/gm_dac-operating-point-slow.rst).
     - The powerdown row at fast, which prints idd_analog_ua and
       idd_sequencer_ua, 4.45 uA in CI of e1e161c (analog 2.69, sequencer
       1.76), after gm_dac's power-down holds
       (doc/failures/gm_dac-powerdown-leakage.rst), and 4.51 uA with the
       integrator and trim segment holds (analog 2.78, sequencer 1.73,
       powerdown at fast, signoff sim on 582a358).
   * - C6
     - Rejection and cancellation were read in the first windows and across
       the banks, where a figure moves by a dB with no change to the filter.
     - Medium
     - Every stopband tone is read after window 1 against a later reference
       window on the same bank, and cancellation in windows 2 to 4 of both
       banks, printing the worse.
     - ``rejection``, ``cancellation`` and tests/rejection_test.tcl, which
       catches a reference taken from the other bank.
   * - C7
     - Rejection under mismatch held by 0.5 dB, because the notch table
       relies on cancelling levels.
     - Medium
     - The smooth table of C1.
     - rejection_mismatch and the two off-grid mismatch rows. In CI of
       e1e161c the worst samples read 35.57, 33.75 and 33.25 dB at 16, 22
       and 26.5 MHz, with the extracted core's output offset, 0.4 to 3.4 mV
       under mismatch, in their stopband windows. The rejection bench now
       reads each bank's offset in a tone-free window and removes it, and
       the worst samples read 42.85, 40.84 and 40.19 dB (rejection at tt
       with five samples, signoff sim on b12d704,
       doc/failures/frontend-wake-extracted-offset.rst).
   * - C8
     - The trim-target tests used flat windows, the S11 port combination,
       the sign of the reset sample and rejection_post had no test, and
       bench::run accepted a non-zero ngspice exit.
     - Medium
     - Shaped-window trim-target tests, port-combination tests (a matched
       100 ohm port reads below -40 dB), a reset-sample ramp test, known
       answers of rejection_post, and bench::run fails on any non-zero exit.
     - ``make test`` (tests/measure_test.tcl, tests/combine_test.tcl,
       tests/rejection_test.tcl).
   * - C9
     - signoff's goals see only row figures, so the speed goal on
       frontend.cpu_s_per_ns could never be judged.
     - Low
     - The speed is the project's stretch row simulation_speed, and the goal
       bounds spec.simulation_speed.
     - The goals check of ``signoff run signoff/frontend.toml``.
   * - C10
     - The rejection run's operating point converged only by ngspice's
       transient fallback.
     - Medium
     - gm_dac holds its output, the NC mixer side of Cc, at VSS during the
       reset and with EN low. Each integrator holds VDDA at VSS and ties X
       to OUT with EN low, so that its switched rails have a DC state, and
       gm_dac holds each trim segment's pmos source at VDD.
     - The rejection decks' logs in CI. Every rejection run at slow, tt and
       fast, nominal and mismatch, finds its operating point by gmin
       stepping (signoff sim on 582a358, stopped after the operating point,
       doc/failures/gm_dac-operating-point-slow.rst).
   * - C11
     - The NC integrators and NC LO drivers copied the main ones, leaving
       0.4 mW of margin at tt.
     - Medium
     - lo_driver_nc is sized for the NC switches. The NC integrators have
       their own cell, integrator_nc, with half the first and second stages,
       five third-stage units and half the Miller capacitor, 0.178 mA at tt
       against 0.311 mA for the main cell. The front end draws 8.47 mW at tt
       in CI of e1e161c with the wider Gm cells (8.08 mW before them,
       signoff sim of the frontend bench). The LO drivers' bank
       select devices are twice the LO devices, which holds both edges under
       60 ps at ss, 1.08 V and 85 C at no LO power. The LO drivers stay over
       their budgets (1.28 and 0.71 mW against 1.2 and 0.6 mW at tt), because
       the mixer gates alone take 0.76 and 0.40 mW (pending).
     - The power row of ``frontend``. The stability_nc and vground_nc rows of
       ``stability_nc`` and the residue row of ``startup`` for the NC cell
       at every corner. ``lo_driver_edge`` at slow and in
       ``make crossed-corners``.

3. Review of the amended plan
=============================

The amended plan was read once more against the specification. Its five
findings are listed in the following table.

.. list-table:: Review of the amended plan
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The S11 budget closed only at typical. At slow, with wcs rppd and ss
       switches, Rfull reaches 24 to 25 ohm and S11 -9.5 to -9.7 dB.
     - High
     - The budget is closed on the extracted core. Its path holds 16.7 ohm at
       slow, the virtual ground 2.0 ohm above 0.8 GHz, and m is 0.501.
     - rf_path of signoff/rf_core.toml at every corner, and the s11 row on
       the reduced extraction of the drawn core, -9.76 dB at slow (-10.62 tt,
       -10.85 fast) in CI of e1e161c, pending after three attempts
       (doc/failures/frontend-s11-slow.rst). A run with the Gm cells fed
       from a copy of the antenna voltage reads -10.26 dB at slow, so their
       input of about 0.76 pF per side is the cause of the shortfall.
   * - P2
     - A 265 pF bank auto-zeroed in 32 steps could leave a 6.6 % residue.
     - Medium
     - The third stage drives the bank rail to rail in auto-zero.
     - The project row residue (startup.residue_pct, at most 0.3 %), 0.013 %
       for the main cell and 0.22 % for the NC cell at slow in CI of
       e1e161c, and 0.20 % at ss, 1.08 V and 85 C with the eight-unit third
       stage (make crossed-corners).
   * - P3
     - Mid-supply switches at L = 0.13 um have no overdrive at ss, 1.08 V and
       -20 C, and the Gm reset must settle in one step.
     - Medium
     - The auto-zero switch is 0.5 um long and the Gm gate switch 0.5 um.
     - gm_reset_settle_ns of the startup bench, 3.12 ns at slow in CI of
       e1e161c with the cells 1.25 times wider, and the cancellation row at
       slow.
   * - P4
     - A trim that spans exactly the gm spread puts slow and fast on end
       codes.
     - Medium
     - The trim spans 3.6 against a 2.3 spread, and the search fails on
       codes 0 and 7.
     - The cancellation row, which prints the trim, and the end-code tests.
       In CI of e1e161c the trims are 2, 5 and 1 at tt, slow and fast, each
       with a spare code beyond it.
   * - P5
     - More runs for off-grid tones add to a CI run of about 45 minutes.
     - Medium
     - The off-grid tones ride in the existing rejection runs as windows 3
       and 4, and the speed is a stretch row with its goal. Two tone-free
       windows for the offsets lengthen the rejection run from 1.73 to
       2.23 us.
     - CI's wall time in the README's CPU table.
