CMFB sense resistor as one strip and as 20 units in series

* the same 5 x 2000 um of rppd, one strip against 20 units
vtest top 0 1
xsingle top single_end 0 rppd w=5u l=2000u b=0
vsingle single_end 0 0
xunit0 top u0 0 rppd w=5u l=100u b=0
xunit1 u0 u1 0 rppd w=5u l=100u b=0
xunit2 u1 u2 0 rppd w=5u l=100u b=0
xunit3 u2 u3 0 rppd w=5u l=100u b=0
xunit4 u3 u4 0 rppd w=5u l=100u b=0
xunit5 u4 u5 0 rppd w=5u l=100u b=0
xunit6 u5 u6 0 rppd w=5u l=100u b=0
xunit7 u6 u7 0 rppd w=5u l=100u b=0
xunit8 u7 u8 0 rppd w=5u l=100u b=0
xunit9 u8 u9 0 rppd w=5u l=100u b=0
xunit10 u9 u10 0 rppd w=5u l=100u b=0
xunit11 u10 u11 0 rppd w=5u l=100u b=0
xunit12 u11 u12 0 rppd w=5u l=100u b=0
xunit13 u12 u13 0 rppd w=5u l=100u b=0
xunit14 u13 u14 0 rppd w=5u l=100u b=0
xunit15 u14 u15 0 rppd w=5u l=100u b=0
xunit16 u15 u16 0 rppd w=5u l=100u b=0
xunit17 u16 u17 0 rppd w=5u l=100u b=0
xunit18 u17 u18 0 rppd w=5u l=100u b=0
xunit19 u18 chain_end 0 rppd w=5u l=100u b=0
vchain chain_end 0 0

.control
op
let single = 1 / i(vsingle)
let chain = 1 / i(vchain)
echo "r_single_ohm = $&single"
echo "r_chain_ohm = $&chain"
.endc
.end
