.subckt cpump up upb dn dnb acq rst pd vctl vdda vss

* control inverters
xpdi_p pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xaqi_p acqb acq vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xaqi_n acqb acq vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* reset clamp to the maximum-current rail
xcl_pa cm rst vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcl_pb clampb pd cm vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcl_na clampb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcl_nb clampb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xclamp vctl clampb vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ charges the filter within one cycle

* reference current from vctl, a copy of the rbias input
xref bp vctl nr vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as rbias, so icp tracks the line current
xrr nr ns vss rhigh w=0.5u l=2.2u $ same as rbias
xrs ns pdb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp bp bp vdda vdda sg13_lv_pmos w=1u l=0.35u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit of the up mirror
xbpoff bp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpm bn bp vdda vdda sg13_lv_pmos w=1u l=0.35u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn bn bn vss vss sg13_lv_nmos w=1u l=0.7u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit of the down mirror, long for output resistance
xbnoff bn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* up current
xiu su bp vdda vdda sg13_lv_pmos w=3.3u l=0.35u ad=1.12p as=1.12p pd=7.28u ps=7.28u $ 3.3x the reference, trimmed for equal up and down charge at typical lock
xsu vctl upb su vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, limits the charge dumped from su
xdu vctl up vctl vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-size dummy cancels the switch charge
xsua sua acqb vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static, wide for little drop
xiua sua2 bp sua vdda sg13_lv_pmos w=5u l=0.35u ad=1.7p as=1.7p pd=10.7u ps=10.7u $ 1.5x the main source for acquisition
xsu2 vctl upb sua2 vdda sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ own switch keeps its drain off su

* down current
xid sd bn vss vss sg13_lv_nmos w=3u l=0.7u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3x the reference
xsd vctl dn sd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the pmos switch
xdd vctl dnb vctl vss sg13_lv_nmos w=0.25u l=0.13u ad=0.085p as=0.085p pd=1.18u ps=1.18u $ half-size dummy
xsda sda acq vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, wide for little drop
xida sda2 bn sda vss sg13_lv_nmos w=4.5u l=0.7u ad=1.53p as=1.53p pd=10.1u ps=10.1u $ 1.5x the main sink
xsd2 vctl dn sda2 vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u

* loop filter
xcf vctl vss cap_cmim w=36u l=36u $ about 2 pF

* wire
cw1 su vss 1f
cw2 sd vss 1f
cw3 sua2 vss 1f
cw4 sda2 vss 1f
cw5 bp vss 3f
cw6 bn vss 3f
.ends cpump
