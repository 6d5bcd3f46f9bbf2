* Flecal calibration testbench circuit

* supply ramp, references and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vreference vcm_source 0 pwl(0 0 1u 0.55)
rreference vcm_source vcm 1k
ireference vdd ibias pwl(0 0 1u 10u)

* reset released after the supply
vreset reset_source 0 pwl(0 0 4u 0 4.0002u {vdd})

* sequencer in Icarus, with its 4 MHz clock
abridge_in [reset_source dout] [rst_n comp] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
acosim [rst_n comp]
+ [d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_term
+  d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+  d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+  d_sense d_store d_swap d_strobe d_ready d_index4 d_index3 d_index2 d_index1 d_index0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./flecal_cosim.vvp"]

* logic outputs with standard-cell edges
abridge_out
+ [d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_term
+  d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+  d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+  d_sense d_store d_swap d_strobe d_ready d_index4 d_index3 d_index2 d_index1 d_index0]
+ [l_b11 l_b10 l_b9 l_b8 l_b7 l_b6 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_term
+  l_s9 l_s8 l_s7 l_s6 l_s5 l_s4 l_s3 l_s2 l_s1 l_s0
+  l_t8 l_t7 l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0
+  l_sense l_store l_swap l_strobe ready index4 index3 index2 index1 index0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

* source resistance of the logic drivers
rb0 l_b0 b0 1k
rb1 l_b1 b1 1k
rb2 l_b2 b2 1k
rb3 l_b3 b3 1k
rb4 l_b4 b4 1k
rb5 l_b5 b5 1k
rb6 l_b6 b6 1k
rb7 l_b7 b7 1k
rb8 l_b8 b8 1k
rb9 l_b9 b9 1k
rb10 l_b10 b10 1k
rb11 l_b11 b11 1k
rterm l_term term 1k
rs0 l_s0 s0 1k
rs1 l_s1 s1 1k
rs2 l_s2 s2 1k
rs3 l_s3 s3 1k
rs4 l_s4 s4 1k
rs5 l_s5 s5 1k
rs6 l_s6 s6 1k
rs7 l_s7 s7 1k
rs8 l_s8 s8 1k
rs9 l_s9 s9 1k
rt0 l_t0 t0 1k
rt1 l_t1 t1 1k
rt2 l_t2 t2 1k
rt3 l_t3 t3 1k
rt4 l_t4 t4 1k
rt5 l_t5 t5 1k
rt6 l_t6 t6 1k
rt7 l_t7 t7 1k
rt8 l_t8 t8 1k
rsense l_sense sense 1k
rstore l_store store 1k
rswap l_swap swap 1k
rstrobe l_strobe strobe 1k

* markers for the measurement, outside the IP
rready ready 0 1meg
rindex0 index0 0 1meg
rindex1 index1 0 1meg
rindex2 index2 0 1meg
rindex3 index3 0 1meg
rindex4 index4 0 1meg

* device under test
xdut out_p out_n vcm ibias b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 term
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ sense store swap strobe dout vdd vss flecal

* 5 pF per output, and one logic input on dout
xload_p out_p vss cap_cmim w=57.7u l=57.7u
xload_n out_n vss cap_cmim w=57.7u l=57.7u
xlogic_n dout_b dout vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.13p ad=0.13p ps=1.46u pd=1.46u
xlogic_p dout_b dout vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.25p ad=0.25p ps=2.28u pd=2.28u

* One search step is 30 uV, below the default tolerances. Trapezoidal integration takes about
* a quarter fewer timepoints than gear and gave the same words and carry errors within
* 0.001 LSB at tt, seed 1.
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=trap xtrtol=7
.save v(out_p) v(out_n) v(xdut.sum_p) v(xdut.sum_n) v(ready) v(index0) v(index1) v(index2) v(index3) v(index4) v(l_strobe)
.tran 100n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe_table.txt l_strobe
linearize
let sum_p = v(xdut.sum_p)
let sum_n = v(xdut.sum_n)
wrdata cal_table.txt out_p out_n sum_p sum_n ready index0 index1 index2 index3 index4
.endc
