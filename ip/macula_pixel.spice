.subckt macula_pixel avdd avss pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4

* mirror input, 19 units
* 19 input units against 44 at mid code give a gain of 2.32. With the 53 fC charge of a period the
* nominal pixel then calibrates near code 14 at tt, 17 at ss and 10 at ff, which keeps the slowest
* pixels at ss inside the trim range. Each unit's larger current also widens the diode's source-drain
* voltage at 100 pA.
XMin1 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u $ 6 um2 unit, narrow and long for the least current at zero gate voltage, still about 1.7 pA at ff and 70 C
XMin2 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin3 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin4 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin5 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin6 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin7 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin8 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin9 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin10 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin11 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin12 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin13 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin14 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin15 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin16 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin17 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin18 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMin19 pd pd avdd avdd sg13_lv_pmos w=0.15u l=40u

* base output, 28 units
XMbase1 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase2 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase3 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase4 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase5 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase6 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase7 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase8 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase9 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase10 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase11 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase12 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase13 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase14 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase15 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase16 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase17 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase18 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase19 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase20 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase21 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase22 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase23 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase24 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase25 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase26 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase27 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMbase28 vmem pd avdd avdd sg13_lv_pmos w=0.15u l=40u

* dump node near the ramp
XMdump_load avss avss dump avdd sg13_lv_pmos w=0.15u l=10u $ long diode to avss, holds the dump node a threshold up, near the ramp

* trim units
* Each unit has its own join and dump switch at its drain, so the wiring that gathers a branch
* across the array never reaches vmem. A branch joined as one node added 22 to 34 fF to the
* membrane in the drawn pixel, and the rate fell from code 16 to 17.

* trim branch 0, 1 unit
XMtrim0_1 branch0_1 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin0_1 vmem trim0_inv branch0_1 avdd sg13_lv_pmos w=0.15u l=0.13u $ minimum width for the least drain leakage on vmem
XMdump0_1 dump trim0_avdd branch0_1 avdd sg13_lv_pmos w=0.15u l=0.13u $ same switch as the join, the unit never floats

* trim branch 1, 2 units
XMtrim1_1 branch1_1 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin1_1 vmem trim1_inv branch1_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump1_1 dump trim1_avdd branch1_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim1_2 branch1_2 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin1_2 vmem trim1_inv branch1_2 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump1_2 dump trim1_avdd branch1_2 avdd sg13_lv_pmos w=0.15u l=0.13u

* trim branch 2, 4 units
XMtrim2_1 branch2_1 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin2_1 vmem trim2_inv branch2_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump2_1 dump trim2_avdd branch2_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim2_2 branch2_2 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin2_2 vmem trim2_inv branch2_2 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump2_2 dump trim2_avdd branch2_2 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim2_3 branch2_3 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin2_3 vmem trim2_inv branch2_3 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump2_3 dump trim2_avdd branch2_3 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim2_4 branch2_4 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin2_4 vmem trim2_inv branch2_4 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump2_4 dump trim2_avdd branch2_4 avdd sg13_lv_pmos w=0.15u l=0.13u

* trim branch 3, 8 units
XMtrim3_1 branch3_1 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_1 vmem trim3_inv branch3_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_1 dump trim3_avdd branch3_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim3_2 branch3_2 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_2 vmem trim3_inv branch3_2 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_2 dump trim3_avdd branch3_2 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim3_3 branch3_3 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_3 vmem trim3_inv branch3_3 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_3 dump trim3_avdd branch3_3 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim3_4 branch3_4 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_4 vmem trim3_inv branch3_4 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_4 dump trim3_avdd branch3_4 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim3_5 branch3_5 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_5 vmem trim3_inv branch3_5 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_5 dump trim3_avdd branch3_5 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim3_6 branch3_6 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_6 vmem trim3_inv branch3_6 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_6 dump trim3_avdd branch3_6 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim3_7 branch3_7 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_7 vmem trim3_inv branch3_7 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_7 dump trim3_avdd branch3_7 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim3_8 branch3_8 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin3_8 vmem trim3_inv branch3_8 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump3_8 dump trim3_avdd branch3_8 avdd sg13_lv_pmos w=0.15u l=0.13u

* trim branch 4, 16 units
XMtrim4_1 branch4_1 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_1 vmem trim4_inv branch4_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_1 dump trim4_avdd branch4_1 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_2 branch4_2 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_2 vmem trim4_inv branch4_2 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_2 dump trim4_avdd branch4_2 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_3 branch4_3 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_3 vmem trim4_inv branch4_3 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_3 dump trim4_avdd branch4_3 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_4 branch4_4 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_4 vmem trim4_inv branch4_4 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_4 dump trim4_avdd branch4_4 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_5 branch4_5 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_5 vmem trim4_inv branch4_5 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_5 dump trim4_avdd branch4_5 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_6 branch4_6 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_6 vmem trim4_inv branch4_6 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_6 dump trim4_avdd branch4_6 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_7 branch4_7 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_7 vmem trim4_inv branch4_7 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_7 dump trim4_avdd branch4_7 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_8 branch4_8 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_8 vmem trim4_inv branch4_8 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_8 dump trim4_avdd branch4_8 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_9 branch4_9 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_9 vmem trim4_inv branch4_9 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_9 dump trim4_avdd branch4_9 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_10 branch4_10 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_10 vmem trim4_inv branch4_10 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_10 dump trim4_avdd branch4_10 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_11 branch4_11 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_11 vmem trim4_inv branch4_11 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_11 dump trim4_avdd branch4_11 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_12 branch4_12 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_12 vmem trim4_inv branch4_12 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_12 dump trim4_avdd branch4_12 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_13 branch4_13 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_13 vmem trim4_inv branch4_13 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_13 dump trim4_avdd branch4_13 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_14 branch4_14 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_14 vmem trim4_inv branch4_14 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_14 dump trim4_avdd branch4_14 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_15 branch4_15 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_15 vmem trim4_inv branch4_15 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_15 dump trim4_avdd branch4_15 avdd sg13_lv_pmos w=0.15u l=0.13u
XMtrim4_16 branch4_16 pd avdd avdd sg13_lv_pmos w=0.15u l=40u
XMjoin4_16 vmem trim4_inv branch4_16 avdd sg13_lv_pmos w=0.15u l=0.13u
XMdump4_16 dump trim4_avdd branch4_16 avdd sg13_lv_pmos w=0.15u l=0.13u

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
XCfb kick vmem cap_cmim w=3.63u l=3.63u $ 20 fF, driven rail to rail so each kick is Cfb avdd

* acknowledge at avdd
XMack_invp ack_n ack avdd avdd sg13_lv_pmos w=0.15u l=1u $ long to cut the leak when dvdd sits under avdd
XMack_invn ack_n ack avss avss sg13_lv_nmos w=0.15u l=0.13u $ drives five small gates

* first stage, sets the threshold
XMup1 starved vmem avdd avdd sg13_lv_pmos w=0.15u l=1u $ 20 nA at avdd less 0.3 to 0.5 V keeps the ramp 0.26 V under avdd at ff
XMdown1 starved vmem foot1 avss sg13_lv_nmos w=0.3u l=0.13u $ small drain on the starved node
XMstarve1 foot1 vbn_starve avss avss sg13_lv_nmos w=1u l=2u $ bias unit, 20 nA

* first stage boost
* While ack is high twenty copies of both halves join the stage, so it answers twenty times
* faster at the same threshold and the reset stops where the ramp fired.
XMup1_boost starved_boost vmem avdd avdd sg13_lv_pmos w=0.15u l=1u m=20 $ copies of XMup1
XMup1_switch starved ack_n starved_boost avdd sg13_lv_pmos w=0.5u l=0.13u $ plain switch
XMdown1_switch starved ack foot1_boost avss sg13_lv_nmos w=0.5u l=0.13u $ plain switch
XMstarve1_boost foot1_boost vbn_starve avss avss sg13_lv_nmos w=1u l=2u m=20 $ copies of XMstarve1

* second stage
* Its pull-up is strong, so vout leaves avss while the starved node is still near avdd. During the
* reset a plain pull-down takes over and vout falls as soon as the starved node passes mid-rail.
XMup2 vout starved avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ trips a few hundred mV under avdd against 20 nA
XMdown2 vout starved foot2 avss sg13_lv_nmos w=0.3u l=0.13u $ small gate on the starved node
XMstarve2 foot2 vbn_starve avss avss sg13_lv_nmos w=1u l=2u $ bias unit, 20 nA
XMdown2_reset vout starved foot2_reset avss sg13_lv_nmos w=0.5u l=0.13u $ plain pull-down while ack is high
XMdown2_switch foot2_reset ack avss avss sg13_lv_nmos w=1u l=0.13u $ plain switch

* regeneration
* Once vout rises, a pull-down limited to five bias units finishes the fall of the starved node.
* The limit keeps the stage from latching while the membrane sits under the threshold.
XMregen starved vout regen avss sg13_lv_nmos w=0.5u l=0.13u $ plain switch
XMregen_switch regen ack_n regen_limit avss sg13_lv_nmos w=0.5u l=0.13u $ off while ack is high
XMregen_limit regen_limit vbn_starve avss avss sg13_lv_nmos w=1u l=2u m=5 $ 100 nA
XMkeep starved vout keep avdd sg13_lv_pmos w=0.5u l=0.13u $ holds the starved node high once the reset ends
XMkeep_switch keep ack_n avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ on only while ack is high

* kick driver
XMp3 vout_b vout avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ small load on vout
XMn3 vout_b vout avss avss sg13_lv_nmos w=0.3u l=0.13u $ half the pmos, the rising kick is the edge that counts
XMp4 kick vout_b avdd avdd sg13_lv_pmos w=1u l=0.13u $ 20 fF rail to rail in about 1 ns
XMn4 kick vout_b avss avss sg13_lv_nmos w=0.5u l=0.13u $ undoes the kick within 2 ns at the end of the reset

* request driver, after the kick
XMp5 drive kick avdd avdd sg13_lv_pmos w=0.6u l=0.13u $ first taper stage
XMn5 drive kick avss avss sg13_lv_nmos w=0.3u l=0.13u $ half the pmos, as in the kick driver
XMp6 gate drive avdd avdd sg13_lv_pmos w=2u l=0.13u $ drives the open-drain gate in under 1 ns
XMn6 gate drive avss avss sg13_lv_nmos w=1u l=0.13u $ releases the request within a nanosecond
XMreq req_n gate avss avss sg13_lv_nmos w=2u l=0.13u $ well over 40 uA plus the pull-up at ss, 1.08 V, 0 C

* reset
* The top switch closes only while vout and ack are both high, through a pass gate that ack opens.
* Between spikes and while a request waits its gate is held at avss and the node under it rests at
* avdd, so the open switch holds the kicked membrane instead of draining it. The source sits under two
* switches with its own source on avss, so the acknowledge does not kick vrefr, and only the top
* switch's 3 um of drain touches vmem.
XMreset_pass_n reset_gate ack vout avss sg13_lv_nmos w=0.3u l=0.13u $ takes the switch's gate down with vout at the end of the reset
XMreset_pass_p reset_gate ack_n vout avdd sg13_lv_pmos w=0.5u l=0.13u $ lifts the switch's gate to avdd within a nanosecond of ack
XMreset_clear reset_gate ack_n avss avss sg13_lv_nmos w=0.15u l=0.13u $ holds the gate down while ack is low, minimum size
XMreset_top vmem reset_gate reset_drain avss sg13_lv_nmos w=3u l=0.13u $ wide, its gate rises only 0.25 V over vmem at ss
XMreset_lift reset_drain reset_gate avdd avdd sg13_lv_pmos w=0.15u l=0.5u $ keeps the switch node up while the switch is open
XMreset_ack reset_drain ack reset_mid avss sg13_lv_nmos w=2u l=0.5u $ long, for a small leak from the lifted node between spikes
XMreset_src reset_mid vrefr avss avss sg13_lv_nmos w=1u l=2u m=10 $ 10 bias units, about 1.6 uA
.ends macula_pixel
