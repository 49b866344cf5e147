* The cells of bench pixel_rate
* macula_pixel, extracted by Magic
.subckt macula_pixel avdd avss pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4
X2 avdd pd pd avdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X3 net_78_18_6_395 pd avdd avdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X4 avss vrefr reset_mid avss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X0 dump trim3_avdd net_86_31_16_115 avdd sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X83 kick vmem cap_cmim l=3.63u w=3.63u
Cw0 ack ack_n 6.4188e-16
.ends macula_pixel

* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_buf_1

* macula_bias
.subckt macula_bias avdd avss iref vbn vcn vbn_starve vrefr
XMref vbn iref avss avss sg13_lv_nmos w=0.15u l=40u
XCiref iref avss cparasitic c=2f
XCstarve_hold vbn_starve avss cap_cmim w=8.1u l=8.1u
.ends macula_bias

* macula_refsel
.subckt macula_refsel avdd avss vbn vcn ref_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
XMsw0 pd0 sel0_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMtail tail vcn avss avss sg13_lv_nmos w=0.15u l=40u ng=1 mm_ok=1
.ends macula_refsel
