* ==============================================================================
* sequencer_cosim.spice  sequencer RTL in Icarus through d_cosim
* ==============================================================================

* signoff replaces $ROOT with the project root and links the .vvp into its
* run folder, since d_cosim passes sim_args to Icarus unexpanded, relative to
* the working folder and in lower case. `make rtl` builds the .vvp.

.subckt sequencer_cosim CLK RST_N EN
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5
+ GCODE0 GCODE1 GCODE2 GCODE3 GCODE4 GCODE5
+ LOEN_A LOEN_B NCEN_A NCEN_B AZ_A AZ_B GRST AEN SAMPLE BANK READY VDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Threshold at mid-supply, referred to ground.
ainputs [CLK RST_N EN] [d_clk d_rst_n d_en] sequencer_adc
.model sequencer_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* The delay stands for clock to output of the cells at tt, about 0.2 ns to
* AZ_A and READY on the cell netlist. Below about 20 ps d_cosim warns of an
* impossible delay at the first input event.
alogic [d_clk d_rst_n d_en]
+ [d_rcode0 d_rcode1 d_rcode2 d_rcode3 d_rcode4 d_rcode5
+  d_gcode0 d_gcode1 d_gcode2 d_gcode3 d_gcode4 d_gcode5
+  d_loen_a d_loen_b d_ncen_a d_ncen_b d_az_a d_az_b d_grst d_aen d_sample d_bank d_ready] sequencer_logic
.model sequencer_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"] delay=200p)

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* Explicit 50 ps edges; the XSPICE default is 1 ns.
aoutputs [d_rcode0 d_rcode1 d_rcode2 d_rcode3 d_rcode4 d_rcode5
+         d_gcode0 d_gcode1 d_gcode2 d_gcode3 d_gcode4 d_gcode5
+         d_loen_a d_loen_b d_ncen_a d_ncen_b d_az_a d_az_b d_grst d_aen d_sample d_bank d_ready]
+ [RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5
+  GCODE0 GCODE1 GCODE2 GCODE3 GCODE4 GCODE5
+  LOEN_A LOEN_B NCEN_A NCEN_B AZ_A AZ_B GRST AEN SAMPLE BANK READY] sequencer_dac
.model sequencer_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

.ends sequencer_cosim
