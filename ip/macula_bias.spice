.subckt macula_bias avdd avss iref vbn vcn vbn_starve vrefr

* reference diode stack
* vcn is the iref node itself and is tied to it by the parent, so nothing inside uses the port.
XMrefcas iref iref vbn avss sg13_lv_nmos w=1u l=1u $ cascode geometry shared with macula_refsel
XMref vbn vbn avss avss sg13_lv_nmos w=1u l=4u $ long for matching to the refsel copy
XCiref iref avss cparasitic c=2f

* 6 nA copy into the pmos diode
XMcopycas copy iref copy_low avss sg13_lv_nmos w=1u l=1u $ same pair as the reference stack
XMcopy copy_low vbn avss avss sg13_lv_nmos w=1u l=4u $ same pair as the reference stack

* pmos mirror
XMdiode copy copy avdd avdd sg13_lv_pmos w=1u l=4u m=3 $ 3 units carry the 6 nA
XMstarve_src vbn_starve copy avdd avdd sg13_lv_pmos w=1u l=4u m=10 $ 10 units give 20 nA
XMrefr_src vrefr copy avdd avdd sg13_lv_pmos w=1u l=4u m=20 $ 20 units give 40 nA

* starving diode
XMstarve vbn_starve vbn_starve avss avss sg13_lv_nmos w=1u l=2u $ pixel starving device geometry, 1:1 at 20 nA
XCstarve vbn_starve avss cparasitic c=2f
XCstarve_hold vbn_starve avss cap_cmim w=8.1u l=8.1u $ 100 fF holds the gate against the pixels' foot swing

* refractory diode
XMrefr vrefr vrefr avss avss sg13_lv_nmos w=1u l=2u $ 40 nA, one unit of the pixel reset device so the ratio holds at every corner
XCrefr vrefr avss cparasitic c=2f
XCrefr_hold vrefr avss cap_cmim w=11.5u l=11.5u $ 200 fF holds the gate when a reset stack turns on
.ends macula_bias
