OTA trim reference loop, opened at the gate of Xntrg

* The loop cannot be opened inside the cell, so these are copies of the OTA's bias and trim
* reference devices. Keep them in step with spice/flecal_ota.spice.

* bias from the 10 uA input
vdd vdd 0 {vdd}
ib vdd ibias 10u
Xnbias ibias ibias 0 0 sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xnpb pb ibias 0 0 sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
Xpbias pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u

* trim reference
Xptrm trm pb vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xntrg trm gate 0 0 sg13_lv_nmos w=5u l=6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xntrf vtr trm trs 0 sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xrtr trs rbot 0 rppd w=1u l=473u b=0
vrtr rbot 0 0
Xptref vtr vtr vdd vdd sg13_lv_pmos w=60u l=10u ng=60 as=18p ad=18p ps=120.6u pd=120.6u
Xctr trm 0 cap_cmim w=13u l=13u

* loop opened for ac, closed at dc
lbreak trs gate 1
cbreak gate drive 1
vdrive drive 0 dc 0 ac 1

.control
op
echo "trim loop: operating point done"
let vgs = v(trs) * 1e3
let iref = i(vrtr) * 1e6
echo "vgs_mv = $&vgs"
echo "ref_current_ua = $&iref"

ac dec 40 1k 10g
echo "trim loop: ac done"

* loop gain, unity-gain frequency and phase margin
let loop = -v(trs) / v(gate)
let loop_db = db(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac dc_db find loop_db at=1k
meas ac ugf when loop_db=0 fall=1
meas ac pm find margin at=ugf
let ugf_mhz = ugf / 1e6
echo "loop_gain_db = $&dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end
