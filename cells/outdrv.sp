.subckt outdrv in trim0 trim1 trim2 trim3 pd out vddd vss

* path
xpdn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xpdp pdb pd vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xn1a n1 in m1 vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 1.2 ps: sigma_vt 6.8 mV on the 7 V/ns rise of bclk, 2x for the stack
xn1b m1 pdb vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ nand, stack
xp1a n1 in vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ nand
xp1b n1 pdb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ nand
xn2 n2 n1 vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ sets the trim step with the load units
xp2 n2 n1 vddd vddd sg13_lv_pmos w=2.4u l=0.2u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 1.0 ps: sigma_vt 3.2 mV and the length spread on an 88 ps rise, drive as 1.6u at l=0.13u for the trim step
xn3 n3 n2 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 0.7 ps: sigma_vt 6.2 mV on the 6.9 V/ns rise of n2
xp3 n3 n2 vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2x n
xn4 out n3 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ pa-driver input and 30 fF
xp4 out n3 vddd vddd sg13_lv_pmos w=7.5u l=0.2u ad=2.55p as=2.55p pd=15.68u ps=15.68u $ 0.8 ps: sigma_vt 1.8 mV and the length spread on a 73 ps rise into the pa-driver input and 30 fF

* trim bit polarity
xnq0 trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xpq0 trimb0 trim0 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xnq1 trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xpq1 trimb1 trim1 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xnq2 trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xpq2 trimb2 trim2 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xnq3 trimb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xpq3 trimb3 trim3 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size

* trim loads on n2 in groups of 1, 2, 4 and 8 units
* the sign bit switches its eight units in while it is low, so trim 0 sits mid-range
xsn0 u0 trim0 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp0 u0 trimb0 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn0 u0 trimb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln0 v0 u0 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step: 5.0 ps a unit at typical
xlp0 v0 u0 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn1 u1 trim1 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp1 u1 trimb1 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn1 u1 trimb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln1 v1 u1 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp1 v1 u1 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn2 u2 trim1 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp2 u2 trimb1 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn2 u2 trimb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln2 v2 u2 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp2 v2 u2 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn3 u3 trim2 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp3 u3 trimb2 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn3 u3 trimb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln3 v3 u3 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp3 v3 u3 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn4 u4 trim2 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp4 u4 trimb2 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn4 u4 trimb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln4 v4 u4 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp4 v4 u4 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn5 u5 trim2 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp5 u5 trimb2 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn5 u5 trimb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln5 v5 u5 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp5 v5 u5 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn6 u6 trim2 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp6 u6 trimb2 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn6 u6 trimb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln6 v6 u6 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp6 v6 u6 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn7 u7 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp7 u7 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn7 u7 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln7 v7 u7 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp7 v7 u7 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn8 u8 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp8 u8 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn8 u8 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln8 v8 u8 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp8 v8 u8 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn9 u9 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp9 u9 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn9 u9 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln9 v9 u9 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp9 v9 u9 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn10 u10 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp10 u10 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn10 u10 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln10 v10 u10 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp10 v10 u10 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn11 u11 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp11 u11 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn11 u11 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln11 v11 u11 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp11 v11 u11 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn12 u12 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp12 u12 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn12 u12 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln12 v12 u12 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp12 v12 u12 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn13 u13 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp13 u13 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn13 u13 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln13 v13 u13 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp13 v13 u13 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n
xsn14 u14 trimb3 n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ switch
xsp14 u14 trim3 n2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, 2x n
xhn14 u14 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle load low
xln14 v14 u14 vss vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ load stage, sets the step
xlp14 v14 u14 vddd vddd sg13_lv_pmos w=0.54u l=0.13u ad=0.1836p as=0.1836p pd=1.76u ps=1.76u $ 2x n

* wire
cw1 n1 vss 1f
cw2 n2 vss 2f
cw3 n3 vss 2f
.ends outdrv
