.subckt nt_refdist iref vssr io0 io1 io2 io3 vdd0 vdd1 vdd2 vdd3

* INPUT DIODE
Xmn src gate vssr vssr sg13_hv_nmos w=80u l=8u  ; area for matching, W/L of 10 keeps V_dsat at 0.35 to 0.39 V
Xmnc gate iref src vssr sg13_hv_nmos w=40u l=2u  ; twice the main W/L to offset most of its body effect
Xrn iref gate vssr rppd w=2u l=44u  ; 5.7 kohm, main V_DS 120 mV over V_dsat at ff 85 C

* GATE FILTERS
* One filter a copy, so that a kick on one copy's gate reaches the others attenuated.
Xrf0 gate g0 vssr rhigh w=0.5u l=94u  ; 280 kohm
Xcf0 g0 vssr cap_cmim w=55u l=55u  ; 4.5 pF, 2.0 us with the gate at tt
Xrf1 gate g1 vssr rhigh w=0.5u l=94u
Xcf1 g1 vssr cap_cmim w=55u l=55u
Xrf2 gate g2 vssr rhigh w=0.5u l=94u
Xcf2 g2 vssr cap_cmim w=55u l=55u
Xrf3 gate g3 vssr rhigh w=0.5u l=94u
Xcf3 g3 vssr cap_cmim w=55u l=55u

* NMOS COPIES
Xmn0 s0 g0 vssr vssr sg13_hv_nmos w=80u l=8u
Xmnc0 d0 iref s0 vssr sg13_hv_nmos w=40u l=2u
Xmn1 s1 g1 vssr vssr sg13_hv_nmos w=80u l=8u
Xmnc1 d1 iref s1 vssr sg13_hv_nmos w=40u l=2u
Xmn2 s2 g2 vssr vssr sg13_hv_nmos w=80u l=8u
Xmnc2 d2 iref s2 vssr sg13_hv_nmos w=40u l=2u
Xmn3 s3 g3 vssr vssr sg13_hv_nmos w=80u l=8u
Xmnc3 d3 iref s3 vssr sg13_hv_nmos w=40u l=2u

* CHANNEL 0 MIRROR
Xmp0 t0 pg0 vdd0 vdd0 sg13_hv_pmos w=160u l=4u  ; area for matching
Xmpc0 pg0 d0 t0 vdd0 sg13_hv_pmos w=160u l=2u
Xrp0 pg0 d0 vssr rppd w=2u l=44u  ; 5.7 kohm, main V_SD 140 mV over V_dsat at ff 85 C
Xmo0 u0 pg0 vdd0 vdd0 sg13_hv_pmos w=160u l=4u
Xmoc0 io0 d0 u0 vdd0 sg13_hv_pmos w=160u l=2u

* CHANNEL 1 MIRROR
Xmp1 t1 pg1 vdd1 vdd1 sg13_hv_pmos w=160u l=4u
Xmpc1 pg1 d1 t1 vdd1 sg13_hv_pmos w=160u l=2u
Xrp1 pg1 d1 vssr rppd w=2u l=44u
Xmo1 u1 pg1 vdd1 vdd1 sg13_hv_pmos w=160u l=4u
Xmoc1 io1 d1 u1 vdd1 sg13_hv_pmos w=160u l=2u

* CHANNEL 2 MIRROR
Xmp2 t2 pg2 vdd2 vdd2 sg13_hv_pmos w=160u l=4u
Xmpc2 pg2 d2 t2 vdd2 sg13_hv_pmos w=160u l=2u
Xrp2 pg2 d2 vssr rppd w=2u l=44u
Xmo2 u2 pg2 vdd2 vdd2 sg13_hv_pmos w=160u l=4u
Xmoc2 io2 d2 u2 vdd2 sg13_hv_pmos w=160u l=2u

* CHANNEL 3 MIRROR
Xmp3 t3 pg3 vdd3 vdd3 sg13_hv_pmos w=160u l=4u
Xmpc3 pg3 d3 t3 vdd3 sg13_hv_pmos w=160u l=2u
Xrp3 pg3 d3 vssr rppd w=2u l=44u
Xmo3 u3 pg3 vdd3 vdd3 sg13_hv_pmos w=160u l=4u
Xmoc3 io3 d3 u3 vdd3 sg13_hv_pmos w=160u l=2u

.ends nt_refdist
