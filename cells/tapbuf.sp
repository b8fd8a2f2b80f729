.subckt tapbuf in out vddd vss

xni mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ fixed, the line is sized for this load
xpi mid in vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fixed, the line is sized for this load
xno out mid vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one tg leg in each mux plus wire
xpo out mid vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n for equal edges

cmid mid vss 0.5f
.ends tapbuf
