unknown subcircuit
.include @header@
v1 top 0 1
x1 top 0 nokit_resistor
.control
op
.endc
.end
