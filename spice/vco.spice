* ==============================================================================
* vco.spice  oscillator core with its tank coil
* ==============================================================================
* The coil subcircuit is read from here, so a deck includes this file alone.

.include coil.spice

.subckt vco tankp tankn vtune b0 b1 b2 b3 ibias en vdd vdd25 vss
Xcore tankp tankn vtune b0 b1 b2 b3 ibias en vdd vdd25 vss vcocore
Xcoil tankp tankn vdd25 coil
.ends vco
