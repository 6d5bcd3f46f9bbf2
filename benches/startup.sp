Flecal start-up from either rail

.include spice/flecal.spice

* supply, references and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vhigh logic_high 0 pwl(0 0 1u {vdd})
vreference vcm_source 0 pwl(0 0 1u 0.55)

* reset state of the sequencer: code 2048, sub-ladder 512, trim 256

* outputs start at vdd
rreference_a vcm_source a_vcm 1k
ireference_a vdd a_ibias pwl(0 0 1u 10u)
xa a_out_p a_out_n a_vcm a_ibias
+ a_b0 a_b1 a_b2 a_b3 a_b4 a_b5 a_b6 a_b7 a_b8 a_b9 a_b10 a_b11
+ a_term a_s0 a_s1 a_s2 a_s3 a_s4 a_s5 a_s6 a_s7 a_s8 a_s9 a_t0
+ a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_t7 a_t8 a_sense a_store a_swap a_strobe
+ a_dout vdd 0 flecal
ra_b0 0 a_b0 1k
ra_b1 0 a_b1 1k
ra_b2 0 a_b2 1k
ra_b3 0 a_b3 1k
ra_b4 0 a_b4 1k
ra_b5 0 a_b5 1k
ra_b6 0 a_b6 1k
ra_b7 0 a_b7 1k
ra_b8 0 a_b8 1k
ra_b9 0 a_b9 1k
ra_b10 0 a_b10 1k
ra_b11 logic_high a_b11 1k
ra_term 0 a_term 1k
ra_s0 0 a_s0 1k
ra_s1 0 a_s1 1k
ra_s2 0 a_s2 1k
ra_s3 0 a_s3 1k
ra_s4 0 a_s4 1k
ra_s5 0 a_s5 1k
ra_s6 0 a_s6 1k
ra_s7 0 a_s7 1k
ra_s8 0 a_s8 1k
ra_s9 logic_high a_s9 1k
ra_t0 0 a_t0 1k
ra_t1 0 a_t1 1k
ra_t2 0 a_t2 1k
ra_t3 0 a_t3 1k
ra_t4 0 a_t4 1k
ra_t5 0 a_t5 1k
ra_t6 0 a_t6 1k
ra_t7 0 a_t7 1k
ra_t8 logic_high a_t8 1k
ra_sense 0 a_sense 1k
ra_store 0 a_store 1k
ra_swap 0 a_swap 1k
ra_strobe 0 a_strobe 1k
xload_a_p a_out_p 0 cap_cmim w=57.7u l=57.7u
xload_a_n a_out_n 0 cap_cmim w=57.7u l=57.7u

* outputs start at vss
rreference_b vcm_source b_vcm 1k
ireference_b vdd b_ibias pwl(0 0 1u 10u)
xb b_out_p b_out_n b_vcm b_ibias
+ b_b0 b_b1 b_b2 b_b3 b_b4 b_b5 b_b6 b_b7 b_b8 b_b9 b_b10 b_b11
+ b_term b_s0 b_s1 b_s2 b_s3 b_s4 b_s5 b_s6 b_s7 b_s8 b_s9 b_t0
+ b_t1 b_t2 b_t3 b_t4 b_t5 b_t6 b_t7 b_t8 b_sense b_store b_swap b_strobe
+ b_dout vdd 0 flecal
rb_b0 0 b_b0 1k
rb_b1 0 b_b1 1k
rb_b2 0 b_b2 1k
rb_b3 0 b_b3 1k
rb_b4 0 b_b4 1k
rb_b5 0 b_b5 1k
rb_b6 0 b_b6 1k
rb_b7 0 b_b7 1k
rb_b8 0 b_b8 1k
rb_b9 0 b_b9 1k
rb_b10 0 b_b10 1k
rb_b11 logic_high b_b11 1k
rb_term 0 b_term 1k
rb_s0 0 b_s0 1k
rb_s1 0 b_s1 1k
rb_s2 0 b_s2 1k
rb_s3 0 b_s3 1k
rb_s4 0 b_s4 1k
rb_s5 0 b_s5 1k
rb_s6 0 b_s6 1k
rb_s7 0 b_s7 1k
rb_s8 0 b_s8 1k
rb_s9 logic_high b_s9 1k
rb_t0 0 b_t0 1k
rb_t1 0 b_t1 1k
rb_t2 0 b_t2 1k
rb_t3 0 b_t3 1k
rb_t4 0 b_t4 1k
rb_t5 0 b_t5 1k
rb_t6 0 b_t6 1k
rb_t7 0 b_t7 1k
rb_t8 logic_high b_t8 1k
rb_sense 0 b_sense 1k
rb_store 0 b_store 1k
rb_swap 0 b_swap 1k
rb_strobe 0 b_strobe 1k
xload_b_p b_out_p 0 cap_cmim w=57.7u l=57.7u
xload_b_n b_out_n 0 cap_cmim w=57.7u l=57.7u

.ic v(a_out_p)={vdd} v(a_out_n)={vdd} v(b_out_p)=0 v(b_out_n)=0
.options reltol=1e-4 method=gear
.control
save a_out_p a_out_n b_out_p b_out_n
tran 2n 30u 0 10n
echo "startup: transient done"
let worst = 0

* start from vdd
let settle_a = 0
meas tran final_ap find v(a_out_p) at=29.9u
let error_ap = abs(v(a_out_p) - final_ap)
meas tran start_error_ap find error_ap at=1u
if start_error_ap gt 0.005
  meas tran t_ap when error_ap=0.005 cross=last from=1u to=29.9u
  let time_ap = (t_ap - 1u) * 1e6
  if time_ap gt settle_a
    let settle_a = time_ap
  end
end
meas tran final_an find v(a_out_n) at=29.9u
let error_an = abs(v(a_out_n) - final_an)
meas tran start_error_an find error_an at=1u
if start_error_an gt 0.005
  meas tran t_an when error_an=0.005 cross=last from=1u to=29.9u
  let time_an = (t_an - 1u) * 1e6
  if time_an gt settle_a
    let settle_a = time_an
  end
end
echo "settle_from_vdd_us = $&settle_a"
if settle_a gt worst
  let worst = settle_a
end

* start from vss
let settle_b = 0
meas tran final_bp find v(b_out_p) at=29.9u
let error_bp = abs(v(b_out_p) - final_bp)
meas tran start_error_bp find error_bp at=1u
if start_error_bp gt 0.005
  meas tran t_bp when error_bp=0.005 cross=last from=1u to=29.9u
  let time_bp = (t_bp - 1u) * 1e6
  if time_bp gt settle_b
    let settle_b = time_bp
  end
end
meas tran final_bn find v(b_out_n) at=29.9u
let error_bn = abs(v(b_out_n) - final_bn)
meas tran start_error_bn find error_bn at=1u
if start_error_bn gt 0.005
  meas tran t_bn when error_bn=0.005 cross=last from=1u to=29.9u
  let time_bn = (t_bn - 1u) * 1e6
  if time_bn gt settle_b
    let settle_b = time_bn
  end
end
echo "settle_from_vss_us = $&settle_b"
if settle_b gt worst
  let worst = settle_b
end
echo "settle_us = $&worst"
echo "out_p_final_v = $&final_bp"
echo "out_n_final_v = $&final_bn"
.endc
.end
