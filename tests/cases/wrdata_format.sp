wrdata format case for the loop measurement tests
* ==============================================================================
* wrdata_format.sp  small ngspice wrdata file of known edges
* ==============================================================================
* wrdata_format.txt beside this deck is its output, written by
* ngspice -b wrdata_format.sp in this folder and committed with it.

vref ref 0 pulse(0 1.2 0.3n 100p 100p 1.15n 2.5n)
vvco vco 0 sin(0 0.25 1g 0.1n)

.options method=trap
.control
set num_threads=1
tran 5p 3n
wrdata wrdata_format.txt v(vco) v(ref)
.endc
.end
