=============================================
lo_driver-power  power into the signal mixer
=============================================

1 Failure
=========

The signal driver drew 361 uW per toggling driver at tt, so the four that
toggle drew 1.44 mW against a 1.2 mW budget. Run lo_driver_edge at tt,
schematic.

2 Cause
=======

The two signal mixer gates alone take 190 uW at tt, measured by driving
them from an ideal source with 30 ps edges. That leaves 110 uW for the
driver's own gates, drains and crossover current. A 50/20 um final stage
driven by an ideal 15 ps gate signal drew 234 uW, and charging its gate
took another 67 uW, so the stage that meets 60 ps at slow is near the
budget before the NAND is counted. Scratch decks with plain ngspice at tt,
schematic.

3 Attempt
=========

The bank select pull-up became a 1 um keeper, since it only ends a pulse
that the LO ends anyway, and the final stage shrank to 52/22 um with a
24 um NAND stack. The cell draws 325 uW at tt, 1.30 mW for four, with
edges of 58.2 ps rising and 55.8 ps falling at slow. Runs lo_driver_edge at
tt and slow, schematic.

4 Status
========

Open, 8 % over the budget. A 44/18 um final stage missed 60 ps at slow
(62 ps rising) in a scratch deck with plain ngspice. The chosen stage keeps
60 ps at slow but not at the crossed corner ss_hot_low (ss, 1.08 V, 85 C),
where it rises in 61.2 ps. Run lo_driver_edge with the crossed corners,
schematic. The budget needs narrower signal mixer switches or a
smaller gate charge per switch.
