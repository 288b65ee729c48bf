.subckt vga_leg out gate go4 go3 go2 go1 go0 gd4 gd3 gd2 gd1 gd0 vdd vss

* common-source device
xcs tail gate vss vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u ; 2.2 ma at a vdsat near 0.24 v, kept saturated by a tail of 0.35 v or more at every corner

* output groups
xo4_0 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 8 ua/um keeps vgs low enough for the steering bias to fit at 1.08 v
xo4_1 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_2 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_3 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_4 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_5 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_6 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_7 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_8 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_9 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_10 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_11 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_12 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_13 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_14 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4_15 out go4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3_0 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above
xo3_1 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3_2 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3_3 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3_4 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3_5 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3_6 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3_7 out go3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo2_0 out go2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above
xo2_1 out go2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo2_2 out go2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo2_3 out go2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo1_0 out go1 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above
xo1_1 out go1 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo0_0 out go0 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above

* dump groups
xd4_0 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same unit as the output side, so the tail load never changes
xd4_1 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_2 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_3 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_4 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_5 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_6 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_7 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_8 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_9 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_10 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_11 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_12 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_13 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_14 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd4_15 vdd gd4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd3_0 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above
xd3_1 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd3_2 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd3_3 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd3_4 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd3_5 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd3_6 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd3_7 vdd gd3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd2_0 vdd gd2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above
xd2_1 vdd gd2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd2_2 vdd gd2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd2_3 vdd gd2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd1_0 vdd gd1 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above
xd1_1 vdd gd1 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xd0_0 vdd gd0 tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit as above

* summing-node capacitance hold
* an on output unit adds about 1.1 ff at out through its saturated gate-drain capacitance.
* each group's gate capacitor sits on its own go line and is inverted only while the group is off, so the tank tuning holds over the code.
xt4 go4 out go4 vss sg13_lv_nmos w=12.8u l=0.2u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u ; 0.8 um per unit matches the on-off step of one unit
xt3 go3 out go3 vss sg13_lv_nmos w=6.4u l=0.2u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u
xt2 go2 out go2 vss sg13_lv_nmos w=3.2u l=0.2u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
xt1 go1 out go1 vss sg13_lv_nmos w=1.6u l=0.2u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xt0 go0 out go0 vss sg13_lv_nmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends vga_leg

.subckt vga_core out_p out_n gi_p gi_n gq_p gq_n
+ go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0
+ go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vdd vss

* i vga
xi_p out_p gi_p go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0 vdd vss vga_leg
xi_n out_n gi_n go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0 vdd vss vga_leg

* q vga
xq_p out_p gq_p go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vdd vss vga_leg
xq_n out_n gq_n go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vdd vss vga_leg

* summing node
xrload out_p out_n vss rppd w=2u l=16u ; 2.1 kohm beside the tank's 1 kohm of loss, up from 1.4 kohm for 0.8 db of peak gain at ss_hot
.ends vga_core
