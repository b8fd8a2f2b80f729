.subckt tgmux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 s0 s1 s2 s3 out vddd vss

* select inverters
xns0 sb0 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps0 sb0 s0 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xns1 sb1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps1 sb1 s1 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xns2 sb2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps2 sb2 s2 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xns3 sb3 s3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size
xps3 sb3 s3 vddd vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, min size

* level 1 on s0
xn10a l1_0 sb0 in0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp10a l1_0 s0 in0 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn10b l1_0 s0 in1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp10b l1_0 sb0 in1 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn11a l1_1 sb0 in2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp11a l1_1 s0 in2 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn11b l1_1 s0 in3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp11b l1_1 sb0 in3 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn12a l1_2 sb0 in4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp12a l1_2 s0 in4 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn12b l1_2 s0 in5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp12b l1_2 sb0 in5 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn13a l1_3 sb0 in6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp13a l1_3 s0 in6 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn13b l1_3 s0 in7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp13b l1_3 sb0 in7 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn14a l1_4 sb0 in8 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp14a l1_4 s0 in8 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn14b l1_4 s0 in9 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp14b l1_4 sb0 in9 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn15a l1_5 sb0 in10 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp15a l1_5 s0 in10 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn15b l1_5 s0 in11 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp15b l1_5 sb0 in11 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn16a l1_6 sb0 in12 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp16a l1_6 s0 in12 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn16b l1_6 s0 in13 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp16b l1_6 sb0 in13 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn17a l1_7 sb0 in14 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp17a l1_7 s0 in14 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn17b l1_7 s0 in15 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp17b l1_7 sb0 in15 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n

* level 2 on s1
xn20a l2_0 sb1 l1_0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp20a l2_0 s1 l1_0 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn20b l2_0 s1 l1_1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp20b l2_0 sb1 l1_1 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn21a l2_1 sb1 l1_2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp21a l2_1 s1 l1_2 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn21b l2_1 s1 l1_3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp21b l2_1 sb1 l1_3 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn22a l2_2 sb1 l1_4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp22a l2_2 s1 l1_4 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn22b l2_2 s1 l1_5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp22b l2_2 sb1 l1_5 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn23a l2_3 sb1 l1_6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp23a l2_3 s1 l1_6 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn23b l2_3 s1 l1_7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp23b l2_3 sb1 l1_7 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n

* level 3 on s2
xn30a l3_0 sb2 l2_0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp30a l3_0 s2 l2_0 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn30b l3_0 s2 l2_1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp30b l3_0 sb2 l2_1 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn31a l3_1 sb2 l2_2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp31a l3_1 s2 l2_2 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn31b l3_1 s2 l2_3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp31b l3_1 sb2 l2_3 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n

* level 4 on s3
xn40a tree sb3 l3_0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp40a tree s3 l3_0 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n
xn40b tree s3 l3_1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ tg, equal on every level
xp40b tree sb3 l3_1 vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ tg, 2x n

* output buffer
* the tree drives only this inverter, so charge left on a newly selected branch drains before the tap edge
xnb1 treeb tree vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light load on the tree
xpb1 treeb tree vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n
xnb2 out treeb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min size on sixteen slice gates, edge of about 0.2 ns
xpb2 out treeb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n

* wire
cl1_0 l1_0 vss 0.5f
cl1_1 l1_1 vss 0.5f
cl1_2 l1_2 vss 0.5f
cl1_3 l1_3 vss 0.5f
cl1_4 l1_4 vss 0.5f
cl1_5 l1_5 vss 0.5f
cl1_6 l1_6 vss 0.5f
cl1_7 l1_7 vss 0.5f
cl2_0 l2_0 vss 1f
cl2_1 l2_1 vss 1f
cl2_2 l2_2 vss 1f
cl2_3 l2_3 vss 1f
cl3_0 l3_0 vss 1.5f
cl3_1 l3_1 vss 1.5f
ctree tree vss 1f
cout out vss 1f
.ends tgmux16
