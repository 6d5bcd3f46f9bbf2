Flecal loop gain

.include spice/flecal.spice

* code under test, set from the control section: code_high drives bit 11, code_low bits 0 to 10
.param code_high=0 code_low=0
.param code_span={(2048 * code_high + 2047 * code_low) / 4095}

* supply, references and bias
vsupply vdd 0 {vdd}
vhigh logic_high 0 {vdd}
vbits_high bits_high 0 {code_high * vdd}
vbits_low bits_low 0 {code_low * vdd}
vreference vcm_source 0 0.55
rreference vcm_source vcm 1k
ireference vdd ibias 10u

* circuit, sub-ladder 512, trim 256, comparator held in its store phase as load
xdut out_p out_n vcm ibias
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ term s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 sense store swap strobe
+ dout vdd 0 flecal
rb0 bits_low b0 1k
rb1 bits_low b1 1k
rb2 bits_low b2 1k
rb3 bits_low b3 1k
rb4 bits_low b4 1k
rb5 bits_low b5 1k
rb6 bits_low b6 1k
rb7 bits_low b7 1k
rb8 bits_low b8 1k
rb9 bits_low b9 1k
rb10 bits_low b10 1k
rb11 bits_high b11 1k
rterm 0 term 1k
rs0 0 s0 1k
rs1 0 s1 1k
rs2 0 s2 1k
rs3 0 s3 1k
rs4 0 s4 1k
rs5 0 s5 1k
rs6 0 s6 1k
rs7 0 s7 1k
rs8 0 s8 1k
rs9 logic_high s9 1k
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 0 t4 1k
rt5 0 t5 1k
rt6 0 t6 1k
rt7 0 t7 1k
rt8 logic_high t8 1k
rsense 0 sense 1k
rstore logic_high store 1k
rswap 0 swap 1k
rstrobe 0 strobe 1k
xload_p out_p 0 cap_cmim w=57.7u l=57.7u
xload_n out_n 0 cap_cmim w=57.7u l=57.7u

* current injection at the OTA's input probes and at the common-mode probe
iinject_p 0 xdut.xota.gate_p dc 0 ac 0
iinject_n 0 xdut.xota.gate_n dc 0 ac 0
iinject_cm 0 xdut.xota.cmg dc 0 ac 0

* Starting guesses for the operating point, which Newton's method alone does not find at every
* corner. The outputs follow the code, and the OTA's inner nodes take their slow, typical and fast
* values from its operating points.
.func pick(slow, typical, fast) {vdd < 1.14 ? slow : (vdd > 1.26 ? fast : typical)}
.nodeset v(out_p)={0.555 - 0.25 * (1 - 2 * code_span)} v(out_n)={0.555 + 0.25 * (1 - 2 * code_span)}
+ v(xdut.sum_p)=0.3 v(xdut.sum_n)=0.3 v(xdut.xota.gate_p)=0.3 v(xdut.xota.gate_n)=0.3
+ v(xdut.xota.tail)={pick(0.754, 0.673, 0.585)}
+ v(xdut.xota.fa)={pick(0.350, 0.266, 0.189)} v(xdut.xota.fb)={pick(0.350, 0.266, 0.189)}
+ v(xdut.xota.o1a)={pick(0.469, 0.641, 0.827) + 0.02 * (1 - 2 * code_span)}
+ v(xdut.xota.o1b)={pick(0.469, 0.641, 0.827) - 0.02 * (1 - 2 * code_span)}
+ v(xdut.xota.ta)={pick(0.836, 0.953, 1.078)} v(xdut.xota.tb)={pick(0.836, 0.953, 1.078)}
+ v(xdut.xota.gba)={pick(0.757, 0.587, 0.426)} v(xdut.xota.gbb)={pick(0.757, 0.587, 0.426)}
+ v(xdut.xota.pb)={pick(0.524, 0.703, 0.893)} v(xdut.xota.pcb)={pick(0.260, 0.437, 0.634)}
+ v(xdut.xota.cmz)={pick(0.373, 0.307, 0.244)} v(xdut.xota.cms)=0.555 v(xdut.xota.cmg)=0.555
+ v(xdut.xota.pcm)={pick(0.545, 0.720, 0.910)} v(xdut.xota.pcr)={pick(0.545, 0.720, 0.910)}
+ v(xdut.xota.cmt)={pick(0.071, 0.106, 0.141)} v(xdut.xota.ci)={pick(0.446, 0.639, 0.844)}
+ v(xdut.xota.cib)={pick(0.492, 0.661, 0.844)} v(xdut.xota.xs)={pick(0.404, 0.355, 0.309)}
+ v(xdut.xota.nsg)={pick(0.347, 0.278, 0.213)} v(xdut.xota.vtr)={pick(0.584, 0.770, 0.967)}
+ v(xdut.xota.trm)={pick(0.352, 0.285, 0.221)}
* The leg drivers are cross-coupled NAND pairs and the comparator's output latch has a metastable
* point, so their states are given too. Without them the slow corner needs the transient fallback.
.nodeset v(xdut.g_p0)={code_low * vdd} v(xdut.g_n0)={vdd - code_low * vdd}
+ v(xdut.g_p1)={code_low * vdd} v(xdut.g_n1)={vdd - code_low * vdd}
+ v(xdut.g_p2)={code_low * vdd} v(xdut.g_n2)={vdd - code_low * vdd}
+ v(xdut.g_p3)={code_low * vdd} v(xdut.g_n3)={vdd - code_low * vdd}
+ v(xdut.g_p4)={code_low * vdd} v(xdut.g_n4)={vdd - code_low * vdd}
+ v(xdut.g_p5)={code_low * vdd} v(xdut.g_n5)={vdd - code_low * vdd}
+ v(xdut.g_p6)={code_low * vdd} v(xdut.g_n6)={vdd - code_low * vdd}
+ v(xdut.g_p7)={code_low * vdd} v(xdut.g_n7)={vdd - code_low * vdd}
+ v(xdut.g_p8)={code_low * vdd} v(xdut.g_n8)={vdd - code_low * vdd}
+ v(xdut.g_p9)={code_low * vdd} v(xdut.g_n9)={vdd - code_low * vdd}
+ v(xdut.g_p10)={code_low * vdd} v(xdut.g_n10)={vdd - code_low * vdd}
+ v(xdut.g_p11)={code_high * vdd} v(xdut.g_n11)={vdd - code_high * vdd}
+ v(xdut.g_p12)=0 v(xdut.g_n12)={vdd}
.nodeset v(xdut.xsub.g_n0)={vdd} v(xdut.xsub.g_n1)={vdd}
+ v(xdut.xsub.g_n2)={vdd} v(xdut.xsub.g_n3)={vdd}
+ v(xdut.xsub.g_n4)={vdd} v(xdut.xsub.g_n5)={vdd}
+ v(xdut.xsub.g_n6)={vdd} v(xdut.xsub.g_n7)={vdd}
+ v(xdut.xsub.g_n8)={vdd} v(xdut.xsub.g_n9)=0
.nodeset v(xdut.xdrive6.mid_p)=0 v(xdut.xdrive6.mid_n)=0 v(xdut.xdrive7.mid_p)=0 v(xdut.xdrive7.mid_n)=0
+ v(xdut.xdrive8.mid_p)=0 v(xdut.xdrive8.mid_n)=0 v(xdut.xdrive9.mid_p)=0 v(xdut.xdrive9.mid_n)=0
+ v(xdut.xdrive10.mid_p)=0 v(xdut.xdrive10.mid_n)=0 v(xdut.xdrive11.mid_p)=0 v(xdut.xdrive11.mid_n)=0
.nodeset v(xdut.xcomp.q)=0 v(xdut.xcomp.q_b)={vdd} v(xdut.xcomp.lq_p)={vdd} v(xdut.xcomp.lq_n)={vdd}
+ v(xdut.xcomp.xb_p)={vdd} v(xdut.xcomp.xb_n)={vdd} v(xdut.xcomp.di_p)=0 v(xdut.xcomp.di_n)=0
+ v(xdut.xcomp.down)=0 v(xdut.xcomp.up)=0 v(dout)=0
* The comparator's preamplifier sits at its reset level in the store phase, and its control
* buffers at the rails. Without these the operating point needs gmin stepping at every run.
.nodeset v(xdut.xcomp.vref)={pick(0.356, 0.349, 0.334)} v(xdut.xcomp.nbias)={pick(0.410, 0.348, 0.290)}
+ v(xdut.xcomp.g1p)={pick(0.356, 0.349, 0.334)} v(xdut.xcomp.g1n)={pick(0.356, 0.349, 0.334)}
+ v(xdut.xcomp.g2p)={pick(0.356, 0.349, 0.334)} v(xdut.xcomp.g2n)={pick(0.356, 0.349, 0.334)}
+ v(xdut.xcomp.lat_p)={pick(0.356, 0.349, 0.334)} v(xdut.xcomp.lat_n)={pick(0.356, 0.349, 0.334)}
+ v(xdut.xcomp.o1p)={pick(0.256, 0.285, 0.283)} v(xdut.xcomp.o1n)={pick(0.256, 0.285, 0.283)}
+ v(xdut.xcomp.o2p)={pick(0.344, 0.345, 0.326)} v(xdut.xcomp.o2n)={pick(0.344, 0.345, 0.326)}
+ v(xdut.xcomp.sense_b)={vdd} v(xdut.xcomp.store_b)=0 v(xdut.xcomp.strobe_b)={vdd} v(xdut.xcomp.swap_b)={vdd}
+ v(xdut.xcomp.reset)={vdd} v(xdut.xcomp.xsr_q.mid)={vdd} v(xdut.xcomp.xsr_qb.mid)={vdd}
* The comparator's input gates have their wells on the signal, so its input nodes follow the outputs.
.nodeset v(xdut.xcomp.pick_p)={0.555 - 0.25 * (1 - 2 * code_span)} v(xdut.xcomp.top_p)={0.555 - 0.25 * (1 - 2 * code_span)}
+ v(xdut.xcomp.pick_n)={0.555 + 0.25 * (1 - 2 * code_span)} v(xdut.xcomp.top_n)={0.555 + 0.25 * (1 - 2 * code_span)}

.options reltol=1e-4 method=gear itl1=500
.control
set pm_dm_worst = 1000
set pm_cm_worst = 1000
set gain_worst = 1000
foreach code 0 2048 4095

  * set the code and find its operating point
  if $code = 0
    alterparam code_high=0
    alterparam code_low=0
  end
  if $code = 2048
    alterparam code_high=1
    alterparam code_low=0
  end
  if $code = 4095
    alterparam code_high=1
    alterparam code_low=1
  end
  reset
  op
  let out_p_v = v(out_p)
  let out_n_v = v(out_n)
  echo "loop: code $code operating point, out_p $&out_p_v V, out_n $&out_n_v V"

  * Both probes are driven at once in opposite phase, which makes a differential injection.
  alter @v.xdut.xota.vprobe_n[acmag]=1
  alter @v.xdut.xota.vprobe_p[acmag]=-1
  ac dec 20 100 1g
  set run_v = $curplot
  alter @v.xdut.xota.vprobe_n[acmag]=0
  alter @v.xdut.xota.vprobe_p[acmag]=0
  alter @iinject_n[acmag]=1
  alter @iinject_p[acmag]=-1
  ac dec 20 100 1g
  set run_i = $curplot
  alter @iinject_n[acmag]=0
  alter @iinject_p[acmag]=0
  alter @v.xdut.xota.vprobe_cm[acmag]=1
  ac dec 20 100 1g
  set run_vc = $curplot
  alter @v.xdut.xota.vprobe_cm[acmag]=0
  alter @iinject_cm[acmag]=1
  ac dec 20 100 1g
  set run_ic = $curplot
  alter @iinject_cm[acmag]=0
  echo "loop: code $code ac runs done"

  * differential loop gain by Tian's method, sum_p feeds the OTA's in_n and sum_n its in_p
  let return_dm = {$run_v}.v(xdut.sum_p) - {$run_v}.v(xdut.sum_n)
  let forward_dm = {$run_v}.v(xdut.xota.gate_n) - {$run_v}.v(xdut.xota.gate_p)
  let tv = -return_dm / forward_dm
  let ia = ({$run_i}.i(v.xdut.xota.vprobe_n) - {$run_i}.i(v.xdut.xota.vprobe_p)) / 2
  let ti = -ia / (1 + ia)
  let tdm = (tv * ti - 1) / (tv + ti + 2)

  * common-mode loop gain
  let tvc = -{$run_vc}.v(xdut.xota.cms) / {$run_vc}.v(xdut.xota.cmg)
  let iac = {$run_ic}.i(v.xdut.xota.vprobe_cm)
  let tic = -iac / (1 + iac)
  let tcm = (tvc * tic - 1) / (tvc + tic + 2)

  * open-loop gain from the input pair's gates to the outputs, real load
  let aol = ({$run_v}.v(out_p) - {$run_v}.v(out_n)) / forward_dm

  * margins at the unity-gain frequencies, failing values unless the measures succeed
  let ugf_dm = 0
  let pm_dm = -1000
  let ugf_cm = 0
  let pm_cm = -1000
  let mag_dm = db(tdm)
  let mag_cm = db(tcm)
  let phase_dm = 180 + 180 / pi * cph(tdm)
  let phase_cm = 180 + 180 / pi * cph(tcm)
  meas ac ugf_dm when mag_dm=0
  meas ac pm_dm find phase_dm at=ugf_dm
  meas ac ugf_cm when mag_cm=0
  meas ac pm_cm find phase_cm at=ugf_cm
  let gain = db(mag(aol[0]))
  let loop_gain = db(mag(tdm[0]))
  let ugf_dm_mhz = ugf_dm / 1e6
  let ugf_cm_mhz = ugf_cm / 1e6
  wrdata loop_code{$code}.txt mag_dm phase_dm mag_cm phase_cm
  echo "pm_dm_code{$code}_deg = $&pm_dm"
  echo "pm_cm_code{$code}_deg = $&pm_cm"
  echo "ugf_dm_code{$code}_mhz = $&ugf_dm_mhz"
  echo "ugf_cm_code{$code}_mhz = $&ugf_cm_mhz"
  echo "dc_gain_code{$code}_db = $&gain"
  echo "loop_gain_code{$code}_db = $&loop_gain"

  * keep the worst code
  let worst = $pm_dm_worst
  if pm_dm lt worst
    set pm_dm_worst = "$&pm_dm"
  end
  let worst = $pm_cm_worst
  if pm_cm lt worst
    set pm_cm_worst = "$&pm_cm"
  end
  let worst = $gain_worst
  if gain lt worst
    set gain_worst = "$&gain"
  end
end

echo "pm_dm_deg = $pm_dm_worst"
echo "pm_cm_deg = $pm_cm_worst"
echo "dc_gain_db = $gain_worst"
.endc
.end
