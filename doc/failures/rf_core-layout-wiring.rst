===============================================
rf_core-layout-wiring  RF path above 18 ohm after extraction
===============================================

1 Failure
=========

The first drawn core, extracted with resistance, gave 20.1 ohm for the RF
path at slow, 18.4 at tt and 17.9 at fast against 18 ohm, and the wiring
added 3.6 ohm to the 16.5 ohm of the devices at slow. Run signoff run
signoff/rf_core.toml on commit 2ff3c2e, extracted layout.

2 Cause
=======

The power lost in each extracted resistor at full code, read from an
operating point at tt, gives each net's share of the path. Per side, the
mixer input net took 1.45 ohm, the virtual ground 0.63, bit 5 0.68, bit 4
0.25 and RIN 0.25. After the first repair, 0.71 of the 1.03 ohm left on the
mixer input lay at the measured mixer switch, in its finger contacts, and
0.53 ohm of the virtual ground likewise: Magic's extraction takes 17 ohm per
diffusion contact and 9 ohm per via, and each finger reaches its bus through
one column of vias over half its width. A 24 x 5 um mixer switch lowered the
wiring by 0.17 ohm but raised the switch by 0.16 ohm, and was not kept.

3 Fix
=====

Each switch now reaches its net straight up through via stacks over its own
buses, the mixer inputs run on TopMetal1 and TopMetal2 together, the bit 5
and bit 4 trunks lie next to their switches and the unit stubs and tracks
are wider. The wiring fell to 2.70 ohm. The remaining share, mostly the
switch fingers, is met by a wider unit resistor, 2.75 x 3.85 um, 390 ohm at
tt instead of 532, which keeps the extracted path near 15 ohm at tt. Run
signoff run signoff/rf_core.toml on commit 541bc37, extracted layout: 15.23
ohm at tt, 16.73 at slow, 14.94 at fast, wiring 2.70 ohm at each corner.
