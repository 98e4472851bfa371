.subckt nt_inbuf in_d in_l vbi x1 vload ib vdd vss

* TERMINATIONS
Xrtd in_d vbi vss rppd w=100u l=9.35u
Xrtl in_l vbi vss rppd w=100u l=9.35u

* INPUT PAIR
* Each side is sixteen separate single-emitter HBTs, because the kit draws a 10 % Is error per
* instance whatever its size. One device a side unbalanced x1 by some 25 uA (one sigma).
* Re is drawn wide at 150 ohm to keep its own share near 2 uA.
Xqd1 cd in_d ed vss npn13G2 Nx=1
Xqd2 cd in_d ed vss npn13G2 Nx=1
Xqd3 cd in_d ed vss npn13G2 Nx=1
Xqd4 cd in_d ed vss npn13G2 Nx=1
Xqd5 cd in_d ed vss npn13G2 Nx=1
Xqd6 cd in_d ed vss npn13G2 Nx=1
Xqd7 cd in_d ed vss npn13G2 Nx=1
Xqd8 cd in_d ed vss npn13G2 Nx=1
Xqd9 cd in_d ed vss npn13G2 Nx=1
Xqd10 cd in_d ed vss npn13G2 Nx=1
Xqd11 cd in_d ed vss npn13G2 Nx=1
Xqd12 cd in_d ed vss npn13G2 Nx=1
Xqd13 cd in_d ed vss npn13G2 Nx=1
Xqd14 cd in_d ed vss npn13G2 Nx=1
Xqd15 cd in_d ed vss npn13G2 Nx=1
Xqd16 cd in_d ed vss npn13G2 Nx=1
Xql1 cl in_l el vss npn13G2 Nx=1
Xql2 cl in_l el vss npn13G2 Nx=1
Xql3 cl in_l el vss npn13G2 Nx=1
Xql4 cl in_l el vss npn13G2 Nx=1
Xql5 cl in_l el vss npn13G2 Nx=1
Xql6 cl in_l el vss npn13G2 Nx=1
Xql7 cl in_l el vss npn13G2 Nx=1
Xql8 cl in_l el vss npn13G2 Nx=1
Xql9 cl in_l el vss npn13G2 Nx=1
Xql10 cl in_l el vss npn13G2 Nx=1
Xql11 cl in_l el vss npn13G2 Nx=1
Xql12 cl in_l el vss npn13G2 Nx=1
Xql13 cl in_l el vss npn13G2 Nx=1
Xql14 cl in_l el vss npn13G2 Nx=1
Xql15 cl in_l el vss npn13G2 Nx=1
Xql16 cl in_l el vss npn13G2 Nx=1
Xred ed tail vss rppd w=40u l=22.86u
Xrel el tail vss rppd w=40u l=22.86u

* TAIL AND BIAS
* The tail copies its diode finger for finger at L = 1 um. With 12.5 um against 20 um fingers at
* 0.5 um it ran 17 % low at ss, where its drain sits 0.4 V below the diode's, and the pair then
* compressed 3 % at full scale.
Xmib ib ib vss vss sg13_hv_nmos w=20u l=1u
Xmtail tail ib vss vss sg13_hv_nmos w=1680u l=1u ng=84   ; 4.2 mA at 50 uA
Xmbp vcp ib vss vss sg13_hv_nmos w=20u l=1u

* CASCODES
* Gate divider from vdd to vbi, because vbi itself hangs a fixed drop below vdd
Xrcg1 vdd vcg vss rppd w=1u l=174u
Xrcg2 vcg vbi vss rppd w=1u l=212u
Xccg vcg vbi cap_cmim w=60u l=60u
Xisod cd vdd vss isolbox w=60u l=60u
Xisol cl vdd vss isolbox w=60u l=60u
Xmcd pb vcg cd cd sg13_hv_nmos w=800u l=0.5u ng=40
Xmcl x1 vcg cl cl sg13_hv_nmos w=800u l=0.5u ng=40

* PMOS MIRROR
* The mirror and its cascodes are drawn very wide to keep V_DSAT low. At ff and 85 C the
* narrower version left the output cascode at the edge of saturation, so x1 fell to 25 kohm
* and the delayed crossing pushed the mirror into triode. The output side is 2 % weaker,
* so the load on x1 runs near 45 uA, some 4 sigma of the pair and mirror mismatch.
* Both mirror transistors are split into ten instances because the kit draws one channel
* length error per instance, and at 0.5 um that alone moved x1 by 12 uA (one sigma).
Xrpb vdd pbb vss rppd w=2u l=20u  ; splits the stack margin between mirror and cascode
Xmpb vcp vcp pbb pbb sg13_hv_pmos w=25u l=1u
* vcp needs 40 pF, because the two cascodes' gate capacitance drags it along with dd and dx
* during a crossing. With 2.4 pF it rose 0.19 V on the delayed crossing at ff, which left the
* mirror transistors at 0.07 V in triode and passed their mismatch on to the residue.
Xcvcp vcp vdd cap_cmim w=163u l=163u
Xrmd vdd sd vss rppd w=60u l=11.28u
Xmpd1 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd2 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd3 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd4 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd5 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd6 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd7 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd8 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd9 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpd10 dd pb sd sd sg13_hv_pmos w=400u l=0.5u ng=20
Xmpdc pb vcp dd dd sg13_hv_pmos w=4000u l=1u ng=200
Xrmx vdd sx vss rppd w=60u l=11.51u
Xmpx1 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx2 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx3 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx4 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx5 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx6 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx7 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx8 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx9 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpx10 dx pb sx sx sg13_hv_pmos w=392u l=0.5u ng=20
Xmpxc x1 vcp dx dx sg13_hv_pmos w=3932u l=1u ng=200

* SERVO LOAD
Xrld vdd sl vss rppd w=1u l=30.5u
Xmld x1 vload sl sl sg13_hv_pmos w=40u l=1u ng=4

.ends nt_inbuf
