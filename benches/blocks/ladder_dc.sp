* Ladder leg currents and switch drops
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 method=gear

* supply and held summing nodes
vdd vdd 0 {vdd}
vsp sum_p 0 0.296
vsn sum_n 0 0.296
vop out_p 0 0.55
von out_n 0 0.55

* code inputs through 1 kOhm
vb0 c0 0 0
vb1 c1 0 0
vb2 c2 0 0
vb3 c3 0 0
vb4 c4 0 0
vb5 c5 0 0
vb6 c6 0 0
vb7 c7 0 0
vb8 c8 0 0
vb9 c9 0 0
vb10 c10 0 0
vb11 c11 0 0
vb12 c12 0 0
rb0 c0 b0 1k
rb1 c1 b1 1k
rb2 c2 b2 1k
rb3 c3 b3 1k
rb4 c4 b4 1k
rb5 c5 b5 1k
rb6 c6 b6 1k
rb7 c7 b7 1k
rb8 c8 b8 1k
rb9 c9 b9 1k
rb10 c10 b10 1k
rb11 c11 b11 1k
rb12 c12 b12 1k

* drivers and ladder
xd0 b0 g_p0 g_n0 vdd 0 flecal_drive
xd1 b1 g_p1 g_n1 vdd 0 flecal_drive
xd2 b2 g_p2 g_n2 vdd 0 flecal_drive
xd3 b3 g_p3 g_n3 vdd 0 flecal_drive
xd4 b4 g_p4 g_n4 vdd 0 flecal_drive
xd5 b5 g_p5 g_n5 vdd 0 flecal_drive
xd6 b6 g_p6 g_n6 vdd 0 flecal_drive
xd7 b7 g_p7 g_n7 vdd 0 flecal_drive
xd8 b8 g_p8 g_n8 vdd 0 flecal_drive
xd9 b9 g_p9 g_n9 vdd 0 flecal_drive
xd10 b10 g_p10 g_n10 vdd 0 flecal_drive
xd11 b11 g_p11 g_n11 vdd 0 flecal_drive
xd12 b12 g_p12 g_n12 vdd 0 flecal_drive
xl out_p out_n sum_p sum_n
+ g_p0 g_p1 g_p2 g_p3 g_p4 g_p5 g_p6 g_p7 g_p8 g_p9 g_p10 g_p11 g_p12
+ g_n0 g_n1 g_n2 g_n3 g_n4 g_n5 g_n6 g_n7 g_n8 g_n9 g_n10 g_n11 g_n12 0 flecal_ladder

.control
* Each state is a transient from power-up rather than an op, because the op of
* the thirteen drivers does not converge at the slow corner.
* find the supply and the all-off baseline
tran 1n 2u uic
meas tran probe find v(vdd) at=1.9u
set supply = $&probe
meas tran probe find i(vsp) at=1.9u
set base = $&probe
echo "supply_v = $supply"

* measure the whole ladder's current with every leg on sum_p
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  alter vb{$k} dc = $supply
end
tran 1n 2u uic
meas tran probe find i(vsp) at=1.9u
let total = $base - probe
set total = $&total
let total_ua = total*1e6
echo "ladder_total_ua = $&total_ua"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  alter vb{$k} dc = 0
end

* each leg alone against its ideal share of the total
set worst = 0
set low_max = -1
set low_min = 1e6
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  alter vb{$k} dc = $supply
  tran 1n 2u uic
  meas tran probe find i(vsp) at=1.9u
  let leg = $base - probe
  meas tran probe find v(xl.leg{$k}_end) at=1.9u
  let weight = 2^$k
  if $k = 12
    let weight = 1
  end
  let error_lsb = (leg - weight*$total/4096)/3.5e-9
  let leg_na = leg*1e9
  let drop_uv = (0.296 - probe)*1e6
  echo "leg{$k}_na = $&leg_na"
  echo "leg{$k}_error_lsb = $&error_lsb"
  echo "leg{$k}_drop_uv = $&drop_uv"
  let size = abs(error_lsb)
  if size > $worst
    set worst = $&size
  end
  if $k < 7 | $k = 12
    if drop_uv > $low_max
      set low_max = $&drop_uv
    end
    if drop_uv < $low_min
      set low_min = $&drop_uv
    end
  end
  alter vb{$k} dc = 0
end
let spread = $low_max - $low_min
echo "worst_leg_error_lsb = $worst"
echo "low_drop_max_uv = $low_max"
echo "low_drop_spread_uv = $&spread"
.endc
.end
