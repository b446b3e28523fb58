=====================================================================
integrator_nc-power  NC integrators at the main integrator's current
=====================================================================

1 Failure
=========

The eight NC integrators were copies of the main cell and drew 0.289 mA
each at tt, 2.77 mW in all, against 1.4 mW in the power table. Their
virtual ground takes the NC mixer and the Gm cells' current, which is
smaller than the antenna current of the main integrators, and it sits in
series with the Gm cells' output conductance of 1.25 to 2.85 mS
(gm_dac-delivered-fraction), not in the antenna match.

2 Requirements
==============

The NC virtual ground costs the Gm cells a share of their current of about
0.405 Zvg gds. At 20 ohm and the fast corner's 2.85 mS that share is 2.3 %,
so the stability_nc bench holds the impedance at 2 MHz to 20 ohm (row
vground_nc). The NC outputs hold a smaller result than the main outputs,
because the Gm path carries less current for the same antenna voltage. In
the frontend run fe_final at tt the largest single-ended held result of an
NC integrator was 3.60 mV against 18.61 mV for a main integrator, a ratio of
0.19 in every window (0.20 for the differential I/Q magnitudes, 6.91 against
33.93 mV). The startup bench therefore puts 20 pC into the NC virtual
ground, which leaves 68 to 85 mV to hold, a quarter of the main bench's
320 mV. A stopband tone is rejected less by the NC path than by the main
path, so a large blocker can raise that ratio, and no run has measured the
held results under one. The wake-up charge of
the bank from VSS to the trip point is the same as in the main cell, and it
must settle within the 300 ns of the startup row.

3 Fix
=====

The NC path has its own cell, integrator_nc. Its first stage has 2 units
and its second stage 1 unit, half the main cell's. CM is halved to
0.13 pF, so that the first stage slews it as fast as in the main cell, and
RZ is doubled to 66 kohm, which keeps 1/gm2 below RZ and the zero RZ CM
where it was. The third stage has 5 units. The virtual-ground shunt CVG is
halved to 40 pF, which loads OUT less through the bank in the integrate
phase. The header and footer are half as wide. The bank, CLS, RB and the
switches are those of the main cell. The bank stays at 250 pF because the
fixed NC weight of the output combination assumes it.

The attempts are listed in the following table. The residue is that of the
NC integrator in the startup bench at slow, the margin the worst of the
stability_nc bench at the crossed corner ss_bcs (ss, 1.08 V, -20 C, bcs
passives). All runs are signoff sim of the schematic.

=====================================  ======  ========  =========  ======
NC cell (stages, CM, RZ, CVG)          Charge  Settle    Residue    PM
                                       pC      slow ns   slow %     ss_bcs
=====================================  ======  ========  =========  ======
2, 1, 4 units, 0.26 pF, 66 k, 80 pF    80      312       10.7       not run
2, 1, 6 units, 0.26 pF, 66 k, 80 pF    80      226       0.99       not run
2, 1, 7 units, 0.26 pF, 66 k, 80 pF    80      203       1.55       not run
2, 1, 7 units, 0.13 pF, 66 k, 80 pF    80      180       0.28       not run
2, 1, 5 units, 0.13 pF, 66 k, 80 pF    80      234       3.1        not run
2, 1, 5 units, 0.13 pF, 66 k, 80 pF    20      234       0.15       49.9
2, 1, 5 units, 0.13 pF, 83 k, 80 pF    20      236       0.37       57.7
2, 1, 6 units, 0.13 pF, 66 k, 80 pF    20      202       0.18       52.4
2, 1, 6 units, 0.13 pF, 76 k, 80 pF    20      204       0.25       57.3
2, 1, 5 units, 0.13 pF, 66 k, 40 pF    20      235       0.22       57.1
=====================================  ======  ========  =========  ======

The 6-unit run with 0.26 pF kept the NC LO on through the auto-zero
(section 4). With four units the cell settled in 312 ns at slow, over the
300 ns of the startup row, so five units is the smallest third stage. At ss,
1.08 V and 85 C a full 80 pC left 0.80 % with seven units and 0.50 % with
eight, so an NC cell that clears the main bench's charge would need more
current than the main cell. A larger RZ or a smaller CVG each raise the
integrate margin at slow and slow the auto-zero tail, and the last row
keeps both with margin. It is the cell.

4 Bench
=======

In the first NC runs the NC LO stayed on through the NC integrator's hold and
auto-zero, and the Gm current that follows the antenna step of the gm_dac
reset test flowed into the NC virtual ground and through RB and MRST. In
operation that bank's NC LO is off while it holds and auto-zeroes, and the
other bank takes the Gm current. The startup bench now turns the NC LO of
the integrator under test off at the start of its auto-zero and turns on
the other bank's phase, whose virtual ground is VSS in the bench.

5 Results
=========

The cell's figures at each corner are listed in the following table. The
phase margin is the worst of the integrate and auto-zero phases at Gm codes
0 and 63, and the supply current is the cell's own, from its separate supply
in the stability_nc deck.

======  ======  ========  =======  ==========  ======  =========
Corner  Supply  PM worst  vground  vground     Settle  Residue
        mA      deg       2 MHz    0.8 to 3.2  ns      %
                          ohm      GHz ohm
======  ======  ========  =======  ==========  ======  =========
tt      0.178   71.7      10.5     4.28        143.7   0.0032
slow    0.042   64.4      15.6     3.73        234.6   0.22
fast    0.413   72.5      10.1     5.96        86.7    0.0042
======  ======  ========  =======  ==========  ======  =========

Figures are from the schematic, signoff sim of the stability_nc and startup
benches (runs f3_stability_nc and f3_startup). The main cell draws 0.311 mA
at tt in the stability bench (run fin_stability_tt), so a pair of one main
and one NC integrator draws 0.489 mA against 0.578 mA with two main cells.

The whole front end draws 8.08 mW at tt (7.76 mW analog, 0.32 mW
sequencer), against 8.93 mW in CI of 9beee39, with a gain of 18.80 dB, S11
of -13.48 dB and banks within 0.10 dB. Run fe_final, signoff sim of the
frontend bench at tt, schematic.
