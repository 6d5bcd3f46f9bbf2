Flecal feedback resistor mismatch

* ladder with its summing nodes and outputs held, code 2048
vsupply vdd 0 {vdd}
vsum_p sum_p 0 0.296
vsum_n sum_n 0 0.296
vout_p out_p 0 0.55
vout_n out_n 0 0.55
xdut out_p out_n sum_p sum_n
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 0 flecal_ladder
vgp0 gp0 0 0
vgp1 gp1 0 0
vgp2 gp2 0 0
vgp3 gp3 0 0
vgp4 gp4 0 0
vgp5 gp5 0 0
vgp6 gp6 0 0
vgp7 gp7 0 0
vgp8 gp8 0 0
vgp9 gp9 0 0
vgp10 gp10 0 0
vgp11 gp11 0 {vdd}
vgp12 gp12 0 0
vgn0 gn0 0 {vdd}
vgn1 gn1 0 {vdd}
vgn2 gn2 0 {vdd}
vgn3 gn3 0 {vdd}
vgn4 gn4 0 {vdd}
vgn5 gn5 0 {vdd}
vgn6 gn6 0 {vdd}
vgn7 gn7 0 {vdd}
vgn8 gn8 0 {vdd}
vgn9 gn9 0 {vdd}
vgn10 gn10 0 {vdd}
vgn11 gn11 0 0
vgn12 gn12 0 {vdd}

.control
op
* Rf from the current that each held output sources
let rf_p = 0.254 / -i(vout_p)
let rf_n = 0.254 / -i(vout_n)
let rf_mismatch_pct = 100 * (rf_p - rf_n) / rf_n
* what a trim on the outputs would leave: the Rf difference times one side's ladder current,
* referred to the virtual grounds at 16 LSB (3.9 mV) per mV
let ladder_ua = -(i(vsum_p) + i(vsum_n) + i(vout_p) + i(vout_n)) * 1e6
let output_error_uv = (rf_p - rf_n) * (ladder_ua / 2) 
let residue_uv = output_error_uv / 3.9
print rf_p rf_n rf_mismatch_pct ladder_ua output_error_uv residue_uv
.endc
.end
