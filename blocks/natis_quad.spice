* Natis four-channel macro: four channels on their own supplies, one clock, one reference and one trim chain
* code0 to code19 and code_n0 to code_n19 are the trim chain's outputs on vddd (rtl/nt_trimchain.sv),
* channel k's code in bits 5k to 5k+4.
.include blocks/natis_channel.spice

.subckt natis_quad in_d0 in_l0 in_d1 in_l1 in_d2 in_l2 in_d3 in_l3 out0 out1 out2 out3
+ vdd0 vss0 vdd1 vss1 vdd2 vss2 vdd3 vss3 clk iref vssr vssd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9
+ code_n10 code_n11 code_n12 code_n13 code_n14 code_n15 code_n16 code_n17 code_n18 code_n19

* REFERENCE
Xref iref vssr io0 io1 io2 io3 vdd0 vdd1 vdd2 vdd3 nt_refdist

* CHANNEL 0
Xls0_0 code0 code_n0 b0_0 vdd0 vss0 nt_lvlsh
Xls0_1 code1 code_n1 b0_1 vdd0 vss0 nt_lvlsh
Xls0_2 code2 code_n2 b0_2 vdd0 vss0 nt_lvlsh
Xls0_3 code3 code_n3 b0_3 vdd0 vss0 nt_lvlsh
Xls0_4 code4 code_n4 b0_4 vdd0 vss0 nt_lvlsh
Xch0 in_d0 in_l0 clk0 io0 b0_0 b0_1 b0_2 b0_3 b0_4 out0 vdd0 vss0 natis_channel

* CHANNEL 1
Xls1_0 code5 code_n5 b1_0 vdd1 vss1 nt_lvlsh
Xls1_1 code6 code_n6 b1_1 vdd1 vss1 nt_lvlsh
Xls1_2 code7 code_n7 b1_2 vdd1 vss1 nt_lvlsh
Xls1_3 code8 code_n8 b1_3 vdd1 vss1 nt_lvlsh
Xls1_4 code9 code_n9 b1_4 vdd1 vss1 nt_lvlsh
Xch1 in_d1 in_l1 clk1 io1 b1_0 b1_1 b1_2 b1_3 b1_4 out1 vdd1 vss1 natis_channel

* CHANNEL 2
Xls2_0 code10 code_n10 b2_0 vdd2 vss2 nt_lvlsh
Xls2_1 code11 code_n11 b2_1 vdd2 vss2 nt_lvlsh
Xls2_2 code12 code_n12 b2_2 vdd2 vss2 nt_lvlsh
Xls2_3 code13 code_n13 b2_3 vdd2 vss2 nt_lvlsh
Xls2_4 code14 code_n14 b2_4 vdd2 vss2 nt_lvlsh
Xch2 in_d2 in_l2 clk2 io2 b2_0 b2_1 b2_2 b2_3 b2_4 out2 vdd2 vss2 natis_channel

* CHANNEL 3
Xls3_0 code15 code_n15 b3_0 vdd3 vss3 nt_lvlsh
Xls3_1 code16 code_n16 b3_1 vdd3 vss3 nt_lvlsh
Xls3_2 code17 code_n17 b3_2 vdd3 vss3 nt_lvlsh
Xls3_3 code18 code_n18 b3_3 vdd3 vss3 nt_lvlsh
Xls3_4 code19 code_n19 b3_4 vdd3 vss3 nt_lvlsh
Xch3 in_d3 in_l3 clk3 io3 b3_0 b3_1 b3_2 b3_3 b3_4 out3 vdd3 vss3 natis_channel

* CLOCK
Rck0 clk clk0 10
Rck1 clk clk1 10
Rck2 clk clk2 10
Rck3 clk clk3 10

* WIRE ESTIMATES
* From the floorplan in the design notes (section Four-channel macro). The trim bus is static while
* the channels run, so it is taken to vssd.
Cw_io0_io1 io0 io1 6.5f
Cw_io3_io2 io3 io2 6.5f
Cw_io0_in_d1 io0 in_d1 0.3f
Cw_io0_in_l1 io0 in_l1 0.3f
Cw_io3_in_d2 io3 in_d2 0.3f
Cw_io3_in_l2 io3 in_l2 0.3f
Cw_io0_trim io0 vssd 19f
Cw_io1_trim io1 vssd 3.9f
Cw_io2_trim io2 vssd 3.9f
Cw_io3_trim io3 vssd 23f
Cw_iref_trim iref vssd 3.6f
Cw_in_d1_trim in_d1 vssd 3f
Cw_in_l1_trim in_l1 vssd 3f
Cw_in_d2_trim in_d2 vssd 9f
Cw_in_l2_trim in_l2 vssd 9f
Cw_in_d3_trim in_d3 vssd 12f
Cw_in_l3_trim in_l3 vssd 12f
Cw_clk_out0 clk out0 0.15f
Cw_clk_out1 clk out1 0.15f
Cw_clk_out2 clk out2 0.15f
Cw_clk_pbias0 clk xch0.xcore.xth.pbias 5.7f
Cw_clk_pbias1 clk xch1.xcore.xth.pbias 5.7f
Cw_clk_pbias2 clk xch2.xcore.xth.pbias 5.7f

* SUBSTRATE
* Between the channels' ground taps through a 50 ohm cm substrate with a floating back side.
Rsub01 vss0 vss1 2.5k
Rsub12 vss1 vss2 3.3k
Rsub23 vss2 vss3 2.8k
Rsub02 vss0 vss2 8.6k
Rsub13 vss1 vss3 9.5k
Rsub1r vss1 vssr 11k
Rsub2r vss2 vssr 11k
Rsub3d vss3 vssd 4.7k
Rsub2d vss2 vssd 15k
.ends natis_quad
