===============================================================
gm_dac-operating-point-slow  reset lines undriven in power-down
===============================================================

1 Failure
=========

At slow the rejection run's operating point was found only by ngspice's
transient fallback, and ngspice named singular nodes inside gm_dac's pmos
source switches. Run rejection at slow, schematic, CI of 9beee39.

2 Cause
=======

The operating point is taken with EN low. In power-down the reset drivers
lose their supply VDDL while RST stays high, so neither RSTE nor RSTEB had a
device that held it, and with them floated the gates of every reset switch
and of the gate switches. A transient of one gm_dac at fast with the
power-down inputs left RSTEB at 0.13 V and RSTE at 7 mV, set by leakage
alone. Scratch run, schematic of commit 2fc3251.

The nodes that ngspice names are the internal noise nodes (NOI) of the PSP
model. Their conductance is proportional to the device's channel
conductance, so it falls towards zero in an off device, and the message
points at an off switch rather than at a circuit node.

3 Fix
=====

In power-down RSTEB is now driven high from VDD, RSTE is held low by a
0.5 um nmos on ENB, G is held at VDD and each bit's pmos source node at VDD,
as described in doc/failures/gm_dac-powerdown-leakage.rst. The cancellation
run at slow then found its operating point by source stepping after gmin
stepping failed, with no transient fallback. During source stepping ngspice
still named the noise node of one pmos trim switch. Run cancellation at
slow, schematic, commit f18a91c.

The benches' run check took a failed gmin stepping without a transient
operating point as no operating point at all, and stopped that run after
ngspice had found one by source stepping. The check now accepts source
stepping (commit 177719e). The repeated cancellation run at slow found its
operating point the same way and gave 20.0 dB. The runs at tt and fast
converged by gmin stepping. Runs cancellation at each corner, schematic.

4 Status
========

Open. The rejection run at slow on this circuit still fell back to the
transient operating point, after gmin stepping and source stepping both
failed. ngspice named the noise node of an off pmos trim switch in the
negative-side Gm DAC. Run rejection at slow, schematic, commit 6f94d7b,
stopped after its operating point and before any figure. The
node that keeps gmin stepping from converging at slow was not found.
