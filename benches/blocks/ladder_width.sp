* Switch width sweep
vg g 0 {vdd}
vs s 0 0.296
vd0 d0 0 0.2961
xm0 d0 g s 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.090p ad=0.090p ps=1.20u pd=1.20u
vd1 d1 0 0.2961
xm1 d1 g s 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.120p ad=0.120p ps=1.40u pd=1.40u
vd2 d2 0 0.2961
xm2 d2 g s 0 sg13_lv_nmos w=0.5u l=0.13u ng=2 as=0.150p ad=0.150p ps=1.60u pd=1.60u
vd3 d3 0 0.2961
xm3 d3 g s 0 sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.180p ad=0.180p ps=1.80u pd=1.80u
vd4 d4 0 0.2961
xm4 d4 g s 0 sg13_lv_nmos w=0.8u l=0.13u ng=3 as=0.240p ad=0.240p ps=2.20u pd=2.20u
vd5 d5 0 0.2961
xm5 d5 g s 0 sg13_lv_nmos w=1.0u l=0.13u ng=3 as=0.300p ad=0.300p ps=2.60u pd=2.60u
vd6 d6 0 0.2961
xm6 d6 g s 0 sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.360p ad=0.360p ps=3.00u pd=3.00u
vd7 d7 0 0.2961
xm7 d7 g s 0 sg13_lv_nmos w=1.6u l=0.13u ng=5 as=0.480p ad=0.480p ps=3.80u pd=3.80u
vd8 d8 0 0.2961
xm8 d8 g s 0 sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.720p ad=0.720p ps=5.40u pd=5.40u
vd9 d9 0 0.2961
xm9 d9 g s 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.440p ad=1.440p ps=10.20u pd=10.20u
vd10 d10 0 0.2961
xm10 d10 g s 0 sg13_lv_nmos w=9.6u l=0.13u ng=32 as=2.880p ad=2.880p ps=19.80u pd=19.80u
.control
op
let ronw = 1e-4/abs(i(vd0))*0.3
echo "ronw_0 = $&ronw"
let ronw = 1e-4/abs(i(vd1))*0.4
echo "ronw_1 = $&ronw"
let ronw = 1e-4/abs(i(vd2))*0.5
echo "ronw_2 = $&ronw"
let ronw = 1e-4/abs(i(vd3))*0.6
echo "ronw_3 = $&ronw"
let ronw = 1e-4/abs(i(vd4))*0.8
echo "ronw_4 = $&ronw"
let ronw = 1e-4/abs(i(vd5))*1.0
echo "ronw_5 = $&ronw"
let ronw = 1e-4/abs(i(vd6))*1.2
echo "ronw_6 = $&ronw"
let ronw = 1e-4/abs(i(vd7))*1.6
echo "ronw_7 = $&ronw"
let ronw = 1e-4/abs(i(vd8))*2.4
echo "ronw_8 = $&ronw"
let ronw = 1e-4/abs(i(vd9))*4.8
echo "ronw_9 = $&ronw"
let ronw = 1e-4/abs(i(vd10))*9.6
echo "ronw_10 = $&ronw"
.endc
.end
