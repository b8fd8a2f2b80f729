.subckt arm y ready upd pd pass vddd vss

* hysteresis on y
xsn1 sn y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack, sets the upper trip
xsn2 ysb y sn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack
xsn3 sn ysb vddd vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ feedback, sets the hysteresis
xsp1 sp y vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack, 2x n
xsp2 ysb y sp vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack, 2x n
xsp3 sp ysb vss vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ feedback, 2x n

* enable
xinvr readyb ready vddd vss sg13g2_inv_1
xnoren enok readyb pd vddd vss sg13g2_nor2_1
xen en enb ysb vddd enok vddd vss sg13g2_dfrbp_1

* update seen since the last passed pulse
xcap updq updqb pass upd enok vddd vss sg13g2_dfrbp_1
xchg chg upd updq vddd vss sg13g2_xor2_1
* re-arm waits about 1.6 ns after upd, because a new code can take 1.5 ns to reach y
* through the mux buffer and the slow shared node. chgd must still fall before pass does,
* so only the rising edge is delayed.
xdn0 dn0 chg vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min size
xdln0 dl0 vddd dn0 vss sg13_lv_nmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long l delays the rise of chg only
xdp0 dl0 chg vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast reset
xdn1 dl1 dl0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ fast reset
xdp1 dp1 dl0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2x n
xdlp1 dl1 vss dp1 vddd sg13_lv_pmos w=0.3u l=1.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long l delays the rise of chg only
xdn2 dn2 dl1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min size
xdln2 dl2 vddd dn2 vss sg13_lv_nmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long l delays the rise of chg only
xdp2 dl2 dl1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast reset
xdn3 dl3 dl2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ fast reset
xdp3 dp3 dl2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2x n
xdlp3 dl3 vss dp3 vddd sg13_lv_pmos w=0.3u l=1.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long l delays the rise of chg only
xdn4 dl4 dl3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ restores the slow edge
xdp4 dl4 dl3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xdn5 chgd dl4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the re-arm gate
xdp5 chgd dl4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n

* disarm on the falling edge of pass
xrearm rearmb chgd ysb enb vddd vss sg13g2_a21oi_1
xinvp passb pass vddd vss sg13g2_inv_1
xdis dis armed passb vddd rearmb vddd vss sg13g2_dfrbp_1

* pass gate
xng1 gb armed ng vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xng2 ng en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xpg1 gb armed vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xpg2 gb en vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static between pulses
xnp1 pass ysb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bclk wire and outdrv
xnp2 pass gb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bclk wire and outdrv
xpp1 pp gb vddd vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ stack of two, 3x n
xpp2 pass ysb pp vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ stack of two, 3x n

cwys ysb vss 1f
cwgb gb vss 0.5f
cwdl0 dl0 vss 1f
cwdl1 dl1 vss 1f
cwdl2 dl2 vss 1f
cwdl3 dl3 vss 1f
.ends arm
