* Flecal output amplifier
.subckt flecal_ota in_p in_n out_p out_n vcm ibias ibias_comp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss

* Mirrored devices use 5 um fingers (2.8 um in the output pmos and its replica), because the kit's
* current per micron changes with finger width and a ratio would otherwise be off by up to 30%.

* bias mirrors from the 10 uA input
Xnbias ibias ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ input diode
Xncomp ibias_comp ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 5 uA to the comparator
Xnpb pb ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xpbias pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u  $ pmos bias diode

* cascode gate bias
Xnpcsnk pcb ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 5 uA
Xpcbias pcb pcb prs vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ replica of the pmos cascode
Xrpcb vdd prs vss rppd w=1u l=170u b=0  $ about 0.22 V across the top loads

* input pair, own well for headroom at the slow corner
Xptail tail pb vdd vdd sg13_lv_pmos w=35u l=2u ng=7 as=10.5p ad=10.5p ps=70.6u pd=70.6u  $ 20 uA
Xpina fa in_p tail tail sg13_lv_pmos w=60u l=1u ng=12 as=18p ad=18p ps=120.6u pd=120.6u  $ weak inversion, low vsg
Xpinb fb in_n tail tail sg13_lv_pmos w=60u l=1u ng=12 as=18p ad=18p ps=120.6u pd=120.6u

* folded cascode
Xnsinka fa ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 5 uA fixed
Xnsinkb fb ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xnsinkca fa nsg vss vss sg13_lv_nmos w=15u l=4u ng=3 as=4.5p ad=4.5p ps=30.6u pd=30.6u  $ about 17 uA from the first-stage cmfb
Xnsinkcb fb nsg vss vss sg13_lv_nmos w=15u l=4u ng=3 as=4.5p ad=4.5p ps=30.6u pd=30.6u
Xncasa o1a gba fa vss sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xncasb o1b gbb fb vss sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xpcasa o1a pcb ta vdd sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=60.6u pd=60.6u  $ wide for a low saturation voltage
Xpcasb o1b pcb tb vdd sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=60.6u pd=60.6u
Xptopa ta pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u  $ 12 uA
Xptopb tb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u

* gain boost of the nmos cascodes, sets the folded nodes near 0.27 V
Xnboosta gba fa vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xnboostb gbb fb vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpboosta gba pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1 uA
Xpboostb gbb pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* first-stage common mode held at the output-stage replica
* The cmfb trims only part of each sink, so a starved input pair can never pull the first stage low.
Xnrsnk vr ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 5 uA
Xprep vr vr vdd vdd sg13_lv_pmos w=2.8u l=1u as=0.84p ad=0.84p ps=6.2u pd=6.2u  $ 1/20 of the output pmos
Xncta s1 ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xnctb s2 ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xncsa xc o1a s1 vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xncra yc vr s1 vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xncsb xc o1b s2 vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xncrb yc vr s2 vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xpcx xc xc vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xpcy yc yc vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ dummy load for symmetry
Xpcxm nsg xc vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xnsd nsg nsg vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ sinks mirror this 5 uA

* output stage
Xpouta out_p o1a vdd vdd sg13_lv_pmos w=56u l=1u ng=20 as=16.8p ad=16.8p ps=112.6u pd=112.6u  $ 100 uA, gm for the second pole
Xpoutb out_n o1b vdd vdd sg13_lv_pmos w=56u l=1u ng=20 as=16.8p ad=16.8p ps=112.6u pd=112.6u
Xnouta out_p cmz vss vss sg13_lv_nmos w=90u l=1u ng=18 as=27p ad=27p ps=180.6u pd=180.6u  $ about 93 uA, set by the output cmfb
Xnoutb out_n cmz vss vss sg13_lv_nmos w=90u l=1u ng=18 as=27p ad=27p ps=180.6u pd=180.6u

* miller compensation with nulling resistor
Xrza o1a cza vss rppd w=1u l=7u b=0
Xrzb o1b czb vss rppd w=1u l=7u b=0
Xcca cza out_p cap_cmim w=60.5u l=60.5u
Xccb czb out_n cap_cmim w=60.5u l=60.5u

* output common-mode sense
* Each sense resistor is 20 units of 5 um x 100 um (10,000 um2 in all) to keep their mismatch near
* 0.015%, because a sensed common mode that follows the differential output bows the transfer curve.
Xrsp0 out_p sp0 vss rppd w=5u l=100u b=0
Xrsp1 sp0 sp1 vss rppd w=5u l=100u b=0
Xrsp2 sp1 sp2 vss rppd w=5u l=100u b=0
Xrsp3 sp2 sp3 vss rppd w=5u l=100u b=0
Xrsp4 sp3 sp4 vss rppd w=5u l=100u b=0
Xrsp5 sp4 sp5 vss rppd w=5u l=100u b=0
Xrsp6 sp5 sp6 vss rppd w=5u l=100u b=0
Xrsp7 sp6 sp7 vss rppd w=5u l=100u b=0
Xrsp8 sp7 sp8 vss rppd w=5u l=100u b=0
Xrsp9 sp8 sp9 vss rppd w=5u l=100u b=0
Xrsp10 sp9 sp10 vss rppd w=5u l=100u b=0
Xrsp11 sp10 sp11 vss rppd w=5u l=100u b=0
Xrsp12 sp11 sp12 vss rppd w=5u l=100u b=0
Xrsp13 sp12 sp13 vss rppd w=5u l=100u b=0
Xrsp14 sp13 sp14 vss rppd w=5u l=100u b=0
Xrsp15 sp14 sp15 vss rppd w=5u l=100u b=0
Xrsp16 sp15 sp16 vss rppd w=5u l=100u b=0
Xrsp17 sp16 sp17 vss rppd w=5u l=100u b=0
Xrsp18 sp17 sp18 vss rppd w=5u l=100u b=0
Xrsp19 sp18 cms vss rppd w=5u l=100u b=0
Xrsn0 out_n sn0 vss rppd w=5u l=100u b=0
Xrsn1 sn0 sn1 vss rppd w=5u l=100u b=0
Xrsn2 sn1 sn2 vss rppd w=5u l=100u b=0
Xrsn3 sn2 sn3 vss rppd w=5u l=100u b=0
Xrsn4 sn3 sn4 vss rppd w=5u l=100u b=0
Xrsn5 sn4 sn5 vss rppd w=5u l=100u b=0
Xrsn6 sn5 sn6 vss rppd w=5u l=100u b=0
Xrsn7 sn6 sn7 vss rppd w=5u l=100u b=0
Xrsn8 sn7 sn8 vss rppd w=5u l=100u b=0
Xrsn9 sn8 sn9 vss rppd w=5u l=100u b=0
Xrsn10 sn9 sn10 vss rppd w=5u l=100u b=0
Xrsn11 sn10 sn11 vss rppd w=5u l=100u b=0
Xrsn12 sn11 sn12 vss rppd w=5u l=100u b=0
Xrsn13 sn12 sn13 vss rppd w=5u l=100u b=0
Xrsn14 sn13 sn14 vss rppd w=5u l=100u b=0
Xrsn15 sn14 sn15 vss rppd w=5u l=100u b=0
Xrsn16 sn15 sn16 vss rppd w=5u l=100u b=0
Xrsn17 sn16 sn17 vss rppd w=5u l=100u b=0
Xrsn18 sn17 sn18 vss rppd w=5u l=100u b=0
Xrsn19 sn18 cms vss rppd w=5u l=100u b=0
Xcsp out_p cms cap_cmim w=13u l=13u  $ phase lead for the common-mode loop
Xcsn out_n cms cap_cmim w=13u l=13u

* Measurement probe for the common-mode loop gain, a 0 V wire in normal use.
vprobe_cm cms cmg 0

* output cmfb amplifier
Xncmt cmt ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ 10 uA
Xncms pcm cmg cmt vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xncmr pcr vcm cmt vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xpcmr pcr pcr vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xpcms pcm pcm vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xpcmm cmz pcm vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xncmz cmz cmz vss vss sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ output nmos mirror this 5 uA

* offset trim reference
* The reference runs at 1 uA into a 16-finger diode, so that the 77 unit gates on vtr
* (about 9 pF) settle within the 12 us power-up wait. At 60 nA it took over 100 us and
* moved the output common mode through the whole calibration. Unit currents stay as before.
Xntrsnk0 vtr ibias vss vss sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xntrsnk1 vtr ibias vss vss sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xptref vtr vtr vdd vdd sg13_lv_pmos w=56u l=10u ng=16 as=16.8p ad=16.8p ps=112.6u pd=112.6u  $ 16 times the unit ratio of the trim units

* trim bits, binary units steered into the folded nodes
* bit 0
Xpinv0 tn0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv0 tn0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr0_0 tc0_0 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_1 tc0_1 vtr tc0_0 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_2 tc0_2 vtr tc0_1 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_3 tc0_3 vtr tc0_2 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_4 tc0_4 vtr tc0_3 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_5 tc0_5 vtr tc0_4 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_6 tc0_6 vtr tc0_5 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_7 tc0_7 vtr tc0_6 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_8 tc0_8 vtr tc0_7 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_9 tc0_9 vtr tc0_8 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_10 tc0_10 vtr tc0_9 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_11 tc0_11 vtr tc0_10 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_12 tc0_12 vtr tc0_11 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_13 tc0_13 vtr tc0_12 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_14 tc0_14 vtr tc0_13 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr0_15 tc0 vtr tc0_14 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa0 fa tn0 tc0 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb0 fb t0 tc0 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 1
Xpinv1 tn1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv1 tn1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr1_0 tc1_0 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr1_1 tc1_1 vtr tc1_0 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr1_2 tc1_2 vtr tc1_1 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr1_3 tc1_3 vtr tc1_2 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr1_4 tc1_4 vtr tc1_3 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr1_5 tc1_5 vtr tc1_4 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr1_6 tc1_6 vtr tc1_5 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr1_7 tc1 vtr tc1_6 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa1 fa tn1 tc1 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb1 fb t1 tc1 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 2
Xpinv2 tn2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv2 tn2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr2_0 tc2_0 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr2_1 tc2_1 vtr tc2_0 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr2_2 tc2_2 vtr tc2_1 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr2_3 tc2 vtr tc2_2 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa2 fa tn2 tc2 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb2 fb t2 tc2 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 3
Xpinv3 tn3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv3 tn3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr3_0 tc3_0 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr3_1 tc3 vtr tc3_0 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa3 fa tn3 tc3 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb3 fb t3 tc3 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 4
Xpinv4 tn4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv4 tn4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr4_0 tc4 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa4 fa tn4 tc4 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb4 fb t4 tc4 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 5
Xpinv5 tn5 t5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv5 tn5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr5_0 tc5 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr5_1 tc5 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa5 fa tn5 tc5 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb5 fb t5 tc5 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 6
Xpinv6 tn6 t6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv6 tn6 t6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr6_0 tc6 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr6_1 tc6 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr6_2 tc6 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr6_3 tc6 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa6 fa tn6 tc6 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb6 fb t6 tc6 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 7
Xpinv7 tn7 t7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv7 tn7 t7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr7_0 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr7_1 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr7_2 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr7_3 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr7_4 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr7_5 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr7_6 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr7_7 tc7 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa7 fa tn7 tc7 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb7 fb t7 tc7 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 8
Xpinv8 tn8 t8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv8 tn8 t8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr8_0 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_1 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_2 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_3 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_4 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_5 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_6 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_7 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_8 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_9 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_10 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_11 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_12 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_13 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_14 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptr8_15 tc8 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa8 fa tn8 tc8 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb8 fb t8 tc8 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* half-step unit always on side b, so word 256 is balanced
Xptrd_0 tcd_0 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_1 tcd_1 vtr tcd_0 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_2 tcd_2 vtr tcd_1 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_3 tcd_3 vtr tcd_2 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_4 tcd_4 vtr tcd_3 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_5 tcd_5 vtr tcd_4 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_6 tcd_6 vtr tcd_5 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_7 tcd_7 vtr tcd_6 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_8 tcd_8 vtr tcd_7 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_9 tcd_9 vtr tcd_8 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_10 tcd_10 vtr tcd_9 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_11 tcd_11 vtr tcd_10 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_12 tcd_12 vtr tcd_11 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_13 tcd_13 vtr tcd_12 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_14 tcd_14 vtr tcd_13 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xptrd_15 fb vtr tcd_14 vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends flecal_ota
