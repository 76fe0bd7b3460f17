* model: the tank inductor alone, driven differentially with its centre tap at ac ground

.include ../spice/tank_inductor.spice

xinductor p n ct tank_inductor
vct ct 0 0
vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac 0.5 180
