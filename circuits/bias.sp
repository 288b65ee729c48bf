* reference mirrors and switch common mode

.subckt bias ibias vg_cs vst iref_cp vcm vdd vss

* input diode, five units of 10 ua
xmn_d0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long channel for matching and output resistance
xmn_d1 ibias ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_d2 ibias ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_d3 ibias ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_d4 ibias ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcd ibias vss cap_cmim w=10u l=10u ; filters noise picked up on the ibias line

* calibration sink, two units
xmn_c0 iref_cp ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_c1 iref_cp ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feed of the pmos mirror, two units
xmn_f0 pgate ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_f1 pgate ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos diode, two units of 10 ua
xmp_d0 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel, outputs hold within 3 % up to 0.8 v at 1.08 v
xmp_d1 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcp pgate vdd cap_cmim w=10u l=10u

* cs gate reference shared by both vgas, twenty units
xmp_cs0 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four fingers of the 4 um unit, 40 ua each, 800 ua in all
xmp_cs1 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs2 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs3 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs4 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs5 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs6 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs7 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs8 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs9 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs10 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs11 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs12 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs13 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs14 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs15 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs16 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs17 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs18 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp_cs19 iref_cs pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcsref iref_cs vg_cs vss vss sg13_lv_nmos w=17.28u l=0.13u ng=16 as=3.6072p ad=3.2832p ps=26.12u pd=23.36u ; 1/2.8 of one cs at the same current density; its offset moves both gains together, 0.1 db a mv, so it is wide
xrcs iref_cs vg_cs vss rppd w=1u l=20u ; carries no dc, so the device stays diode connected
xccs vg_cs vss cap_cmim w=26u l=26u ; 1 pf, quiet gate bias for every gate feed of both switches

* steering bias shared by both vgas, so the ratio of their gains does not hang on two mirrors
xmir pref vg_cs vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; 1.3 units of the cs reference's 1.08 um finger, one cg unit current
xpref pref pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u ; weak inversion, vdsat near 0.11 v
* eight copies of the reference in parallel. every unit that a state change moves charges its 40 ff gate line
* from vst, and vst recovers through the diodes and their resistors, so eight copies cut the recovery to an eighth
xpst0 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u ; stays saturated with 0.13 v across it at ss_cold
xpst1 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xpst2 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xpst3 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xpst4 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xpst5 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xpst6 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xpst7 vst pref vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xcgref0 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy of one cg unit at unit current, source at the tail level
xrtail0 tailref vss vss rppd w=1u l=20.5u ; 5.4 kohm puts the cs drain 0.1 v above its vdsat at ss_cold
xcgref1 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrtail1 tailref vss vss rppd w=1u l=20.5u
xcgref2 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrtail2 tailref vss vss rppd w=1u l=20.5u
xcgref3 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrtail3 tailref vss vss rppd w=1u l=20.5u
xcgref4 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrtail4 tailref vss vss rppd w=1u l=20.5u
xcgref5 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrtail5 tailref vss vss rppd w=1u l=20.5u
xcgref6 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrtail6 tailref vss vss rppd w=1u l=20.5u
xcgref7 vst vst tailref vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrtail7 tailref vss vss rppd w=1u l=20.5u
xcst_i vst vss cap_cmim w=36u l=36u ; 2 pf for each vga's on gate lines
xcst_q vst vss cap_cmim w=36u l=36u

* common-mode divider, vdd/5
xrv0 vcm vss vss rppd w=1u l=19u ; 5k units, 48 ua in all
xrv1 vcm vt1 vss rppd w=1u l=19u
xrv2 vt1 vt2 vss rppd w=1u l=19u
xrv3 vt2 vt3 vss rppd w=1u l=19u
xrv4 vt3 vdd vss rppd w=1u l=19u
xcv vcm vss cap_cmim w=36u l=36u ; 2 pf, holds vcm against the switch feeds at rf
.ends bias
