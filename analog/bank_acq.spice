.subckt bank_acq p n b0 b1 b2 b3 b4 ct avdd vss

* SWITCH BIAS
xrtop ct mid vss sky130_fd_pr__res_high_po w=0.35 l=4.33 $ 5.3 kohm pair halves ct for gate drive at ss, and settles mid within about 10 ns after a start
xrbot mid vss vss sky130_fd_pr__res_high_po w=0.35 l=4.33
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Every bit is m = 2^k copies of one unit, its bias resistor and wire included, so that each
* resistor's own capacitance scales with its bit and the weights stay binary.

* BIT 0
xc0p p x0p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1 $ 2.4 um square keeps the span near 2 PVT steps
xc0n n x0n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
xs0 x0p b0 x0n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1 $ about 250 ohm on, unit Q near 35 at ss
xr0p mid x0p vss sky130_fd_pr__res_high_po w=0.35 l=75 m=1 $ 76 kohm settles the unit node in 1.5 ns
xr0n mid x0n vss sky130_fd_pr__res_high_po w=0.35 l=75 m=1
cwire_x0p x0p vss 0.5f m=1 $ estimated wire of one unit
cwire_x0n x0n vss 0.5f m=1

* BIT 1
xc1p p x1p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
xc1n n x1n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
xs1 x1p b1 x1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=2
xr1p mid x1p vss sky130_fd_pr__res_high_po w=0.35 l=75 m=2
xr1n mid x1n vss sky130_fd_pr__res_high_po w=0.35 l=75 m=2
cwire_x1p x1p vss 0.5f m=2
cwire_x1n x1n vss 0.5f m=2

* BIT 2
xc2p p x2p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
xc2n n x2n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
xs2 x2p b2 x2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=4
xr2p mid x2p vss sky130_fd_pr__res_high_po w=0.35 l=75 m=4
xr2n mid x2n vss sky130_fd_pr__res_high_po w=0.35 l=75 m=4
cwire_x2p x2p vss 0.5f m=4
cwire_x2n x2n vss 0.5f m=4

* BIT 3
xc3p p x3p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
xc3n n x3n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
xs3 x3p b3 x3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=8
xr3p mid x3p vss sky130_fd_pr__res_high_po w=0.35 l=75 m=8
xr3n mid x3n vss sky130_fd_pr__res_high_po w=0.35 l=75 m=8
cwire_x3p x3p vss 0.5f m=8
cwire_x3n x3n vss 0.5f m=8

* BIT 4
xc4p p x4p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=16
xc4n n x4n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=16
xs4 x4p b4 x4n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=16
xr4p mid x4p vss sky130_fd_pr__res_high_po w=0.35 l=75 m=16
xr4n mid x4n vss sky130_fd_pr__res_high_po w=0.35 l=75 m=16
cwire_x4p x4p vss 0.5f m=16
cwire_x4n x4n vss 0.5f m=16

* WIRING
cwire_p p vss 3f $ estimated wire
cwire_n n vss 3f $ estimated wire
.ends
