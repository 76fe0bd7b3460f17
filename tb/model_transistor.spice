* model: the macro free-running at its corner's code and vtune, for the model's comparison

.include fixture.spice
.include kick.spice

vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5
