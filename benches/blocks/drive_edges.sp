* Leg driver edges and overlap on bit 11
.options reltol=1e-4 method=gear

* supply and held summing nodes
vdd vdd 0 {vdd}
vsp sum_p 0 0.296
vsn sum_n 0 0.296
vop out_p 0 0.55
von out_n 0 0.55

* bit 11 toggles, the other legs rest on sum_n
vb11 c11 0 pulse(0 {vdd} 20n 0.2n 0.2n 100n 200n)
rb11 c11 b11 1k
xd11 b11 g_p11 g_n11 vdd 0 flecal_drive
xl out_p out_n sum_p sum_n
+ 0 0 0 0 0 0 0 0 0 0 0 g_p11 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd g_n11 vdd 0 flecal_ladder

.save v(g_p11) v(g_n11) v(vdd) i(vdd)
.tran 0.02n 240n

.control
run

* rising code edge at 20 ns, falling at 120 ns
let level = 0.9*v(vdd)[0]
set high = $&level
let level = 0.5*v(vdd)[0]
set middle = $&level
let level = 0.1*v(vdd)[0]
set low = $&level
meas tran p_up when v(g_p11)=$middle rise=1
meas tran n_down when v(g_n11)=$middle fall=1
meas tran n_up when v(g_n11)=$middle rise=1
meas tran p_down when v(g_p11)=$middle fall=1
meas tran p_rise_start when v(g_p11)=$low rise=1
meas tran p_rise_end when v(g_p11)=$high rise=1
meas tran p_fall_start when v(g_p11)=$high fall=1
meas tran p_fall_end when v(g_p11)=$low fall=1
meas tran supply_avg avg i(vdd) from=60n to=110n

* gate level where the two gates cross, which must keep both switches on
let between = v(g_p11) - v(g_n11)
meas tran cross_up when between=0 rise=1
meas tran cross_down when between=0 fall=1
meas tran level_up find v(g_p11) at=cross_up
meas tran level_down find v(g_p11) at=cross_down

let overlap_up_ns = (n_down - p_up)*1e9
let overlap_down_ns = (p_down - n_up)*1e9
let rise_ns = (p_rise_end - p_rise_start)*1e9
let fall_ns = (p_fall_end - p_fall_start)*1e9
let static_ua = abs(supply_avg)*1e6
echo "overlap_up_ns = $&overlap_up_ns"
echo "overlap_down_ns = $&overlap_down_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "static_ua = $&static_ua"
echo "cross_up_v = $&level_up"
echo "cross_down_v = $&level_down"
.endc
.end
