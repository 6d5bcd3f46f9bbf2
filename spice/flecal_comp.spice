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

* input transmission gate, both devices needed from 0.3 to 0.8 V at the slow corner
.subckt flecal_comp_tg a b on on_b vdd vss
xmn a on b vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp a on_b b vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends flecal_comp_tg

* one preamplifier stage, PMOS pair with sink and resistor loads
.subckt flecal_comp_stage in_p in_n out_p out_n vref ibias nbias vdd vss wi=20u li=1u
* tail, 10 uA
xmt tail ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* input pair, body on source for headroom at 0.3 V gates
xmip out_p in_p tail tail sg13_lv_pmos w={wi} l={li} as={wi*0.3u} ad={wi*0.3u} ps={2*(wi+0.3u)} pd={2*(wi+0.3u)}
xmin out_n in_n tail tail sg13_lv_pmos w={wi} l={li} as={wi*0.3u} ad={wi*0.3u} ps={2*(wi+0.3u)} pd={2*(wi+0.3u)}

* sinks take 3 of the 5 uA so the resistors can be long
xmkp out_p nbias vss vss sg13_lv_nmos w=2.2u l=2u as=0.66p ad=0.66p ps=5u pd=5u
xmkn out_n nbias vss vss sg13_lv_nmos w=2.2u l=2u as=0.66p ad=0.66p ps=5u pd=5u

* loads, about 180 kOhm
xrp out_p vss vss rppd w=0.5u l=340u b=0
xrn out_n vss vss rppd w=0.5u l=340u b=0

* band limit, 1 pF for under 1 MHz in two stages
xcp out_p vss cap_cmim w=26u l=26u
xcn out_n vss cap_cmim w=26u l=26u
.ends flecal_comp_stage

.subckt flecal_comp in_p in_n sum_p sum_n sense store swap strobe dout ibias vdd vss

* bias master, 5 uA from the OTA
xmb ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* reset level, 2.5 uA into 124 kOhm
xmr vref ibias vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xr1 vref r1 vss rppd w=1u l=80u b=0
xr2 r1 r2 vss rppd w=1u l=80u b=0
xr3 r2 r3 vss rppd w=1u l=80u b=0
xr4 r3 r4 vss rppd w=1u l=80u b=0
xr5 r4 r5 vss rppd w=1u l=80u b=0
xr6 r5 vss vss rppd w=1u l=80u b=0
xcref vref vss cap_cmim w=30u l=30u

* sink bias
xmnb nbias ibias vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnd nbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* control buffers
xisense sense sense_b vdd vss flecal_comp_inv
xiswap swap swap_b vdd vss flecal_comp_inv
xistore1 store store_b vdd vss flecal_comp_inv
xistore2 store_b reset vdd vss flecal_comp_inv
xistrobe strobe strobe_b vdd vss flecal_comp_inv

* pair selection
xsela sense swap sel_a vdd vss flecal_comp_nor2
xselb sense swap_b sel_b vdd vss flecal_comp_nor2
xselc sense_b swap sel_c vdd vss flecal_comp_nor2
xseld sense_b swap_b sel_d vdd vss flecal_comp_nor2
xisela sel_a sel_a_b vdd vss flecal_comp_inv
xiselb sel_b sel_b_b vdd vss flecal_comp_inv
xiselc sel_c sel_c_b vdd vss flecal_comp_inv
xiseld sel_d sel_d_b vdd vss flecal_comp_inv

xtgpa in_p top_p sel_a sel_a_b vdd vss flecal_comp_tg
xtgpb in_n top_p sel_b sel_b_b vdd vss flecal_comp_tg
xtgpc sum_p top_p sel_c sel_c_b vdd vss flecal_comp_tg
xtgpd sum_n top_p sel_d sel_d_b vdd vss flecal_comp_tg
xtgna in_n top_n sel_a sel_a_b vdd vss flecal_comp_tg
xtgnb in_p top_n sel_b sel_b_b vdd vss flecal_comp_tg
xtgnc sum_n top_n sel_c sel_c_b vdd vss flecal_comp_tg
xtgnd sum_p top_n sel_d sel_d_b vdd vss flecal_comp_tg

* input capacitors, 2 pF a side
xcinp top_p g1p cap_cmim w=36u l=36u
xcinn top_n g1n cap_cmim w=36u l=36u

* reset switches, minimum size against charge injection
xs1p g1p reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs1n g1n reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* first stage and its offset store, large pair for noise and flicker
xstage1 g1p g1n o1p o1n vref ibias nbias vdd vss flecal_comp_stage wi=20u li=1u
xc1p o1p g2p cap_cmim w=18u l=18u
xc1n o1n g2n cap_cmim w=18u l=18u
xs2p g2p reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs2n g2n reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* second stage and its offset store, small pair to keep the divider at C1 near one
xstage2 g2p g2n o2p o2n vref ibias nbias vdd vss flecal_comp_stage wi=8u li=0.5u
xc2p o2p lat_p cap_cmim w=13u l=13u
xc2n o2n lat_n cap_cmim w=13u l=13u
xs3p lat_p reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs3n lat_n reset vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* latch, PMOS input to work from the 0.3 V level
* cross pairs at L=0.5u, their mismatch is the latch offset that the preamplifier divides
xml_t lt strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xml_ip xp lat_p lt vdd sg13_lv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xml_in xn lat_n lt vdd sg13_lv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xml_pp lq_p lq_n xp vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xml_pn lq_n lq_p xn vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xml_np lq_p lq_n vss vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xml_nn lq_n lq_p vss vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* latch reset while strobe is low
xml_rp lq_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xml_rn lq_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xml_rxp xp strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xml_rxn xn strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* output latch, holds dout between strobes
xsr_q lq_p q_b q vdd vss flecal_comp_nor2
xsr_qb lq_n q q_b vdd vss flecal_comp_nor2
xiout q_b dout vdd vss flecal_comp_inv
.ends flecal_comp
