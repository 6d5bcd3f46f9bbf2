Flecal supply power

.include spice/flecal.spice

* supply ramp, references and bias
* The circuit starts from a ramp with every node at 0 V, because its operating point
* does not converge reliably.
vsupply vdd 0 pwl(0 0 1u {vdd})
vhigh logic_high 0 pwl(0 0 1u {vdd})
vreference vcm_source 0 pwl(0 0 1u 0.55)
rreference vcm_source vcm 1k
ireference vdd ibias pwl(0 0 1u 10u)

* one comparison every 14 clocks: store for six, strobe in the last
vstore store_source 0 pulse(0 {vdd} 2.01u 0.2n 0.2n 1499.8n 3.5u)
vstrobe strobe_source 0 pulse(0 {vdd} 5.26u 0.2n 0.2n 249.8n 3.5u)

* circuit at code 2048, sub-ladder 512, trim 256
xdut out_p out_n vcm ibias
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ term s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 sense store swap strobe
+ dout vdd 0 flecal
rb0 0 b0 1k
rb1 0 b1 1k
rb2 0 b2 1k
rb3 0 b3 1k
rb4 0 b4 1k
rb5 0 b5 1k
rb6 0 b6 1k
rb7 0 b7 1k
rb8 0 b8 1k
rb9 0 b9 1k
rb10 0 b10 1k
rb11 logic_high b11 1k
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
rstore store_source store 1k
rswap 0 swap 1k
rstrobe strobe_source strobe 1k
xload_p out_p 0 cap_cmim w=57.7u l=57.7u
xload_n out_n 0 cap_cmim w=57.7u l=57.7u
xdout_load dout 0 cparasitic c=20f

.options reltol=1e-4 method=gear
.control
save vdd i(vsupply) dout
tran 1n 17.01u 0 20n uic
echo "power: transient done"
let supply_power = -v(vdd) * i(vsupply)
meas tran power_avg avg supply_power from=10.01u to=17.01u
let supply_mw = power_avg * 1e3
echo "supply_mw = $&supply_mw"
.endc
.end
