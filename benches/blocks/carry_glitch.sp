Flecal bit-11 carry glitch at the sequencer's timing

.include spice/flecal.spice

* supply ramp, references and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vhigh logic_high 0 pwl(0 0 1u {vdd})
vreference vcm_source 0 pwl(0 0 1u 0.55)
rreference vcm_source vcm 1k
ireference vdd ibias pwl(0 0 1u 10u)

* state B (2047, termination on sum_p) and state A (2048) on clock edges
* store until 9 us, move to A at 9.25 us, strobe at 10.75 us, back to B at 11 us;
* the second comparison stores from 11 to 12.5 us, moves at 12.75 us, strobes at 14.25 us
vstate_a state_a 0 pwl(0 0 9.25u 0 9.2502u {vdd} 11u {vdd} 11.0002u 0 12.75u 0 12.7502u {vdd} 14.5u {vdd} 14.5002u 0)
vstate_b state_b 0 pwl(0 0 1u {vdd} 9.25u {vdd} 9.2502u 0 11u 0 11.0002u {vdd} 12.75u {vdd} 12.7502u 0 14.5u 0 14.5002u {vdd})
vstore store_source 0 pwl(0 0 1u {vdd} 9u {vdd} 9.0002u 0 11u 0 11.0002u {vdd} 12.5u {vdd} 12.5002u 0 14.5u 0 14.5002u {vdd})
vstrobe strobe_source 0 pwl(0 0 10.75u 0 10.7502u {vdd} 11u {vdd} 11.0002u 0 14.25u 0 14.2502u {vdd} 14.5u {vdd} 14.5002u 0)

xdut out_p out_n vcm ibias
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ term s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 sense store swap strobe
+ dout vdd 0 flecal
rb0 state_b b0 1k
rb1 state_b b1 1k
rb2 state_b b2 1k
rb3 state_b b3 1k
rb4 state_b b4 1k
rb5 state_b b5 1k
rb6 state_b b6 1k
rb7 state_b b7 1k
rb8 state_b b8 1k
rb9 state_b b9 1k
rb10 state_b b10 1k
rb11 state_a b11 1k
rterm state_b term 1k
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
rstore store_source store 1k
rswap 0 swap 1k
rstrobe strobe_source strobe 1k
xload_p out_p 0 cap_cmim w=57.7u l=57.7u
xload_n out_n 0 cap_cmim w=57.7u l=57.7u
xdout_load dout 0 cparasitic c=20f

.options reltol=1e-4 vntol=1e-7 method=gear
.control
save out_p out_n xdut.sum_p xdut.sum_n xdut.xcomp.top_p xdut.xcomp.top_n
+ xdut.xcomp.o1p xdut.xcomp.o1n xdut.xcomp.o2p xdut.xcomp.o2n dout
tran 1n 14.5u 0 5n uic
echo "carry_glitch: transient done"
rusage totiter tranpoints
let vd = v(out_p) - v(out_n)
let vs = v(xdut.sum_p) - v(xdut.sum_n)
let vc = v(out_p) + v(out_n)
let vt = v(xdut.xcomp.top_p) - v(xdut.xcomp.top_n)
meas tran vd_end find vd at=14.24u
meas tran vs_end find vs at=14.24u
meas tran vc_end find vc at=14.24u
meas tran vd_b find vd at=12.49u
let glitch = vd - vd_end
let glitch_s = vs - vs_end
let glitch_c = (vc - vc_end)/2
let lag = vt - vd
meas tran glitch_max max glitch from=12.75u to=14.24u
meas tran glitch_min min glitch from=12.75u to=14.24u
meas tran sum_max max glitch_s from=12.75u to=14.24u
meas tran sum_min min glitch_s from=12.75u to=14.24u
meas tran cm_max max glitch_c from=12.75u to=14.24u
meas tran cm_min min glitch_c from=12.75u to=14.24u
meas tran glitch_area integ glitch from=12.75u to=14.24u
meas tran residue_250 find glitch at=13.0u
meas tran residue_500 find glitch at=13.25u
meas tran residue_1000 find glitch at=13.75u
meas tran residue_1400 find glitch at=14.15u
meas tran lag_store find lag at=12.49u
meas tran lag_strobe find lag at=14.24u
let step_lsb = (vd_end - vd_b)/240e-6
let peak_mv = max(abs(glitch_max), abs(glitch_min))*1e3
let sum_peak_mv = max(abs(sum_max), abs(sum_min))*1e3
let cm_peak_mv = max(abs(cm_max), abs(cm_min))*1e3
let area_uvus = glitch_area*1e12
let r250 = residue_250*1e6
let r500 = residue_500*1e6
let r1000 = residue_1000*1e6
let r1400 = residue_1400*1e6
let lag_store_uv = lag_store*1e6
let lag_strobe_uv = lag_strobe*1e6
echo "step_lsb = $&step_lsb"
echo "glitch_peak_mv = $&peak_mv"
echo "glitch_area_uvus = $&area_uvus"
echo "sum_peak_mv = $&sum_peak_mv"
echo "cm_peak_mv = $&cm_peak_mv"
echo "residue_uv at 0.25, 0.5, 1.0, 1.4 us = $&r250 $&r500 $&r1000 $&r1400"
echo "comparator input less the output at the store end and the strobe, uV = $&lag_store_uv $&lag_strobe_uv"
let o1 = v(xdut.xcomp.o1p) - v(xdut.xcomp.o1n)
let o2 = v(xdut.xcomp.o2p) - v(xdut.xcomp.o2n)
meas tran o1_max max o1 from=12.75u to=14.24u
meas tran o1_min min o1 from=12.75u to=14.24u
meas tran o2_max max o2 from=12.75u to=14.24u
meas tran o2_min min o2 from=12.75u to=14.24u
meas tran o1_end find o1 at=14.24u
meas tran o2_end find o2 at=14.24u
echo "preamp o1 min max end = $&o1_min $&o1_max $&o1_end"
echo "preamp o2 min max end = $&o2_min $&o2_max $&o2_end"
linearize glitch lag o1 o2
wrdata carry_glitch.txt glitch lag o1 o2
.endc
.end
