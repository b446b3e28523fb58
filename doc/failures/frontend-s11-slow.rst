==============================================
frontend-s11-slow  input match short at slow
==============================================

1 Failure
=========

With the virtual ground repaired and the drawn core extracted with its
wiring resistance, S11 reads -10.76 dB at tt, -11.00 dB at fast and
-9.82 dB at slow, against -10 dB. Runs frontend at tt, slow and fast,
signoff sim, extracted rf_core, schematic elsewhere.

2 Cause
=======

The budget 1 - 100 ohm times m/(50 ohm + Rfull) gives -9.82 dB at slow with
m of 0.509 (the table on the slow levels) for Rfull of about 25 ohm. The
pieces that runs show add to less: 16.7 ohm of extracted path (rf_core_dc),
0.405 of the 6.7 ohm virtual ground at 0.5 MHz and 0.6 of its 2.0 ohm above
0.8 GHz (stability), about 20.6 ohm in all. The antenna node's capacitance
(0.6 to 0.9 pF of Gm input, gm_dac_gm, and the core's own wiring) costs
about 0.35 dB by hand at 1 pF. The rest has not been traced by a run.

3 Fix
=====

Open. m cannot rise without more droop, since the table already sits at
m of 0.501 with 1.46 dB droop against 1.5 dB. The next steps are a wider
unit resistor or mixer switch, which moves the drawn core, and a run that
splits the port current by window step.
