.subckt macula_pixel avdd avss pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4

* mirror input, 18 units
XMin1 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u $ narrow and long so the diode keeps its drain out of the linear region
XMin2 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin3 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin4 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin5 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin6 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin7 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin8 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin9 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin10 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin11 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin12 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin13 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin14 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin15 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin16 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin17 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin18 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XCpd pd avss cparasitic c=5f

* base output, 28 units
XMbase1 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase2 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase3 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase4 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase5 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase6 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase7 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase8 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase9 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase10 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase11 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase12 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase13 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase14 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase15 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase16 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase17 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase18 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase19 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase20 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase21 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase22 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase23 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase24 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase25 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase26 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase27 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMbase28 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u

* trim branch 0, 1 units
XMtrim0_1 branch0 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMjoin0 vmem trim0_inv branch0 avdd sg13_lv_pmos w=0.3u l=0.13u $ switches pass picoamps, minimum size
XMdump0 avss trim0_avdd branch0 avdd sg13_lv_pmos w=0.3u l=0.13u

* trim branch 1, 2 units
XMtrim1_1 branch1 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim1_2 branch1 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMjoin1 vmem trim1_inv branch1 avdd sg13_lv_pmos w=0.3u l=0.13u
XMdump1 avss trim1_avdd branch1 avdd sg13_lv_pmos w=0.3u l=0.13u

* trim branch 2, 4 units
XMtrim2_1 branch2 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim2_2 branch2 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim2_3 branch2 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim2_4 branch2 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMjoin2 vmem trim2_inv branch2 avdd sg13_lv_pmos w=0.3u l=0.13u
XMdump2 avss trim2_avdd branch2 avdd sg13_lv_pmos w=0.3u l=0.13u

* trim branch 3, 8 units
XMtrim3_1 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim3_2 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim3_3 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim3_4 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim3_5 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim3_6 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim3_7 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim3_8 branch3 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMjoin3 vmem trim3_inv branch3 avdd sg13_lv_pmos w=0.3u l=0.13u
XMdump3 avss trim3_avdd branch3 avdd sg13_lv_pmos w=0.3u l=0.13u

* trim branch 4, 16 units
XMtrim4_1 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_2 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_3 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_4 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_5 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_6 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_7 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_8 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_9 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_10 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_11 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_12 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_13 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_14 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_15 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMtrim4_16 branch4 pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMjoin4 vmem trim4_inv branch4 avdd sg13_lv_pmos w=0.3u l=0.13u
XMdump4 avss trim4_avdd branch4 avdd sg13_lv_pmos w=0.3u l=0.13u

* trim level shift to avdd
XMtrim_invn0 trim0_inv trim0 avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_invp0 trim0_inv trim0 avdd avdd sg13_lv_pmos w=0.15u l=1u $ long to cut the leak when dvdd sits under avdd
XMtrim_bufn0 trim0_avdd trim0_inv avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_bufp0 trim0_avdd trim0_inv avdd avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim_invn1 trim1_inv trim1 avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_invp1 trim1_inv trim1 avdd avdd sg13_lv_pmos w=0.15u l=1u
XMtrim_bufn1 trim1_avdd trim1_inv avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_bufp1 trim1_avdd trim1_inv avdd avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim_invn2 trim2_inv trim2 avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_invp2 trim2_inv trim2 avdd avdd sg13_lv_pmos w=0.15u l=1u
XMtrim_bufn2 trim2_avdd trim2_inv avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_bufp2 trim2_avdd trim2_inv avdd avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim_invn3 trim3_inv trim3 avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_invp3 trim3_inv trim3 avdd avdd sg13_lv_pmos w=0.15u l=1u
XMtrim_bufn3 trim3_avdd trim3_inv avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_bufp3 trim3_avdd trim3_inv avdd avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim_invn4 trim4_inv trim4 avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_invp4 trim4_inv trim4 avdd avdd sg13_lv_pmos w=0.15u l=1u
XMtrim_bufn4 trim4_avdd trim4_inv avss avss sg13_lv_nmos w=0.15u l=0.13u
XMtrim_bufp4 trim4_avdd trim4_inv avdd avdd sg13_lv_pmos w=0.15u l=0.13u

* membrane
XCmem vmem avss cap_cmim w=8.1u l=8.1u $ 100 fF
XCfb vout vmem cap_cmim w=3.6u l=3.6u $ 20 fF, 0.2 V kick
XCvmem vmem avss cparasitic c=2f

* starved first inverter
XMup starved vmem avdd avdd sg13_lv_pmos w=0.5u l=4u $ weak inversion at 20 nA for a steep pull-up below the threshold
XMdown starved vmem foot avss sg13_lv_nmos w=0.5u l=0.13u $ strong enough that the starving device limits
XMstarve foot vbn_starve avss avss sg13_lv_nmos w=1u l=2u $ bias diode geometry, 20 nA
XCstarved starved avss cparasitic c=2f

* second inverter
XMp2 vout starved avdd avdd sg13_lv_pmos w=1u l=0.13u $ strong pull-up trips early on the falling starved node
XMn2 vout starved stack2 avss sg13_lv_nmos w=0.15u l=0.13u $ stacked minimum pull-down keeps the trip point high
XMn2_low stack2 starved avss avss sg13_lv_nmos w=0.15u l=0.13u

* firing accelerator
XMboost boost1 starved avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ short for gain once the starved node leaves avdd
XMboost_stack boost2 starved boost1 avdd sg13_lv_pmos w=0.5u l=0.13u $ stacked pair cuts the leak into vmem during the ramp
XMboost_ack boost3 ack boost2 avdd sg13_lv_pmos w=0.5u l=0.13u $ off during the reset
XMboost_out vmem vout boost3 avdd sg13_lv_pmos w=0.5u l=0.13u $ off once fired, so vmem waits near the threshold for ack

* request driver
XMp3 drive vout avdd avdd sg13_lv_pmos w=0.6u l=0.13u $ first taper stage
XMn3 drive vout avss avss sg13_lv_nmos w=0.3u l=0.13u
XMp4 gate drive avdd avdd sg13_lv_pmos w=2u l=0.13u $ drives the open-drain gate in under 1 ns
XMn4 gate drive avss avss sg13_lv_nmos w=1u l=0.13u
XMreq req_n gate avss avss sg13_lv_nmos w=2u l=0.13u $ well over 40 uA plus the pull-up at ss, 1.08 V, 0 C
XCreq req_n avss cparasitic c=2f

* reset stack
XMreset_ack vmem ack reset1 avss sg13_lv_nmos w=1u l=0.13u $ wide so the drop stays on the current source
XMreset_out reset1 vout reset2 avss sg13_lv_nmos w=1u l=0.13u
XMreset_src reset2 vrefr avss avss sg13_lv_nmos w=10u l=2u $ 67 times the bias diode width, about 2 uA for a 50 ns reset
.ends macula_pixel
