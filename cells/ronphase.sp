.subckt ronphase vdda vddd vss ckp ckn en ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 s1 s2 ready

* delay-locked line
xrx ckp ckn pd ck ckb vdda vss ckrx
xline ck ckb vctl pd ref p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vbn vbp vdda vss dline
xpfd ref p8 lf_rst up upb dn dnb vdda vss pfd
xpump up upb dn dnb acq lf_rst pd vctl vdda vss cpump
xlock ref p8 lf_rst lock vdda vss lockdet

* logic
xctrl ckp ckn en lock bclk1 bclk2 a1 a2 q0_1 q4_1 q0_2 q4_2 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 pd lf_rst acq ready
+ sel1_0 sel1_1 sel1_2 sel1_3 th1_0 th1_1 th1_2 th1_3 th1_4 th1_5 th1_6 th1_7 th1_8 th1_9 th1_10 th1_11 th1_12 th1_13 th1_14 th1_15 upd1 sel2_0 sel2_1 sel2_2 sel2_3 th2_0 th2_1 th2_2 th2_3 th2_4 th2_5 th2_6 th2_7 th2_8 th2_9 th2_10 th2_11 th2_12 th2_13 th2_14 th2_15 upd2 vddd vss ctrl_cosim

* branches
xbranch1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 sel1_0 sel1_1 sel1_2 sel1_3 th1_0 th1_1 th1_2 th1_3 th1_4 th1_5 th1_6 th1_7 th1_8 th1_9 th1_10 th1_11 th1_12 th1_13 th1_14 th1_15 ready upd1 pd trim1_0 trim1_1 trim1_2 trim1_3 s1 bclk1 q0_1 q4_1 a1 vddd vss branch
xbranch2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 sel2_0 sel2_1 sel2_2 sel2_3 th2_0 th2_1 th2_2 th2_3 th2_4 th2_5 th2_6 th2_7 th2_8 th2_9 th2_10 th2_11 th2_12 th2_13 th2_14 th2_15 ready upd2 pd trim2_0 trim2_1 trim2_2 trim2_3 s2 bclk2 q0_2 q4_2 a2 vddd vss branch

* tap wires to both branches, about 60 um each
cw0 p0 vss 6f
cw1 p1 vss 6f
cw2 p2 vss 6f
cw3 p3 vss 6f
cw4 p4 vss 6f
cw5 p5 vss 6f
cw6 p6 vss 6f
cw7 p7 vss 6f
cw8 p8 vss 6f
cw9 p9 vss 6f
cw10 p10 vss 6f
cw11 p11 vss 6f
cw12 p12 vss 6f
cw13 p13 vss 6f
cw14 p14 vss 6f
cw15 p15 vss 6f

* control wires
cwpd pd vss 4f
cwrst lf_rst vss 4f
cwacq acq vss 3f
cwlock lock vss 3f
cwbclk1 bclk1 vss 3f
cwbclk2 bclk2 vss 3f
cwa1 a1 vss 3f
cwa2 a2 vss 3f
cwq0_1 q0_1 vss 3f
cwq4_1 q4_1 vss 3f
cwq0_2 q0_2 vss 3f
cwq4_2 q4_2 vss 3f
.ends ronphase
