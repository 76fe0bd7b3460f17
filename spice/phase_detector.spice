* test-mode phase detector

.subckt phase_detector vdd vss vbnt test_en i_p i_n q_p q_n phase_p phase_n lead

* xor cells, each with one stage on its upper and one on its lower input
xxor_i vdd vss vbnt i_p i_n q_p q_n same differ ql_p ql_n xor_cell
xxor_q vdd vss vbnt q_p q_n i_p i_n same differ il_p il_n xor_cell
xload vdd vss same differ phase_p phase_n detector_load

* lead: q sampled by i, and a dummy that samples i by q so both lines carry the same load
xsample vdd vss vbnt il_p il_n q_p q_n sampled_p sampled_n cml_flip_flop
xdummy vdd vss vbnt ql_p ql_n i_p i_n dummy_p dummy_n cml_flip_flop
xlead vdd vss vbnt test_en sampled_p sampled_n lead lead_output

.ends phase_detector
