div2_cml unit bench: division across the tank range, output swing, supply current
.option num_threads=1
.param fin_mhz=3200 amp_mv=350

* SUPPLIES
vavdd avdd 0 {vdd}
vbias avdd_bias 0 {vdd}
ven en 0 {vdd}

* TANK-LIKE SOURCE
vin_p src_p 0 sin(0.9 {amp_mv*1e-3} {fin_mhz*1e6} 0 0 0)
vin_n src_n 0 sin(0.9 {amp_mv*1e-3} {fin_mhz*1e6} 0 0 180)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* DEVICE UNDER TEST
xbias en en ib_dco ib_div ib_buf avdd_bias 0 bias
xdiv in_p in_n ib_div out_p out_n avdd 0 div2_cml

* LOADS
vconv vconv 0 {vdd}
xconv out_p out_n en clk vconv 0 cml2cmos
cclk clk 0 30f
vdco_load avdd_dco 0 {vdd}
xdco_load ib_dco ib_dco avdd_dco avdd_dco sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xbuf_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.control
set num_threads=1
foreach amp 350 900
foreach fin 3140 3800 4700
alterparam fin_mhz = $fin
alterparam amp_mv = $amp
reset
tran 1p 7.5n 0 1.3p
let dout = v(out_p) - v(out_n)
meas tran first when dout=0 rise=1 from=3n
meas tran last when dout=0 rise=6 from=3n
let ratio = $fin*1e6*(last - first)/5
meas tran out_max max v(out_p) from=3n to=7n
meas tran out_min min v(out_p) from=3n to=7n
let swing = out_max - out_min
meas tran iavdd avg i(vavdd) from=3n to=7n
let supply = -iavdd*1e3
meas tran clk_max max v(clk) from=3n to=7n
meas tran clk_min min v(clk) from=3n to=7n
let clk_swing = clk_max - clk_min
echo "ratio_{$fin}_{$amp} = $&ratio"
echo "swing_v_{$fin}_{$amp} = $&swing"
echo "supply_ma_{$fin}_{$amp} = $&supply"
echo "clk_swing_v_{$fin}_{$amp} = $&clk_swing"
destroy all
end
end

* STANDBY
alter ven dc=0
op
let standby_na = -i(vavdd)*1e9
print standby_na
.endc
.end
