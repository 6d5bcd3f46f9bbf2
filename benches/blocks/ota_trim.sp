OTA offset trim with a stand-in load

* stand-in for feedback resistors, ladder at code 2048, comparator and 5 pF loads
.subckt standin op on sp sn vss
Xrfp0_0 op fp0_0 vss rppd w=1u l=80u b=0
Xrfp0_1 fp0_0 fp0_1 vss rppd w=1u l=80u b=0
Xrfp0_2 fp0_1 fp0_2 vss rppd w=1u l=80u b=0
Xrfp0_3 fp0_2 fp0_3 vss rppd w=1u l=80u b=0
Xrfp0_4 fp0_3 sp vss rppd w=1u l=80u b=0
Xrfp1_0 op fp1_0 vss rppd w=1u l=80u b=0
Xrfp1_1 fp1_0 fp1_1 vss rppd w=1u l=80u b=0
Xrfp1_2 fp1_1 fp1_2 vss rppd w=1u l=80u b=0
Xrfp1_3 fp1_2 fp1_3 vss rppd w=1u l=80u b=0
Xrfp1_4 fp1_3 sp vss rppd w=1u l=80u b=0
Xrfp2_0 op fp2_0 vss rppd w=1u l=80u b=0
Xrfp2_1 fp2_0 fp2_1 vss rppd w=1u l=80u b=0
Xrfp2_2 fp2_1 fp2_2 vss rppd w=1u l=80u b=0
Xrfp2_3 fp2_2 fp2_3 vss rppd w=1u l=80u b=0
Xrfp2_4 fp2_3 sp vss rppd w=1u l=80u b=0
Xrlpa sp lp vss rppd w=1u l=80u b=0
Xrlpb lp vss vss rppd w=1u l=80u b=0
Xclp op vss cap_cmim w=57.7u l=57.7u
Xccp op vss cap_cmim w=36.5u l=36.5u
Xrfn0_0 on fn0_0 vss rppd w=1u l=80u b=0
Xrfn0_1 fn0_0 fn0_1 vss rppd w=1u l=80u b=0
Xrfn0_2 fn0_1 fn0_2 vss rppd w=1u l=80u b=0
Xrfn0_3 fn0_2 fn0_3 vss rppd w=1u l=80u b=0
Xrfn0_4 fn0_3 sn vss rppd w=1u l=80u b=0
Xrfn1_0 on fn1_0 vss rppd w=1u l=80u b=0
Xrfn1_1 fn1_0 fn1_1 vss rppd w=1u l=80u b=0
Xrfn1_2 fn1_1 fn1_2 vss rppd w=1u l=80u b=0
Xrfn1_3 fn1_2 fn1_3 vss rppd w=1u l=80u b=0
Xrfn1_4 fn1_3 sn vss rppd w=1u l=80u b=0
Xrfn2_0 on fn2_0 vss rppd w=1u l=80u b=0
Xrfn2_1 fn2_0 fn2_1 vss rppd w=1u l=80u b=0
Xrfn2_2 fn2_1 fn2_2 vss rppd w=1u l=80u b=0
Xrfn2_3 fn2_2 fn2_3 vss rppd w=1u l=80u b=0
Xrfn2_4 fn2_3 sn vss rppd w=1u l=80u b=0
Xrlna sn ln vss rppd w=1u l=80u b=0
Xrlnb ln vss vss rppd w=1u l=80u b=0
Xcln on vss cap_cmim w=57.7u l=57.7u
Xccn on vss cap_cmim w=36.5u l=36.5u
.ends standin

vdd vdd 0 {vdd}
vcmsrc vcms 0 0.55
* trim word 0
ib0 vdd ib0 10u
Xpcomp0 ibc0 ibc0 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm0 vcms vcm0 1k
xota0 sn0 sp0 op0 on0 vcm0 ib0 ibc0 0 0 0 0 0 0 0 0 0 vdd 0 flecal_ota
xload0 op0 on0 sp0 sn0 0 standin
* trim word 255
ib1 vdd ib1 10u
Xpcomp1 ibc1 ibc1 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm1 vcms vcm1 1k
xota1 sn1 sp1 op1 on1 vcm1 ib1 ibc1 vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 flecal_ota
xload1 op1 on1 sp1 sn1 0 standin
* trim word 256
ib2 vdd ib2 10u
Xpcomp2 ibc2 ibc2 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm2 vcms vcm2 1k
xota2 sn2 sp2 op2 on2 vcm2 ib2 ibc2 0 0 0 0 0 0 0 0 vdd vdd 0 flecal_ota
xload2 op2 on2 sp2 sn2 0 standin
* trim word 257
ib3 vdd ib3 10u
Xpcomp3 ibc3 ibc3 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm3 vcms vcm3 1k
xota3 sn3 sp3 op3 on3 vcm3 ib3 ibc3 vdd 0 0 0 0 0 0 0 vdd vdd 0 flecal_ota
xload3 op3 on3 sp3 sn3 0 standin
* trim word 511
ib4 vdd ib4 10u
Xpcomp4 ibc4 ibc4 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm4 vcms vcm4 1k
xota4 sn4 sp4 op4 on4 vcm4 ib4 ibc4 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 flecal_ota
xload4 op4 on4 sp4 sn4 0 standin

.options reltol=1e-6 vntol=1e-9 method=gear
.control
op
echo "trim: operating point done"
let d0 = (v(sn0) - v(sp0)) * 1e6
echo "vin_word0_uv = $&d0"
let d1 = (v(sn1) - v(sp1)) * 1e6
echo "vin_word255_uv = $&d1"
let d2 = (v(sn2) - v(sp2)) * 1e6
echo "vin_word256_uv = $&d2"
let d3 = (v(sn3) - v(sp3)) * 1e6
echo "vin_word257_uv = $&d3"
let d4 = (v(sn4) - v(sp4)) * 1e6
echo "vin_word511_uv = $&d4"
let step = (d3 - d1) / 2
let low = d0 - d2
let high = d4 - d2
echo "trim_step_uv = $&step"
echo "trim_low_uv = $&low"
echo "trim_high_uv = $&high"
.endc
.end
