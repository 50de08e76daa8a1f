.subckt selftest inp inn outp outn test_en vdd vddio det_i_p det_i_n det_q_p det_q_n vss
xbias test_en vdd vddio vtest nbias off vss testbias

* bias and off lines out to the reference tap and across the output end
xbias_route vtest nbias off vss bias_route length=950

* one tap cell on each line port, so both ports carry the same load
xtap_in inp inn ref_p ref_n vtest nbias off vss tap
xtap_out outp outn rf_p rf_n vtest nbias off vss tap

* reference across the shifter to the hybrid at the output end
xreference ref_p ref_n ref_end_p ref_end_n vtest vss reference_line length=850

* reference split into quadrature for the two detectors
xhybrid ref_end_p ref_end_n lo_i_p lo_i_n lo_q_p lo_q_n vtest vss hybrid

* short routes into the detectors
xrf_route rf_p rf_n rf_end_p rf_end_n vss route length=60
xlo_i_route lo_i_p lo_i_n lo_i_end_p lo_i_end_n vss route length=50
xlo_q_route lo_q_p lo_q_n lo_q_end_p lo_q_end_n vss route length=50
xgilbert_i lo_i_end_p lo_i_end_n rf_end_p rf_end_n det_i_p det_i_n vtest nbias off vss gilbert
xgilbert_q lo_q_end_p lo_q_end_n rf_end_p rf_end_n det_q_p det_q_n vtest nbias off vss gilbert
.ends selftest
