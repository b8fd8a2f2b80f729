ronphase charge pump currents over vctl
.param sup=0 sdn=0 sacq=0

vdda vdda 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vrst rst 0 0
vup up 0 {vdd*sup}
vupb upb 0 {vdd*(1-sup)}
vdn dn 0 {vdd*sdn}
vdnb dnb 0 {vdd*(1-sdn)}
vacq acq 0 {vdd*sacq}
vvctl vctl 0 0.6
xdut up upb dn dnb acq rst pd vctl vdda vss cpump

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vvctl)
dc vvctl 0.15 1.35 0.01
wrdata pump_idle.txt i(vvctl)
alterparam sup=1
reset
dc vvctl 0.15 1.35 0.01
wrdata pump_up.txt i(vvctl)
alterparam sacq=1
reset
dc vvctl 0.15 1.35 0.01
wrdata pump_up_acq.txt i(vvctl)
alterparam sup=0
alterparam sdn=1
reset
dc vvctl 0.15 1.35 0.01
wrdata pump_down_acq.txt i(vvctl)
alterparam sacq=0
reset
dc vvctl 0.15 1.35 0.01
wrdata pump_down.txt i(vvctl)
quit
.endc
.end
