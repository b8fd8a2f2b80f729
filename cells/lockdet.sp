.subckt lockdet ref fb rst lock vdda vss

* input buffers, matched by the line dummies
xri1p refb ref vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xri1n refb ref vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xri2p clk1 refb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xri2n clk1 refb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfi1p fbb fb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfi1n fbb fb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfi2p data fbb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfi2n data fbb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* late clock, one window width after clk1
xcw1p cw1 clk1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcw1n cw1 clk1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcw2p cw2 cw1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcw2n cw2 cw1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcw3p cw3 cw2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcw3n cw3 cw2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcw4p clk2 cw3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcw4n clk2 cw3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* samplers
xrsi_p rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrsi_n rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xearly early early_n clk1 data rstb vdda vss sg13g2_dfrbp_1
xlate late late_n clk2 data rstb vdda vss sg13g2_dfrbp_1
xand lock early_n late vdda vss sg13g2_and2_1

* wire
cw1 data vss 3f
cw2 clk1 vss 3f
cw3 clk2 vss 3f
cw5 cw2 vss 1f
.ends lockdet
