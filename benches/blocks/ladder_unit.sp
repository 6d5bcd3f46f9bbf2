* Switch and resistor unit characterisation
vd vdd 0 {vdd}
vs s 0 0.296
vdr d 0 0.297
xm d vdd s 0 sg13_lv_nmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
vr a 0 1
xr a b 0 rppd w=1u l=80u b=0
vb b 0 0
vac c 0 dc 0.3 ac 1
xrl c c sub rppd w=1u l=2560u b=0
vsub sub 0 0
xrs c c sub2 rppd w=1u l=80u b=0
vsub2 sub2 0 0
.control
op
let ron = 1m/(-i(vdr))
print ron
let runit = 1/abs(i(vb))
print runit
ac lin 1 1meg 1meg
let clong_ff = 1e15*abs(imag(i(vsub)))/(2*pi*1e6)
let cshort_ff = 1e15*abs(imag(i(vsub2)))/(2*pi*1e6)
print clong_ff cshort_ff
.endc
.end
