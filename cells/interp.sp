.subckt interp a b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 y vddd vss

* the slice current devices have a short channel for current sources. A longer one leaves
* saturation as x falls, and the slices that start on the later tap then add less than their share.

* slice 0
xnt0 tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt0 tb0 t0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia0 na0 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea0 x tb0 na0 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia0 pa0 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea0 x t0 pa0 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib0 nb0 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb0 x t0 nb0 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib0 pb0 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb0 x tb0 pb0 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 1
xnt1 tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt1 tb1 t1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia1 na1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea1 x tb1 na1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia1 pa1 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea1 x t1 pa1 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib1 nb1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb1 x t1 nb1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib1 pb1 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb1 x tb1 pb1 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 2
xnt2 tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt2 tb2 t2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia2 na2 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea2 x tb2 na2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia2 pa2 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea2 x t2 pa2 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib2 nb2 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb2 x t2 nb2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib2 pb2 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb2 x tb2 pb2 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 3
xnt3 tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt3 tb3 t3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia3 na3 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea3 x tb3 na3 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia3 pa3 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea3 x t3 pa3 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib3 nb3 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb3 x t3 nb3 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib3 pb3 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb3 x tb3 pb3 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 4
xnt4 tb4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt4 tb4 t4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia4 na4 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea4 x tb4 na4 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia4 pa4 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea4 x t4 pa4 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib4 nb4 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb4 x t4 nb4 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib4 pb4 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb4 x tb4 pb4 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 5
xnt5 tb5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt5 tb5 t5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia5 na5 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea5 x tb5 na5 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia5 pa5 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea5 x t5 pa5 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib5 nb5 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb5 x t5 nb5 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib5 pb5 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb5 x tb5 pb5 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 6
xnt6 tb6 t6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt6 tb6 t6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia6 na6 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea6 x tb6 na6 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia6 pa6 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea6 x t6 pa6 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib6 nb6 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb6 x t6 nb6 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib6 pb6 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb6 x tb6 pb6 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 7
xnt7 tb7 t7 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt7 tb7 t7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia7 na7 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea7 x tb7 na7 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia7 pa7 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea7 x t7 pa7 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib7 nb7 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb7 x t7 nb7 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib7 pb7 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb7 x tb7 pb7 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 8
xnt8 tb8 t8 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt8 tb8 t8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia8 na8 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea8 x tb8 na8 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia8 pa8 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea8 x t8 pa8 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib8 nb8 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb8 x t8 nb8 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib8 pb8 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb8 x tb8 pb8 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 9
xnt9 tb9 t9 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt9 tb9 t9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia9 na9 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea9 x tb9 na9 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia9 pa9 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea9 x t9 pa9 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib9 nb9 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb9 x t9 nb9 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib9 pb9 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb9 x tb9 pb9 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 10
xnt10 tb10 t10 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt10 tb10 t10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia10 na10 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea10 x tb10 na10 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia10 pa10 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea10 x t10 pa10 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib10 nb10 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb10 x t10 nb10 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib10 pb10 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb10 x tb10 pb10 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 11
xnt11 tb11 t11 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt11 tb11 t11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia11 na11 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea11 x tb11 na11 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia11 pa11 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea11 x t11 pa11 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib11 nb11 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb11 x t11 nb11 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib11 pb11 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb11 x tb11 pb11 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 12
xnt12 tb12 t12 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt12 tb12 t12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia12 na12 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea12 x tb12 na12 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia12 pa12 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea12 x t12 pa12 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib12 nb12 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb12 x t12 nb12 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib12 pb12 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb12 x tb12 pb12 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 13
xnt13 tb13 t13 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt13 tb13 t13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia13 na13 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea13 x tb13 na13 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia13 pa13 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea13 x t13 pa13 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib13 nb13 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb13 x t13 nb13 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib13 pb13 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb13 x tb13 pb13 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 14
xnt14 tb14 t14 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt14 tb14 t14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia14 na14 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea14 x tb14 na14 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia14 pa14 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea14 x t14 pa14 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib14 nb14 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb14 x t14 nb14 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib14 pb14 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb14 x tb14 pb14 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* slice 15
xnt15 tb15 t15 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static; x's fall kicks tb through the A enables' gates: on ideal taps all-A trailed all-B by 19 ps at min size, 9 ps at this size
xpt15 tb15 t15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2x n, holds tb against the same kick
xnia15 na15 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of a
xnea15 x tb15 na15 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpia15 pa15 a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpea15 x t15 pa15 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update
xnib15 nb15 b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.5 ps over sixteen slices: sigma_vt 20 mV on the 10 V/ns edge of b
xneb15 x t15 nb15 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.1 ps over sixteen slices: sigma_vt 10 mV, 3.1% current a slice on a 400 ps fall
xpib15 pb15 b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2x n
xpeb15 x tb15 pb15 vddd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off before the timed fall of x, sets the rise after an update

* shared node and restoring stage
* x is pulled up hard while both inputs are low, to clear any dip left by a select glitch
xpr1 r1 a vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets x within one tap step
xpr2 x b r1 vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets x within one tap step
xcx x vss cap_cmim w=8u l=8u $ 0.5 ps: 0.13% spread, slows the shared node past one tap step
cwx x vss 3f
xnr y x vss vss sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1.1 ps: sigma_vt 8.7 mV on the 3 V/ns fall of x, long l limits crowbar
xpr y x vddd vddd sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.9 ps: sigma_vt 3.5 mV and the length spread on a 140 ps rise of y
cwy y vss 1f
.ends interp
