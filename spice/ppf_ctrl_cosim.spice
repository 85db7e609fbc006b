* ---------------------------------------------------------------------------
* ppf_ctrl_cosim.spice  ppf_ctrl in Icarus through d_cosim, with bridges
* ---------------------------------------------------------------------------
* The Icarus design is built by make rtl. ngspice cannot expand $ROOT, so a
* deck run by hand must have it replaced with the project's root first.

.subckt ppf_ctrl_cosim rst_n sclk csn sdi sdo swap sel1 sel2 sel3 trim0 trim1 trim2 trim3
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23
+ vdd vss

* input bridge
* One threshold at vdd/2, with no unknown window. A window passes x to
* Icarus, and a slow sclk edge then gives two posedges.
ain [rst_n sclk csn sdi] [rst_n_d sclk_d csn_d sdi_d] ppf_ctrl_in
.model ppf_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* controller
* delay stands for the flops' clock-to-output time. The outputs map in the
* module's port order (sdo, swap, sel[3:1], trim[3:0], band_en[23:0]), each
* vector MSB first. band_en is as wide as BAND_LINES of rtl/ppf_band.sv.
acosim [rst_n_d sclk_d csn_d sdi_d]
+ [sdo_d swap_d sel3_d sel2_d sel1_d trim3_d trim2_d trim1_d trim0_d
+ band23_d band22_d band21_d band20_d band19_d band18_d band17_d band16_d band15_d band14_d band13_d band12_d
+ band11_d band10_d band9_d band8_d band7_d band6_d band5_d band4_d band3_d band2_d band1_d band0_d] ppf_ctrl_logic
.model ppf_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ppf_ctrl.vvp"] delay=500p

* output bridge of band_en
aband [band0_d band1_d band2_d band3_d band4_d band5_d band6_d band7_d band8_d band9_d band10_d band11_d
+ band12_d band13_d band14_d band15_d band16_d band17_d band18_d band19_d band20_d band21_d band22_d band23_d]
+ [band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23] ppf_ctrl_out

* output bridge
aout [sdo_d swap_d sel1_d sel2_d sel3_d trim0_d trim1_d trim2_d trim3_d]
+ [sdo swap sel1 sel2 sel3 trim0 trim1 trim2 trim3] ppf_ctrl_out
.model ppf_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2n t_fall=2n
.ends ppf_ctrl_cosim
