settling of a node that does not exist
* ==============================================================================
* settle_missing.sp  settling node missing from the circuit
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Nodes
* ------------------------------------------------------------------------------

* Out, tau 10 ns, rising. The deck names xx, which is not in the circuit.
vout    inout   0       pwl(0 0 5n 0 5.1n 1)
rout    inout   out     1k
cout    out     0       10p

vx      x       0       pwl(0 0 5n 0 5.1n 1)

* Steps of at most 0.2 ns, so that an exit time reads to 0.1 ns.
.control
tran 50p 400n 0 0.2n

set settle_nodes    = ( out    xx     )
set settle_refs     = ( outref xref   )
set settle_lasts    = ( tout   tx     )
set settle_ref_time = 354.5e-9
set settle_band     = 5m
set settle_start    = 5e-9
source $ROOT/benches/measure/settle.control
.endc

.end
