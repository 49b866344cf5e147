.subckt macula_bias avdd avss iref vbn vcn vbn_starve vrefr

* reference stack
* The stack is a self-cascode. Both gates sit on iref, and the wide upper device leaves the long
* lower one 4.5 UT or more of drain voltage at every corner (139 mV at ff and 70 C), where a plain
* diode of this current sits at 50 mV. vcn is the iref node itself and is tied to it by the parent, so
* nothing inside uses the port. vbn brings out the lower drain and carries no current.
XMrefcas iref iref vbn avss sg13_lv_nmos w=10u l=1u $ same pair in macula_refsel
XMref vbn iref avss avss sg13_lv_nmos w=0.15u l=40u $ long and narrow for a high gate voltage at little current
XCiref iref avss cparasitic c=2f

* 6 nA copy into the pmos diode
XMcopycas copy iref copy_low avss sg13_lv_nmos w=10u l=1u
XMcopy copy_low iref avss avss sg13_lv_nmos w=0.15u l=40u

* pmos mirror
XMdiode copy copy avdd avdd sg13_lv_pmos w=0.5u l=10u m=3 $ 2 nA a unit, 210 mV at ff and 70 C
XMstarve_src starve_drain copy avdd avdd sg13_lv_pmos w=0.5u l=10u m=10 $ 20 nA
XMrefr_src refr_drain copy avdd avdd sg13_lv_pmos w=0.5u l=10u m=80 $ 160 nA

* starving diode
* A diode of the pixel's unit sits at 63 mV at ff and 70 C. Its gate is taken from its drain through
* a follower instead, so the drain sits a follower's gate voltage above the gate. The capacitor ties
* the gate to the drain at high frequency, so the hold capacitor does not become a second pole.
XMstarve starve_drain vbn_starve avss avss sg13_lv_nmos w=1u l=2u $ pixel starving device geometry
XMstarve_follow avdd starve_drain vbn_starve avss sg13_lv_nmos w=0.15u l=10u
XMstarve_sink vbn_starve vbn_starve avss avss sg13_lv_nmos w=0.3u l=4u $ about a seventh of the unit
XCstarve_couple starve_drain vbn_starve cap_cmim w=8.1u l=8.1u
XCstarve vbn_starve avss cparasitic c=2f
XCstarve_hold vbn_starve avss cap_cmim w=8.1u l=8.1u $ 100 fF holds the gate against the pixels' foot swing

* refractory diode
XMrefr refr_drain vrefr avss avss sg13_lv_nmos w=1u l=2u $ one unit of the pixel reset device
XMrefr_follow avdd refr_drain vrefr avss sg13_lv_nmos w=0.15u l=10u
XMrefr_sink vrefr vrefr avss avss sg13_lv_nmos w=0.3u l=4u
XCrefr_couple refr_drain vrefr cap_cmim w=8.1u l=8.1u
XCrefr vrefr avss cparasitic c=2f
XCrefr_hold vrefr avss cap_cmim w=11.5u l=11.5u $ 200 fF holds the gate when a reset stack turns on
.ends macula_bias
