* model: the macro free-running at its corner's code and vtune, for the model's comparison

.include fixture.spice
.include kick.spice

* vtune through 100 ohm in place of the loop filter's 10 kohm: no dc flows into the pin once the
* varactors have settled, so the settled frequency is the same, and the pin no longer takes some
* 300 ns to follow the varactors' charge; ngspice keeps this later definition over the fixture's
.param vtune_ohm=100

vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5
