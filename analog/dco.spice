.subckt dco p n pvt0 pvt1 pvt2 pvt3 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 en ib avdd vss
xcoil p n ct coil
xcore p n ct trk0 trk1 trk2 trk3 trk4 trk5 en ib avdd vss dco_core
xpvt p n pvt0 pvt1 pvt2 pvt3 ct avdd vss bank_pvt
xacq p n acq0 acq1 acq2 acq3 acq4 ct avdd vss bank_acq
.ends
