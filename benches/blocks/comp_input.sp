Flecal comparator input path time constants

* supply and bias
vdd vdd 0 {vdd}
ib ibias 0 5u

* DAC outputs at their level, 1 kOhm and 5 pF each
* Set out_level with --at to check the ends of the range (0.43 and 0.68 V).
.param out_level=0.557
vbp bp 0 {out_level}
vbn bn 0 {out_level}
vxp xp bp pulse(0 0 0.5u 0.2n 0.2n 10u 20u)
vxn xn bn pulse(0 0 0.5u 0.2n 0.2n 10u 20u)
rsp xp in_p 1k
rsn xn in_n 1k
xloadp in_p 0 cap_cmim w=57.7u l=57.7u
xloadn in_n 0 cap_cmim w=57.7u l=57.7u

* summing nodes at their level through 100 Ohm
vsump sump_b 0 0.30
vsumn sumn_b 0 0.30
vyp sump_s sump_b pulse(0 0 0.5u 0.2n 0.2n 10u 20u)
vyn sumn_s sumn_b pulse(0 0 0.5u 0.2n 0.2n 10u 20u)
rsump sump_s sum_p 100
rsumn sumn_s sum_n 100

* controls through 1 kOhm, each set as a fraction of vdd
vsense sense_level 0 pulse(0 0 0.5u 0.2n 0.2n 10u 20u)
vswap swap_level 0 pulse(0 0 0.5u 0.2n 0.2n 10u 20u)
vstore store_level 0 pulse(1 1 0.5u 0.2n 0.2n 10u 20u)
bsense sense_s 0 v=v(vdd)*v(sense_level)
bswap swap_s 0 v=v(vdd)*v(swap_level)
bstore store_s 0 v=v(vdd)*v(store_level)
rsense sense_s sense 1k
rswap swap_s swap 1k
rstore store_s store 1k
vstrobe strobe 0 0

xdut in_p in_n sum_p sum_n sense store swap strobe dout ibias vdd 0 flecal_comp
xload dout dout_b vdd 0 flecal_comp_inv

.options reltol=1e-5 vntol=1e-7 method=gear

.control
save v(in_p) v(in_n) v(sum_p) v(sum_n) v(sump_s) v(sumn_s) v(xdut.top_p) v(xdut.top_n)

* The store phase is held during each step, because the input capacitors then load the
* path with their full 2 pF through the reset switches. The time constant comes from the
* crossings of 20% and 2% of a 20 mV step at top_p - top_n, which leave out slewing and
* the source's own 5 ns pole.
set cases = ( tau_out_swap0_ns tau_out_swap1_ns tau_sum_swap0_ns tau_sum_swap1_ns )
set senses = ( 0 0 1 1 )
set swaps = ( 0 1 0 1 )
set worst = 0
foreach k 1 2 3 4
  set name = $cases[$k]
  set sense = $senses[$k]
  set swap = $swaps[$k]
  echo "stepping the input path for $name"
  alter @vsense[pulse] = [ $sense $sense 0.5u 0.2n 0.2n 10u 20u ]
  alter @vswap[pulse] = [ $swap $swap 0.5u 0.2n 0.2n 10u 20u ]

  * step the selected pair only
  if $sense = 0
    alter @vxp[pulse] = [ 0 10e-3 0.5u 0.2n 0.2n 10u 20u ]
    alter @vxn[pulse] = [ 0 -10e-3 0.5u 0.2n 0.2n 10u 20u ]
    alter @vyp[pulse] = [ 0 0 0.5u 0.2n 0.2n 10u 20u ]
    alter @vyn[pulse] = [ 0 0 0.5u 0.2n 0.2n 10u 20u ]
  else
    alter @vxp[pulse] = [ 0 0 0.5u 0.2n 0.2n 10u 20u ]
    alter @vxn[pulse] = [ 0 0 0.5u 0.2n 0.2n 10u 20u ]
    alter @vyp[pulse] = [ 0 10e-3 0.5u 0.2n 0.2n 10u 20u ]
    alter @vyn[pulse] = [ 0 -10e-3 0.5u 0.2n 0.2n 10u 20u ]
  end

  tran 0.5n 4u 0 1n
  let top = v(xdut.top_p) - v(xdut.top_n)
  meas tran top_before find top at=0.49u
  meas tran top_after find top at=3.99u
  let swing = top_after - top_before
  let error = abs((top - top_after)/swing)
  meas tran t_high when error=0.2 fall=last
  meas tran t_low when error=0.02 fall=last
  let tau = (t_low - t_high)/ln(10)*1e9
  echo "$name = $&tau"
  if tau > $worst
    set worst = "$&tau"
  end
end
echo "tau_worst_ns = $worst"

* Toggle the swap in the compare phase with sense high, as the OTA trim search does, and
* integrate the charge that each summing node takes from its source. Both summing nodes
* sit at 0.30 V, so all of that charge is injected by the gates.
echo "toggling the swap onto the summing nodes"
alter @vsense[pulse] = [ 1 1 0.5u 0.2n 0.2n 10u 20u ]
alter @vstore[pulse] = [ 1 0 1u 0.2n 0.2n 10u 20u ]
alter @vswap[pulse] = [ 0 1 1.25u 0.2n 0.2n 1u 20u ]
alter @vyp[pulse] = [ 0 0 0.5u 0.2n 0.2n 10u 20u ]
alter @vyn[pulse] = [ 0 0 0.5u 0.2n 0.2n 10u 20u ]
tran 0.5n 2.75u 0 1n
let current_p = (v(sump_s) - v(sum_p))/100
let current_n = (v(sumn_s) - v(sum_n))/100
let moved_p = integ(current_p)
let moved_n = integ(current_n)

* take the net charge 0.45 us after each edge and the largest excursion in between
set starts = ( 1.2u 2.2u )
set stops = ( 1.7u 2.7u )
set swap_charge = 0
set swap_kick = 0
foreach e 1 2
  set start = $starts[$e]
  set stop = $stops[$e]
  meas tran p_start find moved_p at=$start
  meas tran n_start find moved_n at=$start
  meas tran p_stop find moved_p at=$stop
  meas tran n_stop find moved_n at=$stop
  meas tran p_max max moved_p from=$start to=$stop
  meas tran p_min min moved_p from=$start to=$stop
  meas tran n_max max moved_n from=$start to=$stop
  meas tran n_min min moved_n from=$start to=$stop
  let net = max(abs(p_stop - p_start), abs(n_stop - n_start))*1e15
  let peak = max(max(p_max - p_start, p_start - p_min), max(n_max - n_start, n_start - n_min))*1e15
  echo "edge $e: net charge $&net fC on the worse summing node, largest excursion $&peak fC"
  if net > $swap_charge
    set swap_charge = "$&net"
  end
  if peak > $swap_kick
    set swap_kick = "$&peak"
  end
end
echo "swap_charge_fc = $swap_charge"
echo "swap_kick_fc = $swap_kick"
.endc

.end
