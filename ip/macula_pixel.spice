.subckt macula_pixel avdd avss pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4

* mirror input, 37 units
XMin1 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u $ 1 um2 unit, weak inversion down to 50 pA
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
XMin19 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin20 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin21 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin22 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin23 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin24 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin25 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin26 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin27 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin28 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin29 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin30 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin31 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin32 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin33 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin34 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin35 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin36 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XMin37 pd pd avdd avdd sg13_lv_pmos w=0.2u l=5u
XCpd pd avss cparasitic c=5f

* base output, 28 units
XMbase1 vmem pd avdd avdd sg13_lv_pmos w=0.2u l=5u $ same unit as the input, 28 always on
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

* trim branch 0, 1 unit
XMtrim0_1 branch0 pd avdd avdd sg13_lv_pmos w=0.2u l=5u $ same unit, binary branches of 1 to 16
XMjoin0 vmem trim0_inv branch0 avdd sg13_lv_pmos w=0.3u l=0.13u $ switches pass nanoamps, minimum size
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
XMtrim_invn0 trim0_inv trim0 avss avss sg13_lv_nmos w=0.15u l=0.13u $ static level, minimum size
XMtrim_invp0 trim0_inv trim0 avdd avdd sg13_lv_pmos w=0.15u l=1u $ long to cut the leak when dvdd sits under avdd
XMtrim_bufn0 trim0_avdd trim0_inv avss avss sg13_lv_nmos w=0.15u l=0.13u $ static level, minimum size
XMtrim_bufp0 trim0_avdd trim0_inv avdd avdd sg13_lv_pmos w=0.15u l=0.13u $ input already at avdd levels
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
XCfb vout vmem cap_cmim w=3.63u l=3.63u $ 20 fF, 0.2 V kick, trimmed for 24 us at mid code
XCvmem vmem avss cparasitic c=2f

* starved first inverter
XMup starved vmem avdd avdd sg13_lv_pmos w=0.3u l=4u $ long and narrow, 20 nA at about 0.8 V leaves the mirror 0.4 V of headroom
XMdown starved vmem foot avss sg13_lv_nmos w=0.3u l=0.13u $ small drain on the starved node
XMstarve foot vbn_starve avss avss sg13_lv_nmos w=1u l=2u $ bias diode geometry, 20 nA
XCstarved starved avss cparasitic c=1f

* reset assist
* While ack is high a second pull-up joins XMup, so the starved node climbs within a few ns of
* vmem passing a threshold about 70 mV above the firing one and the reset stops close to it.
XMassist assist vmem avdd avdd sg13_lv_pmos w=0.3u l=0.4u $ ten times the strength of XMup on a tenth of its area
XMassist_en starved ack_n assist avdd sg13_lv_pmos w=1u l=0.13u $ plain switch
XMack_invp ack_n ack avdd avdd sg13_lv_pmos w=0.15u l=1u $ long to cut the leak when dvdd sits under avdd
XMack_invn ack_n ack avss avss sg13_lv_nmos w=0.15u l=0.13u $ drives one switch gate

* second inverter
* During the ramp its pull-down is a source of a few nA, so vout leaves avss while the starved node
* is still about 0.4 V under avdd. The ack branch makes it strong again for the end of the reset.
XMp2 vout starved avdd avdd sg13_lv_pmos w=1u l=0.13u $ wide and short for gain just under avdd
XMn2_limit vout vbn_starve avss avss sg13_lv_nmos w=0.3u l=4u $ about 3 nA sets the trip point high
XMn2 vout starved reset_pull avss sg13_lv_nmos w=0.3u l=0.13u $ ends the request within 2 ns once ack is high
XMn2_ack reset_pull ack avss avss sg13_lv_nmos w=0.3u l=0.13u

* request driver
XMp3 drive vout avdd avdd sg13_lv_pmos w=0.6u l=0.13u $ first taper stage
XMn3 drive vout avss avss sg13_lv_nmos w=0.3u l=0.13u $ half the pmos, the rising vout edge is the one that counts
XMp4 gate drive avdd avdd sg13_lv_pmos w=2u l=0.13u $ drives the open-drain gate in under 1 ns
XMn4 gate drive avss avss sg13_lv_nmos w=1u l=0.13u $ releases the request within a nanosecond
XMreq req_n gate avss avss sg13_lv_nmos w=2u l=0.13u $ well over 40 uA plus the pull-up at ss, 1.08 V, 0 C
XCreq req_n avss cparasitic c=2f

* reset stack
XMreset_ack vmem ack reset1 avss sg13_lv_nmos w=0.3u l=0.13u $ least gate area on vmem, its gate leak at 70 C rivals a 100 pA input
XMreset_out reset1 vout reset2 avss sg13_lv_nmos w=1u l=0.13u $ wide so the drop stays on the current source
XMreset_src reset2 vrefr avss avss sg13_lv_nmos w=1u l=2u m=25 $ 25 bias diode units, about 1.3 uA empties vmem from avdd within 50 ns
.ends macula_pixel
