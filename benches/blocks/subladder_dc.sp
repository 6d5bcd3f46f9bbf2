* Sub-ladder step currents
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* supply and held summing nodes
vdd vdd 0 {vdd}
vsp sum_p 0 0.296
vsn sum_n 0 0.296

* word inputs through 1 kOhm
vs0 c0 0 0
rs0 c0 s0 1k
vs1 c1 0 0
rs1 c1 s1 1k
vs2 c2 0 0
rs2 c2 s2 1k
vs3 c3 0 0
rs3 c3 s3 1k
vs4 c4 0 0
rs4 c4 s4 1k
vs5 c5 0 0
rs5 c5 s5 1k
vs6 c6 0 0
rs6 c6 s6 1k
vs7 c7 0 0
rs7 c7 s7 1k
vs8 c8 0 0
rs8 c8 s8 1k
vs9 c9 0 0
rs9 c9 s9 1k

xsub sum_p sum_n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 vdd 0 flecal_subladder

.control
op
let probe = v(vdd)
set supply = $&probe
foreach word 0 511 512 1023
  foreach k 0 1 2 3 4 5 6 7 8 9
    let level = floor($word/2^$k) - 2*floor($word/2^($k+1))
    let level = level*$supply
    alter vs{$k} dc = $&level
  end
  op
  let total = -(i(vsp) + i(vsn))
  let step = total/1024
  let diff = -(i(vsp) - i(vsn))
  let ideal = (2*$word - 1024)*step
  let diff_na = diff*1e9
  let step_na = step*1e9
  let error_steps = (diff - ideal)/(2*step)
  let error_lsb = (diff - ideal)/(2*3.5e-9)
  echo "word{$word}_diff_na = $&diff_na"
  echo "word{$word}_error_steps = $&error_steps"
  echo "word{$word}_error_lsb = $&error_lsb"
end
echo "unit_step_na = $&step_na"
.endc
.end
