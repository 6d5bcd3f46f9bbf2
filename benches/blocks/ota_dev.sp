Device check
vs s 0 {vdd}
vgp gp 0 0.681
vgn gn 0 0.3
vp0 dp0 0 0.6
xp0 dp0 gp s s sg13_lv_pmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
vn0 dn0 0 0.6
xn0 dn0 gn 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
vp1 dp1 0 0.6
xp1 dp1 gp s s sg13_lv_pmos w=10u l=2u ng=1 as=3.0p ad=3.0p ps=20.6u pd=20.6u
vn1 dn1 0 0.6
xn1 dn1 gn 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.0p ad=3.0p ps=20.6u pd=20.6u
vp2 dp2 0 0.6
xp2 dp2 gp s s sg13_lv_pmos w=10u l=2u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
vn2 dn2 0 0.6
xn2 dn2 gn 0 0 sg13_lv_nmos w=10u l=2u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
vp3 dp3 0 0.6
xp3 dp3 gp s s sg13_lv_pmos w=20u l=2u ng=2 as=6.0p ad=6.0p ps=40.6u pd=40.6u
vn3 dn3 0 0.6
xn3 dn3 gn 0 0 sg13_lv_nmos w=20u l=2u ng=2 as=6.0p ad=6.0p ps=40.6u pd=40.6u
vp4 dp4 0 0.6
xp4 dp4 gp s s sg13_lv_pmos w=20u l=2u ng=4 as=6.0p ad=6.0p ps=40.6u pd=40.6u
vn4 dn4 0 0.6
xn4 dn4 gn 0 0 sg13_lv_nmos w=20u l=2u ng=4 as=6.0p ad=6.0p ps=40.6u pd=40.6u
vp5 dp5 0 0.6
xp5 dp5 gp s s sg13_lv_pmos w=20u l=2u ng=8 as=6.0p ad=6.0p ps=40.6u pd=40.6u
vn5 dn5 0 0.6
xn5 dn5 gn 0 0 sg13_lv_nmos w=20u l=2u ng=8 as=6.0p ad=6.0p ps=40.6u pd=40.6u
vp6 dp6 0 0.6
xp6 dp6 gp s s sg13_lv_pmos w=40u l=2u ng=8 as=12.0p ad=12.0p ps=80.6u pd=80.6u
vn6 dn6 0 0.6
xn6 dn6 gn 0 0 sg13_lv_nmos w=40u l=2u ng=8 as=12.0p ad=12.0p ps=80.6u pd=80.6u
vp7 dp7 0 0.6
xp7 dp7 gp s s sg13_lv_pmos w=40u l=2u ng=4 as=12.0p ad=12.0p ps=80.6u pd=80.6u
vn7 dn7 0 0.6
xn7 dn7 gn 0 0 sg13_lv_nmos w=40u l=2u ng=4 as=12.0p ad=12.0p ps=80.6u pd=80.6u
vp8 dp8 0 0.6
xp8 dp8 gp s s sg13_lv_pmos w=80u l=2u ng=16 as=24.0p ad=24.0p ps=160.6u pd=160.6u
vn8 dn8 0 0.6
xn8 dn8 gn 0 0 sg13_lv_nmos w=80u l=2u ng=16 as=24.0p ad=24.0p ps=160.6u pd=160.6u
.control
op
print i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8)
print i(vn0) i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vn7) i(vn8)
.endc
.end
