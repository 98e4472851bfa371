.subckt nt_th vo trk trk_n vboot vped vrdc vrdc_fb out ib vdd vss

* BIAS
XMbd ib ib vss vss sg13_hv_nmos w=8u l=1u ng=2             ; 50 uA in, ib near 1 V
XMbm pdiode ib vss vss sg13_hv_nmos w=16u l=1u ng=4        ; 100 uA
XMpd pdiode pdiode vdd vdd sg13_hv_pmos w=64u l=1u ng=8    ; low overdrive for 0.45 V headroom at ss
* The bias chain's noise reaches the output multiplied by the 8:1 mirror, and it was most of the
* follower's noise. The RC below (0.25 MHz) takes it out of the band that the 25 ns subtraction passes.
XRpf pdiode pbias vss rppd w=0.5u l=192u                   ; 100 kohm
* The follower, the replica and their sources are drawn in halves, in one common-centroid group.
XMcs1 out pbias vdd vdd sg13_hv_pmos w=256u l=1u ng=32     ; 0.8 mA follower source, long for matching
XMcs2 out pbias vdd vdd sg13_hv_pmos w=256u l=1u ng=32
XMcr1 rep pbias vdd vdd sg13_hv_pmos w=256u l=1u ng=32     ; 0.8 mA replica source
XMcr2 rep pbias vdd vdd sg13_hv_pmos w=256u l=1u ng=32
XMct tail pbias vdd vdd sg13_hv_pmos w=16u l=1u ng=2       ; 25 uA replica loop tail
* The ADC load kicks pbias through the drain overlap of XMcs. The decoupling keeps the
* kick out of the replica current.
XCpb vdd pbias cap_cmim w=52u l=52u                        ; 4 pF

* SWITCH
XMsw hold gate vo vss sg13_hv_nmos w=20u l=0.45u ng=4      ; about 100 ohm, settles Ch within 4 ns

* INJECTION DUMMY
* The dummy turns on one gate delay after the switch opens and takes back most of its channel
* and overlap charge. Its width is trimmed for a zero-input pedestal near zero at all corners.
XMdum hold dgate hold vss sg13_hv_nmos w=22u l=0.45u ng=4
XMdp dgate trk vboot vdd sg13_hv_pmos w=2u l=0.4u          ; gate swing from vboot, not vdd, so the pedestal ignores supply
XMdn dgate trk vss vss sg13_hv_nmos w=1u l=0.45u

* BOOTSTRAP
XCb top bot cap_cmim w=26u l=26u                           ; 1 pF, ten times the gate-side load
* bot floats for a moment when XMpass opens, and the gate's charge pulls it below vss until XMin
* conducts. XCbot keeps that undershoot near 0.2 V, so that XMpgd and XMpgu stay under the supply.
XCbot bot vss cap_cmim w=10u l=10u                         ; 150 fF
XMchg vboot gate top top sg13_hv_pmos w=4u l=0.4u ng=1     ; recharges Cb to vboot while holding
XMpass gate pgate top top sg13_hv_pmos w=8u l=0.4u ng=2
XMin bot gate vo vss sg13_hv_nmos w=8u l=0.45u ng=2        ; lifts the bottom plate onto vo
XMbot bot trk_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2     ; holds bot near vss while XMoff pulls top down through XMpass
XMoff off trk_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2     ; switch turn-off, sets the sampling edge
* The cascode gate sits at vboot rather than vdd to keep its V_GS under 3.3 V at 3.6 V supply.
XMcas gate vboot off vss sg13_hv_nmos w=16u l=0.45u ng=4   ; wide, so the gate follows off down within the supply
* pgate's drivers take trk_boot, a copy of trk that swings to vboot only. A dip of bot then adds
* to vboot rather than to vdd across XMpgd and XMpgu.
XMpgu pgate trk_boot vboot vdd sg13_hv_pmos w=2u l=0.4u
XMpgd pgate trk_boot bot vss sg13_hv_nmos w=2u l=0.45u
XMtp trk_boot trk_n vboot vdd sg13_hv_pmos w=4u l=0.4u ng=2 ; XMpass opens 0.15 ns after XMoff is off, as with trk
XMtn trk_boot trk_n vss vss sg13_hv_nmos w=2u l=0.45u      ; XMpass closes as early as with trk

* HOLD CAPACITOR
XCh hold vss cap_cmim w=36.5u l=36.5u                      ; 2 pF

* FOLLOWER AND REPLICA
XMf1 vss hold out out sg13_hv_pmos w=144u l=0.5u ng=18     ; |V_GS| 0.9 V at tt, 1/gm near 150 ohm
XMf2 vss hold out out sg13_hv_pmos w=144u l=0.5u ng=18
XMr1 vss vrdc_fb rep rep sg13_hv_pmos w=144u l=0.5u ng=18  ; same size and current as the follower
XMr2 vss vrdc_fb rep rep sg13_hv_pmos w=144u l=0.5u ng=18

* REPLICA LOOP
* The loop holds rep at vped, so vrdc = vped - |V_GS| of the replica. The replica's gate has its
* own pin (vrdc_fb, tied to vrdc at the top level) so that the loop can be opened in a testbench.
XM1 mir vped tail tail sg13_hv_pmos w=40u l=2u ng=4        ; large pair and mirror for offset
XM2 vrdc rep tail tail sg13_hv_pmos w=40u l=2u ng=4
XM3 mir mir vss vss sg13_hv_nmos w=8u l=4u
XM4 vrdc mir vss vss sg13_hv_nmos w=8u l=4u
XCc vrdc vss cap_cmim w=18u l=18u                          ; 0.5 pF, dominant pole of the loop

.ends nt_th
