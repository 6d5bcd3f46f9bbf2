* Flecal output amplifier
.subckt flecal_ota in_p in_n out_p out_n vcm ibias ibias_comp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss

* Mirrored devices and their masters share one finger width (5 um, 2.8 um in the output pmos and
* its sense replicas, 2 um and 1 um in the trim reference and units), because the kit's current per
* micron changes with finger width and a ratio would otherwise be off by up to 30%.

* bias mirrors from the 10 uA input
Xnbias ibias ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ input diode
Xncomp ibias_comp ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 5 uA to the comparator
Xnpb pb ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xpbias pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u  $ pmos bias diode, 2.5 uA a finger

* cascode gate bias
Xnpcsnk pcb ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 5 uA
Xpcbias pcb pcb prs vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ replica of the pmos cascode
Xrpcb vdd prs vss rppd w=1u l=170u b=0  $ about 0.22 V across the top loads

* loop probes, 0 V wires in normal use
vprobe_p in_p gate_p 0
vprobe_n in_n gate_n 0

* input pair, own well for headroom at the slow corner
* The pair is 160 um2 a side, because its mismatch sets most of the offset that the trim must cover.
Xptail tail pb vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=24p ad=24p ps=160.6u pd=160.6u  $ 40 uA
Xpina fa gate_p tail tail sg13_lv_pmos w=160u l=1u ng=32 as=48p ad=48p ps=320.6u pd=320.6u
Xpinb fb gate_n tail tail sg13_lv_pmos w=160u l=1u ng=32 as=48p ad=48p ps=320.6u pd=320.6u

* folded cascode
* The sinks carry the pair's 20 uA and the top current. Their cmfb part has 2 um long fingers for a
* low saturation voltage at the fast corner, where the folded nodes sit near 0.19 V.
Xnsinka fa ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ 10 uA fixed
Xnsinkb fb ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xnsinkca fa nsg vss vss sg13_lv_nmos w=60u l=2u ng=12 as=18p ad=18p ps=120.6u pd=120.6u  $ set by the first-stage cmfb
Xnsinkcb fb nsg vss vss sg13_lv_nmos w=60u l=2u ng=12 as=18p ad=18p ps=120.6u pd=120.6u
Xncasa o1a gba fa vss sg13_lv_nmos w=30u l=2u ng=6 as=9p ad=9p ps=60.6u pd=60.6u
Xncasb o1b gbb fb vss sg13_lv_nmos w=30u l=2u ng=6 as=9p ad=9p ps=60.6u pd=60.6u
Xpcasa o1a pcb ta vdd sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=60.6u pd=60.6u  $ wide for a low saturation voltage
Xpcasb o1b pcb tb vdd sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=60.6u pd=60.6u
Xptopa ta pb vdd vdd sg13_lv_pmos w=80u l=4u ng=16 as=24p ad=24p ps=160.6u pd=160.6u  $ about 21 uA, long for output resistance
Xptopb tb pb vdd vdd sg13_lv_pmos w=80u l=4u ng=16 as=24p ad=24p ps=160.6u pd=160.6u

* gain boost of the nmos cascodes, sets the folded nodes near 0.27 V
Xnboosta gba fa vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xnboostb gbb fb vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpboosta gba pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1 uA
Xpboostb gbb pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* first-stage common mode
* Two replicas of the output pmos sense o1a and o1b, and their summed current is held against a
* fixed reference. This keeps the output devices' total current the same at every code, so the
* output cmfb needs no code-dependent correction and the common mode does not bow the transfer
* curve. The cmfb trims only part of each sink, so a starved input pair can never pull the
* first stage low.
Xpsensa xs o1a vdd vdd sg13_lv_pmos w=2.8u l=1u as=0.84p ad=0.84p ps=6.2u pd=6.2u  $ 1/40 of the output pmos
Xpsensb xs o1b vdd vdd sg13_lv_pmos w=2.8u l=1u as=0.84p ad=0.84p ps=6.2u pd=6.2u
Xnsense xs xs vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xnsensem nsg xs vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ subtracts the sensed current
Xpsref nsg pb vdd vdd sg13_lv_pmos w=30u l=2u ng=6 as=9p ad=9p ps=60.6u pd=60.6u  $ 15 uA reference
Xnsd nsg nsg vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ sinks mirror this diode, 5 uA

* output stage
* The nmos is 2 um long, because its output resistance sets the second stage's gain and how much
* the output current changes with the code.
Xpouta out_p o1a vdd vdd sg13_lv_pmos w=112u l=1u ng=40 as=33.6p ad=33.6p ps=224.6u pd=224.6u  $ 200 uA, gm for the second pole
Xpoutb out_n o1b vdd vdd sg13_lv_pmos w=112u l=1u ng=40 as=33.6p ad=33.6p ps=224.6u pd=224.6u
Xnouta out_p cmz vss vss sg13_lv_nmos w=200u l=2u ng=40 as=60p ad=60p ps=400.6u pd=400.6u  $ set by the output cmfb
Xnoutb out_n cmz vss vss sg13_lv_nmos w=200u l=2u ng=40 as=60p ad=60p ps=400.6u pd=400.6u

* miller compensation with nulling resistor
Xrza o1a cza vss rppd w=1u l=15u b=0
Xrzb o1b czb vss rppd w=1u l=15u b=0
Xcca cza out_p cap_cmim w=40.7u l=40.7u
Xccb czb out_n cap_cmim w=40.7u l=40.7u

* output common-mode sense
* Each sense resistor is one 5 x 2000 um strip (10,000 um2) to keep their mismatch near 0.015%,
* because a sensed common mode that follows the differential output bows the transfer curve.
Xrsp out_p cms vss rppd w=5u l=2000u b=0
Xrsn out_n cms vss rppd w=5u l=2000u b=0
Xcsp out_p cms cap_cmim w=25u l=25u  $ phase lead for the common-mode loop
Xcsn out_n cms cap_cmim w=25u l=25u

* common-mode loop probe, a 0 V wire in normal use
vprobe_cm cms cmg 0

* output cmfb amplifier, proportional path
Xncmt cmt ibias vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u  $ 10 uA
Xncms pcm cmg cmt vss sg13_lv_nmos w=2u l=4u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xncmr pcr vcm cmt vss sg13_lv_nmos w=2u l=4u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpcmr pcr pcr vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xpcms pcm pcm vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xpcmm cmz pcm vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=60.6u pd=60.6u
Xncmz cmz cmz vss vss sg13_lv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ the output nmos mirrors this diode

* output cmfb amplifier, integrating path
* It holds the output common mode at vcm at DC, so the sum nodes do not move with the code and the
* transfer curve does not bow. The proportional path alone left a 1.5 mV common-mode change between
* codes 0 and 2048, about 2 LSB of INL. This path takes over from it below about 400 kHz, well under
* the common-mode unity-gain frequency of about 3 MHz.
* Xpci adds 9 to 18 uA to the proportional path's share of the cmz diode current over the whole
* operating range, the most with slow devices, which at 1.08 V also leave it the least gate drive.
* It is five fingers of Xpib, so it carries 12.5 uA with ci at cib, and ci stays between 0.45 and
* 0.85 V, where Xnia and Xpia are in saturation.
Xnit cit ibias vss vss sg13_lv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 5 uA
Xnia ci cmg cit vss sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xnib cib vcm cit vss sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpib cib cib vdd vdd sg13_lv_pmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xpia ci cib vdd vdd sg13_lv_pmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xcint ci vss cap_cmim w=57u l=57u  $ about 5 pF
Xpci cmz ci vdd vdd sg13_lv_pmos w=25u l=4u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u  $ adds to the cmfb current

* offset trim reference
* The reference is one finger of the tail's bias, so the trim current keeps its ratio to the
* input pair's current, and the trim range follows the pair's transconductance over the corners.
Xptrm trm pb vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ 2.5 uA
Xntrd trm trm vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xntrs vtr trm vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1/4 of the reference
Xptref vtr vtr vdd vdd sg13_lv_pmos w=15u l=10u ng=15 as=4.5p ad=4.5p ps=30.6u pd=30.6u  $ unit current is 1/15 of this diode

* trim bits, binary units steered into the folded nodes
* Bits 0 to 3 and the half step are single fingers of 2 to 16 times the unit length in place of
* series stacks, so every trim device keeps the 1 um finger of the reference.
* bit 0
Xpinv0 tn0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv0 tn0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr0 tc0 vtr vdd vdd sg13_lv_pmos w=1u l=160u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa0 fa tn0 tc0 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb0 fb t0 tc0 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 1
Xpinv1 tn1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv1 tn1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr1 tc1 vtr vdd vdd sg13_lv_pmos w=1u l=80u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa1 fa tn1 tc1 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb1 fb t1 tc1 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 2
Xpinv2 tn2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv2 tn2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr2 tc2 vtr vdd vdd sg13_lv_pmos w=1u l=40u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa2 fa tn2 tc2 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb2 fb t2 tc2 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 3
Xpinv3 tn3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv3 tn3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr3 tc3 vtr vdd vdd sg13_lv_pmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa3 fa tn3 tc3 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb3 fb t3 tc3 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 4
Xpinv4 tn4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv4 tn4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr4 tc4 vtr vdd vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswa4 fa tn4 tc4 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb4 fb t4 tc4 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 5
Xpinv5 tn5 t5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv5 tn5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr5 tc5 vtr vdd vdd sg13_lv_pmos w=2u l=10u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpswa5 fa tn5 tc5 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb5 fb t5 tc5 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 6
Xpinv6 tn6 t6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv6 tn6 t6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr6 tc6 vtr vdd vdd sg13_lv_pmos w=4u l=10u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xpswa6 fa tn6 tc6 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb6 fb t6 tc6 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 7
Xpinv7 tn7 t7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv7 tn7 t7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr7 tc7 vtr vdd vdd sg13_lv_pmos w=8u l=10u ng=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xpswa7 fa tn7 tc7 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb7 fb t7 tc7 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bit 8
Xpinv8 tn8 t8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xninv8 tn8 t8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xptr8 tc8 vtr vdd vdd sg13_lv_pmos w=16u l=10u ng=16 as=4.8p ad=4.8p ps=32.6u pd=32.6u
Xpswa8 fa tn8 tc8 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswb8 fb t8 tc8 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* half-step unit always on side b, so word 256 is balanced
Xptrd fb vtr vdd vdd sg13_lv_pmos w=1u l=160u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends flecal_ota
