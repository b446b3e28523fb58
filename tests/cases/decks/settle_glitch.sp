settling known answer, a late glitch
* ==============================================================================
* settle_glitch.sp  last exit from the band, not the first
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* X steps at 5 ns, then leaves the band again in a 20 mV glitch from 200 to
* 211 ns. It comes back into the band at 210.75 ns, on the falling edge.
* expect  outref            1           1e-3
* expect  xref              1           1e-3
* expect  tout              58.033e-9   0.3e-9
* expect  tx                210.75e-9   0.05e-9
* expect  settle_ns         205.75      0.05

* ------------------------------------------------------------------------------
* Nodes
* ------------------------------------------------------------------------------

* Out, tau 10 ns, rising
vout    inout   0       pwl(0 0 5n 0 5.1n 1)
rout    inout   out     1k
cout    out     0       10p

* X, step and glitch
vx      x       0       pwl(0 0 5n 0 5.1n 1 200n 1 201n 1.02 210n 1.02 211n 1)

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
