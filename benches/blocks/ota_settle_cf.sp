OTA settling with lead capacitors across Rf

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
xlead_p out_p sum_p cap_cmim w=36.5u l=36.5u
xlead_n out_n sum_n cap_cmim w=36.5u l=36.5u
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
vcode code_source 0 pwl(0 0 1u 0 1.0002u {vdd} 5u {vdd} 5.0002u 0)
rreference vcm_source vcm 1k
ireference vdd ibias 10u

* circuit, code bits stepped together, sub-ladder 512, trim 256
xdut out_p out_n vcm ibias
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ term s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 sense store swap strobe
+ dout vdd 0 loopcut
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
save out_p out_n xdut.xota.o1a xdut.xota.fa xdut.xota.gba xdut.xota.nsg xdut.sum_p
tran 1n 9u 0 2n
echo "settle: transient done"
let vd = v(out_p) - v(out_n)
meas tran v_high find vd at=4.95u
meas tran v_low find vd at=8.95u
let lsb = (v_high - v_low) / 4095
let tolerance = lsb / 2
let lsb_uv = lsb * 1e6
echo "lsb_uv = $&lsb_uv"

* last exit from the 0.5 LSB band after each edge
let error_up = abs(vd - v_high)
let error_down = abs(vd - v_low)
meas tran e0 find error_up at=1.3u
meas tran e1 find error_up at=1.5u
meas tran e2 find error_up at=2.0u
meas tran e3 find error_up at=2.5u
meas tran e4 find error_up at=3.0u
meas tran e5 find error_up at=3.5u
meas tran e6 find error_up at=4.0u
meas tran e7 find error_up at=4.5u
meas tran fa0 find v(xdut.xota.fa) at=0.9u
meas tran fa1 find v(xdut.xota.fa) at=1.5u
meas tran fa2 find v(xdut.xota.fa) at=2.5u
meas tran fa3 find v(xdut.xota.fa) at=4.5u
meas tran gba0 find v(xdut.xota.gba) at=0.9u
meas tran gba1 find v(xdut.xota.gba) at=1.5u
meas tran gba2 find v(xdut.xota.gba) at=2.5u
meas tran gba3 find v(xdut.xota.gba) at=4.5u
meas tran nsg0 find v(xdut.xota.nsg) at=0.9u
meas tran nsg1 find v(xdut.xota.nsg) at=1.5u
meas tran nsg2 find v(xdut.xota.nsg) at=2.5u
meas tran nsg3 find v(xdut.xota.nsg) at=4.5u


meas tran t_up when error_up=tolerance cross=last from=1u to=4.95u
meas tran t_down when error_down=tolerance cross=last from=5u to=8.95u
let settle_up_us = (t_up - 1u) * 1e6
let settle_down_us = (t_down - 5u) * 1e6
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
let worst = settle_up_us
if settle_down_us gt worst
  let worst = settle_down_us
end
echo "settle_us = $&worst"
.endc
.end
