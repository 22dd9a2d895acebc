* DIVIDED EDGES
* The oscillator model drives the retiming flop's node m and div_tog from div32's counter, timed from
* the DCO edge that clocks them by the transistor tail run at the corner. The flop's own output stage,
* taken from its netlist, then drives div into the detector, so div has the tail's edge and drive.
aedge [o29 o30] [div_m div_tog_i] divided_out
.model divided_out dac_bridge(out_low=0 out_high=@supply out_undef=0 input_load=1f t_rise=@rise t_fall=@fall)
@output_stage
cwire_div div 0 15f $ 5f in the divider and 10f to the detector
