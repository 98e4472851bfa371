* The four-channel macro's 48-lead plastic QFN: 7 x 7 mm body, 0.5 mm pitch, 12 leads a side, exposed
* paddle on the board's ground, 25 um gold wires to the 3.0 x 1.7 mm die of the four-channel floorplan.
* Each bonded lead runs from its die pad (the net's name) to its own board node (_b). A net with more
* than one lead has one board node per lead, named by edge: vss0_bn, vss0_bw1 (south of clk), vss0_bw2,
* vss1_bs, vss1_bn, vss2_bs and vss2_bn. Unbonded leads are left out but keep their place, so only
* leads next to each other on one edge are coupled.
* The pads' ESD devices belong to the die. Each pad's metal goes to the substrate port of the strip it
* sits on (sub0 to sub3, subr for iref and vssr, subd for the trim chain's pads), and the die ties each
* port to its own ground or substrate node. kscale and cscale scale every mutual inductance and every
* capacitance between leads.
.subckt natis_package
+ in_d0 in_l0 in_d1 in_l1 in_d2 in_l2 in_d3 in_l3 out0 out1 out2 out3
+ vdd0 vdd1 vdd2 vdd3 vss0 vss1 vss2 vss3 clk iref vssr vddd vssd sclk sdi load rst_n sdo
+ in_d0_b in_l0_b in_d1_b in_l1_b in_d2_b in_l2_b in_d3_b in_l3_b out0_b out1_b out2_b out3_b
+ vdd0_b vdd1_b vdd2_b vdd3_b vss0_bn vss0_bw1 vss0_bw2 vss1_bs vss1_bn vss2_bs vss2_bn vss3_b
+ clk_b iref_b vssr_b vddd_b vssd_b sclk_b sdi_b load_b rst_n_b sdo_b
+ paddle sub0 sub1 sub2 sub3 subr subd kscale=1 cscale=1

* PER MM OF WIRE AND PER LEAD
* Each line carries its wire's length in mm: die pad to a bond point 0.1 mm inside each lead's tip (3.1 mm
* from the centre), times 1.05, plus 0.1 mm for the loop. The die is only 1.7 mm tall, so the north and
* south wires come out at 2.4 to 3.0 mm.
.param lmm=1n      ; 25 um gold wire, the usual 1 nH/mm
.param llead=0.3n  ; lead with its half-etched inner extension, about 0.6 mm
.param rmm=50m     ; gold at 2.44 uohm cm over a 25 um diameter, DC (skin depth 7.8 um at 100 MHz)
.param rlead=5m    ; lead and its solder joint
.param cmm=40f     ; wire 0.4 mm over the paddle in mould (er 3.9), 52 fF/mm less its neighbours' share
.param clead=20f   ; lead tip to the paddle's edge across about 0.3 mm, with fringe
.param cpad=60f    ; the kit's 80 um octagon bond pad, TopMetal2 down to Metal3, 4 um over the substrate

* LOSS ABOVE THE SIGNAL BAND
* Each wire and lead rings with its pad and lead capacitance near 10 GHz, where skin effect, the mould
* and radiation damp a real package. A resistor across each inductance stands for that loss. At
* 100 MHz it carries 0.6 % of the pin's current. Without it a crosstalk run at tt had not finished
* after four times the 4 core-minutes that it takes with it.
.param rloss=300

* COUPLING
* The wires are 0.11 to 0.35 mm apart at the die and 0.5 mm at the leads. With each wire's image in the
* paddle 0.4 mm below, k = ln(1 + (2h/s)^2) / (2 ln(2h/r)) gives 0.23 for neighbours (s = 0.33 mm on
* average) and 0.11 for second neighbours. Third neighbours (0.06) are left out, so ngspice calls each
* edge an incomplete set of K couplings. kscale must stay below 2.9, where the inductance matrix of a
* 12-lead edge stops being positive definite (ngspice says so at 3).
* The capacitance between leads sits at the die ends, where most of it is.
.param k1=0.25
.param k2=0.1
.param cw1=12f     ; per mm of the shorter wire, k1 times a lone wire's 52 fF/mm
.param cl1=15f     ; neighbouring leads, 0.2 mm thick and 0.25 mm apart over 0.5 mm, with fringe
.param cw2=5f      ; per mm, k2 times 52 fF/mm, leads screened by the one between

* SOUTH EDGE
Lin_d0         in_d0     in_d0_m     {3.0*lmm+llead}
Rqin_d0         in_d0     in_d0_m     {rloss}
Rin_d0         in_d0_m   in_d0_b     {3.0*rmm+rlead}
Clead_in_d0    in_d0_b   paddle      {3.0*cmm+clead}
Cpad_in_d0     in_d0     sub0        {cpad}

Lin_l0         in_l0     in_l0_m     {2.8*lmm+llead}
Rqin_l0         in_l0     in_l0_m     {rloss}
Rin_l0         in_l0_m   in_l0_b     {2.8*rmm+rlead}
Clead_in_l0    in_l0_b   paddle      {2.8*cmm+clead}
Cpad_in_l0     in_l0     sub0        {cpad}

Lin_d1         in_d1     in_d1_m     {2.8*lmm+llead}
Rqin_d1         in_d1     in_d1_m     {rloss}
Rin_d1         in_d1_m   in_d1_b     {2.8*rmm+rlead}
Clead_in_d1    in_d1_b   paddle      {2.8*cmm+clead}
Cpad_in_d1     in_d1     sub1        {cpad}

Lin_l1         in_l1     in_l1_m     {2.6*lmm+llead}
Rqin_l1         in_l1     in_l1_m     {rloss}
Rin_l1         in_l1_m   in_l1_b     {2.6*rmm+rlead}
Clead_in_l1    in_l1_b   paddle      {2.6*cmm+clead}
Cpad_in_l1     in_l1     sub1        {cpad}

Lvss1_s        vss1      vss1_s_m    {2.5*lmm+llead}
Rqvss1_s        vss1      vss1_s_m    {rloss}
Rvss1_s        vss1_s_m  vss1_bs     {2.5*rmm+rlead}
Clead_vss1_s   vss1_bs   paddle      {2.5*cmm+clead}
Cpad_vss1_s    vss1      sub1        {cpad}

Liref          iref      iref_m      {2.4*lmm+llead}
Rqiref          iref      iref_m      {rloss}
Riref          iref_m    iref_b      {2.4*rmm+rlead}
Clead_iref     iref_b    paddle      {2.4*cmm+clead}
Cpad_iref      iref      subr        {cpad}

Lvssr          vssr      vssr_m      {2.4*lmm+llead}
Rqvssr          vssr      vssr_m      {rloss}
Rvssr          vssr_m    vssr_b      {2.4*rmm+rlead}
Clead_vssr     vssr_b    paddle      {2.4*cmm+clead}
Cpad_vssr      vssr      subr        {cpad}

Lvss2_s        vss2      vss2_s_m    {2.5*lmm+llead}
Rqvss2_s        vss2      vss2_s_m    {rloss}
Rvss2_s        vss2_s_m  vss2_bs     {2.5*rmm+rlead}
Clead_vss2_s   vss2_bs   paddle      {2.5*cmm+clead}
Cpad_vss2_s    vss2      sub2        {cpad}

Lin_l2         in_l2     in_l2_m     {2.6*lmm+llead}
Rqin_l2         in_l2     in_l2_m     {rloss}
Rin_l2         in_l2_m   in_l2_b     {2.6*rmm+rlead}
Clead_in_l2    in_l2_b   paddle      {2.6*cmm+clead}
Cpad_in_l2     in_l2     sub2        {cpad}

Lin_d2         in_d2     in_d2_m     {2.8*lmm+llead}
Rqin_d2         in_d2     in_d2_m     {rloss}
Rin_d2         in_d2_m   in_d2_b     {2.8*rmm+rlead}
Clead_in_d2    in_d2_b   paddle      {2.8*cmm+clead}
Cpad_in_d2     in_d2     sub2        {cpad}

Lin_l3         in_l3     in_l3_m     {2.8*lmm+llead}
Rqin_l3         in_l3     in_l3_m     {rloss}
Rin_l3         in_l3_m   in_l3_b     {2.8*rmm+rlead}
Clead_in_l3    in_l3_b   paddle      {2.8*cmm+clead}
Cpad_in_l3     in_l3     sub3        {cpad}

Lin_d3         in_d3     in_d3_m     {3.0*lmm+llead}
Rqin_d3         in_d3     in_d3_m     {rloss}
Rin_d3         in_d3_m   in_d3_b     {3.0*rmm+rlead}
Clead_in_d3    in_d3_b   paddle      {3.0*cmm+clead}
Cpad_in_d3     in_d3     sub3        {cpad}

* SOUTH NEIGHBOURS
Kin_d0_in_l0          Lin_d0    Lin_l0    {kscale*k1}
Kin_l0_in_d1          Lin_l0    Lin_d1    {kscale*k1}
Kin_d1_in_l1          Lin_d1    Lin_l1    {kscale*k1}
Kin_l1_vss1_s         Lin_l1    Lvss1_s   {kscale*k1}
Kvss1_s_iref          Lvss1_s   Liref     {kscale*k1}
Kiref_vssr            Liref     Lvssr     {kscale*k1}
Kvssr_vss2_s          Lvssr     Lvss2_s   {kscale*k1}
Kvss2_s_in_l2         Lvss2_s   Lin_l2    {kscale*k1}
Kin_l2_in_d2          Lin_l2    Lin_d2    {kscale*k1}
Kin_d2_in_l3          Lin_d2    Lin_l3    {kscale*k1}
Kin_l3_in_d3          Lin_l3    Lin_d3    {kscale*k1}
Cm_in_d0_in_l0        in_d0     in_l0     {cscale*(2.8*cw1+cl1)}
Cm_in_l0_in_d1        in_l0     in_d1     {cscale*(2.8*cw1+cl1)}
Cm_in_d1_in_l1        in_d1     in_l1     {cscale*(2.6*cw1+cl1)}
Cm_in_l1_vss1_s       in_l1     vss1      {cscale*(2.5*cw1+cl1)}
Cm_vss1_s_iref        vss1      iref      {cscale*(2.4*cw1+cl1)}
Cm_iref_vssr          iref      vssr      {cscale*(2.4*cw1+cl1)}
Cm_vssr_vss2_s        vssr      vss2      {cscale*(2.4*cw1+cl1)}
Cm_vss2_s_in_l2       vss2      in_l2     {cscale*(2.5*cw1+cl1)}
Cm_in_l2_in_d2        in_l2     in_d2     {cscale*(2.6*cw1+cl1)}
Cm_in_d2_in_l3        in_d2     in_l3     {cscale*(2.8*cw1+cl1)}
Cm_in_l3_in_d3        in_l3     in_d3     {cscale*(2.8*cw1+cl1)}

* SOUTH SECOND NEIGHBOURS
Kin_d0_in_d1          Lin_d0    Lin_d1    {kscale*k2}
Kin_l0_in_l1          Lin_l0    Lin_l1    {kscale*k2}
Kin_d1_vss1_s         Lin_d1    Lvss1_s   {kscale*k2}
Kin_l1_iref           Lin_l1    Liref     {kscale*k2}
Kvss1_s_vssr          Lvss1_s   Lvssr     {kscale*k2}
Kiref_vss2_s          Liref     Lvss2_s   {kscale*k2}
Kvssr_in_l2           Lvssr     Lin_l2    {kscale*k2}
Kvss2_s_in_d2         Lvss2_s   Lin_d2    {kscale*k2}
Kin_l2_in_l3          Lin_l2    Lin_l3    {kscale*k2}
Kin_d2_in_d3          Lin_d2    Lin_d3    {kscale*k2}
Cm_in_d0_in_d1        in_d0     in_d1     {cscale*2.8*cw2}
Cm_in_l0_in_l1        in_l0     in_l1     {cscale*2.6*cw2}
Cm_in_d1_vss1_s       in_d1     vss1      {cscale*2.5*cw2}
Cm_in_l1_iref         in_l1     iref      {cscale*2.4*cw2}
Cm_vss1_s_vssr        vss1      vssr      {cscale*2.4*cw2}
Cm_iref_vss2_s        iref      vss2      {cscale*2.4*cw2}
Cm_vssr_in_l2         vssr      in_l2     {cscale*2.4*cw2}
Cm_vss2_s_in_d2       vss2      in_d2     {cscale*2.5*cw2}
Cm_in_l2_in_l3        in_l2     in_l3     {cscale*2.6*cw2}
Cm_in_d2_in_d3        in_d2     in_d3     {cscale*2.8*cw2}

* NORTH EDGE
Lvss0_n        vss0      vss0_n_m    {3.0*lmm+llead}
Rqvss0_n        vss0      vss0_n_m    {rloss}
Rvss0_n        vss0_n_m  vss0_bn     {3.0*rmm+rlead}
Clead_vss0_n   vss0_bn   paddle      {3.0*cmm+clead}
Cpad_vss0_n    vss0      sub0        {cpad}

Lout0          out0      out0_m      {2.8*lmm+llead}
Rqout0          out0      out0_m      {rloss}
Rout0          out0_m    out0_b      {2.8*rmm+rlead}
Clead_out0     out0_b    paddle      {2.8*cmm+clead}
Cpad_out0      out0      sub0        {cpad}

Lvdd0          vdd0      vdd0_m      {2.6*lmm+llead}
Rqvdd0          vdd0      vdd0_m      {rloss}
Rvdd0          vdd0_m    vdd0_b      {2.6*rmm+rlead}
Clead_vdd0     vdd0_b    paddle      {2.6*cmm+clead}
Cpad_vdd0      vdd0      sub0        {cpad}

Lvss1_n        vss1      vss1_n_m    {2.6*lmm+llead}
Rqvss1_n        vss1      vss1_n_m    {rloss}
Rvss1_n        vss1_n_m  vss1_bn     {2.6*rmm+rlead}
Clead_vss1_n   vss1_bn   paddle      {2.6*cmm+clead}
Cpad_vss1_n    vss1      sub1        {cpad}

Lout1          out1      out1_m      {2.5*lmm+llead}
Rqout1          out1      out1_m      {rloss}
Rout1          out1_m    out1_b      {2.5*rmm+rlead}
Clead_out1     out1_b    paddle      {2.5*cmm+clead}
Cpad_out1      out1      sub1        {cpad}

Lvdd1          vdd1      vdd1_m      {2.4*lmm+llead}
Rqvdd1          vdd1      vdd1_m      {rloss}
Rvdd1          vdd1_m    vdd1_b      {2.4*rmm+rlead}
Clead_vdd1     vdd1_b    paddle      {2.4*cmm+clead}
Cpad_vdd1      vdd1      sub1        {cpad}

Lvss2_n        vss2      vss2_n_m    {2.4*lmm+llead}
Rqvss2_n        vss2      vss2_n_m    {rloss}
Rvss2_n        vss2_n_m  vss2_bn     {2.4*rmm+rlead}
Clead_vss2_n   vss2_bn   paddle      {2.4*cmm+clead}
Cpad_vss2_n    vss2      sub2        {cpad}

Lout2          out2      out2_m      {2.5*lmm+llead}
Rqout2          out2      out2_m      {rloss}
Rout2          out2_m    out2_b      {2.5*rmm+rlead}
Clead_out2     out2_b    paddle      {2.5*cmm+clead}
Cpad_out2      out2      sub2        {cpad}

Lvdd2          vdd2      vdd2_m      {2.6*lmm+llead}
Rqvdd2          vdd2      vdd2_m      {rloss}
Rvdd2          vdd2_m    vdd2_b      {2.6*rmm+rlead}
Clead_vdd2     vdd2_b    paddle      {2.6*cmm+clead}
Cpad_vdd2      vdd2      sub2        {cpad}

Lvss3          vss3      vss3_m      {2.6*lmm+llead}
Rqvss3          vss3      vss3_m      {rloss}
Rvss3          vss3_m    vss3_b      {2.6*rmm+rlead}
Clead_vss3     vss3_b    paddle      {2.6*cmm+clead}
Cpad_vss3      vss3      sub3        {cpad}

Lout3          out3      out3_m      {2.8*lmm+llead}
Rqout3          out3      out3_m      {rloss}
Rout3          out3_m    out3_b      {2.8*rmm+rlead}
Clead_out3     out3_b    paddle      {2.8*cmm+clead}
Cpad_out3      out3      sub3        {cpad}

Lvdd3          vdd3      vdd3_m      {3.0*lmm+llead}
Rqvdd3          vdd3      vdd3_m      {rloss}
Rvdd3          vdd3_m    vdd3_b      {3.0*rmm+rlead}
Clead_vdd3     vdd3_b    paddle      {3.0*cmm+clead}
Cpad_vdd3      vdd3      sub3        {cpad}

* NORTH NEIGHBOURS
Kvss0_n_out0          Lvss0_n   Lout0     {kscale*k1}
Kout0_vdd0            Lout0     Lvdd0     {kscale*k1}
Kvdd0_vss1_n          Lvdd0     Lvss1_n   {kscale*k1}
Kvss1_n_out1          Lvss1_n   Lout1     {kscale*k1}
Kout1_vdd1            Lout1     Lvdd1     {kscale*k1}
Kvdd1_vss2_n          Lvdd1     Lvss2_n   {kscale*k1}
Kvss2_n_out2          Lvss2_n   Lout2     {kscale*k1}
Kout2_vdd2            Lout2     Lvdd2     {kscale*k1}
Kvdd2_vss3            Lvdd2     Lvss3     {kscale*k1}
Kvss3_out3            Lvss3     Lout3     {kscale*k1}
Kout3_vdd3            Lout3     Lvdd3     {kscale*k1}
Cm_vss0_n_out0        vss0      out0      {cscale*(2.8*cw1+cl1)}
Cm_out0_vdd0          out0      vdd0      {cscale*(2.6*cw1+cl1)}
Cm_vdd0_vss1_n        vdd0      vss1      {cscale*(2.6*cw1+cl1)}
Cm_vss1_n_out1        vss1      out1      {cscale*(2.5*cw1+cl1)}
Cm_out1_vdd1          out1      vdd1      {cscale*(2.4*cw1+cl1)}
Cm_vdd1_vss2_n        vdd1      vss2      {cscale*(2.4*cw1+cl1)}
Cm_vss2_n_out2        vss2      out2      {cscale*(2.4*cw1+cl1)}
Cm_out2_vdd2          out2      vdd2      {cscale*(2.5*cw1+cl1)}
Cm_vdd2_vss3          vdd2      vss3      {cscale*(2.6*cw1+cl1)}
Cm_vss3_out3          vss3      out3      {cscale*(2.6*cw1+cl1)}
Cm_out3_vdd3          out3      vdd3      {cscale*(2.8*cw1+cl1)}

* NORTH SECOND NEIGHBOURS
Kvss0_n_vdd0          Lvss0_n   Lvdd0     {kscale*k2}
Kout0_vss1_n          Lout0     Lvss1_n   {kscale*k2}
Kvdd0_out1            Lvdd0     Lout1     {kscale*k2}
Kvss1_n_vdd1          Lvss1_n   Lvdd1     {kscale*k2}
Kout1_vss2_n          Lout1     Lvss2_n   {kscale*k2}
Kvdd1_out2            Lvdd1     Lout2     {kscale*k2}
Kvss2_n_vdd2          Lvss2_n   Lvdd2     {kscale*k2}
Kout2_vss3            Lout2     Lvss3     {kscale*k2}
Kvdd2_out3            Lvdd2     Lout3     {kscale*k2}
Kvss3_vdd3            Lvss3     Lvdd3     {kscale*k2}
Cm_vss0_n_vdd0        vss0      vdd0      {cscale*2.6*cw2}
Cm_out0_vss1_n        out0      vss1      {cscale*2.6*cw2}
Cm_vdd0_out1          vdd0      out1      {cscale*2.5*cw2}
Cm_vss1_n_vdd1        vss1      vdd1      {cscale*2.4*cw2}
Cm_out1_vss2_n        out1      vss2      {cscale*2.4*cw2}
Cm_vdd1_out2          vdd1      out2      {cscale*2.4*cw2}
Cm_vss2_n_vdd2        vss2      vdd2      {cscale*2.4*cw2}
Cm_out2_vss3          out2      vss3      {cscale*2.5*cw2}
Cm_vdd2_out3          vdd2      out3      {cscale*2.6*cw2}
Cm_vss3_vdd3          vss3      vdd3      {cscale*2.6*cw2}

* WEST EDGE
Lvss0_w1       vss0      vss0_w1_m   {1.8*lmm+llead}
Rqvss0_w1       vss0      vss0_w1_m   {rloss}
Rvss0_w1       vss0_w1_m vss0_bw1    {1.8*rmm+rlead}
Clead_vss0_w1  vss0_bw1  paddle      {1.8*cmm+clead}
Cpad_vss0_w1   vss0      sub0        {cpad}

Lclk           clk       clk_m       {1.8*lmm+llead}
Rqclk           clk       clk_m       {rloss}
Rclk           clk_m     clk_b       {1.8*rmm+rlead}
Clead_clk      clk_b     paddle      {1.8*cmm+clead}
Cpad_clk       clk       sub0        {cpad}

Lvss0_w2       vss0      vss0_w2_m   {1.9*lmm+llead}
Rqvss0_w2       vss0      vss0_w2_m   {rloss}
Rvss0_w2       vss0_w2_m vss0_bw2    {1.9*rmm+rlead}
Clead_vss0_w2  vss0_bw2  paddle      {1.9*cmm+clead}
Cpad_vss0_w2   vss0      sub0        {cpad}

* WEST NEIGHBOURS
Kvss0_w1_clk          Lvss0_w1  Lclk      {kscale*k1}
Kclk_vss0_w2          Lclk      Lvss0_w2  {kscale*k1}
Cm_vss0_w1_clk        vss0      clk       {cscale*(1.8*cw1+cl1)}
Cm_clk_vss0_w2        clk       vss0      {cscale*(1.8*cw1+cl1)}

* WEST SECOND NEIGHBOURS
Kvss0_w1_vss0_w2      Lvss0_w1  Lvss0_w2  {kscale*k2}

* EAST EDGE
Lvddd          vddd      vddd_m      {3.0*lmm+llead}
Rqvddd          vddd      vddd_m      {rloss}
Rvddd          vddd_m    vddd_b      {3.0*rmm+rlead}
Clead_vddd     vddd_b    paddle      {3.0*cmm+clead}
Cpad_vddd      vddd      subd        {cpad}

Lvssd          vssd      vssd_m      {2.7*lmm+llead}
Rqvssd          vssd      vssd_m      {rloss}
Rvssd          vssd_m    vssd_b      {2.7*rmm+rlead}
Clead_vssd     vssd_b    paddle      {2.7*cmm+clead}
Cpad_vssd      vssd      subd        {cpad}

Lsclk          sclk      sclk_m      {2.5*lmm+llead}
Rqsclk          sclk      sclk_m      {rloss}
Rsclk          sclk_m    sclk_b      {2.5*rmm+rlead}
Clead_sclk     sclk_b    paddle      {2.5*cmm+clead}
Cpad_sclk      sclk      subd        {cpad}

Lsdi           sdi       sdi_m       {2.2*lmm+llead}
Rqsdi           sdi       sdi_m       {rloss}
Rsdi           sdi_m     sdi_b       {2.2*rmm+rlead}
Clead_sdi      sdi_b     paddle      {2.2*cmm+clead}
Cpad_sdi       sdi       subd        {cpad}

Lload          load      load_m      {2.0*lmm+llead}
Rqload          load      load_m      {rloss}
Rload          load_m    load_b      {2.0*rmm+rlead}
Clead_load     load_b    paddle      {2.0*cmm+clead}
Cpad_load      load      subd        {cpad}

Lrst_n         rst_n     rst_n_m     {1.9*lmm+llead}
Rqrst_n         rst_n     rst_n_m     {rloss}
Rrst_n         rst_n_m   rst_n_b     {1.9*rmm+rlead}
Clead_rst_n    rst_n_b   paddle      {1.9*cmm+clead}
Cpad_rst_n     rst_n     subd        {cpad}

Lsdo           sdo       sdo_m       {1.8*lmm+llead}
Rqsdo           sdo       sdo_m       {rloss}
Rsdo           sdo_m     sdo_b       {1.8*rmm+rlead}
Clead_sdo      sdo_b     paddle      {1.8*cmm+clead}
Cpad_sdo       sdo       subd        {cpad}

* EAST NEIGHBOURS
Kvddd_vssd            Lvddd     Lvssd     {kscale*k1}
Kvssd_sclk            Lvssd     Lsclk     {kscale*k1}
Ksclk_sdi             Lsclk     Lsdi      {kscale*k1}
Ksdi_load             Lsdi      Lload     {kscale*k1}
Kload_rst_n           Lload     Lrst_n    {kscale*k1}
Krst_n_sdo            Lrst_n    Lsdo      {kscale*k1}
Cm_vddd_vssd          vddd      vssd      {cscale*(2.7*cw1+cl1)}
Cm_vssd_sclk          vssd      sclk      {cscale*(2.5*cw1+cl1)}
Cm_sclk_sdi           sclk      sdi       {cscale*(2.2*cw1+cl1)}
Cm_sdi_load           sdi       load      {cscale*(2.0*cw1+cl1)}
Cm_load_rst_n         load      rst_n     {cscale*(1.9*cw1+cl1)}
Cm_rst_n_sdo          rst_n     sdo       {cscale*(1.8*cw1+cl1)}

* EAST SECOND NEIGHBOURS
Kvddd_sclk            Lvddd     Lsclk     {kscale*k2}
Kvssd_sdi             Lvssd     Lsdi      {kscale*k2}
Ksclk_load            Lsclk     Lload     {kscale*k2}
Ksdi_rst_n            Lsdi      Lrst_n    {kscale*k2}
Kload_sdo             Lload     Lsdo      {kscale*k2}
Cm_vddd_sclk          vddd      sclk      {cscale*2.5*cw2}
Cm_vssd_sdi           vssd      sdi       {cscale*2.2*cw2}
Cm_sclk_load          sclk      load      {cscale*2.0*cw2}
Cm_sdi_rst_n          sdi       rst_n     {cscale*1.9*cw2}
Cm_load_sdo           load      sdo       {cscale*1.8*cw2}
.ends natis_package
