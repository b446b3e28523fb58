==============================================================
frontend-bank-nc-gain  NC output of bank A halves after window 1
==============================================================

1 Failure
=========

In the frontend bench at tt the combined gain alternates between the banks:
18.8 and 18.3 dB in windows 2 and 4 (bank B), 15.0 dB in windows 3 and 5
(bank A), and 17.8 dB in window 1. Window 5 alone is taken as the gain, and
the wake time is refused because windows 4 and 5 differ by 3.2 dB. Run
frontend at tt, schematic, read again with the current combination.

2 Cause
=======

The main output is 26.5 mV in every window. The NC output is 15.7 mV in
window 1, 19.5 and 17.6 mV in the bank B windows and 7.6 mV in the later
bank A windows, where it is also turned by about 24 degrees against the main
output. So the loss sits in the NC path of bank A after its first window.
The Gm DAC's drain node settles only partly in the 3.9 ns reset of step 0
(see gm_dac-in-circuit-gm), so its state carries from one window into the
next, and the banks alternate in that sequence. That the loss follows from
this is a suspicion that no run has confirmed yet.

3 Fix
=====

Open. The wake row stands in signoff/pending with this reason.
