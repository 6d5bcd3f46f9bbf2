* Switch gate leakage
vg g 0 {vdd}
vs s 0 0.296
vdr d 0 0.296
xm d g s 0 sg13_lv_nmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
vg2 g2 0 0
vs2 s2 0 0.296
xm2 s2 g2 s2 0 sg13_lv_nmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
vg3 g3 0 {vdd}
vs3 s3 0 0.296
xm3 s3 g3 s3 0 sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
.control
op
let ig_on_na = -i(vg)*1e9
let id_na = i(vdr)*1e9
let is_na = i(vs)*1e9
let ig_off_na = i(vg2)*1e9
let i_off_sd_na = i(vs2)*1e9
let ig_short_na = -i(vg3)*1e9
print ig_on_na id_na is_na ig_off_na i_off_sd_na ig_short_na
.endc
.end
