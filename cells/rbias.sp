.subckt rbias vctl pd vbn vbp vdda vss

* power-down
xpdi_p pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* vctl to head bias
xnc vbp vctl nr vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copied in cpump
xrc nr ns vss rhigh w=0.5u l=2.2u $ about 6k, keeps the current rising up to the rail
xnsw ns pdb vss vss sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wide so it adds little drop
xpd vbp vbp vdda vdda sg13_lv_pmos w=0.45u l=0.2u ad=0.153p as=0.153p pd=1.58u ps=1.58u $ a sixth of a head
xpoff vbp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* head bias to tail bias
xpm vbn vbp vdda vdda sg13_lv_pmos w=0.9u l=0.2u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ twice the reference, so vbn settles within a cycle
xnd vbn vbn vss vss sg13_lv_nmos w=0.53u l=0.2u ad=0.18p as=0.18p pd=1.74u ps=1.74u $ a third of a tail
xnoff vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* start-up
xst1 vdda vbp st1 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ lifts vbn while vbp is still near the rail
xst1g st1 pdb vbn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xst2 st2 vbn vbp vdda sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ pulls vbp down while vbn is still low
xst2g st2 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rbias
