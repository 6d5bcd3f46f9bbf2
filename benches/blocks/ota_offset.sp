OTA input offset with a stand-in load, one mismatch sample a run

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

* OTA at trim word 256 in its feedback loop
ib vdd ib 10u
Xpcomp ibc ibc vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm vcms vcm 1k
xota sn sp op on vcm ib ibc 0 0 0 0 0 0 0 0 vdd vdd 0 flecal_ota
xload op on sp sn 0 standin

.options reltol=1e-6 vntol=1e-9 method=gear
.control
op
echo "offset: operating point done"
let offset = (v(sn) - v(sp)) * 1e6
echo "offset_uv = $&offset"
.endc
.end
