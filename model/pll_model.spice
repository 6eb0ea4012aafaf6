* tupelo-tile behavioural loop: the ring in Verilog-A, PFD and offset one-shot
* in XSPICE, and the real filter. The divider runs with the logic in Icarus
* (ngspice holds one libvvp simulation), so div_out is an input here and the
* ring's other phase leaves on ck_div. Parameters come from the block benches
* of the same corner.

.subckt tupelo_pll_model vdd vss ref_in clk_out div_out vctrl vc1 ck_div
+ enable pump_en preset gear ofs
+ f0=4.8e9 f1=4.8e9 f2=0 icp=40u tos=520p treset=40p

* ring
.model ring_model tupelo_ring_model f0={f0} f1={f1} f2={f2} vdd={vdd}
nring vctrl ckp ck_div ring_model
rbuf ckp clk_out 100

* levels into events
.model level_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aevents [ref_in div_out pump_en ofs] [ref_d div_d en_d ofs_d] level_in

* tri-state PFD with its reset delay
.model one_source d_pullup
.model zero_source d_pulldown
.model flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
.model reset_gate d_and rise_delay={treset} fall_delay=5p
aone one one_source
azero zero zero_source
aup_flop one ref_d zero pfd_reset up_d up_n flop
adn_flop one div_d zero pfd_reset dn_d dn_n flop
areset [up_d dn_d] pfd_reset reset_gate

* offset one-shot: a DN pulse of width tos from each reference edge
* A flop clocked by the PFD's own up flop stalled the time step here, so the
* one-shot takes the reference edge, which is where up rises too.
.model tos_delay d_buffer rise_delay={tos} fall_delay=5p
.model gate d_and rise_delay=5p fall_delay=5p
aofs_flop one ref_d zero ofs_late ofs_q ofs_n flop
aofs_delay ofs_q ofs_late tos_delay
aofs_gate [ofs_q ofs_d] ofs_pulse gate
aup_gate [up_d en_d] up_on gate
adn_gate [dn_d en_d] dn_on gate
aofs_on [ofs_pulse en_d] ofs_on gate

* pump
.model level_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
alevels [up_on dn_on ofs_on] [up_a dn_a ofs_a] level_out
bpump vss vctrl i={icp}*(v(up_a) - v(dn_a) - v(ofs_a))

* filter
r1 vctrl vc1 {4.3k*rscale}
c1 vc1 vss {34p*cscale}
c2 vctrl vss {1.5p*cscale}
.ends tupelo_pll_model
