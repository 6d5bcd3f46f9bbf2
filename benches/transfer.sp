Flecal transfer curve at seven codes, static

.include spice/flecal.spice

* supply ramp, references and bias
* The circuit starts from a ramp with every node at 0 V, because its operating point does not
* converge reliably, and each code is then held for 4 us, long enough for the common-mode loop's
* integrating path to settle.
vsupply vdd 0 pwl(0 0 1u {vdd})
vhigh logic_high 0 pwl(0 0 1u {vdd})
vreference vcm_source 0 pwl(0 0 1u 0.55)
rreference vcm_source vcm 1k
ireference vdd ibias pwl(0 0 1u 10u)

* codes 0, 1024, 1365, 2048, 2730, 3072 and 4095, from 0, 12, 16, 20, 24, 28 and 32 us
vbit0 bit0 0 pwl(0 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0 32u 0 32.001u {vdd})
vbit1 bit1 0 pwl(0 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0 32u 0 32.001u {vdd})
vbit2 bit2 0 pwl(0 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0 32u 0 32.001u {vdd})
vbit3 bit3 0 pwl(0 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0 32u 0 32.001u {vdd})
vbit4 bit4 0 pwl(0 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0 32u 0 32.001u {vdd})
vbit5 bit5 0 pwl(0 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0 32u 0 32.001u {vdd})
vbit6 bit6 0 pwl(0 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0 32u 0 32.001u {vdd})
vbit7 bit7 0 pwl(0 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0 32u 0 32.001u {vdd})
vbit8 bit8 0 pwl(0 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0 32u 0 32.001u {vdd})
vbit9 bit9 0 pwl(0 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0 32u 0 32.001u {vdd})
vbit10 bit10 0 pwl(0 0 12u 0 12.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd})
vbit11 bit11 0 pwl(0 0 20u 0 20.001u {vdd})
vcode code 0 pwl(0 0 12u 0 12.001u 1024 16u 1024 16.001u 1365 20u 1365 20.001u 2048 24u 2048 24.001u 2730 28u 2730 28.001u 3072 32u 3072 32.001u 4095)

* circuit without mismatch, sub-ladder 512, trim 256, comparator idle
xdut out_p out_n vcm ibias
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ term s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 sense store swap strobe
+ dout vdd 0 flecal
rb0 bit0 b0 1k
rb1 bit1 b1 1k
rb2 bit2 b2 1k
rb3 bit3 b3 1k
rb4 bit4 b4 1k
rb5 bit5 b5 1k
rb6 bit6 b6 1k
rb7 bit7 b7 1k
rb8 bit8 b8 1k
rb9 bit9 b9 1k
rb10 bit10 b10 1k
rb11 bit11 b11 1k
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

.options reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear
.control
save code out_p out_n xdut.sum_p xdut.sum_n vcm
tran 1n 36u 0 50n uic
echo "transfer: transient done"
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata transfer.txt code out_p out_n xdut.sum_p xdut.sum_n vcm
.endc
.end
