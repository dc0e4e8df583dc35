* ============================================================================
* transistor_sparam.sp  four-port S-parameters of the amplifier, 60-95 GHz
* ============================================================================
* Included after the corner header and the core netlist.
.include ../../circuit/sicboost.sp
.include ../fixtures.sp

xbias  vcc_cb vcc_cas iref en  dc_bias

* ports: 1 in_p, 2 in_n, 3 out_p, 4 out_n
vp1    in_p  0  dc 0 ac 1 portnum 1 z0 50
vp2    in_n  0  dc 0 ac 1 portnum 2 z0 50
vp3    out_p 0  dc 0 ac 1 portnum 3 z0 50
vp4    out_n 0  dc 0 ac 1 portnum 4 z0 50

xdut   in_p in_n out_p out_n vcc_cb vcc_cas 0 iref en  sicboost

* 0.25 GHz steps put the edges and centres of both bands on the grid, and
* 7.5 GHz either side of each centre, where the model's band-pass is fitted
.control
sp lin 141 60e9 95e9 0
wrdata transistor_sparam.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
