.subckt dco_core p n ct trk0 trk1 trk2 trk3 trk4 trk5 en ib avdd vss

* CROSS-COUPLED PAIR
xm1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ low threshold keeps the tank near 0.75 V for bank switch drive, and the width switches the whole tail at ss and 125 C
xm2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* CURRENT SOURCE
* The enable switch sits in the tail's drain and the mirror gate stays biased in standby, so the
* tail conducts as soon as en rises. Slewing the 2.7 pF mirror gate from avdd with the bias current
* took about 50 ns at ss and 125 C.
xmd ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ reference diode for the 100 uA that bias sinks
xmtail tail ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=98 $ 98 times the diode, about 9.8 mA, for 0.35 V per side at ss and 125 C with every bank on and the bias at its low end (86 uA)
xmen tail en_gate ct vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ about 50 mV at 9 mA
xcen en_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 pF against 0.6 pF of switch gate shunts the ct ripple that the gate picks up
xcgate ib avdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the mirror gate against the 6.4 GHz kick from ct
xcct ct vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ shorts the second harmonic at the centre tap

* ENABLE DRIVER
* A local driver charges the enable switch's gate, so the ct ripple stays off the en line, which
* reached 1.95 V at ff and -40 C when it drove the switch directly.
xinv1_p en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p en_gate en_b avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ charges 2.6 pF in about 1 ns at ss
xinv2_n en_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* FIXED TANK CAPACITANCE
xcfix p n sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ centres the range for equal margins at both ends after the drawn wiring's estimated shift

* TRACKING BANK COUPLING
xcser_p p sp sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ series coupling, sets the LSB to 0.13 fF
xcser_n n sn sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
* The pad is built from the tracking unit's own cell, so its edge share matches the unit's. At cap
* high the pad grows as much as the unit and the coupling falls, which cancels most of the unit's
* spread over the MIM corners, where a large square pad left the step at ss 1.8 times that at ff.
xcpad_p sp vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=593 $ 2 pF keeps the coupling linear over the code
xcpad_n sn vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=593
xrs_p ct sp vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm settles the padded series node in 5 ns
xrs_n ct sn vss sky130_fd_pr__res_high_po w=1.41 l=5.3

* TRACKING BANK UNITS
xrtop ct mid vss sky130_fd_pr__res_high_po w=0.35 l=4.33 $ 5.3 kohm pair halves ct for gate drive at ss
xrbot mid vss vss sky130_fd_pr__res_high_po w=0.35 l=4.33
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Every bit is m = 2^k copies of one unit (MIM, switch, bias resistor and wire), so the resistor's
* own capacitance and the junctions scale with the bit and the weights stay binary.

* BIT 0
xct0p sp t0p sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=1 $ 3.3 fF unit, also the pad's cell, puts the tracking steps between about 19 ppm (ff, 125 C) and 34 ppm (ss and ff, -40 C)
xct0n sn t0n sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=1
xst0 t0p trk0 t0n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xrt0p mid t0p vss sky130_fd_pr__res_high_po w=0.35 l=45 m=1 $ 46 kohm with its head, near the length that gives the unit its largest on-off step, and settles the node in 0.3 ns
xrt0n mid t0n vss sky130_fd_pr__res_high_po w=0.35 l=45 m=1
cwire_t0p t0p vss 0.2f m=1 $ estimated wire of one unit
cwire_t0n t0n vss 0.2f m=1

* BIT 1
xct1p sp t1p sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=2
xct1n sn t1n sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=2
xst1 t1p trk1 t1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xrt1p mid t1p vss sky130_fd_pr__res_high_po w=0.35 l=45 m=2
xrt1n mid t1n vss sky130_fd_pr__res_high_po w=0.35 l=45 m=2
cwire_t1p t1p vss 0.2f m=2
cwire_t1n t1n vss 0.2f m=2

* BIT 2
xct2p sp t2p sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=4
xct2n sn t2n sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=4
xst2 t2p trk2 t2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xrt2p mid t2p vss sky130_fd_pr__res_high_po w=0.35 l=45 m=4
xrt2n mid t2n vss sky130_fd_pr__res_high_po w=0.35 l=45 m=4
cwire_t2p t2p vss 0.2f m=4
cwire_t2n t2n vss 0.2f m=4

* BIT 3
xct3p sp t3p sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=8
xct3n sn t3n sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=8
xst3 t3p trk3 t3n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xrt3p mid t3p vss sky130_fd_pr__res_high_po w=0.35 l=45 m=8
xrt3n mid t3n vss sky130_fd_pr__res_high_po w=0.35 l=45 m=8
cwire_t3p t3p vss 0.2f m=8
cwire_t3n t3n vss 0.2f m=8

* BIT 4
xct4p sp t4p sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=16
xct4n sn t4n sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=16
xst4 t4p trk4 t4n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xrt4p mid t4p vss sky130_fd_pr__res_high_po w=0.35 l=45 m=16
xrt4n mid t4n vss sky130_fd_pr__res_high_po w=0.35 l=45 m=16
cwire_t4p t4p vss 0.2f m=16
cwire_t4n t4n vss 0.2f m=16

* BIT 5
xct5p sp t5p sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=32
xct5n sn t5n sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=32
xst5 t5p trk5 t5n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xrt5p mid t5p vss sky130_fd_pr__res_high_po w=0.35 l=45 m=32
xrt5n mid t5n vss sky130_fd_pr__res_high_po w=0.35 l=45 m=32
cwire_t5p t5p vss 0.2f m=32
cwire_t5n t5n vss 0.2f m=32

* WIRING
cwire_p p vss 8f $ estimated wire, pair drains and bank taps
cwire_n n vss 8f $ estimated wire
cwire_ct ct vss 5f $ estimated wire
.ends
