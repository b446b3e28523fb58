settling known answer, nodes that settle late or never
* ==============================================================================
* settle_late.sp  RC step past the limit and an endless ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* Out, tau 70 ns, leaves the band at 315.88 ns, after the limit of 300 ns
* from the edge. X ramps at 0.4 V per 395 ns to the end, so it leaves the
* band 5 mV before the reference, at 349.5625 ns.
* expect  outref            0.993209    1e-3
* expect  xref              0.353924    1e-3
* expect  tout              315.879e-9  0.5e-9
* expect  tx                349.5625e-9 0.05e-9
* expect  settle_ns         344.5625    0.05

* ------------------------------------------------------------------------------
* Nodes
* ------------------------------------------------------------------------------

* Out, tau 70 ns, rising
vout    inout   0       pwl(0 0 5n 0 5.1n 1)
rout    inout   out     1k
cout    out     0       70p

* X, ramp that never settles
vx      x       0       pwl(0 0 5n 0 400n 0.4)

* Steps of at most 0.2 ns, so that an exit time reads to 0.1 ns.
.control
tran 50p 400n 0 0.2n

set settle_nodes    = ( out    x      )
set settle_refs     = ( outref xref   )
set settle_lasts    = ( tout   tx     )
set settle_ref_time = 354.5e-9
set settle_band     = 5m
set settle_start    = 5e-9
source $ROOT/benches/measure/settle.control
.endc

.end
