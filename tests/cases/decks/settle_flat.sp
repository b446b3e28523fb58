settling of a node that never leaves the band
* ==============================================================================
* settle_flat.sp  node with no exit from the band
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Nodes
* ------------------------------------------------------------------------------

* Out, tau 10 ns, rising
vout    inout   0       pwl(0 0 5n 0 5.1n 1)
rout    inout   out     1k
cout    out     0       10p

* X, held at 0.6 V throughout
vx      x       0       0.6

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
