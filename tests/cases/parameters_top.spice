* Top cell for the leaf order tests
.subckt flecal a b vdd vss

xfirst a b vss cell_one
xsecond a
+ b vdd vss cell_two w=1u

xthird b vss cell_three
xwire a vss cparasitic c=40f
.ends flecal
