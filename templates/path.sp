SHARQ timed path {title} ({corner})
{models}
.include {cells}
vdd VDD 0 {vdd}
vss VSS 0 0
* side inputs, held at the sensitising vector
{sides}
* start of the path, a straight ramp whose 20% to 80% time is the input slew
{start}
* instances of the mapped netlist, pins in the order of their kit subcircuits
{instances}
* output loads
{loads}
.option method=gear {tolerances}
.control
set num_threads=1
{analysis}
.endc
.end
