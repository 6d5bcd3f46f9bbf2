Flecal comparator offset after storage

* supply and bias
vdd vdd 0 {vdd}
ib ibias 0 5u

* DAC outputs, state B on the dc sources and the step x to state A on the pulses
vbp bp 0 0.55
vbn bn 0 0.55
vxp inp_s bp pulse(0 0 1u 2n 2n 10u 20u)
vxn inn_s bn pulse(0 0 1u 2n 2n 10u 20u)
rsp inp_s in_p 100
rsn inn_s in_n 100

* virtual grounds, unused here
vsump sump_s 0 0.296
vsumn sumn_s 0 0.296
rsump sump_s sum_p 100
rsumn sumn_s sum_n 100

* controls through 1 kOhm, store for clocks 0-3 and strobe in clock 7
vsense sense_s 0 0
vswap swap_s 0 0
vstore store_s 0 pulse({vdd} 0 1u 0.2n 0.2n 10u 20u)
vstrobe strobe_s 0 pulse(0 {vdd} 1.75u 0.2n 0.2n 0.25u 20u)
rsense sense_s sense 1k
rswap swap_s swap 1k
rstore store_s store 1k
rstrobe strobe_s strobe 1k

xdut in_p in_n sum_p sum_n sense store swap strobe dout ibias vdd 0 flecal_comp

* one digital input as load
xload dout dout_b vdd 0 flecal_comp_inv

* Tighten chgtol and gmin, because a near-metastable decision stopped one seed with
* 'timestep too small' at the strobe edge under the defaults.
.options reltol=1e-4 method=gear chgtol=1e-16 gmin=1e-13

.control
save v(dout) v(xdut.g1p) v(xdut.g1n) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

* scalars live in shell variables because every tran opens a new plot
echo "raw offset: two runs at vb 0"
set xh = 50e-6
set xl = -50e-6
alter @vxp[pulse] = [ 0 $xh 1u 2n 2n 10u 20u ]
alter @vxn[pulse] = [ 0 $xl 1u 2n 2n 10u 20u ]
tran 10n 1.85u
let gate = v(xdut.g1p) - v(xdut.g1n)
let first = v(xdut.o1n) - v(xdut.o1p)
let second = v(xdut.o2p) - v(xdut.o2n)
meas tran gate_on find gate at=1.74u
meas tran first_on find first at=1.74u
meas tran second_on find second at=1.74u
meas tran first_store find first at=0.99u
meas tran second_store find second at=0.99u
set gate_on = "$&gate_on"
set first_on = "$&first_on"
set second_on = "$&second_on"
set first_store = "$&first_store"
set second_store = "$&second_store"

alter @vxp[pulse] = [ 0 0 1u 2n 2n 10u 20u ]
alter @vxn[pulse] = [ 0 0 1u 2n 2n 10u 20u ]
tran 10n 1.85u
let gate = v(xdut.g1p) - v(xdut.g1n)
let first = v(xdut.o1n) - v(xdut.o1p)
let second = v(xdut.o2p) - v(xdut.o2n)
meas tran gate_off find gate at=1.74u
meas tran first_off find first at=1.74u
meas tran second_off find second at=1.74u

* gains are taken from the preamplifier gate, so the input capacitor divider is left out
let gain_first = ($first_on - first_off)/($gate_on - gate_off)
let gain_both = ($second_on - second_off)/($gate_on - gate_off)
let raw = abs($first_store/gain_first + $second_store/gain_both)*1e6
echo "stage gains $&gain_first and $&gain_both"
echo "offset_raw_uv = $&raw"

* bisection over +-1.024 mV at every state-B level
foreach vb 0 0.125 -0.125 0.25 -0.25
  let vpos = 0.55 + $vb/2
  let vneg = 0.55 - $vb/2
  alter vbp dc = $&vpos
  alter vbn dc = $&vneg
  echo "searching at vb $vb V"
  set lo = -1.024e-3
  set hi = 1.024e-3
  repeat 11
    let xstep = ($lo + $hi)/2
    let xh = xstep/2
    let xl = -xstep/2
    set xstep = "$&xstep"
    alter @vxp[pulse] = [ 0 $&xh 1u 2n 2n 10u 20u ]
    alter @vxn[pulse] = [ 0 $&xl 1u 2n 2n 10u 20u ]
    tran 10n 1.85u
    let decision = v(dout)[length(v(dout)) - 1]
    if decision > 0.5
      set hi = $xstep
    else
      set lo = $xstep
    end
  end
  let offset = ($lo + $hi)/2
  let mag = abs(offset)*1e6
  echo "signed offset at vb $vb V is $&offset V"
  echo "offset_stored_uv = $&mag"
end
.endc

.end
