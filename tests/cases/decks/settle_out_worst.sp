settling known answer, slow node first
* ==============================================================================
* settle_out_worst.sp  RC steps of 20 and 10 ns, slow one first
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* A 100 ps ramp into RC leaves the 5 mV band at 5 ns + tau ln(200) + 50 ps.
* expect  outref            1           1e-3
* expect  xref              1           1e-3
* expect  tout              111.016e-9  0.3e-9
* expect  tx                58.033e-9   0.3e-9
* expect  settle_ns         106.016     0.3

* ------------------------------------------------------------------------------
* Nodes
* ------------------------------------------------------------------------------

* Out, tau 20 ns, rising
vout    inout   0       pwl(0 0 5n 0 5.1n 1)
rout    inout   out     1k
cout    out     0       20p

* X, tau 10 ns, rising
vx      inx     0       pwl(0 0 5n 0 5.1n 1)
rx      inx     x       1k
cx      x       0       10p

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
