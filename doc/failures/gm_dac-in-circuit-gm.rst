=================================================================
gm_dac-in-circuit-gm  NC path delivers less Gm than the block run
=================================================================

1 Failure
=========

With the outputs combined as main - 1.2 NC and the trim aimed at the Gm that
the block run (gm_dac_gm) predicts would null the R(t) tone, the cancellation
bench gave 5.5 dB at tt (trim 3) against the 10 dB row. Run cancellation at
tt, schematic.

2 Cause
=======

The NC output of one window was 0.39 of the main output at tt and trim 3,
where 0.77 was expected from the block's 22.2 mS. At trim 4 at tt, at slow
(trim 6) and at fast (trim 2) the share of the block Gm that reached the NC
integrators was 0.6 to 0.75. The loss lies between the gm_dac's output and
the NC integrators (Cc, NC mixer, virtual ground, and the drain node's drift
over a 250 ns window, which the 14 ns block run does not see). Its exact cause
is open.

3 Fix
=====

The combination weight is now -1.7 and the trim target carries a delivered
share of 0.68 (tools/combine.tcl), which puts the target at 25.0 mS. From the
same receiver runs, read again with the new weight, the cancellation is
21.7 dB at tt (trim 4), 24.9 dB at slow (trim 6) and 23.1 dB at fast
(trim 2). The tt figure at trim 4 comes from a run outside the bench, with
the bench's deck and trim 4 set by hand.

4 Self-biased cells
===================

The self-biased gm_dac, which holds OUT at VSS during reset, was first run
with the old delivered share of 0.68 and a weight of -2.5. The bench chose
trim 2 (16.9 mS) against a target of 17.0 mS, and the NC output came out
1.33 times too large, so the combination cancelled too much and read 9.5 dB
in both banks. The share that the outputs showed was 0.91. Run cancellation
at tt, schematic of the first self-biased cut (6 pF Cin, 10 pF Cc).

The trim target now carries a share of 0.91, and the bench prints the share
that each run shows (nc_delivered). The cause of the old loss of 0.68 was
not isolated, since the old circuit is gone.
