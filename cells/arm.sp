.subckt arm y ready upd pd pass hold vddd vss

* hysteresis on y
xsn1 sn y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack, sets the upper trip
xsn2 ysb y sn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack
xsn3 sn ysb vddd vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ feedback, sets the hysteresis
xsp1 sp y vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack, 2x n
xsp2 ysb y sp vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack, 2x n
xsp3 sp ysb vss vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ feedback, 2x n

* enable
xinvpd pdb pd vddd vss sg13g2_inv_1
xenok enok ready pdb vddd vss sg13g2_and2_1

* replica of the update path
* each upd toggle runs through copies of two decode gates, a select inverter with its gate load,
* one mux leg with its output stage and a quarter of the interpolator node. Both edges of the node
* copy are slow, because upd toggles both ways and either may precede a rising edge of y.
xrd0 rd0 upd vddd vddd vss sg13g2_nand2_1
xrd1 rd1 rd0 vddd vddd vss sg13g2_nand2_1

xrsn rs rd1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as the mux select inverter
xrsp rs rd1 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as the mux select inverter
xrgn0 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgn1 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgn2 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgn3 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgn4 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgn5 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgn6 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgn7 vss rs vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate load of one select line
xrgp0 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line
xrgp1 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line
xrgp2 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line
xrgp3 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line
xrgp4 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line
xrgp5 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line
xrgp6 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line
xrgp7 vddd rs vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load of one select line

xrtn1 rl1 vddd rs vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mux leg, level 1
xrtp1 rl1 vss rs vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux leg, level 1
xrtn2 rl2 vddd rl1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mux leg, level 2
xrtp2 rl2 vss rl1 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux leg, level 2
xrtn3 rl3 vddd rl2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mux leg, level 3
xrtp3 rl3 vss rl2 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux leg, level 3
xrtn4 rtree vddd rl3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mux leg, level 4
xrtp4 rtree vss rl3 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux leg, level 4
xrbn1 rtreeb rtree vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as the mux output stage
xrbp1 rtreeb rtree vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as the mux output stage
xrbn2 rmux rtreeb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ half the mux output stage for four slices
xrbp2 rmux rtreeb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half the mux output stage for four slices

xrni0 rn0 rmux vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrne0 rx vddd rn0 vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrpi0 rp0 rmux vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpe0 rx vss rp0 vddd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow rise too, no reset pull-up
xrni1 rn1 rmux vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrne1 rx vddd rn1 vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrpi1 rp1 rmux vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpe1 rx vss rp1 vddd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow rise too, no reset pull-up
xrni2 rn2 rmux vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrne2 rx vddd rn2 vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrpi2 rp2 rmux vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpe2 rx vss rp2 vddd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow rise too, no reset pull-up
xrni3 rn3 rmux vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrne3 rx vddd rn3 vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as an interpolator slice
xrpi3 rp3 rmux vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as an interpolator slice
xrpe3 rx vss rp3 vddd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow rise too, no reset pull-up
xrcx rx vss cap_cmim w=2u l=2u $ a quarter of the node
xrnr ry rx vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as the restoring stage
xrpr ry rx vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as the restoring stage
xrout rep ry vddd vss sg13g2_inv_1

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
xnp1 pass ysb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bclk wire and outdrv
xnp2 pass gb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bclk wire and outdrv
xpp1 pp gb vddd vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ stack of two, 3x n
xpp2 pass ysb pp vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ stack of two, 3x n

* output enable
* the first passed pulse after READY only loads the code, and S follows from the next one.
* The flop's clock stops once it is set.
xoeclk oeclk pass hold vddd vss sg13g2_nand2_1
xoe outen hold oeclk vddd enok vddd vss sg13g2_dfrbp_1

cwys ysb vss 1f
cwgb gb vss 0.5f
cwrs rs vss 1f
cwrl rl1 vss 0.5f
cwrt rtree vss 1f
cwrm rmux vss 1f
cwrx rx vss 1f
.ends arm
