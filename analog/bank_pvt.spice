.subckt bank_pvt p n b0 b1 b2 b3 ct avdd vss

* SWITCH BIAS
xrtop ct mid vss sky130_fd_pr__res_high_po w=0.35 l=2.165 $ 2.2 kohm pair halves ct for gate drive at ss, and settles the 9 pF of unit nodes on mid in about 10 ns after a start
xrbot mid vss vss sky130_fd_pr__res_high_po w=0.35 l=2.165
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BIT 0
xc0p p x0p sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=1 $ 9.4 um square unit keeps the edge term near 6 %
xc0n n x0n sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=1
xs0 x0p b0 x0n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 m=1 $ 13 ohm on, unit Q near 40 at ss
xr0p mid x0p vss sky130_fd_pr__res_high_po w=0.35 l=15.1 $ 16 kohm settles the 0.3 pF switch node in 5 ns
xr0n mid x0n vss sky130_fd_pr__res_high_po w=0.35 l=15.1

* BIT 1
xc1p p x1p sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=2
xc1n n x1n sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=2
xs1 x1p b1 x1n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 m=2
xr1p mid x1p vss sky130_fd_pr__res_high_po w=0.35 l=7.07 $ 8 kohm, same 5 ns
xr1n mid x1n vss sky130_fd_pr__res_high_po w=0.35 l=7.07

* BIT 2
xc2p p x2p sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=4
xc2n n x2n sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=4
xs2 x2p b2 x2n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 m=4
xr2p mid x2p vss sky130_fd_pr__res_high_po w=0.69 l=7.38 $ 4 kohm, same 5 ns
xr2n mid x2n vss sky130_fd_pr__res_high_po w=0.69 l=7.38

* BIT 3
xc3p p x3p sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=8
xc3n n x3n sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 m=8
xs3 x3p b3 x3n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 m=8
xr3p mid x3p vss sky130_fd_pr__res_high_po w=1.41 l=7.49 $ 2 kohm, same 5 ns, about 4 kohm of loss seen at the tank
xr3n mid x3n vss sky130_fd_pr__res_high_po w=1.41 l=7.49

* WIRING
cwire_p p vss 6f $ estimated wire, bank rails to the tank
cwire_n n vss 6f $ estimated wire
.ends
