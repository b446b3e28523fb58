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

3 Runs after the repairs
========================

With the NC LO gated off in step 0 (NCEN_A and NCEN_B) and the first-cut
gm_dac, the frontend bench at tt still gave 13.2 to 13.7 mV of NC output in
the bank A windows and 18.3 to 18.5 mV in the bank B windows, while the main
output stayed at 32.6 mV in every window. The NC outputs of bank A moved
about 30 mV up in common mode during their windows and those of bank B
about 30 mV down. So the gate alone did not remove the alternation, and the
state carried by the Gm cells from one window into the next remained the
likely cause. Run frontend at tt, signoff sim, schematic, read again per
path.

4 Fix
=====

The reworked gm_dac resets its gates to their own trip point within the
3.9 ns step (gm_dac-reset-settling) and holds its output at VSS during the
reset. With it, the NC output is 4.27 to 4.30 mV in every window at slow,
and the banks agree within 0.07 dB at every corner (bank_difference_db of
-0.02, -0.07 and -0.05 dB at tt, slow and fast). Runs frontend at tt, slow
and fast, signoff sim, with the RC-extracted core.

5 Remaining 0.1 dB
==================

In CI of 9beee39 the banks still differed by 0.104 dB at tt and 0.100 dB at
fast, which refused the wake time at tt. Read per path from that run's
waveforms, the main output was 34.0 mV in every window, and the NC output
of bank A was 7.01 mV at every hold time from 1 to 120 ns after its window.
The NC output of bank B read 7.38 mV 1 ns after its window and 6.73 mV from
5 ns on, so bank B's NC integrators took charge in step 0 of the next
window, while the Gm cells reset. A scratch copy of the frontend deck that
saved the LO driver outputs and the NC virtual grounds showed why only bank
B. A window is 100.875 LO cycles long, so bank B's windows end on an LO
phase edge and bank A's in the middle of a phase. NCEN falling on a rising
LO input leaves a runt pulse on one NC LO output, and the Gm reset kick on
N_P and N_N (up to 30 mV) then reaches one leg pair of bank B, the QP leg
above all. In a receiver the LO and the sequencer clock have no fixed phase,
so either bank can take this kick in any window.

6 Second fix
============

NCEN_A and NCEN_B now fall one step early, at the start of step 63, where
the Gm code is already 0, so a runt pulse at the enable edge ends before
the Gm reset begins. No signal is lost, since the Gm column is 0 in steps
60 to 63. The frontend bench at tt then read the five windows within
0.003 dB, a bank difference of -0.0007 dB and a wake time of 406 ns. Run
frontend at tt, signoff sim on f1667c6 with the NC integrator revision,
schematic core.
