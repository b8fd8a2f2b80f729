.subckt rbias vctl pd vbn vbp vdda vss

* power-down
xpdi_p pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* vctl to head bias
xnc vbp vctl nr vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copied in cpump; long, which lifts the lock points of the hot corners more than those of the cold ones
xrc nr ns vss rhigh w=0.5u l=0.9u $ about 3k, so the replica current keeps rising up to the knee at slow
xnsw ns pdb vss vss sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wide so it adds little drop
xpd vbp vbp vdda vdda sg13_lv_pmos w=1.33u l=0.13u ad=0.4522p as=0.4522p pd=3.34u ps=3.34u $ a sixth of a head, so the larger replica current keeps vbp fast under the wider heads
xpoff vbp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* head bias to tail bias
xpm vbn vbp vdda vdda sg13_lv_pmos w=2.66u l=0.13u ad=0.9044p as=0.9044p pd=6u ps=6u $ twice the reference, so vbn settles within a cycle
xnd vbn vbn vss vss sg13_lv_nmos w=1.6u l=0.2u ad=0.544p as=0.544p pd=3.88u ps=3.88u $ a tail is 3x, so with xpm at twice the reference the tails carry 6x
xnoff vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* knee near the top of vctl
* a ratioed inverter trips 0.13 to 0.29 V below VDDA, well above the lock range at every corner, and then
* takes vbp and vbn to the rails, so the line reaches its shortest delay from the reset level of vctl
xkn topb vctl vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ ratio to the load sets the trip point
xkp topb vss kl vdda sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ load
xkpd kl pd vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ off in power-down
xbst1p bm topb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbst1q boost pd bm vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbst1n boost topb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbst1r boost pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbst2p boostb boost vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbst2n boostb boost vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbp vbp boost vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overrides the vbp diode
xbn vbn boostb vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ overrides the vbn diode

* start-up
xst1 vdda vbp st1 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ lifts vbn while vbp is still near the rail
xst1g st1 pdb vbn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xst2 st2 vbn vbp vdda sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ pulls vbp down while vbn is still low
xst2g st2 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rbias
