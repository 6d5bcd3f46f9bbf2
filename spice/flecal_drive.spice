* Flecal leg driver
.subckt flecal_drive in g_p g_n vdd vss

* Every leg has this same driver, so a big switch's gate moves more slowly than a small one's.
* That keeps the glitch of a major carry small: 8.5 mV at the output at tt against 37 mV with
* drivers sized to their switches (benches/blocks/carry_glitch.sp).

* input complement
xinvp in_b in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xinvn in_b in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* cross-coupled NANDs drive the switch gates
* A gate falls only once the other side's gate is high, so the leg never floats.
xnandp1 g_p in_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandp2 g_p g_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandp3 g_p in_b mid_p vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandp4 mid_p g_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandn1 g_n in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandn2 g_n g_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandn3 g_n in mid_n vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandn4 mid_n g_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends flecal_drive
