=================================================================
frontend-simulation-speed  whole front end too slow for the benches
=================================================================

1 Failure
=========

The first assembled front end held about 1000 MOS devices. At typical it ran
at 15.5 s of CPU per simulated ns in an active window with gear and reltol
1e-4, and at 5.5 s per ns with trap and reltol 1e-3. One frontend run of
1.5 us would have taken more than the whole CI budget. The runs are listed
in the README's CPU table.

2 Cause
=======

Every PSP instance is evaluated at every time point whether it switches or
not, so the cost goes with the device count. The first cuts carried local
buffer chains in every cell (the code drivers alone had 144 devices, the two
Gm DACs 278). ngspice also cuts trtol from 7 to 1 when XSPICE devices are
present, which nearly doubled the time points.

3 Fix
=====

The cells were cut to a device budget: integrator 16, lo_driver 6,
code_driver 24 and gm_dac at most 60 devices. The benches keep trtol at 7
with xtrtol, and use KLU. The looser setting is used only with the recorded
comparison against gear and reltol 1e-4 in the README.
