.subckt dline ck ckb vctl pd ref p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vbn vbp vdda vss

xbias vctl pd vbn vbp vdda vss rbias

* stages
xsm ck ckb m0p m0n vbn vbp vdda vss dstage $ gives stage 0 a starved input edge, so ref and p8 have the same shape
xs0 m0p m0n s0p ref vbn vbp vdda vss dstage
xs1 s0p ref p1 p9 vbn vbp vdda vss dstage
xs2 p1 p9 p2 p10 vbn vbp vdda vss dstage
xs3 p2 p10 p3 p11 vbn vbp vdda vss dstage
xs4 p3 p11 p4 p12 vbn vbp vdda vss dstage
xs5 p4 p12 p5 p13 vbn vbp vdda vss dstage
xs6 p5 p13 p6 p14 vbn vbp vdda vss dstage
xs7 p6 p14 p7 p15 vbn vbp vdda vss dstage
xs8 p7 p15 p8 p0 vbn vbp vdda vss dstage

* dummy gates for equal tap loads
xdn_s0p vss s0p vss vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ two tapbuf inputs, pfd and lockdet inputs
xdp_s0p vdda s0p vdda vdda sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdn_ref vss ref vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two tapbuf inputs
xdp_ref vdda ref vdda vdda sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xdn_p0 vss p0 vss vss sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ next stage input, pfd and lockdet inputs, and the shorter wire of the last stage: p0 rose 15 ps early at typical with 1.0/2.0 on the drawn line
xdp_p0 vdda p0 vdda vdda sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
xdn_p1 vss p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pfd and lockdet inputs
xdp_p1 vdda p1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn_p2 vss p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pfd and lockdet inputs
xdp_p2 vdda p2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn_p3 vss p3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pfd and lockdet inputs
xdp_p3 vdda p3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn_p4 vss p4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pfd and lockdet inputs
xdp_p4 vdda p4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn_p5 vss p5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pfd and lockdet inputs
xdp_p5 vdda p5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn_p6 vss p6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pfd and lockdet inputs
xdp_p6 vdda p6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn_p7 vss p7 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pfd and lockdet inputs
xdp_p7 vdda p7 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn_p8 vss p8 vss vss sg13_lv_nmos w=1.65u l=0.13u ad=0.561p as=0.561p pd=3.98u ps=3.98u $ next stage input, and the wire that the last stage does not drive: p8 rose 13 ps early at typical with 0.9/1.8 on the drawn line
xdp_p8 vdda p8 vdda vdda sg13_lv_pmos w=3.3u l=0.13u ad=1.122p as=1.122p pd=7.28u ps=7.28u
xdn_p9 vss p9 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pfd and lockdet inputs, less about 0.9 fF for the longer wire of a complement tap on the drawn line
xdp_p9 vdda p9 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdn_p10 vss p10 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pfd and lockdet inputs, less about 0.9 fF for the longer wire of a complement tap on the drawn line
xdp_p10 vdda p10 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdn_p11 vss p11 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pfd and lockdet inputs, less about 0.9 fF for the longer wire of a complement tap on the drawn line
xdp_p11 vdda p11 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdn_p12 vss p12 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pfd and lockdet inputs, less about 0.9 fF for the longer wire of a complement tap on the drawn line
xdp_p12 vdda p12 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdn_p13 vss p13 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pfd and lockdet inputs, less about 0.9 fF for the longer wire of a complement tap on the drawn line
xdp_p13 vdda p13 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdn_p14 vss p14 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pfd and lockdet inputs, less about 0.9 fF for the longer wire of a complement tap on the drawn line
xdp_p14 vdda p14 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdn_p15 vss p15 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pfd and lockdet inputs, less about 0.9 fF for the longer wire of a complement tap on the drawn line
xdp_p15 vdda p15 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* taps low in power-down
xoff_m0p m0p pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_m0n m0n pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_s0p s0p pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_ref ref pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p0 p0 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p1 p1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p2 p2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p3 p3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p4 p4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p5 p5 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p6 p6 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p7 p7 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p8 p8 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p9 p9 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p10 p10 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p11 p11 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p12 p12 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p13 p13 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p14 p14 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xoff_p15 p15 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends dline
