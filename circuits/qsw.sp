* quadrant switch with dummy loads

.subckt qsw in_p in_n g_p g_n sign en vcm vg vdd vss

* control inputs
xmn_si sign_b sign vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input gate, drives two gates
xmp_si sign_b sign vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
xmn_ei en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ei en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_st sign_t sign_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_st sign_t sign_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_et en_t en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_et en_t en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* straight = en and not sign
xmn_ra straight en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static line, two switch gates
xmn_rb straight sign_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ra straight_m en_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair, doubled
xmp_rb straight sign_t straight_m vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross = en and sign
xmn_ca cross en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_cb cross sign_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ca cross_m en_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_cb cross sign_b cross_m vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dump = not en
xmn_d dump en_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_d dump en_t vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* crossbar
xsw_pa in_p straight a vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 100 ohm at tt, loss flat from 8u to 12u, the wider end for ss
xsw_nb in_n straight b vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xsw_pb in_p cross b vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xsw_na in_n cross a vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* dummy path
* the always-off pair copies the second crossbar switch on a and b, so every input sees the same four switches in every state
xsw_pd in_p dump dummy_p vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xsw_nd in_n dump dummy_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xsw_pdx in_p vss dummy_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xsw_ndx in_n vss dummy_p vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* switch common mode
xrb_a a vcm vss rppd w=0.5u l=20u ; 10.5k, far above the coupled gate reactance
xrb_b b vcm vss rppd w=0.5u l=20u
xrb_dp dummy_p vcm vss rppd w=0.5u l=20u
xrb_dn dummy_n vcm vss rppd w=0.5u l=20u

* coupling into the vga gates
xcc_p g_p a cap_cmim w=26u l=26u ; 1 pf, 0.5 db divider into the cs gate, larger gains little
xcc_n g_n b cap_cmim w=26u l=26u
xrg_p g_p vg vss rppd w=0.5u l=20u
xrg_n g_n vg vss rppd w=0.5u l=20u

* dummy gates
* each dummy gate node is drawn as a copy of the real output node, so it carries the same wiring inside the cell
xcc_dp dummy_gate_p dummy_p cap_cmim w=26u l=26u
xcc_dn dummy_gate_n dummy_n cap_cmim w=26u l=26u
xrg_dp dummy_gate_p vg vss rppd w=0.5u l=20u
xrg_dn dummy_gate_n vg vss rppd w=0.5u l=20u
xmd_p vss dummy_gate_p vss vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u ; same gate as the vga cs device
xmd_n vss dummy_gate_n vss vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u

.ends qsw
