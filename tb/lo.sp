* lo: quadrature and windowed frequency at the mixer inputs while the cpu ripple is on the supply

.param ripple=0.1
.include lo_body.spice
.end
