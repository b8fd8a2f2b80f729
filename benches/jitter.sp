ronphase branch output jitter, estimated from .noise
.include $ROOT/cells/branch.sp
* the drawn line is one flat netlist, so the lone stage below comes from the schematic
.include $ROOT/cells/dstage.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
vrst rst 0 {vddd}
vctl vctl 0 {vlock}

* clock through 50 ohm
vckp ckp_source 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
vckn ckn_source 0 pulse({vdd} 0 0.2n 50p 50p 2.45n 5n)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* line with its loads at the lock vctl, loop held open
xrx ckp ckn pd ck ckb vdda 0 ckrx
xdl ck ckb vctl pd ref p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 xdl.vbn xdl.vbp vdda 0 dline
xpf ref p8 rst up upb dn dnb vdda 0 pfd
xld ref p8 rst lock vdda 0 lockdet

* tap wires to both branches
cw0 p0 0 6f
cw1 p1 0 6f
cw2 p2 0 6f
cw3 p3 0 6f
cw4 p4 0 6f
cw5 p5 0 6f
cw6 p6 0 6f
cw7 p7 0 6f
cw8 p8 0 6f
cw9 p9 0 6f
cw10 p10 0 6f
cw11 p11 0 6f
cw12 p12 0 6f
cw13 p13 0 6f
cw14 p14 0 6f
cw15 p15 0 6f

* branch under test at code 0x08, trim 0
vsel sel 0 0
vone one 0 {vddd}
vtrim trim 0 0
vready ready_source 0 pwl(0 0 1n 0 1.1n {vddd})
rready ready_source ready 1k
vupd upd_source 0 pulse(0 {vddd} 3.3n 100p 100p 4.9n 10n)
rupd upd_source upd 1k
xbr p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 sel sel sel sel
+ one one one one one one one one sel sel sel sel sel sel sel sel
+ ready upd pd trim trim trim trim s bclk tap0 tap4 mux_a vddd 0 branch
ctap0 tap0 0 3f
ctap4 tap4 0 3f
cmux_a mux_a 0 3f

* other branch, tap buffers only
xtb0 p0 q0 vddd 0 tapbuf
xtb1 p1 q1 vddd 0 tapbuf
xtb2 p2 q2 vddd 0 tapbuf
xtb3 p3 q3 vddd 0 tapbuf
xtb4 p4 q4 vddd 0 tapbuf
xtb5 p5 q5 vddd 0 tapbuf
xtb6 p6 q6 vddd 0 tapbuf
xtb7 p7 q7 vddd 0 tapbuf
xtb8 p8 q8 vddd 0 tapbuf
xtb9 p9 q9 vddd 0 tapbuf
xtb10 p10 q10 vddd 0 tapbuf
xtb11 p11 q11 vddd 0 tapbuf
xtb12 p12 q12 vddd 0 tapbuf
xtb13 p13 q13 vddd 0 tapbuf
xtb14 p14 q14 vddd 0 tapbuf
xtb15 p15 q15 vddd 0 tapbuf

* pa-driver input
xsn sl s 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsp sl s vddd vddd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
cs s 0 30f

* line stage at mid-swing, outputs held, bias from the line
vlra lra 0 dc {vdd/2} ac 1
vlfa lfa 0 dc {vdd/2} ac 1
xla 0 vdda lfa lra xdl.vbn xdl.vbp vdda 0 dstage
hlra nlra 0 vlra 1
hlfa nlfa 0 vlfa 1

* the same stage on quiet bias at the same voltages
vbn bn 0 0.6
vbp bp 0 0.6
vlrb lrb 0 dc {vdd/2} ac 1
vlfb lfb 0 dc {vdd/2} ac 1
xlb 0 vdda lfb lrb bn bp vdda 0 dstage
hlrb nlrb 0 vlrb 1
hlfb nlfb 0 vlfb 1

* driving devices of the branch stages at mid-swing, sizes as in the cells
vtbm dtbm 0 dc {vddd/2} ac 1
xtbm dtbm vddd 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
htbm ntbm 0 vtbm 1
vtbq dtbq 0 dc {vddd/2} ac 1
xtbq dtbq 0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
htbq ntbq 0 vtbq 1
vmxb dmxb 0 dc {vddd/2} ac 1
xmxb dmxb vddd 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
hmxb nmxb 0 vmxb 1
vmxo dmxo 0 dc {vddd/2} ac 1
xmxo dmxo 0 vddd vddd sg13_lv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
hmxo nmxo 0 vmxo 1
vinx dinx 0 dc {vddd/2} ac 1
xinx1 sinx vddd 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinx2 dinx vddd sinx 0 sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
hinx ninx 0 vinx 1
viny diny 0 dc {vddd/2} ac 1
xiny diny 0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
hiny niny 0 viny 1
varh darh 0 dc {vddd/2} ac 1
xarh1 sarh vddd 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xarh2 darh vddd sarh 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xarh3 vddd darh sarh 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
harh narh 0 varh 1
varp darp 0 dc {vddd/2} ac 1
xarp1 sarp 0 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xarp2 darp 0 sarp vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
harp narp 0 varp 1
vod1 dod1 0 dc {vddd/2} ac 1
xod1a dod1 vddd sod1 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xod1b sod1 vddd 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
hod1 nod1 0 vod1 1
vod2 dod2 0 dc {vddd/2} ac 1
xod2 dod2 0 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
hod2 nod2 0 vod2 1
vod3 dod3 0 dc {vddd/2} ac 1
xod3 dod3 vddd 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
hod3 nod3 0 vod3 1
vod4 dod4 0 dc {vddd/2} ac 1
xod4 dod4 0 vddd vddd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
hod4 nod4 0 vod4 1

* delay windows as noiseless low-passes, summed by group
g_line_lrb 0 w_line_lrb nlrb 0 1m
gl_line_lrb w_line_lrb 0 w_line_lrb 0 1m
c_line_lrb w_line_lrb 0 1p
e_line_lrb sum_line_lrb 0 w_line_lrb 0 1
g_line_lfb 0 w_line_lfb nlfb 0 1m
gl_line_lfb w_line_lfb 0 w_line_lfb 0 1m
c_line_lfb w_line_lfb 0 1p
e_line_lfb sum_line_lfb sum_line_lrb w_line_lfb 0 1
r_line sum_line_lfb 0 1g

g_shared_lra 0 w_shared_lra nlra 0 1m
gl_shared_lra w_shared_lra 0 w_shared_lra 0 1m
c_shared_lra w_shared_lra 0 1p
e_shared_lra sum_shared_lra 0 w_shared_lra 0 1
g_shared_lfa 0 w_shared_lfa nlfa 0 1m
gl_shared_lfa w_shared_lfa 0 w_shared_lfa 0 1m
c_shared_lfa w_shared_lfa 0 1p
e_shared_lfa sum_shared_lfa sum_shared_lra w_shared_lfa 0 1
r_shared sum_shared_lfa 0 1g

g_quiet_lrb 0 w_quiet_lrb nlrb 0 1m
gl_quiet_lrb w_quiet_lrb 0 w_quiet_lrb 0 1m
c_quiet_lrb w_quiet_lrb 0 1p
e_quiet_lrb sum_quiet_lrb 0 w_quiet_lrb 0 1
g_quiet_lfb 0 w_quiet_lfb nlfb 0 1m
gl_quiet_lfb w_quiet_lfb 0 w_quiet_lfb 0 1m
c_quiet_lfb w_quiet_lfb 0 1p
e_quiet_lfb sum_quiet_lfb sum_quiet_lrb w_quiet_lfb 0 1
r_quiet sum_quiet_lfb 0 1g

g_interp_inx 0 w_interp_inx ninx 0 1m
gl_interp_inx w_interp_inx 0 w_interp_inx 0 1m
c_interp_inx w_interp_inx 0 1p
e_interp_inx sum_interp_inx 0 w_interp_inx 0 1
g_interp_iny 0 w_interp_iny niny 0 1m
gl_interp_iny w_interp_iny 0 w_interp_iny 0 1m
c_interp_iny w_interp_iny 0 1p
e_interp_iny sum_interp_iny sum_interp_inx w_interp_iny 0 1
r_interp sum_interp_iny 0 1g

g_buffers_tbm 0 w_buffers_tbm ntbm 0 1m
gl_buffers_tbm w_buffers_tbm 0 w_buffers_tbm 0 1m
c_buffers_tbm w_buffers_tbm 0 1p
e_buffers_tbm sum_buffers_tbm 0 w_buffers_tbm 0 1
g_buffers_tbq 0 w_buffers_tbq ntbq 0 1m
gl_buffers_tbq w_buffers_tbq 0 w_buffers_tbq 0 1m
c_buffers_tbq w_buffers_tbq 0 1p
e_buffers_tbq sum_buffers_tbq sum_buffers_tbm w_buffers_tbq 0 1
g_buffers_mxb 0 w_buffers_mxb nmxb 0 1m
gl_buffers_mxb w_buffers_mxb 0 w_buffers_mxb 0 1m
c_buffers_mxb w_buffers_mxb 0 1p
e_buffers_mxb sum_buffers_mxb sum_buffers_tbq w_buffers_mxb 0 1
g_buffers_mxo 0 w_buffers_mxo nmxo 0 1m
gl_buffers_mxo w_buffers_mxo 0 w_buffers_mxo 0 1m
c_buffers_mxo w_buffers_mxo 0 1p
e_buffers_mxo sum_buffers_mxo sum_buffers_mxb w_buffers_mxo 0 1
g_buffers_arh 0 w_buffers_arh narh 0 1m
gl_buffers_arh w_buffers_arh 0 w_buffers_arh 0 1m
c_buffers_arh w_buffers_arh 0 1p
e_buffers_arh sum_buffers_arh sum_buffers_mxo w_buffers_arh 0 1
g_buffers_arp 0 w_buffers_arp narp 0 1m
gl_buffers_arp w_buffers_arp 0 w_buffers_arp 0 1m
c_buffers_arp w_buffers_arp 0 1p
e_buffers_arp sum_buffers_arp sum_buffers_arh w_buffers_arp 0 1
g_buffers_od1 0 w_buffers_od1 nod1 0 1m
gl_buffers_od1 w_buffers_od1 0 w_buffers_od1 0 1m
c_buffers_od1 w_buffers_od1 0 1p
e_buffers_od1 sum_buffers_od1 sum_buffers_arp w_buffers_od1 0 1
g_buffers_od2 0 w_buffers_od2 nod2 0 1m
gl_buffers_od2 w_buffers_od2 0 w_buffers_od2 0 1m
c_buffers_od2 w_buffers_od2 0 1p
e_buffers_od2 sum_buffers_od2 sum_buffers_od1 w_buffers_od2 0 1
g_buffers_od3 0 w_buffers_od3 nod3 0 1m
gl_buffers_od3 w_buffers_od3 0 w_buffers_od3 0 1m
c_buffers_od3 w_buffers_od3 0 1p
e_buffers_od3 sum_buffers_od3 sum_buffers_od2 w_buffers_od3 0 1
g_buffers_od4 0 w_buffers_od4 nod4 0 1m
gl_buffers_od4 w_buffers_od4 0 w_buffers_od4 0 1m
c_buffers_od4 w_buffers_od4 0 1p
e_buffers_od4 sum_buffers_od4 sum_buffers_od3 w_buffers_od4 0 1
r_buffers sum_buffers_od4 0 1g

.save v(vdda) v(vddd) v(vctl) v(xdl.s0p) v(p0) v(p8) v(xbr.xtb0.mid) v(xbr.xmuxa.tree)
+ v(xbr.xmuxa.treeb) v(xbr.a) v(xbr.xint.x) v(xbr.y) v(xbr.xarm.ysb) v(bclk)
+ v(xbr.xout.n1) v(xbr.xout.n2) v(xbr.xout.n3) v(s) v(xdl.vbn) v(xdl.vbp)
+ i(vlra) i(vlfa) i(vlrb) i(vlfb) i(vtbm) i(vtbq) i(vmxb) i(vmxo) i(vinx) i(viny)
+ i(varh) i(varp) i(vod1) i(vod2) i(vod3) i(vod4)

.control
set num_threads=1
* this is an estimate, because ngspice has no periodic noise analysis and its devices are
* silent in transient. each switching stage is held at mid-swing with its input at the rail,
* and the noise of its output current is weighted by the stage delay window, so that
* sigma_t^2 = integral of S_i(f) td^2/(1 + (pi f td)^2) df / I^2, or S_i td/(2 I^2) when white.
* noise is taken from 1 MHz up. stages add in rms, and the bias noise that every line stage
* shares is counted once over the eight-stage window.

* kept in the constant plot across analyses
setplot const
let flow = 1e6
let perdec = 4
let nline = 8
let period = 5e-9
let goal = period/2
let nstage = 16
let delay = vector(nstage)*0
let current = vector(nstage)*0
let signed = vector(4)*0
let supply = 0
let digital = 0
let mid_vdda = 0
let mid_vddd = 0
let value = 0
let bias = 0
let line = 0
let interp = 0
let buffers = 0
let total = 0
let shared = 0
let quiet = 0
let td = 0
let capacitance = 0
let gain = 0

* one run at the lock vctl, long enough that the branch delays come from settled edges
tran 50p 20n
meas tran supply_a avg v(vdda) from=0 to=0.1n
meas tran supply_d avg v(vddd) from=0 to=0.1n
let supply = supply_a
let digital = supply_d
let mid_vdda = supply/2
let mid_vddd = digital/2

* branch stage delays
meas tran tp0 when v(p0)=$&mid_vdda rise=1 td=15n
meas tran t1 when v(xbr.xtb0.mid)=$&mid_vddd fall=1 td=$&tp0
meas tran t2 when v(xbr.xmuxa.tree)=$&mid_vddd rise=1 td=$&t1
meas tran t3 when v(xbr.xmuxa.treeb)=$&mid_vddd fall=1 td=$&t2
meas tran t4 when v(xbr.a)=$&mid_vddd rise=1 td=$&t3
meas tran t5 when v(xbr.xint.x)=$&mid_vddd fall=1 td=$&t4
meas tran t6 when v(xbr.y)=$&mid_vddd rise=1 td=$&t5
meas tran t7 when v(xbr.xarm.ysb)=$&mid_vddd fall=1 td=$&t6
meas tran t8 when v(bclk)=$&mid_vddd rise=1 td=$&t7
meas tran t9 when v(xbr.xout.n1)=$&mid_vddd fall=1 td=$&t8
meas tran t10 when v(xbr.xout.n2)=$&mid_vddd rise=1 td=$&t9
meas tran t11 when v(xbr.xout.n3)=$&mid_vddd fall=1 td=$&t10
meas tran t12 when v(s)=$&mid_vddd rise=1 td=$&t11
let delay[0] = goal/nline
let delay[1] = goal/nline
let delay[2] = goal/nline
let delay[3] = goal/nline
let delay[4] = t1 - tp0
* the mux's tree node rises slowly into an output inverter whose threshold is below half the
* supply, so at fast its output crosses half the supply before the tree does; the two stages
* share their summed delay
let delay[5] = (t3 - t1)/2
let delay[6] = (t3 - t1)/2
let delay[7] = t4 - t3
let delay[8] = t5 - t4
let delay[9] = t6 - t5
let delay[10] = t7 - t6
let delay[11] = t8 - t7
let delay[12] = t9 - t8
let delay[13] = t10 - t9
let delay[14] = t11 - t10
let delay[15] = t12 - t11

* quiet bias at the line bias
let value = v(xdl.vbn)[0]
alter vbn dc = $&value
let value = v(xdl.vbp)[0]
alter vbp dc = $&value
let current[0] = abs(i(vlra)[0])
let current[1] = abs(i(vlfa)[0])
let current[2] = current[0]
let current[3] = current[1]
let signed[0] = i(vlra)[0]
let signed[1] = i(vlfa)[0]
let signed[2] = signed[0]
let signed[3] = signed[1]
let current[4] = abs(i(vtbm)[0])
let current[5] = abs(i(vtbq)[0])
let current[6] = abs(i(vmxb)[0])
let current[7] = abs(i(vmxo)[0])
let current[8] = abs(i(vinx)[0])
let current[9] = abs(i(viny)[0])
let current[10] = abs(i(varh)[0])
let current[11] = abs(i(varp)[0])
let current[12] = abs(i(vod1)[0])
let current[13] = abs(i(vod2)[0])
let current[14] = abs(i(vod3)[0])
let current[15] = abs(i(vod4)[0])

* window and gain of every stage, so each group output integrates to sigma_t^2
* the bias noise moves rise and fall currents together, so the long windows sum them with
* the sign of each current
let td = delay[2]
let capacitance = td*1e-3/2
alter c_line_lrb = $&capacitance
let gain = sqrt(nline/2)*td/current[2]
alter e_line_lrb gain = $&gain
let td = delay[3]
let capacitance = td*1e-3/2
alter c_line_lfb = $&capacitance
let gain = sqrt(nline/2)*td/current[3]
alter e_line_lfb gain = $&gain
let td = nline*delay[0]
let capacitance = td*1e-3/2
alter c_shared_lra = $&capacitance
let gain = td/signed[0]/2
alter e_shared_lra gain = $&gain
let td = nline*delay[1]
let capacitance = td*1e-3/2
alter c_shared_lfa = $&capacitance
let gain = td/signed[1]/2
alter e_shared_lfa gain = $&gain
let td = nline*delay[2]
let capacitance = td*1e-3/2
alter c_quiet_lrb = $&capacitance
let gain = td/signed[2]/2
alter e_quiet_lrb gain = $&gain
let td = nline*delay[3]
let capacitance = td*1e-3/2
alter c_quiet_lfb = $&capacitance
let gain = td/signed[3]/2
alter e_quiet_lfb gain = $&gain
let td = delay[8]
let capacitance = td*1e-3/2
alter c_interp_inx = $&capacitance
let gain = sqrt(1/16)*td/current[8]
alter e_interp_inx gain = $&gain
let td = delay[9]
let capacitance = td*1e-3/2
alter c_interp_iny = $&capacitance
let gain = sqrt(1)*td/current[9]
alter e_interp_iny gain = $&gain
let td = delay[4]
let capacitance = td*1e-3/2
alter c_buffers_tbm = $&capacitance
let gain = sqrt(1)*td/current[4]
alter e_buffers_tbm gain = $&gain
let td = delay[5]
let capacitance = td*1e-3/2
alter c_buffers_tbq = $&capacitance
let gain = sqrt(1)*td/current[5]
alter e_buffers_tbq gain = $&gain
let td = delay[6]
let capacitance = td*1e-3/2
alter c_buffers_mxb = $&capacitance
let gain = sqrt(1)*td/current[6]
alter e_buffers_mxb gain = $&gain
let td = delay[7]
let capacitance = td*1e-3/2
alter c_buffers_mxo = $&capacitance
let gain = sqrt(1)*td/current[7]
alter e_buffers_mxo gain = $&gain
let td = delay[10]
let capacitance = td*1e-3/2
alter c_buffers_arh = $&capacitance
let gain = sqrt(1)*td/current[10]
alter e_buffers_arh gain = $&gain
let td = delay[11]
let capacitance = td*1e-3/2
alter c_buffers_arp = $&capacitance
let gain = sqrt(1)*td/current[11]
alter e_buffers_arp gain = $&gain
let td = delay[12]
let capacitance = td*1e-3/2
alter c_buffers_od1 = $&capacitance
let gain = sqrt(1)*td/current[12]
alter e_buffers_od1 gain = $&gain
let td = delay[13]
let capacitance = td*1e-3/2
alter c_buffers_od2 = $&capacitance
let gain = sqrt(1)*td/current[13]
alter e_buffers_od2 gain = $&gain
let td = delay[14]
let capacitance = td*1e-3/2
alter c_buffers_od3 = $&capacitance
let gain = sqrt(1)*td/current[14]
alter e_buffers_od3 gain = $&gain
let td = delay[15]
let capacitance = td*1e-3/2
alter c_buffers_od4 = $&capacitance
let gain = sqrt(1)*td/current[15]
alter e_buffers_od4 gain = $&gain

* one noise run a group
save all
destroy all
noise v(sum_line_lfb) vlrb dec $&perdec $&flow 1e12
setplot noise1
let f = real(frequency)
let y = onoise_spectrum^2*f
let nf = length(f)
let line = (mean(y)*nf - (y[0] + y[nf-1])/2)*ln(10)/perdec
destroy all
noise v(sum_shared_lfa) vlra dec $&perdec $&flow 1e12
setplot noise1
let f = real(frequency)
let y = onoise_spectrum^2*f
let nf = length(f)
let shared = (mean(y)*nf - (y[0] + y[nf-1])/2)*ln(10)/perdec
destroy all
noise v(sum_quiet_lfb) vlrb dec $&perdec $&flow 1e12
setplot noise1
let f = real(frequency)
let y = onoise_spectrum^2*f
let nf = length(f)
let quiet = (mean(y)*nf - (y[0] + y[nf-1])/2)*ln(10)/perdec
destroy all
noise v(sum_interp_iny) vinx dec $&perdec $&flow 1e12
setplot noise1
let f = real(frequency)
let y = onoise_spectrum^2*f
let nf = length(f)
let interp = (mean(y)*nf - (y[0] + y[nf-1])/2)*ln(10)/perdec
destroy all
noise v(sum_buffers_od4) vtbm dec $&perdec $&flow 1e12
setplot noise1
let f = real(frequency)
let y = onoise_spectrum^2*f
let nf = length(f)
let buffers = (mean(y)*nf - (y[0] + y[nf-1])/2)*ln(10)/perdec
setplot const

* sums in rms
let bias = shared - quiet
let line = line + bias
let total = line + interp + buffers
if vecmin(delay) > 0
  if vecmin(current) > 0
    if bias > 0
      let value = sqrt(line)*1e12
      echo "jitter_line_ps = $&value"
      let value = sqrt(bias)*1e12
      echo "jitter_line_bias_ps = $&value"
      let value = sqrt(interp)*1e12
      echo "jitter_interp_ps = $&value"
      let value = sqrt(buffers)*1e12
      echo "jitter_buffers_ps = $&value"
      let value = sqrt(total)*1e12
      echo "jitter_ps = $&value"
    end
  end
end
.endc
.end
