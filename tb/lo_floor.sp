* lo_floor: the lo bench with its ripple held at the mean, the simulator's own frequency floor

.param ripple=0
.include lo_body.spice
.end
