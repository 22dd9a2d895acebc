.subckt div2_cml in_p in_n ib out_p out_n avdd vss

* INPUT COUPLING
xcin_p in_p clk_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, passes 0.7 of the tank swing
xcin_n in_n clk_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, passes 0.7 of the tank swing
xrb_p ib clk_p vss sky130_fd_pr__res_high_po w=0.35 l=21.2 $ clock bias, corner well below 3 GHz
xrb_n ib clk_n vss sky130_fd_pr__res_high_po w=0.35 l=21.2 $ clock bias

* TAIL BIAS
xrep ib tail_g vss sky130_fd_pr__res_high_po w=0.69 l=3.3 $ lifts the clock bias about 0.3 V above the tail gate
xdiode tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail reference

* LATCH 1
xtail1 tail1 tail_g vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22 $ 9x the ib diode, about 0.9 mA
xtrack1 track1 clk_p tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ clock pair, steers the whole tail
xhold1 hold1 clk_n tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ clock pair
xin1_p a_n out_n track1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gm R above 2 at ss
xin1_n a_p out_p track1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gm R above 2 at ss
xcross1_p a_n a_p hold1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ smaller than the sense pair so new data wins
xcross1_n a_p a_n hold1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ smaller than the sense pair so new data wins
xload1_p avdd a_p vss sky130_fd_pr__res_high_po w=2.85 l=5 $ about 750 ohm, 0.5 to 0.75 V swing
xload1_n avdd a_n vss sky130_fd_pr__res_high_po w=2.85 l=5 $ about 750 ohm

* LATCH 2
xtail2 tail2 tail_g vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22 $ 9x the ib diode, about 0.9 mA
xtrack2 track2 clk_n tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ clock pair, steers the whole tail
xhold2 hold2 clk_p tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ clock pair
xin2_p out_n a_p track2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gm R above 2 at ss
xin2_n out_p a_n track2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gm R above 2 at ss
xcross2_p out_n out_p hold2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ smaller than the sense pair so new data wins
xcross2_n out_p out_n hold2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ smaller than the sense pair so new data wins
xload2_p avdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=5 $ about 750 ohm, 0.5 to 0.75 V swing
xload2_n avdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=5 $ about 750 ohm

* WIRE LOADS
cwire_clk_p clk_p vss 3f $ estimated wire
cwire_clk_n clk_n vss 3f $ estimated wire
cwire_a_p a_p vss 3f $ estimated wire
cwire_a_n a_n vss 3f $ estimated wire
cwire_out_p out_p vss 3f $ estimated wire
cwire_out_n out_n vss 3f $ estimated wire
.ends div2_cml
