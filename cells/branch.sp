.subckt branch p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 sel0 sel1 sel2 sel3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ready upd pd trim0 trim1 trim2 trim3 s bclk tap0 tap4 mux_a vddd vss

* tap buffers
xtb0 p0 q0 vddd vss tapbuf
xtb1 p1 q1 vddd vss tapbuf
xtb2 p2 q2 vddd vss tapbuf
xtb3 p3 q3 vddd vss tapbuf
xtb4 p4 q4 vddd vss tapbuf
xtb5 p5 q5 vddd vss tapbuf
xtb6 p6 q6 vddd vss tapbuf
xtb7 p7 q7 vddd vss tapbuf
xtb8 p8 q8 vddd vss tapbuf
xtb9 p9 q9 vddd vss tapbuf
xtb10 p10 q10 vddd vss tapbuf
xtb11 p11 q11 vddd vss tapbuf
xtb12 p12 q12 vddd vss tapbuf
xtb13 p13 q13 vddd vss tapbuf
xtb14 p14 q14 vddd vss tapbuf
xtb15 p15 q15 vddd vss tapbuf

* tap k and tap k+1
xmuxa q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sel0 sel1 sel2 sel3 a vddd vss tgmux16
xmuxb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q0 sel0 sel1 sel2 sel3 b vddd vss tgmux16

xint a b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 y vddd vss interp
xarm y ready upd pd bclk hold vddd vss arm
xout bclk trim0 trim1 trim2 trim3 hold s vddd vss outdrv

* taps and mux A edge for the copy choice in ctrl
* every tap buffer output and both mux outputs carry one equal sense inverter, so the wires to
* ctrl load none of them more than the others
xnqs0 qs0 q0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min size, equal on every tap
xpqs0 qs0 q0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs1 qs1 q1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs1 qs1 q1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs2 qs2 q2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs2 qs2 q2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs3 qs3 q3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs3 qs3 q3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs4 qs4 q4 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs4 qs4 q4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs5 qs5 q5 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs5 qs5 q5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs6 qs6 q6 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs6 qs6 q6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs7 qs7 q7 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs7 qs7 q7 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs8 qs8 q8 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs8 qs8 q8 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs9 qs9 q9 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs9 qs9 q9 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs10 qs10 q10 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs10 qs10 q10 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs11 qs11 q11 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs11 qs11 q11 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs12 qs12 q12 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs12 qs12 q12 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs13 qs13 q13 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs13 qs13 q13 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs14 qs14 q14 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs14 qs14 q14 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnqs15 qs15 q15 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ equal load on every tap
xpqs15 qs15 q15 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xna_sense a_sense a vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min size, equal on both mux outputs
xpa_sense a_sense a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnb_sense b_sense b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min size, equal on both mux outputs
xpb_sense b_sense b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xntap0 tap0 qs0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ drives the wire to ctrl
xptap0 tap0 qs0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xntap4 tap4 qs4 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ drives the wire to ctrl
xptap4 tap4 qs4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xnmux_a mux_a a_sense vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ drives the wire to ctrl
xpmux_a mux_a a_sense vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n

* long nets
cwq0 q0 vss 5f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwq3 q3 vss 5f
cwq4 q4 vss 5f
cwq5 q5 vss 5f
cwq6 q6 vss 5f
cwq7 q7 vss 5f
cwq8 q8 vss 5f
cwq9 q9 vss 5f
cwq10 q10 vss 5f
cwq11 q11 vss 5f
cwq12 q12 vss 5f
cwq13 q13 vss 5f
cwq14 q14 vss 5f
cwq15 q15 vss 5f
cwsel0 sel0 vss 6f
cwsel1 sel1 vss 6f
cwsel2 sel2 vss 6f
cwsel3 sel3 vss 6f
cwt0 t0 vss 3f
cwt1 t1 vss 3f
cwt2 t2 vss 3f
cwt3 t3 vss 3f
cwt4 t4 vss 3f
cwt5 t5 vss 3f
cwt6 t6 vss 3f
cwt7 t7 vss 3f
cwt8 t8 vss 3f
cwt9 t9 vss 3f
cwt10 t10 vss 3f
cwt11 t11 vss 3f
cwt12 t12 vss 3f
cwt13 t13 vss 3f
cwt14 t14 vss 3f
cwt15 t15 vss 3f
cwa a vss 3f
cwb b vss 3f
cwbclk bclk vss 10f
.ends branch
