switched capacitor banks alone, differential step and Q at 3.2 GHz with every bit on and off

* BIAS AND DRIVE
vct ct 0 0.8
vbits bits 0 {vdd}
vp_pvt p_pvt ct dc 0 ac 0.5
vn_pvt n_pvt ct dc 0 ac -0.5
vp_acq p_acq ct dc 0 ac 0.5
vn_acq n_acq ct dc 0 ac -0.5

* BANKS
xpvt p_pvt n_pvt bits bits bits bits ct ct 0 bank_pvt
xacq p_acq n_acq bits bits bits bits bits ct ct 0 bank_acq

.control
set num_threads=1
ac lin 1 3.2e9 3.2e9
let pvt_on_ff = imag(-i(vp_pvt))/(2*pi*3.2e9)*1e15
let acq_on_ff = imag(-i(vp_acq))/(2*pi*3.2e9)*1e15
let pvt_q_on = imag(-i(vp_pvt))/real(-i(vp_pvt))
let acq_q_on = imag(-i(vp_acq))/real(-i(vp_acq))
print pvt_q_on acq_q_on

alter vbits dc=0
ac lin 1 3.2e9 3.2e9
let pvt_off_ff = imag(-i(vp_pvt))/(2*pi*3.2e9)*1e15
let acq_off_ff = imag(-i(vp_acq))/(2*pi*3.2e9)*1e15
let pvt_step_ff = (ac1.pvt_on_ff - pvt_off_ff)/15
let acq_lsb_ff = (ac1.acq_on_ff - acq_off_ff)/31
let acq_span_pvt_steps = 31*acq_lsb_ff/pvt_step_ff
print pvt_off_ff acq_off_ff pvt_step_ff acq_lsb_ff acq_span_pvt_steps
.endc
.end
