.subckt coil p n ct

* WINDING
lp p mp 0.5n $ half of the 1.0 nH differential coil
rp mp ct {0.985*2*3.14159265*3.2e9*0.5n/coil_q} $ 1.5 % below omega L / Q leaves room for the shunt and substrate loss, so the model's Q at 3.2 GHz is coil_q
ln n mn 0.5n
rn mn ct {0.985*2*3.14159265*3.2e9*0.5n/coil_q}

* SUBSTRATE
csub_p p sub_p 40f $ oxide under the winding, per end
rsub_p sub_p 0 50
csub_n n sub_n 40f
rsub_n sub_n 0 50
.ends
