=================================================
gm_dac-floating-out  OUT clamp idle at the start
=================================================

1 Failure
=========

OUT, the NC-mixer side of the coupling capacitor, is reached only by the NC
mixer's LO-driven switches, so it has no DC path while the NC LO is off. The
first fix held OUT at VSS through a switch on RSTE during reset. At the
operating point EN is low, the reset drivers' supply VDDL is at VSS and RSTE
is low, so that switch is off and OUT still floats there. Found by reading
the schematic against the stimulus, in which EN rises at 10 ns.

2 Fix
=====

A 2 um switch on ENB holds OUT at VSS in power-down as well. The operating
point of the cancellation deck at tt (receiver with the sequencer in
co-simulation) converges by dynamic gmin stepping with this switch, and
also without either clamp, so the run does not single out OUT as the node of
the old transient fallback. The rejection deck has not been run on this
circuit.
