* Flecal small-leg driver
.subckt flecal_drive_small in g_p g_n vdd vss

* The legs of bits 0 to 5 and the termination carry at most 112 nA, so the few tens of
* picoseconds for which one may be open while its gates cross move too little charge to
* matter, and two inverters drive them instead of the make-before-break driver.
xinvn g_n in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvp g_n in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbufn g_p g_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xbufp g_p g_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends flecal_drive_small
