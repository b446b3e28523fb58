========================================================================
integrator-startup-window  settling measured inside the auto-zero window
========================================================================

1 Failure
=========

The first start-up deck released AZ 150 ns after the enable edge and took
the reset level just before that. A node still moving at the end of the
window was then within 5 mV of itself, so settle_ns could never read more
than about 160 ns, whether the integrator had settled or not.

2 Fix
=====

The deck holds AZ until 355 ns and takes the reset level at 354.5 ns, so a
slow settling shows in full. The offset is taken 5 to 25 ns after AZ falls.
