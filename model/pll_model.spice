* tupelo-tile behavioural PFD and offset one-shot, with the measured reset delay and offset width

.subckt tupelo_pfd_model ref_in div_out pump_en ofs up dn pump_up pump_dn pump_ofs
+ treset=40p tos=520p vdd=0.7

* levels into events
.model pfd_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aevents [ref_in div_out pump_en ofs] [ref_d div_d en_d ofs_d] pfd_in

.model one_source d_pullup
.model zero_source d_pulldown
.model flop d_dff clk_delay=2p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model late d_buffer rise_delay=1p fall_delay=1p
.model gate d_and rise_delay=1p fall_delay=1p
.model either d_or rise_delay=1p fall_delay=1p
.model invert d_inverter rise_delay=1p fall_delay=1p
aone one one_source
azero zero zero_source

* held cleared while the pump is off, released on the reference's falling edge
aref_n ref_d ref_n invert
aen_n en_d en_n invert
arelease en_d ref_n zero en_n armed armed_n flop

* tri-state PFD; the reset path sets the measured UP/DN overlap
* Every output bridge that moves on an edge starts 6 ps after the input
* bridge sees it, as the logic's outputs do through d_cosim, because ramps
* that start 1 ps apart each cut the time step to a tenth of a picosecond.
.model edge_flop d_dff clk_delay=3p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model reset_gate d_and rise_delay={max(treset - 3p, 1p)} fall_delay=1p
aup_flop one ref_d zero clear up_d up_n edge_flop
adn_flop one div_d zero clear dn_d dn_n edge_flop
areset [up_d dn_d] both reset_gate
aclear [both armed_n] clear either

* offset one-shot: a DN pulse of width tos from each reference edge
* A flop clocked by the PFD's own UP flop stalled the time step here, so the
* one-shot takes the reference edge, which is where UP rises too.
.model tos_delay d_buffer rise_delay={max(tos - 1p, 1p)} fall_delay=1p
aofs_flop one ref_d zero ofs_late ofs_q ofs_n edge_flop
aofs_delay ofs_q ofs_late tos_delay

* pump switches, gated by the enable
aup_on [up_d en_d] up_on gate
adn_on [dn_d en_d] dn_on gate
aofs_on [ofs_q ofs_d en_d] ofs_on gate

* The switches ramp in 1 ps. A time step that spans the end of a ramp takes
* the full current over the whole step, and with 10 ps ramps that moved vctrl
* by up to 0.2 mV against a run of 25 ps steps.
.model pfd_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model switch_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
aup_out up_d up_late late
adn_out dn_d dn_late late
aoutputs [up_late dn_late] [up dn] pfd_out
aswitches [up_on dn_on ofs_on] [pump_up pump_dn pump_ofs] switch_out
.ends tupelo_pfd_model
