.subckt dstage inp inn outp outn vbn vbp vdda vss

* inp side drives outn
xph1 hn vbp vdda vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ head, 9x the rbias replica, so lock falls on the steep part of the curve at slow
xps1 outn inp hn vdda sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ switch, 2x n for equal edges
xns1 outn inp tn vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ switch
xnt1 tn vbn vss vss sg13_lv_nmos w=2.4u l=0.2u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ tail, 9x the rbias replica
xpk1 outn outp hn vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, quarter of the switch
xnk1 outn outp tn vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper

* inn side drives outp
xph2 hp vbp vdda vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ head
xps2 outp inn hp vdda sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ switch
xns2 outp inn tp vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ switch
xnt2 tp vbn vss vss sg13_lv_nmos w=2.4u l=0.2u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ tail
xpk2 outp outn hp vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper
xnk2 outp outn tp vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper
.ends dstage
