.subckt tgmux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 s0 s1 s2 s3 out vddd vss

* nand gates in place of transmission gates, so that every stage reads a fast edge and threshold
* spread adds little delay. Only the rising tap edge carries the code, so the devices that drive
* it get the area.

* select inverters
xns0 sb0 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps0 sb0 s0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xns1 sb1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps1 sb1 s1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xns2 sb2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps2 sb2 s2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xns3 sb3 s3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps3 sb3 s3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n

* one-hot decode of s0 and s1
xne1_0a e1_0 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne1_0b e1_0 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe1_0a em1_0 s0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe1_0b e1_0 s1 em1_0 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xne1_1a e1_1 sb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne1_1b e1_1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe1_1a em1_1 sb0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe1_1b e1_1 s1 em1_1 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xne1_2a e1_2 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne1_2b e1_2 sb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe1_2a em1_2 s0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe1_2b e1_2 sb1 em1_2 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xne1_3a e1_3 sb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne1_3b e1_3 sb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe1_3a em1_3 sb0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe1_3b e1_3 sb1 em1_3 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n

* one-hot decode of s2 and s3
xne2_0a e2_0 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne2_0b e2_0 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe2_0a em2_0 s2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe2_0b e2_0 s3 em2_0 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xne2_1a e2_1 sb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne2_1b e2_1 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe2_1a em2_1 sb2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe2_1b e2_1 s3 em2_1 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xne2_2a e2_2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne2_2b e2_2 sb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe2_2a em2_2 s2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe2_2b e2_2 sb3 em2_2 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xne2_3a e2_3 sb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor, static between updates
xne2_3b e2_3 sb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ nor
xpe2_3a em2_3 sb2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n
xpe2_3b e2_3 sb3 em2_3 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, 2x n

* level 1, inputs 0 to 3
xn1_0a nb0 in0 m1_0 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_0b m1_0 e1_0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_0a nb0 in0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_0b nb0 e1_0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_1a nb1 in1 m1_1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_1b m1_1 e1_1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_1a nb1 in1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_1b nb1 e1_1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_2a nb2 in2 m1_2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_2b m1_2 e1_2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_2a nb2 in2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_2b nb2 e1_2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_3a nb3 in3 m1_3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_3b m1_3 e1_3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_3a nb3 in3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_3b nb3 e1_3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xng00 g0 nb0 kg0_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack in input order; with its mirror, the rising edge charges three inner nodes whichever input switches
xng01 kg0_0 nb1 kg0_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng02 kg0_1 nb2 kg0_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng03 kg0_2 nb3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng0r0 g0 nb3 kg0r_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the same stack in reverse order, half width each, so no input is faster by its place
xng0r1 kg0r_0 nb2 kg0r_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng0r2 kg0r_1 nb1 kg0r_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng0r3 kg0r_2 nb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xpg00 g0 nb0 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg01 g0 nb1 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg02 g0 nb2 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg03 g0 nb3 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread

* level 1, inputs 4 to 7
xn1_4a nb4 in4 m1_4 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_4b m1_4 e1_0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_4a nb4 in4 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_4b nb4 e1_0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_5a nb5 in5 m1_5 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_5b m1_5 e1_1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_5a nb5 in5 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_5b nb5 e1_1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_6a nb6 in6 m1_6 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_6b m1_6 e1_2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_6a nb6 in6 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_6b nb6 e1_2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_7a nb7 in7 m1_7 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_7b m1_7 e1_3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_7a nb7 in7 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_7b nb7 e1_3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xng10 g1 nb4 kg1_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack in input order; with its mirror, the rising edge charges three inner nodes whichever input switches
xng11 kg1_0 nb5 kg1_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng12 kg1_1 nb6 kg1_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng13 kg1_2 nb7 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng1r0 g1 nb7 kg1r_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the same stack in reverse order, half width each, so no input is faster by its place
xng1r1 kg1r_0 nb6 kg1r_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng1r2 kg1r_1 nb5 kg1r_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng1r3 kg1r_2 nb4 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xpg10 g1 nb4 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg11 g1 nb5 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg12 g1 nb6 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg13 g1 nb7 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread

* level 1, inputs 8 to 11
xn1_8a nb8 in8 m1_8 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_8b m1_8 e1_0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_8a nb8 in8 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_8b nb8 e1_0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_9a nb9 in9 m1_9 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_9b m1_9 e1_1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_9a nb9 in9 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_9b nb9 e1_1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_10a nb10 in10 m1_10 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_10b m1_10 e1_2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_10a nb10 in10 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_10b nb10 e1_2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_11a nb11 in11 m1_11 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_11b m1_11 e1_3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_11a nb11 in11 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_11b nb11 e1_3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xng20 g2 nb8 kg2_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack in input order; with its mirror, the rising edge charges three inner nodes whichever input switches
xng21 kg2_0 nb9 kg2_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng22 kg2_1 nb10 kg2_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng23 kg2_2 nb11 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng2r0 g2 nb11 kg2r_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the same stack in reverse order, half width each, so no input is faster by its place
xng2r1 kg2r_0 nb10 kg2r_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng2r2 kg2r_1 nb9 kg2r_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng2r3 kg2r_2 nb8 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xpg20 g2 nb8 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg21 g2 nb9 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg22 g2 nb10 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg23 g2 nb11 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread

* level 1, inputs 12 to 15
xn1_12a nb12 in12 m1_12 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_12b m1_12 e1_0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_12a nb12 in12 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_12b nb12 e1_0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_13a nb13 in13 m1_13 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_13b m1_13 e1_1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_13a nb13 in13 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_13b nb13 e1_1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_14a nb14 in14 m1_14 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_14b m1_14 e1_2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_14a nb14 in14 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_14b nb14 e1_2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn1_15a nb15 in15 m1_15 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.0 ps: sigma_vt 7.6 mV on the 5.9 V/ns tap buffer edge
xn1_15b m1_15 e1_3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp1_15a nb15 in15 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp1_15b nb15 e1_3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xng30 g3 nb12 kg3_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack in input order; with its mirror, the rising edge charges three inner nodes whichever input switches
xng31 kg3_0 nb13 kg3_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng32 kg3_1 nb14 kg3_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng33 kg3_2 nb15 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xng3r0 g3 nb15 kg3r_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the same stack in reverse order, half width each, so no input is faster by its place
xng3r1 kg3r_0 nb14 kg3r_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng3r2 kg3r_1 nb13 kg3r_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xng3r3 kg3r_2 nb12 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xpg30 g3 nb12 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg31 g3 nb13 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg32 g3 nb14 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xpg33 g3 nb15 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread

* level 2
xn2_0a hb0 g0 m2_0 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.7 ps: sigma_vt 7.6 mV on an 11 V/ns edge, 45 ps fall
xn2_0b m2_0 e2_0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp2_0a hb0 g0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp2_0b hb0 e2_0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn2_1a hb1 g1 m2_1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.7 ps: sigma_vt 7.6 mV on an 11 V/ns edge, 45 ps fall
xn2_1b m2_1 e2_1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp2_1a hb1 g1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp2_1b hb1 e2_1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn2_2a hb2 g2 m2_2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.7 ps: sigma_vt 7.6 mV on an 11 V/ns edge, 45 ps fall
xn2_2b m2_2 e2_2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp2_2a hb2 g2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp2_2b hb2 e2_2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xn2_3a hb3 g3 m2_3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.7 ps: sigma_vt 7.6 mV on an 11 V/ns edge, 45 ps fall
xn2_3b m2_3 e2_3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack
xp2_3a hb3 g3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ falling tap edge and update only
xp2_3b hb3 e2_3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ update only
xntree0 tree hb0 ktree_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack in input order; with its mirror, the rising edge charges three inner nodes whichever input switches
xntree1 ktree_0 hb1 ktree_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xntree2 ktree_1 hb2 ktree_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xntree3 ktree_2 hb3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack, falling tap edge and update only
xntreer0 tree hb3 ktreer_0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the same stack in reverse order, half width each, so no input is faster by its place
xntreer1 ktreer_0 hb2 ktreer_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xntreer2 ktreer_1 hb1 ktreer_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xntreer3 ktreer_2 hb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror stack
xptree0 tree hb0 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xptree1 tree hb1 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xptree2 tree hb2 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread
xptree3 tree hb3 vddd vddd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps: sigma_vt 4.0 mV on a 50 ps rise, long l for the length spread

* output stage
xnb1 treeb tree vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.6 ps: sigma_vt 7.6 mV on an 11.6 V/ns edge, 30 ps fall
xpb1 treeb tree vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ falling tap edge and update only
xnb2 out treeb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ falling tap edge and update only
xpb2 out treeb vddd vddd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 0.5 ps: sigma_vt 2.8 mV on a 67 ps rise into sixteen slices

* wire
cg0 g0 vss 1f
cg1 g1 vss 1f
cg2 g2 vss 1f
cg3 g3 vss 1f
ctree tree vss 1f
cout out vss 1f
.ends tgmux16
