OTA loop with a stand-in load

* stand-in for feedback resistors, comparator and 5 pF loads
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
Xclp op vss cap_cmim w=57.7u l=57.7u
Xccp op vss cap_cmim w=36.5u l=36.5u
xwp op vss cparasitic c=40f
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
Xcln on vss cap_cmim w=57.7u l=57.7u
Xccn on vss cap_cmim w=36.5u l=36.5u
xwn on vss cparasitic c=40f
.ends standin

vdd vdd 0 {vdd}
vcmsrc vcms 0 0.55
* code 0
ib0 vdd ib0 10u
Xpcomp0 ibc0 ibc0 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm0 vcms vcm0 10k
xota0 ip0 in0 op0 on0 vcm0 ib0 ibc0 0 0 0 0 0 0 0 0 vdd vdd 0 flecal_ota
xload0 op0 on0 sp0 sn0 0 standin
Xrln0_0 sn0 0 0 rppd w=1u l=80u b=0
vinjp0 sp0 in0 dc 0 ac 0
vinjn0 ip0 sn0 dc 0 ac 0
iinjp0 0 in0 dc 0 ac 0
iinjn0 ip0 0 dc 0 ac 0
iinjc0 0 xota0.cmg dc 0 ac 0
* code 2048
ib1 vdd ib1 10u
Xpcomp1 ibc1 ibc1 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm1 vcms vcm1 10k
xota1 ip1 in1 op1 on1 vcm1 ib1 ibc1 0 0 0 0 0 0 0 0 vdd vdd 0 flecal_ota
xload1 op1 on1 sp1 sn1 0 standin
Xrlp1_0 sp1 lp1_0 0 rppd w=1u l=80u b=0
Xrlp1_1 lp1_0 0 0 rppd w=1u l=80u b=0
Xrln1_0 sn1 ln1_0 0 rppd w=1u l=80u b=0
Xrln1_1 ln1_0 0 0 rppd w=1u l=80u b=0
vinjp1 sp1 in1 dc 0 ac 0
vinjn1 ip1 sn1 dc 0 ac 0
iinjp1 0 in1 dc 0 ac 0
iinjn1 ip1 0 dc 0 ac 0
iinjc1 0 xota1.cmg dc 0 ac 0
* code 4095
ib2 vdd ib2 10u
Xpcomp2 ibc2 ibc2 vdd vdd sg13_lv_pmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
rvcm2 vcms vcm2 10k
xota2 ip2 in2 op2 on2 vcm2 ib2 ibc2 0 0 0 0 0 0 0 0 vdd vdd 0 flecal_ota
xload2 op2 on2 sp2 sn2 0 standin
Xrlp2_0 sp2 0 0 rppd w=1u l=80u b=0
vinjp2 sp2 in2 dc 0 ac 0
vinjn2 ip2 sn2 dc 0 ac 0
iinjp2 0 in2 dc 0 ac 0
iinjn2 ip2 0 dc 0 ac 0
iinjc2 0 xota2.cmg dc 0 ac 0

.options reltol=1e-4 method=gear
.control
op
print v(op0) v(on0) v(sp0) v(sn0) v(xota0.o1a) v(xota0.o1b) v(xota0.fa) v(xota0.tail) v(xota0.ta) v(xota0.cmz) v(xota0.ci)
print v(op1) v(on1) v(sp1) v(sn1) v(xota1.o1a) v(xota1.o1b) v(xota1.fa) v(xota1.tail) v(xota1.ta) v(xota1.cmz) v(xota1.ci)
print v(op2) v(on2) v(sp2) v(sn2) v(xota2.o1a) v(xota2.o1b) v(xota2.fa) v(xota2.tail) v(xota2.ta) v(xota2.cmz) v(xota2.ci)
print i(vdd)
* differential loop, voltage then current injection
alter vinjp0 acmag=1
alter vinjn0 acmag=1
alter vinjp1 acmag=1
alter vinjn1 acmag=1
alter vinjp2 acmag=1
alter vinjn2 acmag=1
ac dec 20 10 1g
alter vinjp0 acmag=0
alter vinjn0 acmag=0
alter iinjp0 acmag=1
alter iinjn0 acmag=1
alter vinjp1 acmag=0
alter vinjn1 acmag=0
alter iinjp1 acmag=1
alter iinjn1 acmag=1
alter vinjp2 acmag=0
alter vinjn2 acmag=0
alter iinjp2 acmag=1
alter iinjn2 acmag=1
ac dec 20 10 1g
alter iinjp0 acmag=0
alter iinjn0 acmag=0
alter @v.xota0.vprobe_cm[acmag]=1
alter iinjp1 acmag=0
alter iinjn1 acmag=0
alter @v.xota1.vprobe_cm[acmag]=1
alter iinjp2 acmag=0
alter iinjn2 acmag=0
alter @v.xota2.vprobe_cm[acmag]=1
ac dec 20 10 1g
alter @v.xota0.vprobe_cm[acmag]=0
alter iinjc0 acmag=1
alter @v.xota1.vprobe_cm[acmag]=0
alter iinjc1 acmag=1
alter @v.xota2.vprobe_cm[acmag]=0
alter iinjc2 acmag=1
ac dec 20 10 1g
let tv = -(ac1.v(sp0)-ac1.v(sn0))/(ac1.v(in0)-ac1.v(ip0))
let ia = (ac2.i(vinjp0)+ac2.i(vinjn0))/2
let ti = -ia/(1+ia)
let tdm = (tv*ti-1)/(tv+ti+2)
let adm = (ac1.v(op0)-ac1.v(on0))/(ac1.v(ip0)-ac1.v(in0))
let tvc = -ac3.v(xota0.cms)/ac3.v(xota0.cmg)
let iac = ac4.i(v.xota0.vprobe_cm)
let tic = -iac/(1+iac)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let gdm = db(tdm)
let gcm = db(tcm)
let pdm = 180+180/pi*cph(tdm)
let pcm = 180+180/pi*cph(tcm)
let fr = ac1.frequency
meas ac ugf_dm when gdm=0
meas ac pm_dm find pdm at=ugf_dm
meas ac ugf_cm when gcm=0
meas ac pm_cm find pcm at=ugf_cm
let a0 = db(adm[0])
let t0 = db(tdm[0])
echo code0
print a0 t0 ugf_dm pm_dm ugf_cm pm_cm
let tv = -(ac1.v(sp1)-ac1.v(sn1))/(ac1.v(in1)-ac1.v(ip1))
let ia = (ac2.i(vinjp1)+ac2.i(vinjn1))/2
let ti = -ia/(1+ia)
let tdm = (tv*ti-1)/(tv+ti+2)
let adm = (ac1.v(op1)-ac1.v(on1))/(ac1.v(ip1)-ac1.v(in1))
let tvc = -ac3.v(xota1.cms)/ac3.v(xota1.cmg)
let iac = ac4.i(v.xota1.vprobe_cm)
let tic = -iac/(1+iac)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let gdm = db(tdm)
let gcm = db(tcm)
let pdm = 180+180/pi*cph(tdm)
let pcm = 180+180/pi*cph(tcm)
let fr = ac1.frequency
meas ac ugf_dm when gdm=0
meas ac pm_dm find pdm at=ugf_dm
meas ac ugf_cm when gcm=0
meas ac pm_cm find pcm at=ugf_cm
let a0 = db(adm[0])
let t0 = db(tdm[0])
echo code1
print a0 t0 ugf_dm pm_dm ugf_cm pm_cm
let tv = -(ac1.v(sp2)-ac1.v(sn2))/(ac1.v(in2)-ac1.v(ip2))
let ia = (ac2.i(vinjp2)+ac2.i(vinjn2))/2
let ti = -ia/(1+ia)
let tdm = (tv*ti-1)/(tv+ti+2)
let adm = (ac1.v(op2)-ac1.v(on2))/(ac1.v(ip2)-ac1.v(in2))
let tvc = -ac3.v(xota2.cms)/ac3.v(xota2.cmg)
let iac = ac4.i(v.xota2.vprobe_cm)
let tic = -iac/(1+iac)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let gdm = db(tdm)
let gcm = db(tcm)
let pdm = 180+180/pi*cph(tdm)
let pcm = 180+180/pi*cph(tcm)
let fr = ac1.frequency
meas ac ugf_dm when gdm=0
meas ac pm_dm find pdm at=ugf_dm
meas ac ugf_cm when gcm=0
meas ac pm_cm find pcm at=ugf_cm
let a0 = db(adm[0])
let t0 = db(tdm[0])
echo code2
print a0 t0 ugf_dm pm_dm ugf_cm pm_cm
.endc
.end
