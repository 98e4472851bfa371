.subckt nt_integ vg vref vo vf b0 b1 b2 b3 b4 ib vdd vss cnom=14.38p
* cnom is the mid-code feedback capacitance. The fixed part and the bank unit follow from it, so
* Cf(code) = cnom * (0.8 + 0.4 * code / 31).
.param cfix={0.8*cnom}
.param cunit={0.4*cnom/31}

* BIAS
Xbias_n   ib    ib    vss  vss  sg13_hv_nmos w=20u l=1u ng=2         ; 50 uA reference diode
Xbias_np  bp0   ib    vss  vss  sg13_hv_nmos w=20u l=1u ng=2
Xbias_p   bp0   bp0   vdd  vdd  sg13_hv_pmos w=10u l=1u ng=1
Xbias_nc  vbnc  vbnc  vss  vss  sg13_hv_nmos w=2u l=0.6u ng=1       ; sink drains near 0.25 V, so vo reaches 0.45 V at ss
Xbias_ncp vbnc  bp0   vdd  vdd  sg13_hv_pmos w=10u l=1u ng=1
Xbias_na  vbna  vbna  vss  vss  sg13_hv_nmos w=1u l=0.8u ng=1        ; 25 uA, assist cascode gate 0.1 V above vbnc
Xbias_nap vbna  bp0   vdd  vdd  sg13_hv_pmos w=5u l=1u ng=1
Xbias_pc  vbpc  vbpc  vdd  vdd  sg13_hv_pmos w=4u l=0.45u ng=1      ; top drains near vdd - 0.3 V
Xbias_pcn vbpc  ib    vss  vss  sg13_hv_nmos w=20u l=1u ng=2
Xbias_pa  vbpa  vbpa  vdd  vdd  sg13_hv_pmos w=2u l=0.8u ng=1        ; 25 uA, assist cascode gate 0.25 V below vbpc
Xbias_pan vbpa  ib    vss  vss  sg13_hv_nmos w=10u l=1u ng=1

* The bias nodes are decoupled because the fold nodes and the output kick them through the large
* cascode and sink gates, and a kicked bias node recovers over several ns, which would spoil settling.
Xdec_ib   ib    vss   cap_cmim w=40u l=40u
Xdec_bp0  vdd   bp0   cap_cmim w=40u l=40u
Xdec_bnc  vbnc  vss   cap_cmim w=40u l=40u
Xdec_bpc  vdd   vbpc  cap_cmim w=40u l=40u

* The assist cascode gates take about 0.6 pC from vo through the cascode gate-drain capacitance on a
* full-scale step. With 2.4 pF they moved 0.1 V, the output device drains followed, and the drain-gate
* charge reached vg through the coupling capacitors (0.3 % of the step lost at tt).
Xdec_bna  vbna  vss   cap_cmim w=163u l=163u                    ; 40 pF
Xdec_bpa  vdd   vbpa  cap_cmim w=163u l=163u

* INPUT PAIR
Xtail     tail  bp0   vdd  vdd  sg13_hv_pmos w=520u l=1u ng=52       ; 2.8 mA
Xin_m     fm    vg    tail tail sg13_hv_pmos w=1000u l=0.45u ng=100  ; 12 mS, wide for noise
Xin_p     fp    vref  tail tail sg13_hv_pmos w=1000u l=0.45u ng=100

* FOLDING SINKS AND CASCODES
Xsink_m   fm    ib    vss  vss  sg13_hv_nmos w=1360u l=1u ng=68    ; 3.1 mA, above the tail so no cascode cuts off
Xsink_p   fp    ib    vss  vss  sg13_hv_nmos w=1360u l=1u ng=68
Xcasn_m   vo    vbnc  fm   vss  sg13_hv_nmos w=800u l=0.6u ng=80    ; V_DSsat 0.17 V at the bottom of the swing
Xcasn_p   nd    vbnc  fp   vss  sg13_hv_nmos w=800u l=0.6u ng=80

* PMOS MIRROR LOAD
Xtop_d    td    nd    vdd  vdd  sg13_hv_pmos w=1000u l=0.45u ng=100  ; V_DSsat 0.2 V, so vo reaches 2.58 V at ss
Xtop_o    to    nd    vdd  vdd  sg13_hv_pmos w=1000u l=0.45u ng=100
Xcasp_d   nd    vbpc  td   vdd  sg13_hv_pmos w=1000u l=0.45u ng=100
Xcasp_o   vo    vbpc  to   vdd  sg13_hv_pmos w=1000u l=0.45u ng=100

* CLASS-AB OUTPUT ASSIST
* A full-scale crossing needs about 5 mA into vo at its peak, almost twice what the tail can steer.
* Two common-source devices, AC coupled from vg and idling at 1.6 mA, supply the rest, which holds
* vg within 80 mV. Their current flows into vo, which does not set the integrated charge. They are
* cascoded because their drain-gate charge from vo would otherwise shift the floating gates and
* cost most of the DC gain.
Xbst_p    bpd   gbp   vdd  vdd  sg13_hv_pmos w=2400u l=0.45u ng=240  ; wide, so it stays near moderate inversion at the peak
Xbstc_p   vo    vbpa  bpd  vdd  sg13_hv_pmos w=2400u l=0.45u ng=240
Xbst_n    bnd   gbn   vss  vss  sg13_hv_nmos w=600u l=0.45u ng=60
Xbstc_n   vo    vbna  bnd  vss  sg13_hv_nmos w=600u l=0.45u ng=60

* The coupling capacitors are five times the gate capacitance, so the gates see about 85 % of vg.
Xcb_p     vg    gbp   cap_cmim w=130u l=130u                      ; 25 pF
Xcb_n     vg    gbn   cap_cmim w=130u l=130u
* The gates return to their replica bias through 150 kohm. After start-up a gate offset sets a vg
* offset of the opposite sign, which drags the gate back through its coupler, so the gates relax some
* four times slower than R times C. With 1 Mohm vo was still 44 mV off at 505 us.
Xrb_p     gbp   vbbp  vss  rhigh w=0.5u l=55u b=0                 ; 150 kohm
Xrb_n     gbn   vbbn  vss  rhigh w=0.5u l=55u b=0

* Replica gate bias. Each replica is cascoded from the same gate bias as its output device, so both
* see the same V_DS. Without the cascode, channel-length modulation at L = 0.45 um left the two
* idle currents unequal, and the main pair had to absorb the difference as an offset on vg.
Xrep_p    rpd   vbbp  vdd  vdd  sg13_hv_pmos w=30u l=0.45u ng=3      ; 1/80, 20 uA
Xrepc_p   vbbp  vbpa  rpd  vdd  sg13_hv_pmos w=30u l=0.45u ng=3
Xrep_pn   vbbp  ib    vss  vss  sg13_hv_nmos w=8u l=1u ng=1
Xrep_n    rnd   vbbn  vss  vss  sg13_hv_nmos w=20u l=0.45u ng=2      ; 1/30, 53 uA
Xrepc_n   vbbn  vbna  rnd  vss  sg13_hv_nmos w=20u l=0.45u ng=2
Xrep_np   vbbn  bp0   vdd  vdd  sg13_hv_pmos w=10.7u l=1u ng=1

* OUTPUT COMPENSATION
* Keeps the phase margin when the track-and-hold opens and the load falls to a few hundred fF.
Xccomp    vo    vss   cap_cmim w=57.7u l=57.7u                    ; 5 pF

* FEEDBACK CAPACITOR
Xcf       vg    vf    cap_cmim w={sqrt(cfix/1.5m)} l={sqrt(cfix/1.5m)}

* TRIM BANK
Xbank0    vg    t0    cap_cmim w={sqrt(1*cunit/1.5m)} l={sqrt(1*cunit/1.5m)}
Xbank1    vg    t1    cap_cmim w={sqrt(2*cunit/1.5m)} l={sqrt(2*cunit/1.5m)}
Xbank2    vg    t2    cap_cmim w={sqrt(4*cunit/1.5m)} l={sqrt(4*cunit/1.5m)}
Xbank3    vg    t3    cap_cmim w={sqrt(8*cunit/1.5m)} l={sqrt(8*cunit/1.5m)}
Xbank4    vg    t4    cap_cmim w={sqrt(16*cunit/1.5m)} l={sqrt(16*cunit/1.5m)}

* LOGIC RAILS
* The bit buffers run inside the supply. The bank switches couple the swing of vf into the nodes
* that drive their gates, and a node kicked past vdd or vss puts more than the supply across the
* devices of the inverter that holds it. The switch drivers run from vdb, about 4 % below vdd, and
* the first inverters between vdl and vsl, about 4 % and 1 % inside the supply, on a string of their
* own so that the drivers' kicks on vdb do not reach b0 to b4.
Xrb_s     vdd   vdb   vss  rhigh w=1u l=7.4u b=0                   ; 10 kohm
Xrb_b     vdb   vss   vss  rhigh w=0.5u l=85u b=0                  ; 230 kohm, 14 uA
Xcb_d     vdb   vss   cap_cmim w=58u l=58u                        ; 5 pF
Xrl_s     vdd   vdl   vss  rhigh w=1u l=7.4u b=0                   ; 10 kohm
Xrl_b     vdl   vsl   vss  rhigh w=0.5u l=82u b=0                  ; 222 kohm, 14 uA
Xrl_g     vsl   vss   vss  rhigh w=1u l=1.9u b=0                   ; 2.6 kohm
Xcl_d     vdl   vss   cap_cmim w=58u l=58u
Xcl_s     vsl   vss   cap_cmim w=58u l=58u

* BIT BUFFERS
* The switches take their gates from the second and third inverters of each chain, so the level
* shifters and the first inverter see none of the switches' coupling. The capacitors on the
* first inverter's outputs keep what the second inverter couples back from reaching b0 to b4.
Xinv0p    b0i   b0    vdl  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xinv0n    b0i   b0    vsl  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xci0      b0i   vss   cap_cmim w=14u l=14u                        ; 0.3 pF
Xbuf0p    b0p   b0i   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbuf0n    b0p   b0i   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xbar0p    b0n   b0p   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbar0n    b0n   b0p   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xinv1p    b1i   b1    vdl  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xinv1n    b1i   b1    vsl  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xci1      b1i   vss   cap_cmim w=14u l=14u                        ; 0.3 pF
Xbuf1p    b1p   b1i   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbuf1n    b1p   b1i   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xbar1p    b1n   b1p   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbar1n    b1n   b1p   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xinv2p    b2i   b2    vdl  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xinv2n    b2i   b2    vsl  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xci2      b2i   vss   cap_cmim w=14u l=14u                        ; 0.3 pF
Xbuf2p    b2p   b2i   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbuf2n    b2p   b2i   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xbar2p    b2n   b2p   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbar2n    b2n   b2p   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xinv3p    b3i   b3    vdl  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xinv3n    b3i   b3    vsl  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xci3      b3i   vss   cap_cmim w=14u l=14u                        ; 0.3 pF
Xbuf3p    b3p   b3i   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbuf3n    b3p   b3i   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xbar3p    b3n   b3p   vdb  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xbar3n    b3n   b3p   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xinv4p    b4i   b4    vdl  vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xinv4n    b4i   b4    vsl  vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xci4      b4i   vss   cap_cmim w=14u l=14u                        ; 0.3 pF
Xbuf4p    b4p   b4i   vdb  vdd  sg13_hv_pmos w=4u l=0.45u ng=1
Xbuf4n    b4p   b4i   vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1
Xbar4p    b4n   b4p   vdb  vdd  sg13_hv_pmos w=4u l=0.45u ng=1
Xbar4n    b4n   b4p   vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1

* BANK SWITCHES
* The switches sit on the vf side, so their junctions hang on the driven output and not on vg.
* Their on-resistance scales with the capacitor they connect.
Xsw0n     t0    b0p   vf   vss  sg13_hv_nmos w=2u l=0.45u ng=1
Xsw0p     t0    b0n   vf   vdd  sg13_hv_pmos w=4u l=0.4u ng=1
Xsw1n     t1    b1p   vf   vss  sg13_hv_nmos w=4u l=0.45u ng=1
Xsw1p     t1    b1n   vf   vdd  sg13_hv_pmos w=8u l=0.4u ng=1
Xsw2n     t2    b2p   vf   vss  sg13_hv_nmos w=8u l=0.45u ng=2
Xsw2p     t2    b2n   vf   vdd  sg13_hv_pmos w=16u l=0.4u ng=2
Xsw3n     t3    b3p   vf   vss  sg13_hv_nmos w=16u l=0.45u ng=4
Xsw3p     t3    b3n   vf   vdd  sg13_hv_pmos w=32u l=0.4u ng=4
Xsw4n     t4    b4p   vf   vss  sg13_hv_nmos w=32u l=0.45u ng=8
Xsw4p     t4    b4n   vf   vdd  sg13_hv_pmos w=64u l=0.4u ng=8

* UNUSED BANK CAPACITORS
* An unused capacitor has its bottom plate tied to vg, so it adds no load to vg and no charge path
* when vg dips during the pulse. A grounded plate cost 30 % of the loop bandwidth at code 0, and a
* weak pull-down leaked 0.3 % of the charge. The 1 um switch adds about 2 fF of junction to vg.
Xoff0     t0    b0n   vg   vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xoff1     t1    b1n   vg   vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xoff2     t2    b2n   vg   vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xoff3     t3    b3n   vg   vss  sg13_hv_nmos w=1u l=0.45u ng=1
Xoff4     t4    b4n   vg   vss  sg13_hv_nmos w=1u l=0.45u ng=1
.ends nt_integ
