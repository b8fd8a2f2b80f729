.subckt cpump up upb dn dnb acq rst pd vctl vdda vss

* control inverters
xpdi_p pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xaqi_p acqb acq vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xaqi_n acqb acq vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* dn again after dnb, so the down switches change one gate later than dn, as the up switches do after up
xdni_p dnd dnb vdda vdda sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as the pfd's output inverters
xdni_n dnd dnb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* reset clamp to the maximum-current rail
xcl_pa cm rst vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcl_pb clampb pd cm vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcl_na clampb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcl_nb clampb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xclamp vctl clampb vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ charges the filter within one cycle

* reference current from vctl, a copy of the rbias input
xref bp vctl nr vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same as rbias, so icp tracks the line current
xrr nr ns vss rhigh w=0.5u l=2.9u $ three times the rbias resistor, which keeps the matched range above the slow lock points
xrs ns pdb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp bp bp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit of the up mirror, long for output resistance and wide for headroom
xbpoff bp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpm bt bp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbt bt bt vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ tail bias of both amplifiers
xbtoff bt pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* down mirror
* two thirds of the down current follow bp through this diode at once, so a large step of vctl leaves only
* the trimmed third behind the slow bn; with all of it on bn the fast corner overshot 35 LSB on wake-up
xfp bnf bp vdda vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one half unit
xfn bnf bnf vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one half unit
xfnoff bnf pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* replica of three up and three down half units at vctl; an amplifier sets the trim gate bn so that the
* replica's middle node sits at vctl, so up and down match at the vctl of the moment
xru ru bp vdda vdda sg13_lv_pmos w=2u l=1u m=3 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ three half units
xrus rep vss ru vdda sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half of xsu, always on, so the replica sees the same drop
xrds rep vdda rd vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u $ half of xsd, always on
xrdf rd bnf vss vss sg13_lv_nmos w=0.5u l=1u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two half units on the mirror
xrd rd bn vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one trimmed half unit
xea em rep et vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ replica side, diode load
xeb bn vctl et vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xec em em vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xed bn em vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xet et bt vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half a unit
xcc bn vss cap_cmim w=20u l=20u $ about 0.6 pF, which is not a dominant pole because rep is a high-impedance node too
xbnoff bn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* up source, always on, steered to the filter while up and to the held copy otherwise
xiu su bp vdda vdda sg13_lv_pmos w=2u l=1u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ six half units, sets the loop gain; one device width for every ratio
xiua sua bp vdda vdda sg13_lv_pmos w=2u l=1u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two more while acq, so the acquisition gain stays below 0.8 at fast
xsua su acqb sua vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ static while acq, wide for little drop
xsu vctl upb su vdda sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide, so the source keeps its headroom
xsuh vhold up su vdda sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ equal to xsu, so su stays put as the current moves

* down source, the same
xidf sd bnf vss vss sg13_lv_nmos w=0.5u l=1u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ four half units on the mirror
xid sd bn vss vss sg13_lv_nmos w=0.5u l=1u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two trimmed, the range for the mirror's error
xida sda bnf vss vss sg13_lv_nmos w=0.5u l=1u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two more while acq, on the mirror, so the descent from the rail is quick
xsda sd acq sda vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static while acq
xsd vctl dnd sd vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsdh vhold dnb sd vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* held copy of vctl, a follower that takes the difference of the idle currents
xfa fm vctl ft vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ nmos pair; the lock points lie between 0.40 and 0.63 V
xfb vhold vhold ft vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfc fm fm vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfd vhold fm vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xft ft bt vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one unit, covers the idle mismatch with room
xch vhold vss cap_cmim w=8u l=8u $ about 0.1 pF

* loop filter
xcf vctl vss cap_cmim w=24.7u l=24.7u $ about 0.95 pF, for a loop gain of 0.15 at slow_1p08V_85C

* wire
cw1 su vss 1f
cw2 sd vss 1f
cw3 sua vss 1f
cw4 sda vss 1f
cw5 bp vss 3f
cw6 bn vss 3f
cw11 bnf vss 3f
cw8 rep vss 1f
cw9 ru vss 1f
cw10 rd vss 1f
cw7 vhold vss 2f
.ends cpump
