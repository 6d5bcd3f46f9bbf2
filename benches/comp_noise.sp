Flecal comparator input noise

* This is an estimate. Devices are silent in a transient and ngspice has no periodic
* noise analysis, so the preamplifier is analysed with .noise in its compare-phase state
* and the kT/C noise sampled on the input capacitors is added afterwards.

vdd vdd 0 {vdd}
ib ibias 0 5u

* differential input on the positive side only
vinp inp_s 0 dc 0.55 ac 1
vinn inn_s 0 dc 0.55
rsp inp_s in_p 100
rsn inn_s in_n 100
vsump sum_p 0 0.296
vsumn sum_n 0 0.296

* compare phase, strobe low
vsense sense 0 0
vswap swap 0 0
vstore store 0 0
vstrobe strobe 0 0

xdut in_p in_n sum_p sum_n sense store swap strobe dout ibias vdd 0 flecal_comp
xload dout dout_b vdd 0 flecal_comp_inv

* Hold the floating gates at the reset level with noiseless 1 GOhm resistors, because
* leakage alone sets them to about 0.6 V in a dc solution. Their corner is below 100 Hz.
rhold1p xdut.g1p xdut.vref 1g noisy=0
rhold1n xdut.g1n xdut.vref 1g noisy=0
rhold2p xdut.g2p xdut.vref 1g noisy=0
rhold2n xdut.g2n xdut.vref 1g noisy=0
rhold3p xdut.lat_p xdut.vref 1g noisy=0
rhold3n xdut.lat_n xdut.vref 1g noisy=0

.options reltol=1e-4 method=gear

.control
op
echo "gate levels $&v(xdut.g1p) $&v(xdut.g2p) $&v(xdut.lat_p) V"

* Integrate from 100 kHz. Offset storage every comparison acts as correlated double
* sampling 1.75 us apart and removes slower noise.
* refer the output noise to the input by the passband gain
ac dec 20 100k 100meg
let response = mag(v(xdut.lat_p) - v(xdut.lat_n))
let gain = vecmax(response)
let corner = gain/sqrt(2)
meas ac f3db when response=$&corner fall=1
let first = mag(v(xdut.o1p) - v(xdut.o1n))
meas ac gain_first find first at=100k
echo "passband gain $&gain, bandwidth $&f3db Hz"
set gain = "$&gain"
set gain_first = "$&gain_first"

noise v(xdut.lat_p, xdut.lat_n) vinp dec 20 100k 100meg
setplot noise2
let preamp = onoise_total/$gain*1e6
echo "preamplifier noise $&preamp uV rms"

* kT/C of each 2 pF input capacitor (36 um square), both sides, at the tt temperature
let ktc = sqrt(1.380649e-23*300.15/1.96e-12)*1e6
let sampled = sqrt(2)*ktc
echo "sampled noise $&sampled uV rms"

* kT/C of the first storage capacitors (24 um square), referred back by the first stage
let stored = sqrt(2*1.380649e-23*300.15/0.86e-12)/$gain_first*1e6
echo "noise stored after the first stage $&stored uV rms"

let total = sqrt(preamp^2 + sampled^2 + stored^2)
echo "noise_uv = $&total"
.endc

.end
