* sicboost sparam bench: four-port S-parameters from 1 to 200 GHz
.include circuit/core.sp
.include circuit/sicboost.sp
.include benches/fixtures.sp

* ----------------------------------------------------------------------------
* Supplies, reference current and enable
* ----------------------------------------------------------------------------
xbias  vcc_cb vcc_cas iref en  dc_bias

* ----------------------------------------------------------------------------
* Ports: 1 in_p, 2 in_n, 3 out_p, 4 out_n
* ----------------------------------------------------------------------------
vp1    in_p  0  dc 0 ac 1 portnum 1 z0 50
vp2    in_n  0  dc 0 ac 1 portnum 2 z0 50
vp3    out_p 0  dc 0 ac 1 portnum 3 z0 50
vp4    out_n 0  dc 0 ac 1 portnum 4 z0 50

xdut   in_p in_n out_p out_n vcc_cb vcc_cas 0 iref en  sicboost

* 0.25 GHz steps put both bands' edges and centres (71, 73.5, 76 and
* 81, 83.5, 86 GHz) on the grid
.control
sp lin 797 1e9 200e9 0
wrdata sparam.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
