outbuf unit bench: swing, duty cycle, supply current, standby
.option num_threads=1
.param fin=3.2g amp=0.35

* SUPPLIES
vavdd avdd 0 {vdd}
vbias avdd_bias 0 {vdd}
ven en 0 dc {vdd}
vbias_en bias_en 0 {vdd}

* TANK-LIKE SOURCE
vin_p src_p 0 sin(0.9 {amp} {fin} 0 0 0)
vin_n src_n 0 sin(0.9 {amp} {fin} 0 0 180)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* DEVICE UNDER TEST
xbias bias_en en ib_dco ib_div ib_buf avdd_bias 0 bias
xbuf in_p in_n en ib_buf out avdd 0 outbuf

* LOADS
cout out 0 100f
xnext out 0 0 vnext vnext next sky130_fd_sc_hd__inv_4
vnext vnext 0 {vdd}
vdco_load avdd_dco 0 {vdd}
xdco_load ib_dco ib_dco avdd_dco avdd_dco sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdiv_load ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.control
set num_threads=1
tran 1p 8n 0 1.3p
let half = 0.5*v(avdd)
meas tran vhalf avg half from=4n to=8n
meas tran r1 when v(out)=vhalf rise=1 from=4n
meas tran f1 when v(out)=vhalf fall=1 from=4n
meas tran r2 when v(out)=vhalf rise=11 from=4n
let period = (r2 - r1)/10
let duty_pct = 100*(f1 - r1)/period
if duty_pct < 0
let duty_pct = duty_pct + 100
end
let fout_ghz = 1e-9/period
meas tran out_hi max v(out) from=4n to=8n
meas tran out_lo min v(out) from=4n to=8n
meas tran iavdd avg i(vavdd) from=4n to=8n
let supply_ma = -iavdd*1e3
let power_mw = supply_ma*vhalf*2
print fout_ghz duty_pct out_hi out_lo supply_ma power_mw

* STANDBY
alter ven dc=0
op
let standby_na = -i(vavdd)*1e9
let out_standby = v(out)
print standby_na out_standby
.endc
.end
