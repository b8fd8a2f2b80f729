ronphase wake-up and lock
.include $ROOT/cells/branch.sp
.include $ROOT/cells/ronphase.sp
.include $ROOT/rtl/ctrl_cosim.sp

.param en_at=6.1n

* supplies and clocks
* supplies ramp up from zero, because with ctrl's outputs low at t = 0 nothing holds the loop filter and
* the operating point of the powered macro fails at slow_1p08V_m40C and fast_1p32V_m40C
vdda vdda 0 pwl(0 0 0.5n {vdd})
vddd vddd 0 pwl(0 0 0.5n {vddd})
vgnd vss 0 0
vckp ckp_source 0 pulse(0 {vdd} 9.75e-10 5e-11 5e-11 2.45e-09 5e-09)
vckn ckn_source 0 pulse(0 {vdd} 3.475e-09 5e-11 5e-11 2.45e-09 5e-09)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* enable, codes 0x80 and 0x03, trims at 0
ven en_source 0 pwl(0 0 {en_at} 0 {en_at+100p} {vddd})
ren en_source en 1k
vph1_0 ph1_0_source 0 0
rph1_0 ph1_0_source ph1_0 1k
vph1_1 ph1_1_source 0 0
rph1_1 ph1_1_source ph1_1 1k
vph1_2 ph1_2_source 0 0
rph1_2 ph1_2_source ph1_2 1k
vph1_3 ph1_3_source 0 0
rph1_3 ph1_3_source ph1_3 1k
vph1_4 ph1_4_source 0 0
rph1_4 ph1_4_source ph1_4 1k
vph1_5 ph1_5_source 0 0
rph1_5 ph1_5_source ph1_5 1k
vph1_6 ph1_6_source 0 0
rph1_6 ph1_6_source ph1_6 1k
vph1_7 ph1_7_source 0 {vddd}
rph1_7 ph1_7_source ph1_7 1k
vph2_0 ph2_0_source 0 {vddd}
rph2_0 ph2_0_source ph2_0 1k
vph2_1 ph2_1_source 0 {vddd}
rph2_1 ph2_1_source ph2_1 1k
vph2_2 ph2_2_source 0 0
rph2_2 ph2_2_source ph2_2 1k
vph2_3 ph2_3_source 0 0
rph2_3 ph2_3_source ph2_3 1k
vph2_4 ph2_4_source 0 0
rph2_4 ph2_4_source ph2_4 1k
vph2_5 ph2_5_source 0 0
rph2_5 ph2_5_source ph2_5 1k
vph2_6 ph2_6_source 0 0
rph2_6 ph2_6_source ph2_6 1k
vph2_7 ph2_7_source 0 0
rph2_7 ph2_7_source ph2_7 1k
vtrim1_0 trim1_0_source 0 0
rtrim1_0 trim1_0_source trim1_0 1k
vtrim1_1 trim1_1_source 0 0
rtrim1_1 trim1_1_source trim1_1 1k
vtrim1_2 trim1_2_source 0 0
rtrim1_2 trim1_2_source trim1_2 1k
vtrim1_3 trim1_3_source 0 0
rtrim1_3 trim1_3_source trim1_3 1k
vtrim2_0 trim2_0_source 0 0
rtrim2_0 trim2_0_source trim2_0 1k
vtrim2_1 trim2_1_source 0 0
rtrim2_1 trim2_1_source trim2_1 1k
vtrim2_2 trim2_2_source 0 0
rtrim2_2 trim2_2_source trim2_2 1k
vtrim2_3 trim2_3_source 0 0
rtrim2_3 trim2_3_source trim2_3 1k

* PA-driver loads
xload_s1p s1_pa s1 vddd vddd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xload_s1n s1_pa s1 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwire_s1 s1 vss 30f
cpa_s1 s1_pa vss 10f
xload_s2p s2_pa s2 vddd vddd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xload_s2n s2_pa s2 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwire_s2 s2 vss 30f
cpa_s2 s2_pa vss 10f

xdut vdda vddd vss ckp ckn en ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 s1 s2 ready ronphase


.options klu
* READY rises near 176 ns at slow_1p08V_85C, and the static error needs the loop settled to 0.05 LSB a
* cycle over the last six cycles after it
.tran 20p 230n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata lock.txt v(en) v(xdut.lf_rst) v(xdut.xline.s0p) v(xdut.p8) v(ready) v(s1) v(s2) v(xdut.vctl)
quit
.endc
.end
