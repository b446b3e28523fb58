======================================================================
integrator-residue-hot-low-supply  auto-zero residue at ss, 1.08 V, 85 C
======================================================================

1 Failure
=========

At the crossed corner ss_hot_low (ss, 1.08 V and 85 C) the main integrator
left 0.305 % of a 320 mV held result after the 32-step auto-zero, against
0.3 %. Run startup at ss_hot_low, signoff sim of tools/crossed_corners.toml,
schematic.

2 Cause
=======

The third stage slews the bank back for about 75 ns there, so the linear
tail has too little of the 125 ns auto-zero left. The pmos, the weaker side
at ss and 85 C, carries the return from a held output below the trip point.

3 Fix
=====

The third stage has 8 units instead of 7. A smaller Miller capacitor
(0.18 pF instead of 0.26 pF) was tried first. It left 0.69 % at ss_hot_low
and lowered the code-0 integrate margin at ss_bcs to 47.4 degrees, below
the 50 degrees of the stability row. The results are listed in the
following table.

==============  ===========  ==============  ==============  ==============
Corner          Residue %    PM worst deg    vground hf ohm  Supply mA
==============  ===========  ==============  ==============  ==============
tt              0.071        70.9            2.49            0.311
slow            0.018        63.3            2.00            0.075
fast            0.026        69.8            3.22            0.719
ss_hot_low      0.20         65.3            2.20            0.134
ss_bcs          0.062        55.2            2.41            0.075
==============  ===========  ==============  ==============  ==============

Figures are from the schematic, signoff sim of the stability and startup
benches (runs fin_stability, fin_startup, stM8 and the f3 runs at the
crossed corners). With 7 units the same stability bench gave 70.2 degrees
and 3.11 ohm at fast (run st0_fast), so the extra unit costs 0.4 degrees
and 0.11 ohm there and adds 1.5 degrees at slow against the CI figure of
61.8 degrees. The extra unit adds about 22 uA per main integrator at tt,
0.21 mW for the eight.
