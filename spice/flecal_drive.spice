* Flecal leg driver
.subckt flecal_drive in g_p g_n vdd vss size=1

* Every width scales with size, the leg's switch fingers over 64, so that all legs' gates move
* with the same edges.

* input complement
xinvp in_b in vdd vdd sg13_lv_pmos w={0.6u*size} l=0.13u as={0.18p*size} ad={0.18p*size} ps={1.2u*size+0.6u} pd={1.2u*size+0.6u}
xinvn in_b in vss vss sg13_lv_nmos w={0.3u*size} l=0.13u as={0.09p*size} ad={0.09p*size} ps={0.6u*size+0.6u} pd={0.6u*size+0.6u}

* cross-coupled NANDs drive the switch gates
* A gate falls only once the other side's gate is high, so the leg never floats.
xnandp1 g_p in_b vdd vdd sg13_lv_pmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
xnandp2 g_p g_n vdd vdd sg13_lv_pmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
xnandp3 g_p in_b mid_p vss sg13_lv_nmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
xnandp4 mid_p g_n vss vss sg13_lv_nmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
xnandn1 g_n in vdd vdd sg13_lv_pmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
xnandn2 g_n g_p vdd vdd sg13_lv_pmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
xnandn3 g_n in mid_n vss sg13_lv_nmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
xnandn4 mid_n g_p vss vss sg13_lv_nmos w={1u*size} l=0.13u as={0.3p*size} ad={0.3p*size} ps={2u*size+0.6u} pd={2u*size+0.6u}
.ends flecal_drive
