=========================================================
frontend-bench-runs  command benches that ran but measured wrong
=========================================================

1 Failure
=========

The first runs of the frontend and cancellation command benches gave no
figures or wrong ones. The cancellation run at tt wrote no waveforms, the
frontend run at tt stopped on a 30 minute limit, a later one read no CPU time,
and the supply power read 0 mW. Runs of signoff sim at tt, schematic.

2 Cause
=======

ngspice was started in the project root, so it found neither the run
folder's .spiceinit nor the linked sequencer, and d_cosim loaded an empty
model with only a warning. `rusage cputime` prints nothing in batch mode.
The supply charge probe took its initial value from an operating point through
1e15 ohm, so the charge of a window was lost in the rounding. The wait for the
sequencer power run watched for the process to vanish, which an unreaped child
never does.

3 Fix
=====

bench::run starts ngspice in the run folder and fails on the co-simulation
warning. The decks use `rusage time`. The probe starts at 0 V through .ic.
bench::wait_for reads the process state. The frontend bench may take
100 minutes, rejection and cancellation 60. The CI run of commit 4d90784
printed every frontend figure at all three corners.
