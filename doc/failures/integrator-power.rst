====================================================================
integrator-power  supply current over the front end's power budget
====================================================================

1 Failure
=========

The first cut drew 0.55 mA at typical, so the 16 integrators took 10.6 mW,
more than the whole front end's budget. It also had 24 MOS devices, and
every one of them costs simulation time in each whole front-end bench.

Most of the current was lost in the output. The third stage and the
feedforward stage were single fingers of 8 to 24 um and did not share the
trip point of the first stage. At typical 230 uA flowed from the third-stage
PMOS straight into the feedforward NMOS, and at slow the third-stage NMOS
carried only 10 uA.
Figures are from the schematic. The current is from signoff sim of the
stability bench, the stage currents from an operating-point deck run with
plain ngspice.

2 Fix
=====

Every amplifier device is now built from fingers of 1 um (n) and 2 um (p),
so the three stages share one trip point and each carries its own current.
The feedforward stage is gone. It carried the loop only near the code-0
crossover, and a larger RZ with a 15 pF capacitor COUT on the output holds
that margin at slow and fast without it. The cell now has 16 MOS devices.
The third stage keeps seven units, since four left a large auto-zero residue
at slow. The header is 320 um wide, which trades power-down leakage at fast
against virtual-ground impedance at slow.

The attempts are listed in the following table. The current is at typical,
the impedance at 2 MHz at slow, the margin the lowest integrate-phase margin
at code 0 over the three corners, and the residue follows a held output of
about 270 mV at slow.

====================================  =======  ========  ======  ========
Attempt                               tt mA    slow ohm  PM deg  residue %
====================================  =======  ========  ======  ========
first cut                             0.55     10.6      54.2    0.23
equal finger widths                   0.55     12.6      55.5    not run
no feedforward, third stage 4 units   0.33     9.8       55.5    3.3
third stage 7 units, first stage 5    0.33     9.3       56.0    0.10
first stage 4 units, second stage 2   0.29     9.5       54.6    0.13
====================================  =======  ========  ======  ========

Figures are from the schematic. The first and last rows are from signoff sim
of the stability bench, the others from the same deck run with plain ngspice.
The residue is from a residue deck run with plain ngspice that is not yet
one of the project's benches.

3 Results
=========

The last row is the cell as it stands. Its figures at each corner are listed
in the following table.

======  =======  =========  =========  ========================  ======  =========
Corner  Supply   vground    vground    Phase margin, integrate   Settle  VG offset
        mA       0.5 MHz    2 MHz      c0, c63, auto-zero c0,    ns      mV
                 ohm        ohm        c63 (deg)
======  =======  =========  =========  ========================  ======  =========
tt      0.289    5.6        5.8        62.4, 92.9, 85.3, 87.4    94      0.13
slow    0.070    7.1        9.5        54.6, 106.7, 74.3, 71.1   164     0.22
fast    0.665    5.5        5.6        56.2, 80.8, 76.8, 77.2    58      0.03
======  =======  =========  =========  ========================  ======  =========

Figures are from the schematic, signoff sim of the stability and startup
benches. One cell draws 0.13 uA in power-down at fast (EN low, AZ high), from
an operating-point deck run with plain ngspice.

4 Still open
============

The same cell serves the noise-cancelling integrators, whose share of the
power table is 0.15 mA each. The 16 cells draw 5.5 mW at typical against
4.3 mW in that table. The impedance at 2 MHz at slow keeps only 0.5 ohm of
margin.
