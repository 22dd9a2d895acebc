bias unit bench: start-up, output currents, standby
.option num_threads=1

* SUPPLIES
vavdd avdd 0 {vdd}
vload avdd_load 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.0001u {vdd} 7u {vdd} 7.0001u 0)
venclk en_clk 0 pwl(0 0 1u 0 1.0001u {vdd} 5u {vdd} 5.0001u 0)

* DEVICE UNDER TEST
xbias en en_clk ib_dco ib_div ib_buf avdd 0 bias

* SECOND COPY ON A 1 US SUPPLY RAMP, ENABLES TIED HIGH
vramp avdd_ramp 0 pwl(0 0 1u 0 2u {vdd})
xbias_ramp avdd_ramp avdd_ramp ramp_dco ramp_div ramp_buf avdd_ramp 0 bias
vsense_ramp load_ramp ramp_dco 0
xload_ramp load_ramp load_ramp avdd_load avdd_load sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xload_ramp_div ramp_div ramp_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xload_ramp_buf ramp_buf ramp_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* LOADS
vsense_dco load_dco ib_dco 0
xload_dco load_dco load_dco avdd_load avdd_load sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vsense_div ib_div load_div 0
xload_div load_div load_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vsense_buf ib_buf load_buf 0
xload_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.control
set num_threads=1
tran 1n 8u 0 5n
meas tran dco_on avg i(vsense_dco) from=4u to=5u
meas tran div_on avg i(vsense_div) from=4u to=5u
meas tran buf_on avg i(vsense_buf) from=4u to=5u
meas tran supply_on avg i(vavdd) from=4u to=5u
meas tran supply_v avg v(avdd) from=4u to=5u
let target = 0.9*dco_on
meas tran t90 when i(vsense_dco)=target rise=1
meas tran dco_clkoff avg i(vsense_dco) from=6u to=7u
meas tran div_clkoff avg i(vsense_div) from=6u to=7u
meas tran buf_clkoff avg i(vsense_buf) from=6u to=7u
meas tran supply_off avg i(vavdd) from=7.5u to=8u
meas tran dco_off avg i(vsense_dco) from=7.5u to=8u
let start_us = (t90 - 1u)*1e6
meas tran ramp_on avg i(vsense_ramp) from=4u to=5u
let ramp_target = 0.9*ramp_on
meas tran t90_ramp when i(vsense_ramp)=ramp_target rise=1
let ramp_start_us = (t90_ramp - 1u)*1e6
let ramp_dco_ua = ramp_on*1e6
let dco_ua = dco_on*1e6
let div_ua = div_on*1e6
let buf_ua = buf_on*1e6
let own_ua = (-supply_on - div_on - buf_on)*1e6
let supply_mw = -supply_on*supply_v*1e3
let dco_standby_ua = dco_clkoff*1e6
let div_standby_na = div_clkoff*1e9
let buf_standby_na = buf_clkoff*1e9
let off_supply_na = -supply_off*1e9
let dco_off_na = dco_off*1e9
print start_us ramp_start_us ramp_dco_ua dco_ua div_ua buf_ua own_ua supply_mw dco_standby_ua div_standby_na buf_standby_na off_supply_na dco_off_na
.endc
.end
