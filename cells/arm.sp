.subckt arm y ready upd pd pass hold vddd vss

* hysteresis on y
xsn1 sn y vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 1.3 ps: sigma_vt 6.8 mV on the 5.6 V/ns rise of y, sets the upper trip
xsn2 ysb y sn vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ stack
xsn3 sn ysb vddd vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ feedback, sets the hysteresis, in ratio with the stack
xsp1 sp y vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack, falling y only
xsp2 ysb y sp vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack, falling y only
xsp3 sp ysb vss vddd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ feedback, 2x n

* enable
xinvpd pdb pd vddd vss sg13g2_inv_1
xenok enok ready pdb vddd vss sg13g2_and2_1

* replica of the update path
* each upd toggle runs through copies of two decode gates, a select inverter with the gate load of
* one select line, a one-hot decode gate with its load, one mux leg of four nand stages with the
* output stage, and a quarter of the interpolator node. Both edges of the node copy are slow,
* because upd toggles both ways and either may precede a rising edge of y.
xrd0 rd0 upd vddd vddd vss sg13g2_nand2_1
xrd1 rd1 rd0 vddd vddd vss sg13g2_nand2_1

* select line copy
xrsn rs rd1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as the mux select inverter
xrsp rs rd1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as the mux select inverter
xrgn0 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor input load of one select line
xrgp0 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ nor input load of one select line
xrgn1 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor input load of one select line
xrgp1 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ nor input load of one select line
xrgn2 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor input load of one select line
xrgp2 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ nor input load of one select line

* decode copy
xren re rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as a decode nor, other input low
xrep re rs vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as the stack of two 0.6u devices
xreln0 vss re vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ enable load of one nand
xrelp0 vddd re vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ enable load of one nand
xreln1 vss re vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ enable load of one nand
xrelp1 vddd re vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ enable load of one nand
xreln2 vss re vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ enable load of one nand
xrelp2 vddd re vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ enable load of one nand

* mux leg copy
xr1na rnb vddd rm1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as a mux nand, data input high
xr1nb rm1 re vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as a mux nand
xr1p rnb re vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as a mux nand
xr4an0 rg rnb rk4a_0 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4an1 rk4a_0 vddd rk4a_1 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4an2 rk4a_1 vddd rk4a_2 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4an3 rk4a_2 vddd vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4ap rg rnb vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as a mux nand4
xr4aq1 rg vddd vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ off, load as in the mux
xr4aq2 rg vddd vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ off, load as in the mux
xr4aq3 rg vddd vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ off, load as in the mux
xr2na rhb vddd rm2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as a mux nand, data input high
xr2nb rm2 rg vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as a mux nand
xr2p rhb rg vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as a mux nand
xr4bn0 rtree rhb rk4b_0 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4bn1 rk4b_0 vddd rk4b_1 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4bn2 rk4b_1 vddd rk4b_2 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4bn3 rk4b_2 vddd vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as a mux nand4
xr4bp rtree rhb vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as a mux nand4
xr4bq1 rtree vddd vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ off, load as in the mux
xr4bq2 rtree vddd vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ off, load as in the mux
xr4bq3 rtree vddd vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ off, load as in the mux

* output stage copy
xrbn1 rtreeb rtree vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as the mux output stage
xrbp1 rtreeb rtree vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as the mux output stage
xrbn2 rmux rtreeb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stronger than a quarter, for the slice pull-ups below
xrbp2 rmux rtreeb vddd vddd sg13_lv_pmos w=0.75u l=0.2u ad=0.255p as=0.255p pd=2.18u ps=2.18u $ a quarter of the mux output stage for four slices

* slice copies
* the pull-ups are stronger than a slice's, so rx rises as slowly as it falls and neither
* direction of upd re-arms later than the other
xrni0 rn0 rmux vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrne0 rx vddd rn0 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpi0 rp0 rmux vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x a slice, see below
xrpe0 rx vss rp0 vddd sg13_lv_pmos w=1.2u l=0.6u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ rise as slow as the fall, no reset pull-up
xrni1 rn1 rmux vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrne1 rx vddd rn1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpi1 rp1 rmux vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x a slice, see below
xrpe1 rx vss rp1 vddd sg13_lv_pmos w=1.2u l=0.6u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ rise as slow as the fall, no reset pull-up
xrni2 rn2 rmux vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrne2 rx vddd rn2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpi2 rp2 rmux vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x a slice, see below
xrpe2 rx vss rp2 vddd sg13_lv_pmos w=1.2u l=0.6u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ rise as slow as the fall, no reset pull-up
xrni3 rn3 rmux vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrne3 rx vddd rn3 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpi3 rp3 rmux vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x a slice, see below
xrpe3 rx vss rp3 vddd sg13_lv_pmos w=1.2u l=0.6u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ rise as slow as the fall, no reset pull-up
xrcx rx vss cap_cmim w=4u l=4u $ a quarter of the node

* restoring stage copy
xrnr ry rx vss vss sg13_lv_nmos w=0.25u l=0.2u ad=0.085p as=0.085p pd=1.18u ps=1.18u $ a quarter of the restoring stage
xrpr ry rx vddd vddd sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ a quarter of the restoring stage
* a buffer, because the copied leg inverts an even number of times
xrout rep ry vddd vss sg13g2_buf_1

* pass decision
* the latch is open while y is low and closes on y's rising edge, so a pulse is passed whole
* or not at all. It passes only once the replica has caught up with the last upd toggle.
xsettle settled upd rep vddd vss sg13g2_xnor2_1
xgo go settled enok vddd vss sg13g2_and2_1
xdecide armed go ysb vddd vss sg13g2_dlhq_1

* pass gate
xng1 gb armed ng vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xng2 ng enok vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xpg1 gb armed vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xpg2 gb enok vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xnp1 pass ysb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ falling bclk only
xnp2 pass gb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ falling bclk only
xpp1 pp gb vddd vddd sg13_lv_pmos w=4u l=0.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 0.9 ps: sigma_vt 2.5 mV and the length spread on a 105 ps rise of bclk
xpp2 pass ysb pp vddd sg13_lv_pmos w=4u l=0.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ stack of two, long l for the length spread

* output enable
* the first passed pulse after READY only loads the code, and the second is held as well, because
* at slow the interpolator has not settled from a mid-segment load by the next edge. S follows from
* the third. The flops' clock stops once the second is set.
xoeclk oeclk pass hold vddd vss sg13g2_nand2_1
xloaded loaded loaded_n oeclk vddd enok vddd vss sg13g2_dfrbp_1
xoe outen hold oeclk loaded enok vddd vss sg13g2_dfrbp_1

cwys ysb vss 1f
cwgb gb vss 0.5f
cwrs rs vss 1f
cwrg rg vss 1f
cwrt rtree vss 1f
cwrm rmux vss 1f
cwrx rx vss 1f
.ends arm
