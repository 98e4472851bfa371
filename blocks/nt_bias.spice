.subckt nt_bias iref vbi vref vped vboot ib_inbuf ib_couple ib_integ ib_dcloop ib_th vbg vbg_in vdd vss

* REFERENCE
Xmnref iref iref vss vss sg13_hv_nmos w=20u l=2u
Xmnp pc iref vss vss sg13_hv_nmos w=10u l=2u
Xmpr pg pg vdd vdd sg13_hv_pmos w=40u l=2u
Xmprc pc pc pg vdd sg13_hv_pmos w=40u l=2u

* BIAS CURRENT OUTPUTS
Xmp1 s1 pg vdd vdd sg13_hv_pmos w=40u l=2u
Xmp1c ib_inbuf pc s1 vdd sg13_hv_pmos w=40u l=2u
Xmp2 s2 pg vdd vdd sg13_hv_pmos w=40u l=2u
Xmp2c ib_couple pc s2 vdd sg13_hv_pmos w=40u l=2u
Xmp3 s3 pg vdd vdd sg13_hv_pmos w=40u l=2u
Xmp3c ib_integ pc s3 vdd sg13_hv_pmos w=40u l=2u
Xmp4 s4 pg vdd vdd sg13_hv_pmos w=40u l=2u
Xmp4c ib_dcloop pc s4 vdd sg13_hv_pmos w=40u l=2u
Xmp5 s5 pg vdd vdd sg13_hv_pmos w=40u l=2u
Xmp5c ib_th pc s5 vdd sg13_hv_pmos w=40u l=2u

* VREF
Xmp6 s6 pg vdd vdd sg13_hv_pmos w=40u l=2u
Xmp6c vref pc s6 vdd sg13_hv_pmos w=40u l=2u
Xrref vref vss vss rppd w=1u l=76.7u
Xcref vref vss cap_cmim w=60u l=60u

* VPED
* rhigh is about 7 % of the string so that its TC cancels the rppd TC
Xmped vped pg vdd vdd sg13_hv_pmos w=80u l=2u
Xrped1 vped pm vss rppd w=2u l=110.3u
Xrped2 pm vss vss rhigh w=2u l=1.51u
Xcped vped vss cap_cmim w=60u l=60u

* VBOOT
* The source runs out of headroom at 3.0 V, so vboot sags to about vdd - 0.35 V there.
Xmboot vboot pg vdd vdd sg13_hv_pmos w=216u l=2u ng=8
Xrboot vboot vss vss rppd w=2u l=77.2u
Xcboot vboot vss cap_cmim w=120u l=120u

* VBI FOLLOWER
* The base hangs a fixed drop below vdd because at 3.0 V there is no room for a PMOS source.
* The loop below sets the drop through Msb's gate (vbg_in). Mlim caps Msb near 360 uA, so that the loop
* can raise vbb but hardly lower it. Between the crossings of a full-scale train the blocking capacitors
* return some 8 mA into vbi and turn the follower off, and a supply dip leaves vbi above its target
* alike. An unbounded loop then pulls vbb far down and puts reverse bias on the follower's V_BE.
Xrup vdd vbb vss rppd w=2u l=6.15u
Xcbb vbb vdd cap_cmim w=80u l=80u
Xmsb vbb vbg_in sb vss sg13_hv_nmos w=60u l=2u
Xmlim sb iref vss vss sg13_hv_nmos w=72u l=2u
Xqf1 vdd vbb vbi vss npn13G2v Nx=4 le=5e-6
Xqf2 vdd vbb vbi vss npn13G2v Nx=4 le=5e-6
Xqf3 vdd vbb vbi vss npn13G2v Nx=4 le=5e-6
Xqf4 vdd vbb vbi vss npn13G2v Nx=4 le=5e-6
Xmse vbi iref vss vss sg13_hv_nmos w=200u l=2u ng=10
Xcbi vbi vss cap_cmim w=115u l=115u

* VBI TARGET
* A 1:16 replica of the follower at its quiescent current. At 1 mA the follower alone has some 25 ohm,
* and its V_BE grows with the blocking capacitors' charging current, so they charged with 70 to 90 us
* instead of the board's 49 us and still drew 0.4 mA at 300 us.
Xrupr vdd vbbr vss rppd w=0.5u l=24.6u  ; 16 x Rup
Xmsbr vbbr iref vss vss sg13_hv_nmos w=3.75u l=2u
Xqr vdd vbbr vbr vss npn13G2v Nx=1 le=5e-6
Xmser vbr iref vss vss sg13_hv_nmos w=12.5u l=2u
Xcbr vbr vss cap_cmim w=30u l=30u

* VBI AMPLIFIER
* The loop crosses over at 24 to 37 kHz, far above the charging and far below a crossing, which the
* follower supplies alone.
Xmat ta iref vss vss sg13_hv_nmos w=1u l=2u  ; 5 uA
Xma1 da vbi ta vss sg13_hv_nmos w=10u l=2u
Xma2 db vbr ta vss sg13_hv_nmos w=10u l=2u
Xmpa da da vdd vdd sg13_hv_pmos w=4u l=2u
Xmpb db db vdd vdd sg13_hv_pmos w=4u l=2u
Xmpo vbg da vdd vdd sg13_hv_pmos w=4u l=2u
Xmpc nc db vdd vdd sg13_hv_pmos w=4u l=2u
Xmnc nc nc vss vss sg13_hv_nmos w=4u l=2u
Xmno vbg nc vss vss sg13_hv_nmos w=4u l=2u
* Cc returns to vdd, so that vbg rises with the supply and the follower starts from Mlim's current, as
* the follower alone did. Started from vss, vbb rose to the supply with the ramp and the follower's
* larger current at the ramp's end stopped a start-up run at ss with "timestep too small".
Xcc vbg vdd cap_cmim w=141u l=141u  ; 30 pF

.ends nt_bias
