cml2cmos unit bench: rail-to-rail swing at 1.6, 1.9 and 2.35 GHz, duty cycle, standby
.option num_threads=1
.param fin_mhz=1600 amp=0.25
vload vload 0 {vdd}

* SUPPLIES
vdvdd vdd 0 {vdd}
ven en 0 dc {vdd}

* CML-LIKE SOURCE
vin_p src_p 0 sin({vdd-0.3} {amp} {fin_mhz*1e6} 0 0 0)
vin_n src_n 0 sin({vdd-0.3} {amp} {fin_mhz*1e6} 0 0 180)
rsrc_p src_p in_p 750
rsrc_n src_n in_n 750

* DEVICE UNDER TEST
xconv in_p in_n en out vdd 0 cml2cmos

* LOADS
xtspc1 out vload 0 q1 vload 0 tspc_div2
xtspc2 out vload 0 q2 vload 0 tspc_div2
xtspc3 out vload 0 q3 vload 0 tspc_div2
xtspc4 out vload 0 q4 vload 0 tspc_div2
cwire out 0 15f

.control
set num_threads=1
foreach fin 1600 1900 2350
alterparam fin_mhz = $fin
reset
tran 1p 8n 0 1.3p
meas tran vhalf avg v(vdd) from=4n to=8n
let half = 0.5*vhalf
meas tran r1 when v(out)=half rise=1 from=4n
meas tran f1 when v(out)=half fall=1 from=4n
meas tran r2 when v(out)=half rise=6 from=4n
let period = (r2 - r1)/5
let duty_pct = 100*(f1 - r1)/period
if duty_pct < 0
let duty_pct = duty_pct + 100
end
let fout_ghz = 1e-9/period
meas tran out_hi max v(out) from=4n to=8n
meas tran out_lo min v(out) from=4n to=8n
meas tran idvdd avg i(vdvdd) from=4n to=8n
let supply_ma = -idvdd*1e3
echo "fout_ghz_$fin = $&fout_ghz"
echo "duty_pct_$fin = $&duty_pct"
echo "out_high_v_$fin = $&out_hi"
echo "out_low_v_$fin = $&out_lo"
echo "supply_ma_$fin = $&supply_ma"
destroy all
end

* STANDBY
alter ven dc=0
op
let standby_na = -i(vdvdd)*1e9
let out_standby = v(out)
print standby_na out_standby
.endc
.end
