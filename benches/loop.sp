Flecal loop gain

* top level rebuilt from the leaf cells, with loop-break probes at the OTA inputs
.subckt loopcut out_p out_n vcm ibias
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 term
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ sense store swap strobe dout vdd vss
xladder out_p out_n sum_p sum_n
+ g_p0 g_p1 g_p2 g_p3 g_p4 g_p5 g_p6 g_p7 g_p8 g_p9 g_p10 g_p11 g_p12
+ g_n0 g_n1 g_n2 g_n3 g_n4 g_n5 g_n6 g_n7 g_n8 g_n9 g_n10 g_n11 g_n12 vss flecal_ladder
xdrive0 b0 g_p0 g_n0 vdd vss flecal_drive
xdrive1 b1 g_p1 g_n1 vdd vss flecal_drive
xdrive2 b2 g_p2 g_n2 vdd vss flecal_drive
xdrive3 b3 g_p3 g_n3 vdd vss flecal_drive
xdrive4 b4 g_p4 g_n4 vdd vss flecal_drive
xdrive5 b5 g_p5 g_n5 vdd vss flecal_drive
xdrive6 b6 g_p6 g_n6 vdd vss flecal_drive
xdrive7 b7 g_p7 g_n7 vdd vss flecal_drive
xdrive8 b8 g_p8 g_n8 vdd vss flecal_drive
xdrive9 b9 g_p9 g_n9 vdd vss flecal_drive
xdrive10 b10 g_p10 g_n10 vdd vss flecal_drive
xdrive11 b11 g_p11 g_n11 vdd vss flecal_drive
xdrive12 term g_p12 g_n12 vdd vss flecal_drive
xsub sum_p sum_n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 vdd vss flecal_subladder
xota ota_in_p ota_in_n out_p out_n vcm ibias ibias_comp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss flecal_ota
xcomp out_p out_n sum_p sum_n sense store swap strobe dout ibias_comp vdd vss flecal_comp
xwire_out_p out_p vss cparasitic c=40f
xwire_out_n out_n vss cparasitic c=40f

* The n-side probes are reversed, so equal ac values make a differential injection.
vinjp sum_p ota_in_n dc 0 ac 0
vinjn ota_in_p sum_n dc 0 ac 0
iinjp 0 ota_in_n dc 0 ac 0
iinjn ota_in_p 0 dc 0 ac 0
iinjc 0 xota.cmg dc 0 ac 0
.ends loopcut

* supply, references and bias
vsupply vdd 0 {vdd}
vhigh logic_high 0 {vdd}
vreference vcm_source 0 0.55

* The comparator is held in its store phase, so that none of its nodes floats in the
* operating point. Its input capacitors then load the outputs to the reset level.

* code 0
rreference0 vcm_source c0_vcm 1k
ireference0 vdd c0_ibias 10u
xc0 c0_out_p c0_out_n c0_vcm c0_ibias
+ c0_b0 c0_b1 c0_b2 c0_b3 c0_b4 c0_b5 c0_b6 c0_b7 c0_b8 c0_b9 c0_b10 c0_b11
+ c0_term c0_s0 c0_s1 c0_s2 c0_s3 c0_s4 c0_s5 c0_s6 c0_s7 c0_s8 c0_s9 c0_t0
+ c0_t1 c0_t2 c0_t3 c0_t4 c0_t5 c0_t6 c0_t7 c0_t8 c0_sense c0_store c0_swap c0_strobe
+ c0_dout vdd 0 loopcut
rc0_b0 0 c0_b0 1k
rc0_b1 0 c0_b1 1k
rc0_b2 0 c0_b2 1k
rc0_b3 0 c0_b3 1k
rc0_b4 0 c0_b4 1k
rc0_b5 0 c0_b5 1k
rc0_b6 0 c0_b6 1k
rc0_b7 0 c0_b7 1k
rc0_b8 0 c0_b8 1k
rc0_b9 0 c0_b9 1k
rc0_b10 0 c0_b10 1k
rc0_b11 0 c0_b11 1k
rc0_term 0 c0_term 1k
rc0_s0 0 c0_s0 1k
rc0_s1 0 c0_s1 1k
rc0_s2 0 c0_s2 1k
rc0_s3 0 c0_s3 1k
rc0_s4 0 c0_s4 1k
rc0_s5 0 c0_s5 1k
rc0_s6 0 c0_s6 1k
rc0_s7 0 c0_s7 1k
rc0_s8 0 c0_s8 1k
rc0_s9 logic_high c0_s9 1k
rc0_t0 0 c0_t0 1k
rc0_t1 0 c0_t1 1k
rc0_t2 0 c0_t2 1k
rc0_t3 0 c0_t3 1k
rc0_t4 0 c0_t4 1k
rc0_t5 0 c0_t5 1k
rc0_t6 0 c0_t6 1k
rc0_t7 0 c0_t7 1k
rc0_t8 logic_high c0_t8 1k
rc0_sense 0 c0_sense 1k
rc0_store logic_high c0_store 1k
rc0_swap 0 c0_swap 1k
rc0_strobe 0 c0_strobe 1k
xload_c0_p c0_out_p 0 cap_cmim w=57.7u l=57.7u
xload_c0_n c0_out_n 0 cap_cmim w=57.7u l=57.7u

* code 2048
rreference1 vcm_source c1_vcm 1k
ireference1 vdd c1_ibias 10u
xc1 c1_out_p c1_out_n c1_vcm c1_ibias
+ c1_b0 c1_b1 c1_b2 c1_b3 c1_b4 c1_b5 c1_b6 c1_b7 c1_b8 c1_b9 c1_b10 c1_b11
+ c1_term c1_s0 c1_s1 c1_s2 c1_s3 c1_s4 c1_s5 c1_s6 c1_s7 c1_s8 c1_s9 c1_t0
+ c1_t1 c1_t2 c1_t3 c1_t4 c1_t5 c1_t6 c1_t7 c1_t8 c1_sense c1_store c1_swap c1_strobe
+ c1_dout vdd 0 loopcut
rc1_b0 0 c1_b0 1k
rc1_b1 0 c1_b1 1k
rc1_b2 0 c1_b2 1k
rc1_b3 0 c1_b3 1k
rc1_b4 0 c1_b4 1k
rc1_b5 0 c1_b5 1k
rc1_b6 0 c1_b6 1k
rc1_b7 0 c1_b7 1k
rc1_b8 0 c1_b8 1k
rc1_b9 0 c1_b9 1k
rc1_b10 0 c1_b10 1k
rc1_b11 logic_high c1_b11 1k
rc1_term 0 c1_term 1k
rc1_s0 0 c1_s0 1k
rc1_s1 0 c1_s1 1k
rc1_s2 0 c1_s2 1k
rc1_s3 0 c1_s3 1k
rc1_s4 0 c1_s4 1k
rc1_s5 0 c1_s5 1k
rc1_s6 0 c1_s6 1k
rc1_s7 0 c1_s7 1k
rc1_s8 0 c1_s8 1k
rc1_s9 logic_high c1_s9 1k
rc1_t0 0 c1_t0 1k
rc1_t1 0 c1_t1 1k
rc1_t2 0 c1_t2 1k
rc1_t3 0 c1_t3 1k
rc1_t4 0 c1_t4 1k
rc1_t5 0 c1_t5 1k
rc1_t6 0 c1_t6 1k
rc1_t7 0 c1_t7 1k
rc1_t8 logic_high c1_t8 1k
rc1_sense 0 c1_sense 1k
rc1_store logic_high c1_store 1k
rc1_swap 0 c1_swap 1k
rc1_strobe 0 c1_strobe 1k
xload_c1_p c1_out_p 0 cap_cmim w=57.7u l=57.7u
xload_c1_n c1_out_n 0 cap_cmim w=57.7u l=57.7u

* code 4095
rreference2 vcm_source c2_vcm 1k
ireference2 vdd c2_ibias 10u
xc2 c2_out_p c2_out_n c2_vcm c2_ibias
+ c2_b0 c2_b1 c2_b2 c2_b3 c2_b4 c2_b5 c2_b6 c2_b7 c2_b8 c2_b9 c2_b10 c2_b11
+ c2_term c2_s0 c2_s1 c2_s2 c2_s3 c2_s4 c2_s5 c2_s6 c2_s7 c2_s8 c2_s9 c2_t0
+ c2_t1 c2_t2 c2_t3 c2_t4 c2_t5 c2_t6 c2_t7 c2_t8 c2_sense c2_store c2_swap c2_strobe
+ c2_dout vdd 0 loopcut
rc2_b0 logic_high c2_b0 1k
rc2_b1 logic_high c2_b1 1k
rc2_b2 logic_high c2_b2 1k
rc2_b3 logic_high c2_b3 1k
rc2_b4 logic_high c2_b4 1k
rc2_b5 logic_high c2_b5 1k
rc2_b6 logic_high c2_b6 1k
rc2_b7 logic_high c2_b7 1k
rc2_b8 logic_high c2_b8 1k
rc2_b9 logic_high c2_b9 1k
rc2_b10 logic_high c2_b10 1k
rc2_b11 logic_high c2_b11 1k
rc2_term 0 c2_term 1k
rc2_s0 0 c2_s0 1k
rc2_s1 0 c2_s1 1k
rc2_s2 0 c2_s2 1k
rc2_s3 0 c2_s3 1k
rc2_s4 0 c2_s4 1k
rc2_s5 0 c2_s5 1k
rc2_s6 0 c2_s6 1k
rc2_s7 0 c2_s7 1k
rc2_s8 0 c2_s8 1k
rc2_s9 logic_high c2_s9 1k
rc2_t0 0 c2_t0 1k
rc2_t1 0 c2_t1 1k
rc2_t2 0 c2_t2 1k
rc2_t3 0 c2_t3 1k
rc2_t4 0 c2_t4 1k
rc2_t5 0 c2_t5 1k
rc2_t6 0 c2_t6 1k
rc2_t7 0 c2_t7 1k
rc2_t8 logic_high c2_t8 1k
rc2_sense 0 c2_sense 1k
rc2_store logic_high c2_store 1k
rc2_swap 0 c2_swap 1k
rc2_strobe 0 c2_strobe 1k
xload_c2_p c2_out_p 0 cap_cmim w=57.7u l=57.7u
xload_c2_n c2_out_n 0 cap_cmim w=57.7u l=57.7u

* starting guesses, because gmin and source stepping fail on this circuit
.nodeset v(c0_out_p)=0.295 v(c0_out_n)=0.788 v(xc0.sum_p)=0.295 v(xc0.sum_n)=0.295
+ v(xc0.ota_in_p)=0.295 v(xc0.ota_in_n)=0.295 v(xc0.xota.o1a)=0.65 v(xc0.xota.o1b)=0.65
+ v(xc0.xota.fa)=0.27 v(xc0.xota.fb)=0.27 v(xc0.xota.tail)=0.67 v(xc0.xota.cms)=0.54
.nodeset v(c1_out_p)=0.539 v(c1_out_n)=0.539 v(xc1.sum_p)=0.295 v(xc1.sum_n)=0.295
+ v(xc1.ota_in_p)=0.295 v(xc1.ota_in_n)=0.295 v(xc1.xota.o1a)=0.65 v(xc1.xota.o1b)=0.65
+ v(xc1.xota.fa)=0.27 v(xc1.xota.fb)=0.27 v(xc1.xota.tail)=0.67 v(xc1.xota.cms)=0.54
.nodeset v(c2_out_p)=0.788 v(c2_out_n)=0.295 v(xc2.sum_p)=0.295 v(xc2.sum_n)=0.295
+ v(xc2.ota_in_p)=0.295 v(xc2.ota_in_n)=0.295 v(xc2.xota.o1a)=0.65 v(xc2.xota.o1b)=0.65
+ v(xc2.xota.fa)=0.27 v(xc2.xota.fb)=0.27 v(xc2.xota.tail)=0.67 v(xc2.xota.cms)=0.54

.options reltol=1e-4 method=gear itl1=1000 gminsteps=200
.control
save all
* differential voltage injection
alter @v.xc0.vinjp[acmag]=1
alter @v.xc0.vinjn[acmag]=1
alter @v.xc1.vinjp[acmag]=1
alter @v.xc1.vinjn[acmag]=1
alter @v.xc2.vinjp[acmag]=1
alter @v.xc2.vinjn[acmag]=1
ac dec 20 100 1g
echo "loop: differential voltage run done"

* differential current injection
alter @v.xc0.vinjp[acmag]=0
alter @v.xc0.vinjn[acmag]=0
alter @i.xc0.iinjp[acmag]=1
alter @i.xc0.iinjn[acmag]=1
alter @v.xc1.vinjp[acmag]=0
alter @v.xc1.vinjn[acmag]=0
alter @i.xc1.iinjp[acmag]=1
alter @i.xc1.iinjn[acmag]=1
alter @v.xc2.vinjp[acmag]=0
alter @v.xc2.vinjn[acmag]=0
alter @i.xc2.iinjp[acmag]=1
alter @i.xc2.iinjn[acmag]=1
ac dec 20 100 1g
echo "loop: differential current run done"

* common-mode voltage injection at the cmfb probe
alter @i.xc0.iinjp[acmag]=0
alter @i.xc0.iinjn[acmag]=0
alter @v.xc0.xota.vprobe_cm[acmag]=1
alter @i.xc1.iinjp[acmag]=0
alter @i.xc1.iinjn[acmag]=0
alter @v.xc1.xota.vprobe_cm[acmag]=1
alter @i.xc2.iinjp[acmag]=0
alter @i.xc2.iinjn[acmag]=0
alter @v.xc2.xota.vprobe_cm[acmag]=1
ac dec 20 100 1g
echo "loop: common-mode voltage run done"

* common-mode current injection
alter @v.xc0.xota.vprobe_cm[acmag]=0
alter @i.xc0.iinjc[acmag]=1
alter @v.xc1.xota.vprobe_cm[acmag]=0
alter @i.xc1.iinjc[acmag]=1
alter @v.xc2.xota.vprobe_cm[acmag]=0
alter @i.xc2.iinjc[acmag]=1
ac dec 20 100 1g
echo "loop: common-mode current run done"

* Tian's loop gain and margins for each code
let gain_worst = 1000
* code 0
let tv = -(ac1.v(xc0.sum_p) - ac1.v(xc0.sum_n)) / (ac1.v(xc0.ota_in_n) - ac1.v(xc0.ota_in_p))
let ia = (ac2.i(v.xc0.vinjp) + ac2.i(v.xc0.vinjn)) / 2
let ti = -ia / (1 + ia)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tvc = -ac3.v(xc0.xota.cms) / ac3.v(xc0.xota.cmg)
let iac = ac4.i(v.xc0.xota.vprobe_cm)
let tic = -iac / (1 + iac)
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let aol = (ac1.v(c0_out_p) - ac1.v(c0_out_n)) / (ac1.v(xc0.ota_in_p) - ac1.v(xc0.ota_in_n))
let mag_dm0 = db(tdm)
let mag_cm0 = db(tcm)
let ph_dm0 = 180 + 180 / pi * cph(tdm)
let ph_cm0 = 180 + 180 / pi * cph(tcm)
meas ac ugf_dm0 when mag_dm0=0
meas ac pm_dm0 find ph_dm0 at=ugf_dm0
meas ac ugf_cm0 when mag_cm0=0
meas ac pm_cm0 find ph_cm0 at=ugf_cm0
let gain0 = db(mag(aol[0]))
let ugf_dm_mhz = ugf_dm0 / 1e6
let ugf_cm_mhz = ugf_cm0 / 1e6
echo "code 0"
echo "pm_dm_deg = $&pm_dm0"
echo "pm_cm_deg = $&pm_cm0"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "open_loop_gain_code0_db = $&gain0"
if gain0 lt gain_worst
  let gain_worst = gain0
end
* code 2048
let tv = -(ac1.v(xc1.sum_p) - ac1.v(xc1.sum_n)) / (ac1.v(xc1.ota_in_n) - ac1.v(xc1.ota_in_p))
let ia = (ac2.i(v.xc1.vinjp) + ac2.i(v.xc1.vinjn)) / 2
let ti = -ia / (1 + ia)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tvc = -ac3.v(xc1.xota.cms) / ac3.v(xc1.xota.cmg)
let iac = ac4.i(v.xc1.xota.vprobe_cm)
let tic = -iac / (1 + iac)
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let aol = (ac1.v(c1_out_p) - ac1.v(c1_out_n)) / (ac1.v(xc1.ota_in_p) - ac1.v(xc1.ota_in_n))
let mag_dm1 = db(tdm)
let mag_cm1 = db(tcm)
let ph_dm1 = 180 + 180 / pi * cph(tdm)
let ph_cm1 = 180 + 180 / pi * cph(tcm)
meas ac ugf_dm1 when mag_dm1=0
meas ac pm_dm1 find ph_dm1 at=ugf_dm1
meas ac ugf_cm1 when mag_cm1=0
meas ac pm_cm1 find ph_cm1 at=ugf_cm1
let gain1 = db(mag(aol[0]))
let ugf_dm_mhz = ugf_dm1 / 1e6
let ugf_cm_mhz = ugf_cm1 / 1e6
echo "code 2048"
echo "pm_dm_deg = $&pm_dm1"
echo "pm_cm_deg = $&pm_cm1"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "open_loop_gain_code2048_db = $&gain1"
if gain1 lt gain_worst
  let gain_worst = gain1
end
* code 4095
let tv = -(ac1.v(xc2.sum_p) - ac1.v(xc2.sum_n)) / (ac1.v(xc2.ota_in_n) - ac1.v(xc2.ota_in_p))
let ia = (ac2.i(v.xc2.vinjp) + ac2.i(v.xc2.vinjn)) / 2
let ti = -ia / (1 + ia)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tvc = -ac3.v(xc2.xota.cms) / ac3.v(xc2.xota.cmg)
let iac = ac4.i(v.xc2.xota.vprobe_cm)
let tic = -iac / (1 + iac)
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let aol = (ac1.v(c2_out_p) - ac1.v(c2_out_n)) / (ac1.v(xc2.ota_in_p) - ac1.v(xc2.ota_in_n))
let mag_dm2 = db(tdm)
let mag_cm2 = db(tcm)
let ph_dm2 = 180 + 180 / pi * cph(tdm)
let ph_cm2 = 180 + 180 / pi * cph(tcm)
meas ac ugf_dm2 when mag_dm2=0
meas ac pm_dm2 find ph_dm2 at=ugf_dm2
meas ac ugf_cm2 when mag_cm2=0
meas ac pm_cm2 find ph_cm2 at=ugf_cm2
let gain2 = db(mag(aol[0]))
let ugf_dm_mhz = ugf_dm2 / 1e6
let ugf_cm_mhz = ugf_cm2 / 1e6
echo "code 4095"
echo "pm_dm_deg = $&pm_dm2"
echo "pm_cm_deg = $&pm_cm2"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "open_loop_gain_code4095_db = $&gain2"
if gain2 lt gain_worst
  let gain_worst = gain2
end

echo "dc_gain_db = $&gain_worst"
.endc
.end
