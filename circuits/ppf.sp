* rc-cr polyphase filter with trimmed capacitors

* switched bank of one filter capacitor
* one bias resistor per bit, because an rppd on every unit adds more off-state capacitance than the unit switch
.subckt ppf_bank top bottom bias sel4 sel3 sel2 sel1 sel0 vss

* bit 0
xc0_0 top x0 cap_cmim w=1.62u l=1.62u ; bank unit, the replica copies it
xs0 x0 sel0 bottom vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 4u a unit, switch loss costs 1.1 degrees of quadrature at the tt trim
xrb0 x0 bias vss rppd w=0.5u l=50u ; 26k, four times the unit reactance, longer adds more capacitance than it saves loss

* bit 1
xc1_0 top x1 cap_cmim w=1.62u l=1.62u
xc1_1 top x1 cap_cmim w=1.62u l=1.62u
xs1 x1 sel1 bottom vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; two unit switches
xrb1 x1 bias vss rppd w=0.5u l=50u

* bit 2
xc2_0 top x2 cap_cmim w=1.62u l=1.62u
xc2_1 top x2 cap_cmim w=1.62u l=1.62u
xc2_2 top x2 cap_cmim w=1.62u l=1.62u
xc2_3 top x2 cap_cmim w=1.62u l=1.62u
xs2 x2 sel2 bottom vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; four unit switches
xrb2 x2 bias vss rppd w=0.5u l=50u

* bit 3
xc3_0 top x3 cap_cmim w=1.62u l=1.62u
xc3_1 top x3 cap_cmim w=1.62u l=1.62u
xc3_2 top x3 cap_cmim w=1.62u l=1.62u
xc3_3 top x3 cap_cmim w=1.62u l=1.62u
xc3_4 top x3 cap_cmim w=1.62u l=1.62u
xc3_5 top x3 cap_cmim w=1.62u l=1.62u
xc3_6 top x3 cap_cmim w=1.62u l=1.62u
xc3_7 top x3 cap_cmim w=1.62u l=1.62u
xs3 x3 sel3 bottom vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; eight unit switches
xrb3 x3 bias vss rppd w=0.5u l=50u

* bit 4
xc4_0 top x4 cap_cmim w=1.62u l=1.62u
xc4_1 top x4 cap_cmim w=1.62u l=1.62u
xc4_2 top x4 cap_cmim w=1.62u l=1.62u
xc4_3 top x4 cap_cmim w=1.62u l=1.62u
xc4_4 top x4 cap_cmim w=1.62u l=1.62u
xc4_5 top x4 cap_cmim w=1.62u l=1.62u
xc4_6 top x4 cap_cmim w=1.62u l=1.62u
xc4_7 top x4 cap_cmim w=1.62u l=1.62u
xc4_8 top x4 cap_cmim w=1.62u l=1.62u
xc4_9 top x4 cap_cmim w=1.62u l=1.62u
xc4_10 top x4 cap_cmim w=1.62u l=1.62u
xc4_11 top x4 cap_cmim w=1.62u l=1.62u
xc4_12 top x4 cap_cmim w=1.62u l=1.62u
xc4_13 top x4 cap_cmim w=1.62u l=1.62u
xc4_14 top x4 cap_cmim w=1.62u l=1.62u
xc4_15 top x4 cap_cmim w=1.62u l=1.62u
xs4 x4 sel4 bottom vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u ; sixteen unit switches
xrb4 x4 bias vss rppd w=0.5u l=50u

.ends ppf_bank

* fixed part of one filter capacitor
* nine units fewer than the schematic alone would centre with, because the drawn arm adds about 18 ff of plate
* bridges across it and more through the bank's switch nodes, so the extracted filter balances mid-bank
.subckt ppf_fixed top bottom
xc0 top bottom cap_cmim w=1.62u l=1.62u ; bank unit, so the fixed part matches the bank and the replica copies it
xc1 top bottom cap_cmim w=1.62u l=1.62u
xc2 top bottom cap_cmim w=1.62u l=1.62u
xc3 top bottom cap_cmim w=1.62u l=1.62u
xc4 top bottom cap_cmim w=1.62u l=1.62u
xc5 top bottom cap_cmim w=1.62u l=1.62u
xc6 top bottom cap_cmim w=1.62u l=1.62u
xc7 top bottom cap_cmim w=1.62u l=1.62u
xc8 top bottom cap_cmim w=1.62u l=1.62u
xc9 top bottom cap_cmim w=1.62u l=1.62u
xc10 top bottom cap_cmim w=1.62u l=1.62u
xc11 top bottom cap_cmim w=1.62u l=1.62u
xc12 top bottom cap_cmim w=1.62u l=1.62u
xc13 top bottom cap_cmim w=1.62u l=1.62u
xc14 top bottom cap_cmim w=1.62u l=1.62u
xc15 top bottom cap_cmim w=1.62u l=1.62u
xc16 top bottom cap_cmim w=1.62u l=1.62u
xc17 top bottom cap_cmim w=1.62u l=1.62u
xc18 top bottom cap_cmim w=1.62u l=1.62u
xc19 top bottom cap_cmim w=1.62u l=1.62u
xc20 top bottom cap_cmim w=1.62u l=1.62u
xc21 top bottom cap_cmim w=1.62u l=1.62u
xc22 top bottom cap_cmim w=1.62u l=1.62u
xc23 top bottom cap_cmim w=1.62u l=1.62u
xc24 top bottom cap_cmim w=1.62u l=1.62u
xc25 top bottom cap_cmim w=1.62u l=1.62u
xc26 top bottom cap_cmim w=1.62u l=1.62u
xc27 top bottom cap_cmim w=1.62u l=1.62u
xc28 top bottom cap_cmim w=1.62u l=1.62u
xc29 top bottom cap_cmim w=1.62u l=1.62u
xc30 top bottom cap_cmim w=1.62u l=1.62u
xc31 top bottom cap_cmim w=1.62u l=1.62u
xc32 top bottom cap_cmim w=1.62u l=1.62u
xc33 top bottom cap_cmim w=1.62u l=1.62u
xc34 top bottom cap_cmim w=1.62u l=1.62u
xc35 top bottom cap_cmim w=1.62u l=1.62u
xc36 top bottom cap_cmim w=1.62u l=1.62u
xc37 top bottom cap_cmim w=1.62u l=1.62u
xc38 top bottom cap_cmim w=1.62u l=1.62u
xc39 top bottom cap_cmim w=1.62u l=1.62u
xc40 top bottom cap_cmim w=1.62u l=1.62u
xc41 top bottom cap_cmim w=1.62u l=1.62u
xc42 top bottom cap_cmim w=1.62u l=1.62u
.ends ppf_fixed

* half step, two bank units in series whose middle node the bank bias holds
.subckt ppf_half top bottom bias vss
xc_top top centre cap_cmim w=1.62u l=1.62u ; two units in series are 2.10 ff, the 1.14u square was 2.13 ff
xc_bottom bottom centre cap_cmim w=1.62u l=1.62u
xr centre bias vss rppd w=0.5u l=50u ; as the bank's bias resistors
.ends ppf_half

.subckt ppf in_p in_n i_p i_n q_p q_n trim4 trim3 trim2 trim1 trim0 vcm vdd vss

* trim inputs
xmn_t4 tb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input gate, load is one driver
xmp_t4 tb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
xmn_t3 tb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_t3 tb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_t2 tb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_t2 tb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_t1 tb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_t1 tb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_t0 tb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_t0 tb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch gate drivers
xmn_s4 sel4 tb4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static line, only has to settle within a trial
xmp_s4 sel4 tb4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_s3 sel3 tb3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_s3 sel3 tb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_s2 sel2 tb2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_s2 sel2 tb2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_s1 sel1 tb1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_s1 sel1 tb1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_s0 sel0 tb0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_s0 sel0 tb0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input coupling and dc feed
xcin_p fp in_p cap_cmim w=63u l=63u ; 6 pf, 0.6 db into the low filter input, bottom plate on the pin
xcin_n fn in_n cap_cmim w=63u l=63u
xrf_p fp vcm vss rppd w=0.5u l=20u ; 10.5k, two decades above the filter input impedance
xrf_n fn vcm vss rppd w=0.5u l=20u

* i arms, lowpass
* switches face the input or mid node, so an off unit is the same shunt load on i and q and the q/i ratio counts only units switched in
xri_p fp i_p vss rppd w=4u l=1.27u ; filter unit, 100 ohm, rc of 27.4 ps with the nominal capacitor
xri_n fn i_n vss rppd w=4u l=1.27u
xci_p i_p mid ppf_fixed
xci_n i_n mid ppf_fixed
* half step, not in the replica, centres the search on the nearest code
xchi_p i_p mid vcm vss ppf_half
xchi_n i_n mid vcm vss ppf_half
xbi_p i_p mid vcm sel4 sel3 sel2 sel1 sel0 vss ppf_bank
xbi_n i_n mid vcm sel4 sel3 sel2 sel1 sel0 vss ppf_bank

* q arms, highpass
xcq_p q_p fp ppf_fixed
xcq_n q_n fn ppf_fixed
xchq_p q_p fp vcm vss ppf_half
xchq_n q_n fn vcm vss ppf_half
xbq_p q_p fp vcm sel4 sel3 sel2 sel1 sel0 vss ppf_bank
xbq_n q_n fn vcm sel4 sel3 sel2 sel1 sel0 vss ppf_bank
xrq_p q_p mid vss rppd w=4u l=1.27u
xrq_n q_n mid vss rppd w=4u l=1.27u

* mid node, a virtual ground for the differential signal
xrmid mid vcm vss rppd w=0.5u l=20u
xcmid mid vss cap_cmim w=26u l=26u ; 1 pf, carries only common mode and mismatch

.ends ppf
