.subckt tapbuf in out vddd vss

xni mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half the first circuit's gate area, so the line reaches 2 ns at slow; the line is sized for this load
xpi mid in vddd vddd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u $ 1.5x the nmos rather than 2x, because the nmos threshold spread is the larger
xno out mid vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one tg leg in each mux plus wire
xpo out mid vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n for equal edges

cmid mid vss 0.5f
.ends tapbuf
