Flecal start-up from either rail and from a slow supply ramp

.include spice/flecal.spice

* case under test, set from the control section
.param ramp=1u release=5u hold_high=0 hold_low=0

* supply, references and bias, all rising over the ramp
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vhigh logic_high 0 pwl(0 0 {ramp} {vdd})
vreference vcm_source 0 pwl(0 0 {ramp} 0.55)
rreference vcm_source vcm 1k
ireference vdd ibias pwl(0 0 {ramp} 10u)

* reset state of the sequencer: code 2048, sub-ladder 512, trim 256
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
rstore 0 store 1k
rswap 0 swap 1k
rstrobe 0 strobe 1k
xload_p out_p 0 cap_cmim w=57.7u l=57.7u
xload_n out_n 0 cap_cmim w=57.7u l=57.7u

* Hold switches outside the IP. They keep the outputs at a rail while the supply, bias and
* references come up, so the OTA starts from the state with its input pair starved, and
* they are released with a 10 ns edge. Each is off in the cases that do not use it.
xhold_high_p out_p hold_high_gate vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=12p ad=12p ps=80.6u pd=80.6u
xhold_high_n out_n hold_high_gate vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=12p ad=12p ps=80.6u pd=80.6u
xhold_low_p out_p hold_low_gate 0 0 sg13_lv_nmos w=100u l=0.13u ng=20 as=30p ad=30p ps=200.6u pd=200.6u
xhold_low_n out_n hold_low_gate 0 0 sg13_lv_nmos w=100u l=0.13u ng=20 as=30p ad=30p ps=200.6u pd=200.6u
vhold_high hold_high_gate 0 pwl(0 {(1 - hold_high) * vdd} {release} {(1 - hold_high) * vdd} {release + 10n} {vdd})
vhold_low hold_low_gate 0 pwl(0 {hold_low * vdd} {release} {hold_low * vdd} {release + 10n} 0)

.options reltol=1e-4 method=gear
.control
set worst = 0

* case 1 releases the outputs from vdd, case 2 from vss, case 3 ramps the supply over 100 us
foreach case 1 2 3

  * set the case and its reference time: the release, or the end of the slow ramp
  if $case = 1
    set name = vdd
    alterparam hold_high=1
    alterparam hold_low=0
    alterparam ramp=1u
    set start = 5e-6
    set stop = 19e-6
  end
  if $case = 2
    set name = vss
    alterparam hold_high=0
    alterparam hold_low=1
    alterparam ramp=1u
    set start = 5e-6
    set stop = 19e-6
  end
  if $case = 3
    set name = ramp
    alterparam hold_high=0
    alterparam hold_low=0
    alterparam ramp=100u
    set start = 100e-6
    set stop = 114e-6
  end
  reset
  save out_p out_n
  tran 2n $stop 0 20n uic
  echo "startup: case $name done"

  * last time that either output is more than 5 mV from its final value
  let final_p = v(out_p)[length(time) - 1]
  let final_n = v(out_n)[length(time) - 1]
  let late = time ge $start
  let outside = (abs(v(out_p) - final_p) gt 0.005) + (abs(v(out_n) - final_n) gt 0.005)
  let last_outside = vecmax(time * late * (outside gt 0))
  let settle = (last_outside - $start) * 1e6
  if settle lt 0
    let settle = 0
  end

  * An output that ends away from the common mode has not started, whatever it did before.
  if (final_p lt 0.45) | (final_p gt 0.65) | (final_n lt 0.45) | (final_n gt 0.65)
    echo "startup: case $name ends with out_p $&final_p V and out_n $&final_n V"
    let settle = 1000
  end
  echo "settle_from_{$name}_us = $&settle"
  echo "out_p_final_{$name}_v = $&final_p"
  echo "out_n_final_{$name}_v = $&final_n"
  let previous = $worst
  if settle gt previous
    set worst = "$&settle"
  end
end

echo "settle_us = $worst"
.endc
.end
