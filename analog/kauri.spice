.subckt kauri ref_in clk_out clk_ref late div_tog pvt0 pvt1 pvt2 pvt3 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 dco_en bias_en div_rst_n preset0 preset1 preset2 preset3 avdd dvdd vss

* CODE AND CONTROL BUFFERS
xbuf_pvt0 pvt0 vss vss dvdd dvdd pvt0_b sky130_fd_sc_hd__buf_2
xbuf_pvt1 pvt1 vss vss dvdd dvdd pvt1_b sky130_fd_sc_hd__buf_2
xbuf_pvt2 pvt2 vss vss dvdd dvdd pvt2_b sky130_fd_sc_hd__buf_2
xbuf_pvt3 pvt3 vss vss dvdd dvdd pvt3_b sky130_fd_sc_hd__buf_2
xbuf_acq0 acq0 vss vss dvdd dvdd acq0_b sky130_fd_sc_hd__buf_2
xbuf_acq1 acq1 vss vss dvdd dvdd acq1_b sky130_fd_sc_hd__buf_2
xbuf_acq2 acq2 vss vss dvdd dvdd acq2_b sky130_fd_sc_hd__buf_2
xbuf_acq3 acq3 vss vss dvdd dvdd acq3_b sky130_fd_sc_hd__buf_2
xbuf_acq4 acq4 vss vss dvdd dvdd acq4_b sky130_fd_sc_hd__buf_2
xbuf_trk0 trk0 vss vss dvdd dvdd trk0_b sky130_fd_sc_hd__buf_2
xbuf_trk1 trk1 vss vss dvdd dvdd trk1_b sky130_fd_sc_hd__buf_2
xbuf_trk2 trk2 vss vss dvdd dvdd trk2_b sky130_fd_sc_hd__buf_2
xbuf_trk3 trk3 vss vss dvdd dvdd trk3_b sky130_fd_sc_hd__buf_2
xbuf_trk4 trk4 vss vss dvdd dvdd trk4_b sky130_fd_sc_hd__buf_2
xbuf_trk5 trk5 vss vss dvdd dvdd trk5_b sky130_fd_sc_hd__buf_2
xbuf_dco_en dco_en vss vss dvdd dvdd dco_en_b sky130_fd_sc_hd__buf_2
xbuf_bias_en bias_en vss vss dvdd dvdd bias_en_b sky130_fd_sc_hd__buf_2
xbuf_div_rst_n div_rst_n vss vss dvdd dvdd div_rst_n_b sky130_fd_sc_hd__buf_2
xbuf_preset0 preset0 vss vss dvdd dvdd preset0_b sky130_fd_sc_hd__buf_2
xbuf_preset1 preset1 vss vss dvdd dvdd preset1_b sky130_fd_sc_hd__buf_2
xbuf_preset2 preset2 vss vss dvdd dvdd preset2_b sky130_fd_sc_hd__buf_2
xbuf_preset3 preset3 vss vss dvdd dvdd preset3_b sky130_fd_sc_hd__buf_2
cwire_codes_pvt pvt3_b vss 8f $ estimated route to the PVT bank, its largest bit

* BIAS
xbias bias_en_b dco_en_b ib_dco ib_div ib_buf avdd vss bias

* OSCILLATOR
xdco p n pvt0_b pvt1_b pvt2_b pvt3_b acq0_b acq1_b acq2_b acq3_b acq4_b trk0_b trk1_b trk2_b trk3_b trk4_b trk5_b dco_en_b ib_dco avdd vss dco

* DIVIDER RELEASE
* div_rst_n arrives whenever the controller's clock tree and routing let it. The flop takes it on the
* next rising edge of clk_ref, so the divider starts one reference period after the edge that
* launched the release, and div_preset places the first divided edge against the reference alone.
* A low div_rst_n clears it at once, and with D on div_rst_n too a release that meets the flop's
* removal window still reads low at that edge.
xrelease clk_ref div_rst_n_b div_rst_n_b vss vss dvdd dvdd div_release sky130_fd_sc_hd__dfrtp_1
cwire_release div_release vss 5f $ estimated route to div_sync

* DIVIDER
xdiv p n ib_div dco_en_b div_release preset0_b preset1_b preset2_b preset3_b div div_tog_i avdd dvdd vss div32
cwire_div div vss 10f $ estimated route from the divider to the detector

* DETECTOR
xbbpd ref_in div late_i clk_ref dvdd vss bbpd
xbuf_late late_i vss vss dvdd dvdd late sky130_fd_sc_hd__buf_2
xbuf_tog div_tog_i vss vss dvdd dvdd div_tog sky130_fd_sc_hd__buf_2

* OUTPUT
xout p n dco_en_b ib_buf clk_out avdd vss outbuf

* DECOUPLING
xdec_avdd avdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 100 pF, resonance with the 1 nH feed near 500 MHz
xdec_dvdd dvdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 $ 50 pF for the divider and code buffers
.ends
