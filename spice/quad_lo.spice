* quad_lo top level

.subckt quad_lo vdd vss vref iref vtune band1 band0 test_en lo_i_p lo_i_n lo_q_p lo_q_n phase_p phase_n lead

* supply and bias
xbias vdd vss vreg iref test_en vbp vbpc vbc vbn vbnt bias
xldo vdd vss vref vbn vreg ldo_fb ldo_fb ldo

* oscillator and tanks
xcore vreg vss vbp vbpc vbc vtune band1 band0 tank_i_p tank_i_n ct_i tank_q_p tank_q_n ct_q qvco_core
xtank_i tank_i_p tank_i_n ct_i tank_inductor
xtank_q tank_q_p tank_q_n ct_q tank_inductor

* lo buffers
xbuffer_i vss vreg vbn tank_i_p tank_i_n lo_i_p lo_i_n cml_buffer
xbuffer_q vss vreg vbn tank_q_p tank_q_n lo_q_p lo_q_n cml_buffer

* production test mode
xlimiter_i vdd vss vbnt lo_i_p lo_i_n limited_i_p limited_i_n cml_limiter
xlimiter_q vdd vss vbnt lo_q_p lo_q_n limited_q_p limited_q_n cml_limiter
xdetector vdd vss vbnt test_en limited_i_p limited_i_n limited_q_p limited_q_n phase_p phase_n lead phase_detector

.ends quad_lo
