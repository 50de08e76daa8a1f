.subckt selftest inp inn outp outn test_en vdd vddio det_i_p det_i_n det_q_p det_q_n vss
xbias test_en vdd vddio vtest nbias off vss testbias

* one tap cell on each line port, so both ports carry the same load
xtap_in inp inn ref_p ref_n vtest nbias vss tap
xtap_out outp outn rf_p rf_n vtest nbias vss tap

* reference split into quadrature for the two detectors
xhybrid ref_p ref_n lo_i_p lo_i_n lo_q_p lo_q_n vtest vss hybrid
xgilbert_i lo_i_p lo_i_n rf_p rf_n det_i_p det_i_n vtest nbias off vss gilbert
xgilbert_q lo_q_p lo_q_n rf_p rf_n det_q_p det_q_n vtest nbias off vss gilbert
.ends selftest
