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

5 Revision
==========

The supply current was split between the final stage and the rest of the
cell at tt. The final stage draws 224 uW, which is the mixer gates' 190 uW
and the charge of its own drains, so almost no current crosses it. The NAND
draws the other 96 uW, nearly all of it to charge the final stage's gates.
Every micron of final stage costs about 1.45 uW at tt and 0.84 ps of the
rising edge at ss, 1.08 V and 85 C. Runs of a scratch deck with plain
ngspice, schematic.

The bank select device MNB is now 48 um. Its gate changes only at the bank
rate, so its width speeds the fall of the final gate without LO power, and
the rising edge at ss, 1.08 V and 85 C fell from 59.6 ps to 57.7 ps. A
stronger NAND (MNB 48 to 64 um, MNA 32 to 40 um, MPA 28 to 32 um) with a
44/18 um final stage drew 309 to 314 uW at tt and rose in 63.9 to 64.5 ps
there, and a 40/16 um stage drew 305 uW and rose in 68.8 ps. A larger header
and reservoir held the rail 15 mV higher, which gained 2.9 ps and cost 3 uW.
Runs of a scratch deck with plain ngspice, schematic.

6 Status after the revision
===========================

Open. The cell draws 319.5 uW per toggling driver at tt, 1.28 mW for four,
with edges of 54.9 ps rising and 54.2 ps falling at slow (runs
fin_lo_driver_edge at tt and slow, signoff sim, schematic). With 190 uW in
the mixer gates, the 300 uW per driver of the budget leaves 110 uW for the
driver, and the final stage that holds 60 ps at ss, 1.08 V and 85 C takes
about 130 uW by itself with its gate. The budget needs narrower signal mixer
switches, which the S11 budget does not allow at 16.7 ohm of the 18 ohm
path at slow.
