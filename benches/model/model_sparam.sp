* ============================================================================
* model_sparam.sp       four-port S-parameters of the model, 60-95 GHz
* ============================================================================
* Included after the band file and the fitted .model card named lna.
vp1    in_p  0  dc 0 ac 1 portnum 1 z0 50
vp2    in_n  0  dc 0 ac 1 portnum 2 z0 50
vp3    out_p 0  dc 0 ac 1 portnum 3 z0 50
vp4    out_n 0  dc 0 ac 1 portnum 4 z0 50

nlna   in_p in_n out_p out_n  lna

.control
sp lin 141 60e9 95e9 0
wrdata model_sparam.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
