coil model, differential inductance and Q at 3.2 GHz for coil_q of 10, 11 and 12

* DRIVE
vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac -0.5
xcoil p n ct coil

.control
set num_threads=1

alterparam coil_q=10
reset
ac lin 1 3.2e9 3.2e9
let z = 1/(-i(vp))
let q10 = imag(z)/real(z)
let l10_nh = imag(z)/(2*pi*3.2e9)*1e9
print q10 l10_nh

alterparam coil_q=11
reset
ac lin 1 3.2e9 3.2e9
let z = 1/(-i(vp))
let q11 = imag(z)/real(z)
let l11_nh = imag(z)/(2*pi*3.2e9)*1e9
print q11 l11_nh

alterparam coil_q=12
reset
ac lin 1 3.2e9 3.2e9
let z = 1/(-i(vp))
let q12 = imag(z)/real(z)
let l12_nh = imag(z)/(2*pi*3.2e9)*1e9
print q12 l12_nh

.endc
.end
