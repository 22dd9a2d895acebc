.subckt outbuf in_p in_n en ib out avdd vss

* ENABLE
xen_p en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ en inverter

* INPUT COUPLING
xcin_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, light load on the tank
xrb_p ib gate_p vss sky130_fd_pr__res_high_po w=0.35 l=21.2 $ input bias
xcin_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, light load on the tank
xrb_n ib gate_n vss sky130_fd_pr__res_high_po w=0.35 l=21.2 $ input bias

* TAIL BIAS
xrep ib tail_g vss sky130_fd_pr__res_high_po w=0.69 l=3.3 $ lifts the input bias about 0.3 V above the tail gate
xdiode tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail reference
xoff tail_g en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ shuts the tail when disabled

* PRE-AMPLIFIER
xtail tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 10x the ib diode, about 1 mA
xpair_p amp_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ limits at the smallest tank swing
xpair_n amp_p gate_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ limits at the smallest tank swing
xload_p avdd amp_p vss sky130_fd_pr__res_high_po w=2.85 l=8 $ about 1.1 kohm, 1 V swing
xload_n avdd amp_n vss sky130_fd_pr__res_high_po w=2.85 l=8 $ about 1.1 kohm, 1 V swing

* CONVERTER
xccpl_p amp_p conv_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF against about 15 fF of gate
xccpl_n amp_n conv_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF against about 15 fF of gate
xconv_pp mid_p conv_p avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fast enough at ss and -40 C
xconv_pn mid_p conv_p foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ self-biased inverter
xrfb_p mid_p conv_p vss sky130_fd_pr__res_high_po w=0.35 l=40.2 $ biases the input at the trip point
xconv_np mid_n conv_n avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fast enough at ss and -40 C
xconv_nn mid_n conv_n foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ self-biased inverter
xrfb_n mid_n conv_n vss sky130_fd_pr__res_high_po w=0.35 l=40.2 $ biases the input at the trip point
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ cuts the crowbar current when disabled
xkeep_pp mid_p mid_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the two phases apart
xkeep_pn mid_p mid_n foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xkeep_np mid_n mid_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak
xkeep_nn mid_n mid_p foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xhigh_p mid_p en avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds mid_p high so out sits low
xhigh_n mid_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds mid_n high

* OUTPUT CHAIN
xchain1_p drv1 mid_p avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of the converter, same trip point
xchain1_n drv1 mid_p foot1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the converter
xfoot1 foot1 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ half the shared foot, matches the converter
xlow1 drv1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds drv1 low when disabled
xchain2_p drv2 drv1 avdd avdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ sized with stage 3 for a 50 % duty cycle
xchain2_n drv2 drv1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ sized with stage 3 for a 50 % duty cycle
xchain3_p out drv2 avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=14 ad=5.22 as=5.966 pd=40.06 ps=45.78 $ drives 100 fF and an inv_4
xchain3_n out drv2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14 $ drives 100 fF and an inv_4

* WIRE LOADS
cwire_gate_p gate_p vss 2f $ estimated wire
cwire_gate_n gate_n vss 2f $ estimated wire
cwire_amp_p amp_p vss 2f $ estimated wire
cwire_amp_n amp_n vss 2f $ estimated wire
cwire_mid_p mid_p vss 2f $ estimated wire
cwire_mid_n mid_n vss 2f $ estimated wire
cwire_drv1 drv1 vss 2f $ estimated wire
cwire_drv2 drv2 vss 2f $ estimated wire
cwire_out out vss 5f $ estimated wire
.ends outbuf
