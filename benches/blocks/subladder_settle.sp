* Sub-ladder full-scale settling
.options reltol=1e-5 abstol=1e-14 method=gear

* supply and held summing nodes
vdd vdd 0 {vdd}
vsp sum_p 0 0.296
vsn sum_n 0 0.296

* word steps from 0 to 1023 at 1 us, back at 11 us
vs0 c0 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs0 c0 s0 1k
vs1 c1 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs1 c1 s1 1k
vs2 c2 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs2 c2 s2 1k
vs3 c3 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs3 c3 s3 1k
vs4 c4 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs4 c4 s4 1k
vs5 c5 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs5 c5 s5 1k
vs6 c6 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs6 c6 s6 1k
vs7 c7 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs7 c7 s7 1k
vs8 c8 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs8 c8 s8 1k
vs9 c9 0 pulse(0 {vdd} 1u 0.2n 0.2n 10u 40u)
rs9 c9 s9 1k

xsub sum_p sum_n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 vdd 0 flecal_subladder

.save i(vsp) i(vsn)
.tran 2n 21u
.control
run

* final value and settling to 0.05 LSB (0.175 nA) of the differential current
let diff = -(i(vsp) - i(vsn))
meas tran final_rise find diff at=10.9u
meas tran final_fall find diff at=20.9u
let error_rise = abs(diff - final_rise)
let error_fall = abs(diff - final_fall)
meas tran rise_cross when error_rise=0.175n cross=last from=1u to=10.9u
meas tran fall_cross when error_fall=0.175n cross=last from=11u to=20.9u
let rise_us = (rise_cross - 1e-6)*1e6
let fall_us = (fall_cross - 11e-6)*1e6
let swing_na = (final_rise - final_fall)*1e9
echo "settle_rise_us = $&rise_us"
echo "settle_fall_us = $&fall_us"
echo "swing_na = $&swing_na"
.endc
.end
