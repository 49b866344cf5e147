.subckt macula_row avdd avss dvdd dvss iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ req_n0 req_n1 req_n2 req_n3 req_n4 req_n5 req_n6 req_n7
+ ack0 ack1 ack2 ack3 ack4 ack5 ack6 ack7
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ trim5_0 trim5_1 trim5_2 trim5_3 trim5_4
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4
+ trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref_en

* bias and reference, vcn is the iref node
Xbias avdd avss iref vbn iref vbn_starve vrefr macula_bias
Xrefsel avdd avss vbn iref ref_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 macula_refsel

* pixels
Xpixel0 avdd avss pd0 ack0 req_n0 vbn_starve vrefr trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 macula_pixel
Xpixel1 avdd avss pd1 ack1 req_n1 vbn_starve vrefr trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 macula_pixel
Xpixel2 avdd avss pd2 ack2 req_n2 vbn_starve vrefr trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 macula_pixel
Xpixel3 avdd avss pd3 ack3 req_n3 vbn_starve vrefr trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 macula_pixel
Xpixel4 avdd avss pd4 ack4 req_n4 vbn_starve vrefr trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 macula_pixel
Xpixel5 avdd avss pd5 ack5 req_n5 vbn_starve vrefr trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 macula_pixel
Xpixel6 avdd avss pd6 ack6 req_n6 vbn_starve vrefr trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 macula_pixel
Xpixel7 avdd avss pd7 ack7 req_n7 vbn_starve vrefr trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 macula_pixel

* bias lines along the row
Xcvbn_starve vbn_starve avss cparasitic c=30f
Xcvrefr vrefr avss cparasitic c=30f
Xcvbn vbn avss cparasitic c=5f
Xciref iref avss cparasitic c=5f
Xcref_en ref_en avss cparasitic c=5f

* pd lines to the selector
Xcpd0 pd0 avss cparasitic c=10f
Xcpd1 pd1 avss cparasitic c=10f
Xcpd2 pd2 avss cparasitic c=10f
Xcpd3 pd3 avss cparasitic c=10f
Xcpd4 pd4 avss cparasitic c=10f
Xcpd5 pd5 avss cparasitic c=10f
Xcpd6 pd6 avss cparasitic c=10f
Xcpd7 pd7 avss cparasitic c=10f

* request and acknowledge lines
Xcreq_n0 req_n0 avss cparasitic c=5f
Xcack0 ack0 avss cparasitic c=5f
Xcreq_n1 req_n1 avss cparasitic c=5f
Xcack1 ack1 avss cparasitic c=5f
Xcreq_n2 req_n2 avss cparasitic c=5f
Xcack2 ack2 avss cparasitic c=5f
Xcreq_n3 req_n3 avss cparasitic c=5f
Xcack3 ack3 avss cparasitic c=5f
Xcreq_n4 req_n4 avss cparasitic c=5f
Xcack4 ack4 avss cparasitic c=5f
Xcreq_n5 req_n5 avss cparasitic c=5f
Xcack5 ack5 avss cparasitic c=5f
Xcreq_n6 req_n6 avss cparasitic c=5f
Xcack6 ack6 avss cparasitic c=5f
Xcreq_n7 req_n7 avss cparasitic c=5f
Xcack7 ack7 avss cparasitic c=5f

* select lines
Xcsel0 sel0 avss cparasitic c=5f
Xcsel1 sel1 avss cparasitic c=5f
Xcsel2 sel2 avss cparasitic c=5f
Xcsel3 sel3 avss cparasitic c=5f
Xcsel4 sel4 avss cparasitic c=5f
Xcsel5 sel5 avss cparasitic c=5f
Xcsel6 sel6 avss cparasitic c=5f
Xcsel7 sel7 avss cparasitic c=5f

* trim lines
Xctrim0_0 trim0_0 avss cparasitic c=2f
Xctrim0_1 trim0_1 avss cparasitic c=2f
Xctrim0_2 trim0_2 avss cparasitic c=2f
Xctrim0_3 trim0_3 avss cparasitic c=2f
Xctrim0_4 trim0_4 avss cparasitic c=2f
Xctrim1_0 trim1_0 avss cparasitic c=2f
Xctrim1_1 trim1_1 avss cparasitic c=2f
Xctrim1_2 trim1_2 avss cparasitic c=2f
Xctrim1_3 trim1_3 avss cparasitic c=2f
Xctrim1_4 trim1_4 avss cparasitic c=2f
Xctrim2_0 trim2_0 avss cparasitic c=2f
Xctrim2_1 trim2_1 avss cparasitic c=2f
Xctrim2_2 trim2_2 avss cparasitic c=2f
Xctrim2_3 trim2_3 avss cparasitic c=2f
Xctrim2_4 trim2_4 avss cparasitic c=2f
Xctrim3_0 trim3_0 avss cparasitic c=2f
Xctrim3_1 trim3_1 avss cparasitic c=2f
Xctrim3_2 trim3_2 avss cparasitic c=2f
Xctrim3_3 trim3_3 avss cparasitic c=2f
Xctrim3_4 trim3_4 avss cparasitic c=2f
Xctrim4_0 trim4_0 avss cparasitic c=2f
Xctrim4_1 trim4_1 avss cparasitic c=2f
Xctrim4_2 trim4_2 avss cparasitic c=2f
Xctrim4_3 trim4_3 avss cparasitic c=2f
Xctrim4_4 trim4_4 avss cparasitic c=2f
Xctrim5_0 trim5_0 avss cparasitic c=2f
Xctrim5_1 trim5_1 avss cparasitic c=2f
Xctrim5_2 trim5_2 avss cparasitic c=2f
Xctrim5_3 trim5_3 avss cparasitic c=2f
Xctrim5_4 trim5_4 avss cparasitic c=2f
Xctrim6_0 trim6_0 avss cparasitic c=2f
Xctrim6_1 trim6_1 avss cparasitic c=2f
Xctrim6_2 trim6_2 avss cparasitic c=2f
Xctrim6_3 trim6_3 avss cparasitic c=2f
Xctrim6_4 trim6_4 avss cparasitic c=2f
Xctrim7_0 trim7_0 avss cparasitic c=2f
Xctrim7_1 trim7_1 avss cparasitic c=2f
Xctrim7_2 trim7_2 avss cparasitic c=2f
Xctrim7_3 trim7_3 avss cparasitic c=2f
Xctrim7_4 trim7_4 avss cparasitic c=2f

.ends macula_row
