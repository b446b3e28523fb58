=================================================
rf_core-layout-floating-dummies  operating point by fallback
=================================================

1 Failure
=========

Every run of rf_core_dc on the extracted core noted that its operating
point converged only by ngspice's transient fallback. Run signoff run
signoff/rf_core.toml on commit dc2c35c, extracted layout.

2 Cause
=======

The 54 dummy resistors of the ring had both heads joined on metal1 and
nothing else, so each formed a node with no DC path.

3 Fix
=====

The dummies are joined in one metal1 ring, tied to the substrate beside the
array. The note is gone, and the three corners of rf_core_dc ran in 97 s
instead of 211 s. LVS still drops the shorted dummies.
