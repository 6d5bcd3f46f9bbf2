* Flecal comparator

.subckt flecal_comp_inv in out vdd vss
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends flecal_comp_inv

.subckt flecal_comp_nor2 a b out vdd vss
xmna out a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpb out b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends flecal_comp_nor2

* input transmission gate
* The PMOS sits in a well of its own tied to side a, because with its well at vdd the body
* effect left a 4u PMOS at 35 kOhm at 0.56 V, slow. It is built from 4 um fingers, since
* wider single fingers of this model gain little or conduct less. 16u gives 2.6 kOhm.
* The 4u NMOS carries the low end of the output range (2.1 kOhm at 0.43 V) and the
* summing nodes.
.subckt flecal_comp_tg a b on on_b well vss
xmn a on b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp a on_b b well sg13_lv_pmos w=16u l=0.13u ng=4 as=3.04p ad=4.24p ps=17.52u pd=26.12u
.ends flecal_comp_tg

* one preamplifier stage, PMOS pair with sink and resistor loads
.subckt flecal_comp_stage in_p in_n out_p out_n ibias nbias vdd vss wi=20u li=1u wt=8u wk=2.2u lr=340u
* mirror the tail, 8u for 10 uA
xmt tail ibias vdd vdd sg13_lv_pmos w={wt} l=2u as={wt*0.3u} ad={wt*0.3u} ps={2*(wt+0.3u)} pd={2*(wt+0.3u)}

* input pair, body on source for headroom at 0.3 V gates
xmip out_p in_p tail tail sg13_lv_pmos w={wi} l={li} as={wi*0.3u} ad={wi*0.3u} ps={2*(wi+0.3u)} pd={2*(wi+0.3u)}
xmin out_n in_n tail tail sg13_lv_pmos w={wi} l={li} as={wi*0.3u} ad={wi*0.3u} ps={2*(wi+0.3u)} pd={2*(wi+0.3u)}

* sink most of the pair current so the loads can be long
xmkp out_p nbias vss vss sg13_lv_nmos w={wk} l=2u as={wk*0.3u} ad={wk*0.3u} ps={2*(wk+0.3u)} pd={2*(wk+0.3u)}
xmkn out_n nbias vss vss sg13_lv_nmos w={wk} l=2u as={wk*0.3u} ad={wk*0.3u} ps={2*(wk+0.3u)} pd={2*(wk+0.3u)}

* load both outputs
xrp out_p vss vss rppd w=0.5u l={lr} b=0
xrn out_n vss vss rppd w=0.5u l={lr} b=0
.ends flecal_comp_stage

.subckt flecal_comp in_p in_n sum_p sum_n sense store swap strobe dout ibias vdd vss

* take the 5 uA bias from the OTA
* The bias line is decoupled to vdd, because the latch tail's drain kicks its gate at every
* strobe; without the capacitor the comp_offset deck stopped there at ss with bcs passives.
xmb ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcbias ibias vdd cap_cmim w=15u l=15u

* set the reset level, 2.5 uA into 124 kOhm
xmr vref ibias vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrref vref vss vss rppd w=1u l=480u b=0
xcref vref vss cap_cmim w=30u l=30u

* bias the sinks, 2.5 uA
xmnb nbias ibias vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnd nbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* buffer the controls
xisense sense sense_b vdd vss flecal_comp_inv
xiswap swap swap_b vdd vss flecal_comp_inv
xistore1 store store_b vdd vss flecal_comp_inv
xistore2 store_b reset vdd vss flecal_comp_inv
xistrobe strobe strobe_b vdd vss flecal_comp_inv

* select the outputs or the summing nodes
* The summing nodes sit at 0.3 V, where an NMOS alone conducts (2u, 1.4 kOhm at slow).
xtgop in_p pick_p sense_b sense in_p vss flecal_comp_tg
xtgon in_n pick_n sense_b sense in_n vss flecal_comp_tg
xmsp sum_p sense pick_p vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsn sum_n sense pick_n vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* swap the pair
xtgpp pick_p top_p swap_b swap pick_p vss flecal_comp_tg
xtgpn pick_p top_n swap swap_b pick_p vss flecal_comp_tg
xtgnp pick_n top_p swap swap_b pick_n vss flecal_comp_tg
xtgnn pick_n top_n swap_b swap pick_n vss flecal_comp_tg

* input capacitors, 2 pF a side
xcinp top_p g1p cap_cmim w=36u l=36u
xcinn top_n g1n cap_cmim w=36u l=36u

* reset switches, minimum size against charge injection
xs1p g1p reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs1n g1n reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* Short g1p to g1n while storing, because the reset switches alone are 15 kOhm each at
* slow. The short is kept to 1u, since its charge splits between the sides by the input
* levels: a 3u short moved the threshold by 10 uV between vb 0 and 0.25 V (ss, bcs).
xs1d g1p reset g1n vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* first stage, 20 uA, large pair for noise and flicker
xstage1 g1p g1n o1p o1n ibias nbias vdd vss flecal_comp_stage wi=20u li=1u wt=16u wk=4u lr=150u

* The 0.7 pF loads put the first pole near 2.5 MHz at tt. The glitch of a code move
* (24 mV for 0.3 us) must have died out at the strobe 1 us later, and a slower pole
* leaves a residue of fixed sign there.
xcb1p o1p vss cap_cmim w=22u l=22u
xcb1n o1n vss cap_cmim w=22u l=22u

* store the first stage offset
xc1p o1p g2p cap_cmim w=24u l=24u
xc1n o1n g2n cap_cmim w=24u l=24u
xs2p g2p reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs2n g2n reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* second stage, 10 uA, its pole set by wiring and the latch
xstage2 g2p g2n o2p o2n ibias nbias vdd vss flecal_comp_stage wi=8u li=0.5u

* store the second stage offset
xc2p o2p lat_p cap_cmim w=26u l=26u
xc2n o2n lat_n cap_cmim w=26u l=26u
xs3p lat_p reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs3n lat_n reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* The latch's input pair charges di_p and di_n from ground, and the regenerating stage
* below decides while they are still near 0.3 V. The pair is then still in saturation,
* so a length error of its own does not dominate the latch offset.
* Its 5 uA tail is never switched, because a switched tail kicked lat_p and lat_n
* through the pair's gates at every strobe.
xml_t lt ibias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xml_ip di_p lat_p lt vdd sg13_lv_pmos w=48u l=1u as=14.4p ad=14.4p ps=96.6u pd=96.6u
xml_in di_n lat_n lt vdd sg13_lv_pmos w=48u l=1u as=14.4p ad=14.4p ps=96.6u pd=96.6u
xml_rdp di_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xml_rdn di_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* regenerate, long inputs for matching
xml_bp xb_p di_p vss vss sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xml_bn xb_n di_n vss vss sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xml_np lq_p lq_n xb_p vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xml_nn lq_n lq_p xb_n vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xml_pp lq_p lq_n vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xml_pn lq_n lq_p vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* precharge while strobe is low
xml_cp lq_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xml_cn lq_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xml_cxp xb_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xml_cxn xb_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Buffer both latch outputs alike. Loaded directly by the output latch, they saw a
* capacitance that followed the held dout, which moved the latch threshold by 3 mV.
xidown lq_p down vdd vss flecal_comp_inv
xiup lq_n up vdd vss flecal_comp_inv

* hold dout between strobes
xsr_q down q_b q vdd vss flecal_comp_nor2
xsr_qb up q q_b vdd vss flecal_comp_nor2
xiout q_b dout vdd vss flecal_comp_inv
.ends flecal_comp
