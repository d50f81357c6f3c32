* Solver settings shared by the whole-circuit transients
* Branch currents sit near a pA in power-down, and Newton never met the default
* 1 pA current tolerance there on the extracted core. 1 nA is still far below
* the power-down current we measure. The 1 TOhm shunt on every node adds under
* 1 nA in all and keeps nodes between two off devices from drifting.
.option abstol=1e-9 rshunt=1e12
