* Flecal top
.subckt flecal out_p out_n vcm ibias b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 term
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ sense store swap strobe dout vdd vss

* main ladder and its leg drivers
xladder out_p out_n sum_p sum_n
+ g_p0 g_p1 g_p2 g_p3 g_p4 g_p5 g_p6 g_p7 g_p8 g_p9 g_p10 g_p11 g_p12
+ g_n0 g_n1 g_n2 g_n3 g_n4 g_n5 g_n6 g_n7 g_n8 g_n9 g_n10 g_n11 g_n12 vss flecal_ladder
xdrive0 b0 g_p0 g_n0 vdd vss flecal_drive_small
xdrive1 b1 g_p1 g_n1 vdd vss flecal_drive_small
xdrive2 b2 g_p2 g_n2 vdd vss flecal_drive_small
xdrive3 b3 g_p3 g_n3 vdd vss flecal_drive_small
xdrive4 b4 g_p4 g_n4 vdd vss flecal_drive_small
xdrive5 b5 g_p5 g_n5 vdd vss flecal_drive_small
xdrive6 b6 g_p6 g_n6 vdd vss flecal_drive
xdrive7 b7 g_p7 g_n7 vdd vss flecal_drive
xdrive8 b8 g_p8 g_n8 vdd vss flecal_drive
xdrive9 b9 g_p9 g_n9 vdd vss flecal_drive
xdrive10 b10 g_p10 g_n10 vdd vss flecal_drive
xdrive11 b11 g_p11 g_n11 vdd vss flecal_drive
xdrive12 term g_p12 g_n12 vdd vss flecal_drive_small

* correction sub-ladder
xsub sum_p sum_n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 vdd vss flecal_subladder

* output amplifier, inputs crossed for negative feedback through Rf
xota sum_n sum_p out_p out_n vcm ibias ibias_comp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss flecal_ota

* comparator on the outputs, or on the summing nodes while the OTA is trimmed
xcomp out_p out_n sum_p sum_n sense store swap strobe dout ibias_comp vdd vss flecal_comp

* output routing to the comparator and the pins
xwire_out_p out_p vss cparasitic c=40f
xwire_out_n out_n vss cparasitic c=40f
.ends flecal
