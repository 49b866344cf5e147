.subckt macula_refsel avdd avss vbn vcn ref_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7

* enable level shift to avdd
XMen1p ref_en_b ref_en avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static gate drive, long l keeps leakage low at ff 70c
XMen1n ref_en_b ref_en avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMen2p ref_en_on ref_en_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMen2n ref_en_on ref_en_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1

* cascoded 1:1 copy of iref
* Both gates sit on vcn, the iref node, so the pair repeats the bias stack's self-cascode. At ff and
* 70 C the stack's upper device runs with 5 mV across it while this one is saturated, so the copy
* reads 3.8% high there. The output needs about 0.2 V, well under pd at 6 nA. vbn is not used.
XMtail tail vcn avss avss sg13_lv_nmos w=0.15u l=40u ng=1 $ the bias stack's lower device exactly
XMcasc mirror_out vcn tail avss sg13_lv_nmos w=10u l=1u ng=1 $ the bias stack's upper device exactly

* output enable
* After done the shared line is pulled up to avdd, so every steering switch sees a negative gate voltage.
* Letting the line float leaves it near avss, because the off mirror leaks far more than the switches.
XMcut share ref_en_on mirror_out avss sg13_lv_nmos w=1u l=0.3u ng=1 $ under 10 mv across it at 6 na, ss
XMlift share ref_en_on avdd avdd sg13_lv_pmos w=0.15u l=2u ng=1 $ narrow and long, its off leakage (15 pa at ff 70c) is taken from the reference
Xcshare share avss cparasitic c=20f $ shared line along the row of eight pixels

* select level shift to avdd
XMs0ap sel0_b sel0 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ static gate drive, long l keeps leakage low at ff 70c
XMs0an sel0_b sel0 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs0bp sel0_on sel0_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs0bn sel0_on sel0_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs1ap sel1_b sel1 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs1an sel1_b sel1 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs1bp sel1_on sel1_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs1bn sel1_on sel1_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs2ap sel2_b sel2 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs2an sel2_b sel2 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs2bp sel2_on sel2_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs2bn sel2_on sel2_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs3ap sel3_b sel3 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs3an sel3_b sel3 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs3bp sel3_on sel3_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs3bn sel3_on sel3_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs4ap sel4_b sel4 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs4an sel4_b sel4 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs4bp sel4_on sel4_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs4bn sel4_on sel4_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs5ap sel5_b sel5 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs5an sel5_b sel5 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs5bp sel5_on sel5_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs5bn sel5_on sel5_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs6ap sel6_b sel6 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs6an sel6_b sel6 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs6bp sel6_on sel6_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs6bn sel6_on sel6_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs7ap sel7_b sel7 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs7an sel7_b sel7 avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMs7bp sel7_on sel7_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMs7bn sel7_on sel7_b avss avss sg13_lv_nmos w=0.3u l=0.5u ng=1

* steering switches
XMsw0 pd0 sel0_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1 $ minimum width, the drain leakage into an unselected pd grows with width
XMsw1 pd1 sel1_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsw2 pd2 sel2_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsw3 pd3 sel3_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsw4 pd4 sel4_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsw5 pd5 sel5_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsw6 pd6 sel6_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsw7 pd7 sel7_on share avss sg13_lv_nmos w=0.15u l=0.3u ng=1

.ends macula_refsel
