ronphase power-down current, clock running
.include $ROOT/cells/branch.sp
.include $ROOT/cells/ronphase.sp
.include $ROOT/rtl/ctrl_cosim.sp
.include $ROOT/build/ctrl/ronphase_ctrl.sp

* supplies and clocks
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
vgnd vss 0 0
vckp ckp_source 0 pulse(0 {vdd} 9.75e-10 5e-11 5e-11 2.45e-09 5e-09)
vckn ckn_source 0 pulse(0 {vdd} 3.475e-09 5e-11 5e-11 2.45e-09 5e-09)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* enable low, codes 0x5A and 0xA5
ven en_source 0 0
ren en_source en 1k
vph1_0 ph1_0_source 0 0
rph1_0 ph1_0_source ph1_0 1k
vph1_1 ph1_1_source 0 {vddd}
rph1_1 ph1_1_source ph1_1 1k
vph1_2 ph1_2_source 0 0
rph1_2 ph1_2_source ph1_2 1k
vph1_3 ph1_3_source 0 {vddd}
rph1_3 ph1_3_source ph1_3 1k
vph1_4 ph1_4_source 0 {vddd}
rph1_4 ph1_4_source ph1_4 1k
vph1_5 ph1_5_source 0 0
rph1_5 ph1_5_source ph1_5 1k
vph1_6 ph1_6_source 0 {vddd}
rph1_6 ph1_6_source ph1_6 1k
vph1_7 ph1_7_source 0 0
rph1_7 ph1_7_source ph1_7 1k
vph2_0 ph2_0_source 0 {vddd}
rph2_0 ph2_0_source ph2_0 1k
vph2_1 ph2_1_source 0 0
rph2_1 ph2_1_source ph2_1 1k
vph2_2 ph2_2_source 0 {vddd}
rph2_2 ph2_2_source ph2_2 1k
vph2_3 ph2_3_source 0 0
rph2_3 ph2_3_source ph2_3 1k
vph2_4 ph2_4_source 0 0
rph2_4 ph2_4_source ph2_4 1k
vph2_5 ph2_5_source 0 {vddd}
rph2_5 ph2_5_source ph2_5 1k
vph2_6 ph2_6_source 0 0
rph2_6 ph2_6_source ph2_6 1k
vph2_7 ph2_7_source 0 {vddd}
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

* logic on kit-cell transistors, its own supply, inputs from the same pins
xlogic ckp ckn en lk bk1 bk2 la1 la2 lq0_1 lq4_1 lq0_2 lq4_2 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 lpd lrst lacq lready ls1_0 ls1_1 ls1_2 ls1_3 lt1_0 lt1_1 lt1_2 lt1_3 lt1_4 lt1_5 lt1_6 lt1_7 lt1_8 lt1_9 lt1_10 lt1_11 lt1_12 lt1_13 lt1_14 lt1_15 lu1 ls2_0 ls2_1 ls2_2 ls2_3 lt2_0 lt2_1 lt2_2 lt2_3 lt2_4 lt2_5 lt2_6 lt2_7 lt2_8 lt2_9 lt2_10 lt2_11 lt2_12 lt2_13 lt2_14 lt2_15 lu2 vlogic vss ronphase_ctrl
rlk lk vss 1k
rbk1 bk1 vss 1k
rbk2 bk2 vss 1k
rla1 la1 vss 1k
rla2 la2 vss 1k
rlq0_1 lq0_1 vss 1k
rlq4_1 lq4_1 vss 1k
rlq0_2 lq0_2 vss 1k
rlq4_2 lq4_2 vss 1k

* the operating point: source stepping alone fails on the powered-down macro at fast_1p32V_m40C and
* 85 C (the circuits with arm's second output-enable flip-flop), while ngspice's default dynamic gmin
* stepping converges there in about 8 minutes, so the deck keeps ngspice's default order

* four clock cycles after the start has settled
.tran 50p 30n
.meas tran idda avg i(vdda) from=10n to=30n
.meas tran iddd avg i(vddd) from=10n to=30n
.meas tran ilogic avg i(vlogic) from=10n to=30n
.meas tran idd_ua param='-(idda+iddd+ilogic)*1e6'
.meas tran logic_ua param='-ilogic*1e6'
.end
