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

4 Second cause
==============

The rejection run at slow still fell back to the transient operating point
after gmin stepping and source stepping both failed, and ngspice named the
noise node of an off pmos trim switch in the negative-side Gm DAC. Run
rejection at slow, schematic core, commit 6f94d7b, stopped after its
operating point.

On the reduced extraction of the drawn core the nominal run at slow found
its operating point by gmin stepping, and all five mismatch samples failed
gmin stepping and source stepping. Run rejection at slow, signoff sim,
extracted core, commit b20daae, stopped after its operating point. In
operating-point copies of those decks (the analysis replaced by a plain .op,
the sequencer in co-simulation as before, plain ngspice), samples 1, 3 and
5 ended in the transient operating point, and in samples 2 and 4 the
transient operating point stopped on a time step too small, so those two
runs had no operating point at all.

At slow the node is not in gm_dac. In power-down both power switches of every
integrator are off with their gates at their sources, so each carries a
leakage current that hardly depends on its drain voltage. VDDA and VSSA sit
where the two currents are equal, and their only conductance to a rail is
the drain conductance of an off device, a few pA per volt at ss and -20 C.
The amplifier's inner nodes ride on these two rails. X is reached only
through MAZ, whose gate is 0.5 V below both of its ends. The following table
gives the integrators' power-down state in the nominal copy at slow,
extracted core, commit b20daae.

=====  ===================  ==============
Node   integrator (V)       integrator_nc (V)
=====  ===================  ==============
VDDA   0.841                0.832
VSSA   0.524                0.558
X      0.686                0.691
OUT    0.524                0.562
=====  ===================  ==============

The diagnosis added a conductance to VSS on one group of nodes at a time, in
the copies of samples 2 and 4 only. These elements and options were never
part of a bench. The following table gives how each copy found its
operating point. Plain ngspice, extracted core, commit b20daae.

=================================================  ==================  ==================
Added in the copy                                  sample 2            sample 4
=================================================  ==================  ==================
nothing                                            transient, failed   transient, failed
option gshunt = 1e-12 on every node                not run             transient
option gshunt = 1e-9 on every node                 gmin stepping       gmin stepping
1 nS on VDDA and VSSA of every integrator          gmin stepping       gmin stepping
1 nS on X of every integrator                      transient           transient
1 nS on N1, N2 and OUT of every integrator         gmin stepping       transient
1 nS on VG and NR of every integrator              transient           transient, failed
1 nS on the code drivers' VDDL, VSSL and NI        transient           transient
1 nS on the LO drivers' VDDL, NA, NS and NI        transient           transient
1 nS on gm_dac's D, RSTF and source nodes          transient           transient
=================================================  ==================  ==================

Only the switched rails of the integrators settle both samples. The noise
nodes that ngspice names move from run to run between gm_dac, the
integrators and the core, and none of them is the node that stops gmin
stepping.

5 Fix 2
=======

In power-down a 0.5 um nmos on ENB now holds VDDA at VSS in each integrator
and NC integrator, so that the amplifier and its rails have a rail to settle
to. With that hold alone five of the six copies at slow converged by gmin
stepping, and sample 4 fell back and named X. A second nmos on ENB,
0.5 um wide with the 0.5 um channel of MAZ, now ties X to OUT in power-down.
Both are off while EN is high. With both, all six copies at slow converged
by gmin stepping. Plain ngspice, extracted core, commit b20daae with the two
devices added to the copies.

In power-down VDDA then sits at 0.2 uV, VSSA at 9 mV and X with OUT at
0.29 V in the main integrators at slow. Copy of the nominal run, plain
ngspice, extracted core.

The hold puts the whole supply across the header, which then leaks a little
more than it did with the footer in series. The following table gives the
supply current of one integrator and one NC integrator with EN and AZ low
and VG at 0 V. Scratch operating point, schematic.

======  =================  ==================  =================  ==================
Corner  integrator before  integrator after    integrator_nc      integrator_nc
                                               before             after
======  =================  ==================  =================  ==================
fast    142.7 nA           148.2 nA            81.4 nA            81.5 nA
tt      2.99 nA            3.03 nA             1.78 nA            1.94 nA
slow    0.031 nA           0.115 nA            0.023 nA           0.080 nA
======  =================  ==================  =================  ==================

Holding X at VSS instead of tying it to OUT drew 159.0 and 95.0 nA at fast,
because the dummy MDX then has the whole supply across its gate oxide, and
was not kept.

6 Third cause, at tt
====================

With the integrator holds every rejection run at slow and fast found its
operating point by gmin stepping, and most runs at tt still fell back. They
had fallen back without the holds as well. The following table gives how
each run at tt found its operating point. Operating-point copies, plain
ngspice, extracted core, commit 5cc6ef2 with and without the two devices,
except that the column with them takes the nominal run and samples 2 to 5
from run rejection at tt, signoff sim, commit 5cc6ef2, stopped after its
operating point.

=======  ===========================  ==============================
Run      without the two devices      with them
=======  ===========================  ==============================
nominal  transient                    transient
1        gmin stepping                transient
2        transient                    transient
3        transient                    gmin stepping
4        transient                    transient
5        source stepping              transient
=======  ===========================  ==============================

The same diagnosis at tt, on all six copies with the integrator holds, gave
the following counts of runs that converged by gmin stepping. Plain
ngspice on the copies, extracted core, commit 5cc6ef2. The first row is
the column with the devices in the table above.

=========================================================  ==============
Added in the copies                                        gmin stepping
=========================================================  ==============
nothing                                                    1 of 6
1 nS on gm_dac's D only                                    3 of 6
1 nS on gm_dac's D, RSTF, nmos and segment source nodes    6 of 6
1 nS on the trim segments' pmos source nodes only          6 of 6
=========================================================  ==============

The rejection bench runs at trim code 2, so the pmos trim switches of
segments 0 and 2 are off. Their segment source nodes then lie between the
off trim switch from the bit's source node at VDD and the off segment cell
towards D, and sit at 1.06 to 1.12 V in the copy of the nominal run at tt.
They are the nodes behind the off pmos trim switches that the earlier runs
named.

A 0.5 um pmos on EN now holds each trim segment's pmos source node at VDD
in power-down, as each bit's source node is held. With these holds all six
copies at tt and all six at slow converged by gmin stepping. Plain ngspice,
extracted core, commit 5cc6ef2 with the holds added to the copies.

7 Results
=========

The following table gives how the rejection runs found their operating
points with both fixes. Runs rejection at each corner, nominal and mismatch
samples 1 to 5, signoff sim, extracted core, commit 582a358, each stopped
after its operating point.

======  ==============  ===============================
Corner  nominal         mismatch samples 1 to 5
======  ==============  ===============================
slow    gmin stepping   gmin stepping in all five
tt      gmin stepping   gmin stepping in all five
fast    gmin stepping   gmin stepping in all five
======  ==============  ===============================

The following table gives the powerdown bench at fast against 5 uA.

==================================  =========  ==========  =============  ==========================================
Circuit                             Total      Analog      Sequencer      Run
==================================  =========  ==========  =============  ==========================================
without the holds                   4.45 uA    2.69 uA     1.76 uA        deck of 5cc6ef2 with the holds removed,
                                                                          plain ngspice, schematic
with the integrator holds           4.51 uA    2.78 uA     1.73 uA        signoff sim, schematic, commit 5cc6ef2
with both fixes                     4.51 uA    2.78 uA     1.73 uA        signoff sim, schematic, commit 582a358
==================================  =========  ==========  =============  ==========================================

The segment holds add 5 nA at fast. The Gm DAC bench at slow gives 4.81 mS
at trim 0, 10.30 mS at trim 3 and 18.17 mS at trim 7, all at full code, and
0.220 mS at code 0, against 0.221 mS before the segment holds (commit
5cc6ef2). Runs gm_dac_gm at slow, signoff sim, schematic, commits 5cc6ef2
and 582a358.

8 Status
========

Fixed. The full rejection run was not repeated to its figures, and the
startup, cancellation, frontend and wake benches were not run on this
circuit.
