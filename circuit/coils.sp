* ============================================================================
* coils.sp              lumped coupled-coil models for sicboost
* ============================================================================
* Every winding is centre-tapped and split into two halves. The coupling
* between half a of winding i and half b of winding j is kw(i,j)*kh(a,b), a
* Kronecker product of two positive definite matrices, so the inductance matrix
* is positive definite whenever kw and kh are. The first node of each half is
* its dot. Each half carries a series loss that sets Q = 12 at f0 for the
* whole winding in differential drive.

* ----------------------------------------------------------------------------
* Two-winding centre-tapped transformer (T1, T2)
* ----------------------------------------------------------------------------
* p1 pc p2 : primary ends and centre tap
* s1 sc s2 : secondary ends and centre tap, s1 in phase with p1
.subckt xfmr2 p1 pc p2 s1 sc s2 gnd
+ lp=100p ls=100p k=0.7 kh=0.3 q=12 f0=73.5g ciw=10f cg=10f
.param lph = {lp/(2*(1+kh))}
.param lsh = {ls/(2*(1+kh))}
.param rph = {6.283185307*f0*lph*(1+kh)/q}
.param rsh = {6.283185307*f0*lsh*(1+kh)/q}

* primary halves
lp1 p1 np1 {lph}
rp1 np1 pc {rph}
lp2 pc np2 {lph}
rp2 np2 p2 {rph}

* secondary halves
ls1 s1 ns1 {lsh}
rs1 ns1 sc {rsh}
ls2 sc ns2 {lsh}
rs2 ns2 s2 {rsh}

* coupling, kw (x) kh
kp12  lp1 lp2 {kh}
ks12  ls1 ls2 {kh}
kps11 lp1 ls1 {k}
kps22 lp2 ls2 {k}
kps12 lp1 ls2 {k*kh}
kps21 lp2 ls1 {k*kh}

* interwinding and winding-to-ground capacitance, half at each end
ciw1 p1 s1 {ciw/2}
ciw2 p2 s2 {ciw/2}
cgp1 p1 gnd {cg/2}
cgp2 p2 gnd {cg/2}
cgs1 s1 gnd {cg/2}
cgs2 s2 gnd {cg/2}
.ends xfmr2

* ----------------------------------------------------------------------------
* Three-winding OPDC input balun
* ----------------------------------------------------------------------------
* Winding 1 is the primary (in_p, in_n), 2 the base winding, 3 the emitter
* winding, numbered as in the OPDC relation A = n_g k12 + n_s k13. The base
* winding is wound in antiphase: its dot is at b2, so b1 moves against p1
* while e1 moves with p1. The core takes b1 on the base of the device whose
* emitter is on e1.
.subckt balun p1 pc p2 b1 bc b2 e1 ec e2 gnd
+ lp=100p lb=100p le=100p k12=0.6 k13=0.7 k23=0.5 kh=0.3 q=12 f0=73.5g
+ ciw=10f cg=10f
.param lph = {lp/(2*(1+kh))}
.param lbh = {lb/(2*(1+kh))}
.param leh = {le/(2*(1+kh))}
.param rph = {6.283185307*f0*lph*(1+kh)/q}
.param rbh = {6.283185307*f0*lbh*(1+kh)/q}
.param reh = {6.283185307*f0*leh*(1+kh)/q}

* primary halves
lp1 p1 np1 {lph}
rp1 np1 pc {rph}
lp2 pc np2 {lph}
rp2 np2 p2 {rph}

* base winding halves, dot at b2
lb1 b2 nb1 {lbh}
rb1 nb1 bc {rbh}
lb2 bc nb2 {lbh}
rb2 nb2 b1 {rbh}

* emitter winding halves, dot at e1
le1 e1 ne1 {leh}
re1 ne1 ec {reh}
le2 ec ne2 {leh}
re2 ne2 e2 {reh}

* coupling within each winding
kp12 lp1 lp2 {kh}
kb12 lb1 lb2 {kh}
ke12 le1 le2 {kh}

* primary to base winding
kpb11 lp1 lb1 {k12}
kpb22 lp2 lb2 {k12}
kpb12 lp1 lb2 {k12*kh}
kpb21 lp2 lb1 {k12*kh}

* primary to emitter winding
kpe11 lp1 le1 {k13}
kpe22 lp2 le2 {k13}
kpe12 lp1 le2 {k13*kh}
kpe21 lp2 le1 {k13*kh}

* base to emitter winding
kbe11 lb1 le1 {k23}
kbe22 lb2 le2 {k23}
kbe12 lb1 le2 {k23*kh}
kbe21 lb2 le1 {k23*kh}

* interwinding and winding-to-ground capacitance, half at each end
ciwe1 p1 e1 {ciw/2}
ciwe2 p2 e2 {ciw/2}
ciwb1 p1 b2 {ciw/2}
ciwb2 p2 b1 {ciw/2}
cgp1  p1 gnd {cg/2}
cgp2  p2 gnd {cg/2}
cgb1  b1 gnd {cg/2}
cgb2  b2 gnd {cg/2}
cge1  e1 gnd {cg/2}
cge2  e2 gnd {cg/2}
.ends balun
