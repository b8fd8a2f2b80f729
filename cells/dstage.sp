.subckt dstage inp inn outp outn vbn vbp vdda vss

* inp side drives outn
xph1 hn vbp vdda vdda sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ head, 6x the rbias replica, wide enough that the line reaches 2 ns below the knee at slow
xps1 outn inp hn vdda sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ switch, 2x n for equal edges; at 1.2u the line could not reach 2 ns at slow
xns1 outn inp tn vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ switch
xnt1 tn vbn vss vss sg13_lv_nmos w=4.8u l=0.2u ad=1.632p as=1.632p pd=10.28u ps=10.28u $ tail, 6x the rbias replica
xpk1 outn outp hn vdda sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u $ keeper, quarter of the switch
xnk1 outn outp tn vss sg13_lv_nmos w=0.23u l=0.13u ad=0.0782p as=0.0782p pd=1.14u ps=1.14u $ keeper

* inn side drives outp
xph2 hp vbp vdda vdda sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ head
xps2 outp inn hp vdda sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ switch
xns2 outp inn tp vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ switch
xnt2 tp vbn vss vss sg13_lv_nmos w=4.8u l=0.2u ad=1.632p as=1.632p pd=10.28u ps=10.28u $ tail
xpk2 outp outn hp vdda sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u $ keeper
xnk2 outp outn tp vss sg13_lv_nmos w=0.23u l=0.13u ad=0.0782p as=0.0782p pd=1.14u ps=1.14u $ keeper
.ends dstage
