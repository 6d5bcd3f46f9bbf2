Flecal comparator offset after storage

* supply and bias
vdd vdd 0 {vdd}
ib ibias 0 5u

* DAC outputs, state B on the dc sources, the step x to state A and the glitch of the
* code move on the pulses, 1 kOhm and 5 pF each
vbp bp 0 0.55
vbn bn 0 0.55
vxp xp bp pulse(0 0 1.75u 20n 20n 10u 20u)
vxn xn bn pulse(0 0 1.75u 20n 20n 10u 20u)
vgp gp xp pulse(0 0 1.75u 20n 20n 0.28u 20u)
vgn gn xn pulse(0 0 1.75u 20n 20n 0.28u 20u)
rsp gp in_p 1k
rsn gn in_n 1k
xloadp in_p 0 cap_cmim w=57.7u l=57.7u
xloadn in_n 0 cap_cmim w=57.7u l=57.7u

* virtual grounds, unused here
vsump sump_s 0 0.296
vsumn sumn_s 0 0.296
rsump sump_s sum_p 100
rsumn sumn_s sum_n 100

* controls through 1 kOhm in the sequencer's timing: store for 1.5 us, one guard clock,
* the code move at 1.75 us, 1.5 us of compare phase, then the strobe
vsense sense_s 0 0
vswap swap_s 0 0
vstore store_s 0 pulse({vdd} 0 1.5u 0.2n 0.2n 10u 20u)
vstrobe strobe_s 0 pulse(0 {vdd} 3.25u 0.2n 0.2n 0.25u 20u)
rsense sense_s sense 1k
rswap swap_s swap 1k
rstore store_s store 1k
rstrobe strobe_s strobe 1k

xdut in_p in_n sum_p sum_n sense store swap strobe dout ibias vdd 0 flecal_comp

* one digital input as load
xload dout dout_b vdd 0 flecal_comp_inv

.options reltol=1e-4 method=gear chgtol=1e-16 gmin=1e-13

.control
save v(dout) v(xdut.g1p) v(xdut.g1n) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.lat_p) v(xdut.lat_n)

* Scalars live in shell variables because every tran opens a new plot. Each run ends
* 80 ns into the strobe, when the decision has reached dout at every corner.

echo "raw offset and gains: two runs at vb 0"
set xon = 50e-6
set xoff = -50e-6
alter @vxp[pulse] = [ 0 25e-6 1.75u 20n 20n 10u 20u ]
alter @vxn[pulse] = [ 0 -25e-6 1.75u 20n 20n 10u 20u ]
tran 20n 3.33u
let gate = v(xdut.g1p) - v(xdut.g1n)
let first = v(xdut.o1n) - v(xdut.o1p)
let second = v(xdut.o2p) - v(xdut.o2n)
let latch = v(xdut.lat_p) - v(xdut.lat_n)
meas tran gate_on find gate at=3.24u
meas tran first_on find first at=3.24u
meas tran second_on find second at=3.24u
meas tran latch_on find latch at=3.24u
meas tran first_store find first at=1.49u
meas tran second_store find second at=1.49u
set gate_on = "$&gate_on"
set first_on = "$&first_on"
set second_on = "$&second_on"
set latch_on = "$&latch_on"
set first_store = "$&first_store"
set second_store = "$&second_store"

alter @vxp[pulse] = [ 0 -25e-6 1.75u 20n 20n 10u 20u ]
alter @vxn[pulse] = [ 0 25e-6 1.75u 20n 20n 10u 20u ]
tran 20n 3.33u
let gate = v(xdut.g1p) - v(xdut.g1n)
let first = v(xdut.o1n) - v(xdut.o1p)
let second = v(xdut.o2p) - v(xdut.o2n)
let latch = v(xdut.lat_p) - v(xdut.lat_n)
meas tran gate_off find gate at=3.24u
meas tran first_off find first at=3.24u
meas tran second_off find second at=3.24u
meas tran latch_off find latch at=3.24u

* gains are taken from the preamplifier gate, so the input capacitor divider is left out
let gain_first = ($first_on - first_off)/($gate_on - gate_off)
let gain_both = ($second_on - second_off)/($gate_on - gate_off)
let raw = abs($first_store/gain_first + $second_store/gain_both)*1e6
let slope = ($latch_on - latch_off)/($xon - $xoff)
let centre = $xoff - latch_off/slope
echo "stage gains $&gain_first and $&gain_both, gain from the input to the latch $&slope"
echo "offset_raw_uv = $&raw"
set latch_off = "$&latch_off"
set slope = "$&slope"
set centre = "$&centre"

* Bisect at vb 0 in a 256 uV window around the point where the latch input crosses
* zero, and widen to +-1.024 mV if the threshold lies outside it.
echo "searching at vb 0 V"
let lo = $centre - 128e-6
let hi = $centre + 128e-6
set lo = "$&lo"
set hi = "$&hi"
set steps = 7
set found = 0
repeat 2
  if $found = 0
    set moved_lo = 0
    set moved_hi = 0
    repeat $steps
      let xstep = ($lo + $hi)/2
      let xh = xstep/2
      let xl = -xstep/2
      set xstep = "$&xstep"
      alter @vxp[pulse] = [ 0 $&xh 1.75u 20n 20n 10u 20u ]
      alter @vxn[pulse] = [ 0 $&xl 1.75u 20n 20n 10u 20u ]
      tran 20n 3.33u
      let latch = v(xdut.lat_p) - v(xdut.lat_n)
      meas tran latch_at find latch at=3.24u
      set xlast = $xstep
      set latch_last = "$&latch_at"
      let decision = v(dout)[length(v(dout)) - 1]
      if decision > 0.5
        set hi = $xstep
        set moved_hi = 1
      else
        set lo = $xstep
        set moved_lo = 1
      end
    end
    if $moved_lo = 1 and $moved_hi = 1
      set found = 1
    else
      echo "threshold outside the window, searching +-1.024 mV"
      set lo = -1.024e-3
      set hi = 1.024e-3
      set steps = 10
    end
  end
end
let reference = ($lo + $hi)/2
let latch_reference = $latch_last + $slope*(reference - $xlast)
let mag = abs(reference)*1e6
echo "signed offset at vb 0 V is $&reference V"
echo "offset_stored_uv = $&mag"
set reference = "$&reference"
set latch_reference = "$&latch_reference"

* Every other case runs once at the reference step, predicts its threshold from the
* change of the latch input, and confirms it with decisions 3 uV on either side. A
* case that is not confirmed is bisected over +-1.024 mV.
set levels = ( 0.125 -0.125 0.25 -0.25 0 0 )
set glitches = ( 0 0 0 0 24e-3 -24e-3 )
set worst_shift = 0
foreach k 1 2 3 4 5 6
  set vb = $levels[$k]
  set glitch = $glitches[$k]
  echo "searching at vb $vb V with a glitch of $glitch V"
  let vpos = 0.55 + $vb/2
  let vneg = 0.55 - $vb/2
  alter vbp dc = $&vpos
  alter vbn dc = $&vneg
  let gh = $glitch/2
  let gl = -$glitch/2
  alter @vgp[pulse] = [ 0 $&gh 1.75u 20n 20n 0.28u 20u ]
  alter @vgn[pulse] = [ 0 $&gl 1.75u 20n 20n 0.28u 20u ]

  let xh = $reference/2
  let xl = -$reference/2
  alter @vxp[pulse] = [ 0 $&xh 1.75u 20n 20n 10u 20u ]
  alter @vxn[pulse] = [ 0 $&xl 1.75u 20n 20n 10u 20u ]
  tran 20n 3.33u
  let latch = v(xdut.lat_p) - v(xdut.lat_n)
  meas tran latch_at find latch at=3.24u
  let predicted = $reference - (latch_at - $latch_reference)/$slope
  set predicted = "$&predicted"

  let xstep = $predicted - 3e-6
  let xh = xstep/2
  let xl = -xstep/2
  alter @vxp[pulse] = [ 0 $&xh 1.75u 20n 20n 10u 20u ]
  alter @vxn[pulse] = [ 0 $&xl 1.75u 20n 20n 10u 20u ]
  tran 20n 3.33u
  let decision = v(dout)[length(v(dout)) - 1]
  set below = "$&decision"

  let xstep = $predicted + 3e-6
  let xh = xstep/2
  let xl = -xstep/2
  alter @vxp[pulse] = [ 0 $&xh 1.75u 20n 20n 10u 20u ]
  alter @vxn[pulse] = [ 0 $&xl 1.75u 20n 20n 10u 20u ]
  tran 20n 3.33u
  let decision = v(dout)[length(v(dout)) - 1]
  set above = "$&decision"

  if $below < 0.5 and $above > 0.5
    set threshold = $predicted
  else
    echo "prediction $predicted V not confirmed, searching +-1.024 mV"
    set lo = -1.024e-3
    set hi = 1.024e-3
    repeat 10
      let xstep = ($lo + $hi)/2
      let xh = xstep/2
      let xl = -xstep/2
      set xstep = "$&xstep"
      alter @vxp[pulse] = [ 0 $&xh 1.75u 20n 20n 10u 20u ]
      alter @vxn[pulse] = [ 0 $&xl 1.75u 20n 20n 10u 20u ]
      tran 20n 3.33u
      let decision = v(dout)[length(v(dout)) - 1]
      if decision > 0.5
        set hi = $xstep
      else
        set lo = $xstep
      end
    end
    let threshold = ($lo + $hi)/2
    set threshold = "$&threshold"
  end

  if $glitch = 0
    let mag = abs($threshold)*1e6
    echo "signed offset at vb $vb V is $threshold V"
    echo "offset_stored_uv = $&mag"
  else
    let shift = ($threshold - $reference)*1e6
    echo "threshold shift for a glitch of $glitch V is $&shift uV"
    let magnitude = abs(shift)
    if magnitude > $worst_shift
      set worst_shift = "$&magnitude"
    end
  end
end

echo "glitch_shift_uv = $worst_shift"
.endc

.end
