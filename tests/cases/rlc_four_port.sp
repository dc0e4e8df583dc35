* rlc_four_port.sp: known differential RLC network for the sparam chain
* Each line: shunt cshunt at its input, series rser and lser to its output;
* cacross joins the two inputs, so it loads the differential mode alone.
vp1 in_p  0 dc 0 ac 1 portnum 1 z0 50
vp2 in_n  0 dc 0 ac 1 portnum 2 z0 50
vp3 out_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 out_n 0 dc 0 ac 1 portnum 4 z0 50

cshp    in_p  0     30f
cshn    in_n  0     30f
cacross in_p  in_n  20f
rserp   in_p  midp  10
lserp   midp  out_p 50p
rsern   in_n  midn  10
lsern   midn  out_n 50p

.control
sp lin 797 1e9 200e9 0
wrdata sparam.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
