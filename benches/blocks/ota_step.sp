OTA step response with a stand-in load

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
* trim word 256
ib2 vdd ib2 10u
Xpcomp2 ibc2 ibc2 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm2 vcms vcm2 1k
xota2 sn sp op on vcm2 ib2 ibc2 0 0 0 0 0 0 0 0 vdd vdd 0 flecal_ota
xload2 op on sp sn 0 standin
* current step into the summing nodes, close to a full-scale code step
istepp sp 0 pwl(0 7.2u 1u 7.2u 1.0002u -7.2u)
istepn sn 0 pwl(0 -7.2u 1u -7.2u 1.0002u 7.2u)
.options reltol=1e-5 vntol=1e-7 abstol=1e-12 method=gear
.control
save op on
tran 1n 6u 0 2n
echo "step: transient done"
let vd = v(op) - v(on)
meas tran v_end find vd at=5.95u
meas tran v_start find vd at=0.95u
let error = abs(vd - v_end)
meas tran e0 find error at=1.5u
meas tran e1 find error at=2.0u
meas tran e2 find error at=2.5u
meas tran e3 find error at=3.0u
meas tran e4 find error at=3.5u
meas tran e5 find error at=4.0u
let tolerance = abs(v_end - v_start) / 8190
meas tran t_in when error=tolerance cross=last from=1u to=5.95u
let settle_standin_us = (t_in - 1u) * 1e6
echo "settle_standin_us = $&settle_standin_us"
.endc
.end
