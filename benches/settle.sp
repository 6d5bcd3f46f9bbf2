Flecal full-scale settling

.include spice/flecal.spice

* supply ramp, references and bias
* The circuit starts from a ramp with every node at 0 V, because its operating point
* does not converge reliably.
vsupply vdd 0 pwl(0 0 1u {vdd})
vhigh logic_high 0 pwl(0 0 1u {vdd})
vreference vcm_source 0 pwl(0 0 1u 0.55)
vcode code_source 0 pwl(0 0 10u 0 10.0002u {vdd} 16u {vdd} 16.0002u 0)
rreference vcm_source vcm 1k
ireference vdd ibias pwl(0 0 1u 10u)

* circuit, code bits stepped together, sub-ladder 512, trim 256
xdut out_p out_n vcm ibias
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ term s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 sense store swap strobe
+ dout vdd 0 flecal
rb0 code_source b0 1k
rb1 code_source b1 1k
rb2 code_source b2 1k
rb3 code_source b3 1k
rb4 code_source b4 1k
rb5 code_source b5 1k
rb6 code_source b6 1k
rb7 code_source b7 1k
rb8 code_source b8 1k
rb9 code_source b9 1k
rb10 code_source b10 1k
rb11 code_source b11 1k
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
rstore 0 store 1k
rswap 0 swap 1k
rstrobe 0 strobe 1k
xload_p out_p 0 cap_cmim w=57.7u l=57.7u
xload_n out_n 0 cap_cmim w=57.7u l=57.7u

.options reltol=1e-5 vntol=1e-7 abstol=1e-12 method=gear
.control
save out_p out_n
tran 1n 22u 0 10n uic
echo "settle: transient done"
let vd = v(out_p) - v(out_n)
meas tran v_high find vd at=15.95u
meas tran v_low find vd at=21.95u
let lsb = (v_high - v_low) / 4095
let tolerance = lsb / 2
let lsb_uv = lsb * 1e6
echo "lsb_uv = $&lsb_uv"

* last exit from the 0.5 LSB band after each edge
let error_up = abs(vd - v_high)
let error_down = abs(vd - v_low)
meas tran t_up when error_up=tolerance cross=last from=10u to=15.95u
meas tran t_down when error_down=tolerance cross=last from=16u to=21.95u
let settle_up_us = (t_up - 10u) * 1e6
let settle_down_us = (t_down - 16u) * 1e6
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
let worst = settle_up_us
if settle_down_us gt worst
  let worst = settle_down_us
end
echo "settle_us = $&worst"

* keep the step for the datasheet plot
linearize vd
wrdata settle_wave.txt vd
.endc
.end
