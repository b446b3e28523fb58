===========================================
lo_driver-nc-power  power into the NC mixer
===========================================

1 Failure
=========

The same driver into two NC mixer switches (60 um each) draws 287 uW per
toggling driver at tt, so the four that toggle draw 1.15 mW against a
0.3 mW budget. Run lo_driver_edge at tt, schematic.

2 Cause
=======

The chain is sized for the signal mixer, and its own stages draw most of
the power. The NC switches are wide because a 10 ohm switch keeps the Gm DAC
delivered fraction above 0.9.

3 Fix
=====

The NC mixer has its own cell, lo_driver_nc, on the same gated rail as
lo_driver, with a 28/12 um final stage, a 12 um NAND and a 10.8 pF
reservoir. It draws 177 uW per toggling driver at tt, so the four that
toggle draw 0.71 mW, with edges of 56.9 ps rising and 54.6 ps falling at
slow. Runs lo_driver_edge at tt and slow, schematic.

4 Status
========

Open against the 0.6 mW budget. The two NC switch gates alone take 100 uW
per toggling driver at tt, measured by driving them from an ideal source,
which leaves 50 uW for the driver. A final stage small enough for that
misses 60 ps at slow. A 25/10 um final stage gave 170 uW at tt and a
61 ps rising edge at slow in a scratch deck with plain ngspice. The budget
needs narrower NC switches.

5 Revision
==========

The bank select device MNB is now 24 um, twice MNA. Its gate changes only
at the bank rate, so the width speeds the rising edge at no LO power. The
cell draws 176.6 uW per toggling driver at tt, 0.71 mW for four, with edges
of 55.0 ps rising and 54.6 ps falling at slow and 57.8 ps rising at ss,
1.08 V and 85 C. Runs fin_lo_driver_edge at tt and slow, signoff sim,
schematic, and a scratch deck with plain ngspice at ss, 1.08 V and 85 C.

The budget stays open for the reason of section 4. With 100 uW in the two
NC switch gates, 150 uW per driver leaves 50 uW for the driver, against
about 77 uW for the stage that holds 60 ps at slow.
